# VCO regulator: a target that falls with vdd, offset by a bias-cell drop, moves more with temperature than with vdd (design runs; open)

**Tried:** vco_core's regulated tail (notes/vco-device-voltage.md, second fix) with the replica
follower MR's gate moved from vdd to vg, a tap of a rhigh divider (RG1 1u x 35u from vdd, RG2 1u x
65u to vss, vg = 0.65 vdd), so that pr falls by 0.35 V per V of vdd against the detector's ph, which
follows vdd; RD lengthened to 2u x 60u so that its drop (the bias-cell current of MFS through rhigh)
makes up the 0.35 vdd at the typical vdd. pk and pr then sit at 0.15 to 0.35 V, under what the nmos
OTA needs, so the OTA became a pmos pair (MA/MB 8u/0.5u, tail ME 40u/0.5u mirrored from MPD, fed
by MND 5 x 1u/0.5u on vbtail) over an nmos mirror (MNA/MNB 4u/0.5u); its output's top is then its
source node less a saturation voltage (about 0.75 to 0.9 V), so MTC went to 240u/0.13u and MTL to
64 units to carry the slow corner's current at a lower gc: a copy of vco_core changed so (its text gave
the sizes), on the tree of commit fcd7f76 with its coil's temperature coefficient, not kept in the
repository ("the copy" below). A first run of the same idea with MTC 120u, MTL 48 units and MA/MB
16u/0.5u left gc at or near that top at every point (the swing 0.10 to 0.28 V: 0.10 to 0.19 V at slow,
105 C), which the wider MTC and MTL and the narrower MA/MB fixed: on the copy pk stays within 20 mV of
pr at every point below.

**Seen** (`python3 benches/vco.py --stress --corner C --temp T --dir DIR` on the copy,
transistors (schematic); 73 to 124 s a deck, up to five side by side), the settled single-side swing on
band 31 and band 0 (fine 0 and 15, vtune 0.1 to 1.1 V) and the worst device voltage:

| corner, temp | vdd | band 31 | band 0 | worst device voltage |
|---|---|---|---|---|
| fast, -40 C | 1.26 | 0.240-0.260 | 0.241-0.257 | 1.520 V |
| fast, 27 C | 1.26 | 0.153-0.181 | 0.152-0.176 | 1.442 V |
| fast, 105 C | 1.26 | 0.279-0.303 | 0.271-0.291 | 1.561 V |
| typical, -40 C | 1.20 | 0.339-0.362 | 0.336-0.356 | 1.564 V |
| typical, 27 C | 1.20 | 0.175-0.206 | 0.173-0.199 | 1.405 V |
| typical, 105 C | 1.20 | 0.304-0.334 | 0.289-0.313 | 1.533 V |
| slow, -40 C | 1.14 | 0.227-0.258 | 0.223-0.247 | 1.404 V |
| slow, 27 C | 1.14 | 0.173-0.202 | 0.168-0.190 | 1.343 V |
| slow, 105 C | 1.14 | 0.229-0.265 | 0.204-0.228 | 1.403 V |

The worst device is always the tank's peak against vss (M1/M2 drain-bulk, MF1/MF2 and the varactor
gate-bulk), within the 1.6 V limits everywhere. The target band was 0.29 to 0.31 V at fast, 0.34 to
0.37 V at slow, typical between: fast, 105 C comes near it (0.279 to 0.303 V); the slow corner is the
lowest at both ends (0.20 to 0.27 V), under fast and typical, so the swing does not fall with vdd;
and at 27 C every corner lies 0.06 to 0.16 V under its own -40 and 105 C (0.15 to 0.21 V).
The same stress mode on the cells of commit fcd7f76 (the former regulator) at typical, 27 C: 0.246 to
0.259 V on band 31, 101 s.

The div bench at slow, at the swing reached on band 31 at vtune 0.9 V, fine 0 (`python3 benches/div.py
slow DIR 105 0.59` and `python3 benches/div.py slow DIR -40 0.72` on the copy: 0.249 and
0.243 V a side): 3.9 GHz fails at both temperatures (wrong ratios at N = 21 to 27);
fmax 3.75 GHz at both (3.3, 3.6 and 3.75 GHz pass; about 5.7 min for each temperature, two side
by side), against the 3.9 GHz the row asks.

**Cause:** at the regulated point (means over band 31, fine 15, vtune 0.1 V, 20 to 30 ns of the
same runs) the swing is the sum A = [(vdd + A - ph) - (vg - pr)] - (vdd - vg) + (ph - pk) + (pk - pr):
the followers' drop less the replica's, the divider's share, RD's drop and the OTA's residual offset.

| corner, temp | A | drops | -(vdd - vg) | ph - pk (RD) | pk - pr |
|---|---|---|---|---|---|
| fast, -40 C | 0.254 | +0.053 | -0.442 | 0.653 | -0.010 |
| fast, 27 C | 0.178 | +0.030 | -0.442 | 0.596 | -0.006 |
| fast, 105 C | 0.286 | +0.058 | -0.442 | 0.683 | -0.015 |
| typical, -40 C | 0.351 | +0.072 | -0.420 | 0.719 | -0.019 |
| typical, 27 C | 0.187 | +0.029 | -0.420 | 0.594 | -0.015 |
| typical, 105 C | 0.311 | +0.062 | -0.420 | 0.689 | -0.020 |
| slow, -40 C | 0.242 | +0.037 | -0.399 | 0.623 | -0.019 |
| slow, 27 C | 0.185 | +0.022 | -0.399 | 0.577 | -0.015 |
| slow, 105 C | 0.251 | +0.041 | -0.399 | 0.630 | -0.020 |

The divider moves the swing by 21 to 22 mV from typical to either end, as designed (0.35 V/V), and
at 27 C the corners agree in RD's drop within 19 mV (0.577 to 0.596 V), and there the swing is lowest
at fast, as meant, but slow and typical are within 2 mV (fast 0.178, typical 0.187, slow 0.185 V). But RD's drop (MFS's bias-cell current
through rhigh) bows with temperature: from 27 C it rises by 46 to 125 mV at -40 C and by 53 to 95 mV
at 105 C, unequally at each corner (least at slow), and the followers' drop against the replica's
adds 15 to 43 mV of the same kind; that bow is two to six times the divider's 21 mV and decides the
swing at the ends. The likely reason, from the bias cell's text (not separated here): its
outputs carry MNI's start-up share cold (about a tenth more) and its reference follows 1/(mu R^2),
rising hot, against rhigh's -2300 ppm/K. A target that falls with vdd needs a level shift of about the divider's
share of vdd (0.35 x 1.2 V here; any slope of k V/V needs about k x 1.2 V), and a shift taken from a
bias-cell current through rhigh carries that product's spread (here up to +21 % from 27 C) into the
swing. With the former regulator RD's drop was about 0.26 V (the same mean on the cells of commit
fcd7f76 at typical, 27 C), so the same spread gave no more than the 0.24 to 0.34 V it held. Nor can a
longer or shorter RD centre it: the bow alone (0.06 to 0.16 V of swing) is wider than the window of
0.29 to 0.31 V that the fast corner allows.

**Settling** (the envelope of v(outp), half its peak-to-peak per 0.5 ns, from the same runs' saved
waves; a design script not kept): from the operating point the swing first rises to 0.36 to 0.59 V
(gc starts at its top) and stays within 2 mV of its settled value after 15 to 27 ns at the nine
points (the former regulator at typical, 27 C: 24.5 ns); after a band change (31 to 16 at 77 ns,
16 to 0 at 134 ns) it dips by about 30 mV at most (slow, -40 C) and is within 2 mV after 6.0 to
9.5 ns (9.5 ns at typical, -40 C; the former regulator at typical, 27 C: 3.5 to 4.0 ns). 2 mV of
swing is about 0.1 MHz (30 ppm) at the 53 MHz per volt of swing that notes/vco-regulator-noise.md
gives for the former cell. So the model's VCO windows (model/blocks.py: 8 ns of start,
1.1 to 2.7 ns after a change) could not hold for this regulator; they would need about 30 ns of start
and 10 ns after a band change (the bench's own START of 20 ns is also short of it). The
settling after a change is slower than the former regulator's; the wider MTC (a larger gate on gc)
and the pmos OTA at the same CGC and RZ are the likely reasons, not separated: the compensation was
not retuned.

**Noise** (.noise of vco_core alone, the bias cell's vbtail, both tank nets held at one DC level that
puts the OTA's output mid-range, the output gc, the input a source in series with MB's gate, so the
figure is referred to the pk - pr offset; a design script not kept; slow corner, 105 C): the former
regulator (cells of commit fcd7f76) 688, 229, 98 and 47 nV/rtHz at 10 kHz, 100 kHz, 1 MHz and 10 MHz,
which reproduces notes/vco-regulator-noise.md's 230 and 99 nV/rtHz; this one (the copy) 768,
258, 116 and 58 nV/rtHz (337 nV/rtHz at 100 kHz at typical, 27 C). With W and L of chosen devices
both doubled (area x 4, the same W/L; the same deck): MFS and MRS 148 nV/rtHz at 100 kHz, the OTA's
MA, MB, MNA and MNB 232, the followers MF1/MF2 262, ME, MPD and MND 266, MR 381 (its longer channel
raises its Vgs and moves the DC point; the other rows move it less). So here the current sinks
dominate (their flicker current through the 2.6 times longer RD); after them the other devices are
near-equal. Flicker voltage falls only as the square root of the area, so reaching the -100 dBc/Hz
of the pair at 100 kHz (about 18 nV/rtHz at 79 MHz per volt of offset, against 258) would take area
some 200 times larger throughout the path. The followers, the only devices on the tank (8u/0.13u
each, about 10 fF of gate), do not dominate and need not grow; the sinks and the OTA load only
vbtail, pk and pr, but a 200-fold OTA gate on pk and pr (some 6 pF against RD's 41 kohm) would slow
the detector to hundreds of ns. So larger devices alone do not get there; a level shift without a
bias current through a large resistor, or a regulator held still once the loop is locked (as
notes/vco-regulator-noise.md suggests), is the next thing to weigh.

The frequency's sensitivity to that offset on this cell (the stress deck of the slow corner, 105 C,
rerun by ngspice with a 2 mV source of either sign in series with MB's gate, frequencies from the
rising zero crossings of the last 4 to 6 ns of a window; design runs): +54 MHz/V on band 31 at
vtune 0.1 V, -7 MHz/V there at 0.6 V, +75 MHz/V on band 16 and +78 MHz/V on band 0 at 0.1 V (fine
15; a 0.2 to 0.3 MHz shift, so good to about a quarter). At 78 MHz/V the 258 and 116 nV/rtHz give L
about -77 dBc/Hz at 100 kHz and -104 dBc/Hz at 1 MHz: no better than the former cell's estimate.

**Fix:** none kept; the VCO stands as before (notes/vco-device-voltage.md). What a next attempt needs:
a level shift of about 0.4 V that is flat over process and temperature to within about 15 mV (a
reference the cell does not have; the bias cell's current through rhigh bows by up to 21 % over
temperature and spreads by about 3 % over process at 27 C), or a
slope taken from vdd without a level shift; an OTA whose inputs sit where pk and pr sit (the pmos pair
here) with its output's top above what gc needs at the slow corner; the compensation retuned for the
wider MTC; and the model's VCO windows lengthened to about 30 ns of start and 10 ns after a band change.

**Not run:** the vco bench's rows, the buf bench, the loop; the
offset's sensitivity at other corners and vtune; a .noise with the regulator's loop closed;
the second form (the detector against a vss-referenced voltage, so that vdd + A is regulated), weighed only: its reference needs a level shift of about 1 V from the same kind of
bias-cell drop, so the same spread, larger. The design runs are not kept.
