# VCO: device voltages beyond the kit's limits at the fast corner and cold (not yet within them)

**Where it stands (commit 6d6a885):** the limits are the kit model cards' SOA limits, 1.6 V on each of
VGS, VGD, VGB, VDS, VDB and VSB (the SWSOA parameters VGS_MAX ... VSB_MAX of sg13g2_lv_nmos_psp and
sg13g2_lv_pmos_psp). The stress mode now covers vtune 0.1, 0.3, 0.6, 0.9 and 1.1 V and bands 31, 16 and
0, each window settled (`python3 benches/vco.py --stress --corner C --temp T --dir DIR` at commit
6d6a885, every corner at -40 and 105 C and typical at 27 C; transistors (schematic)). With the fixed
tail the single-side swing on band 31 runs from 0.30 V (slow, -40 C) to 0.72 V (fast, 105 C). Worst:
the pair's drains and the varactor's gates 1.977 V against vss (fast, 105 C, band 31, vtune 1.1 V;
1.834 V fast, -40 C, 1.779 V typical, 105 C, 1.695 V typical, -40 C, 1.657 V typical, 27 C; 1.581 V
slow, 105 C and 1.491 V slow, -40 C, within); an off coarse-bank switch 1.770 V drain to bulk and its
pull-ups 1.759 V gate-drain (fast, 105 C); the varactor 1.788 V from gate to vtune at vtune 0.1 V; the
fine bank 1.625 V (fast, 105 C); the bank inverters 1.32 V; the tail 0.75 V; the MIMs 1.96 V at most.
A coefficient on the coil's resistance (its Q falling as it warms) was tried with this and not kept
(notes/coil-temperature-coefficient.md).

**Second fix tried, not kept (commit fcd7f76, since reverted):** a tail that regulates the swing: 48
bias units (MTL) under a control device MTC whose gate gc an OTA drives, comparing pk (two
weak-inversion followers onto ph, less a rhigh drop carrying a bias-cell current) with pr (a replica
follower at vdd at 8 times the followers' current density), RZ and CGC from gc to vss. On the same
stress runs (at commit fcd7f76) it held the single-side swing at 0.24 to 0.34 V everywhere and every
transistor at 1.562 V or less (the pair's drains at fast, 105 C; an off coarse switch 1.504 V, the
varactor 1.443 V above vtune 0.1 V), and the vco bench's rows were met at every corner at -40 and 105 C
(fmin 3.48904 GHz at most, fmax 3.70265 GHz at least, coarse step 0.4617 % at most, fine unit 0.0565 %
at most). Not kept, for three reasons each with its note:
- the divider misses 3.9 GHz at the slow corner at the regulated swing (3.45 GHz at 105 C, 3.60 GHz at
  -40 C): the target does not fall with vdd, so the slow corner (1.14 V) gets the fast corner's swing
  (notes/vco-regulator-divider-swing.md);
- the regulator's reference and detector put their low-frequency noise on the swing, and the varactor
  turns it into frequency noise (a rough estimate of -78 dBc/Hz at 100 kHz and -105 dBc/Hz at 1 MHz
  against -100 and -120 dBc/Hz for the pair; tools/vco_noise.py's frozen states hold the regulator's
  loop open and gave -57 dBc/Hz at 100 kHz) (notes/vco-regulator-noise.md);
- it settles in 20 to 40 ns from a start and about 5 ns after a band change, longer than the model's
  VCO windows (model/blocks.py: 8 ns of start, 1.1 to 2.7 ns after a change), which would then read a
  frequency still moving by 25 to 500 ppm.
The design failures met on the way have their notes (notes/vco-regulator-*.md). A third design, a
target that falls with vdd (a divider on the replica's gate and a longer offset resistor), held every
transistor under 1.6 V but its swing bowed with temperature more than it fell with vdd: the divider
still missed 3.9 GHz at the slow corner (notes/vco-regulator-vdd-target.md, design runs). What a next
attempt needs: a target that falls with vdd by about 0.4 V/V, a reference path with far less flicker (or a
regulator held still once the loop is locked), the model's VCO windows and the noise tool's settle
lengthened for it. What follows is the history of the first attempt.

**Seen:** the stress mode of the vco bench (`python3 benches/vco.py --stress`, tail from the bias
cell, buf loaded as in the vco bench, bands 31 and 0, fine codes 15 and 0, vtune 0.1 to 0.9 V; the
worst of each device's terminal voltages over the oscillation cycle) on the cells of commit 93fe14d
(`python3 benches/vco.py --stress --corner CORNER --temp T --dir DIR`, the stress mode of commit
3e7cce6, at each corner and temperature end, schematic) gave, at the fast corner (ff, 1.26 V):

- an off coarse-bank switch (MS, and the plate's pull-down MDx/MDy and pull-up MUx/MUy) 1.75 V from
  drain to gate at 105 C and 1.67 V at -40 C on band 31, beyond the 1.65 V gate-source rating of the
  thin-oxide devices (SG13G2 Process Specification, Sections 2.1 NMOS and 2.2 PMOS); the fine bank's
  1.61 V at 105 C and the typical corner's coarse switches (1.61 V at 105 C) were inside it by 40 mV;
- the varactor's gate 1.79 V above vtune 0.1 V at 105 C (1.66 V at -40 C), a vtune the pump can
  reach while the loop acquires;
- the pair's drains at 1.97 V (vdd + 0.71 V), drain-source and gate-source 1.44 V, gate-drain 1.37 V
  (inside the gate rating and the 2.0 V drain-source breakdown).

The cells' texts had claimed lower figures (vco.spice: about vdd + 0.45 V; vco_core: gate-drain under
0.9 V; varactor: about 1.3 V): those were the typical corner's, or runs at fewer settings.

**Cause:** the tail was a fixed 40 x copy of the bias cell's diode. The bias cell's mirrored current
rises at the fast corner (more so at -40 C, where its start-up device stays on: bias.sch), and the
coil's Q is 12 there against 10 at slow, so the VCO drew 6.3 mA at fast, 105 C against 3.3 mA at slow,
-40 C (the same stress runs, on the cells of commit 93fe14d), and the single-side swing on band 31 ranged from 0.35 V
(slow, -40 C) to 0.72 V (fast, 105 C). Every device on the tank sees vdd plus a share of that swing:
an off bank switch's plates ride on the tank about vdd with about 0.7 of its amplitude.

**Fix tried, not kept:** a tail that regulates the amplitude (vco_core as in commit ee15c87, since reverted). 16 of its 40 units stay on
vbtail; 24 mirror gc, a local diode fed with a copy of the bias current. Two followers on the tank
(pk) against a replica follower at vdd (pr) give pk - pr, about the amplitude with the followers'
thresholds cancelled; a pmos (source on pk, gate on pr) conducts once that passes its threshold and,
through a 1:4 mirror, takes current from gc. The regulated single-side swing on band 31 at vtune
0.9 V is 0.42 to 0.44 V at fast, 0.38 to 0.42 V at typical and 0.34 V at slow (`python3 benches/vco.py --stress --corner CORNER --temp T --dir DIR`
on the tree of commit ee15c87); at slow, -40 C the regulation stays off and the swing is within 3% of what it
was. Worst voltages with it (same deck and runs, schematic): off coarse switch gate-drain 1.59 V
(fast, -40 C, band 31), fine bank 1.49 V, varactor 1.56 V at vtune 0.1 V and 1.36 V at 0.3 V, pair
drain-source 0.95 V and drains 1.71 V, MIMs 1.68 V (against 15 V, Section 2.12).

Other options weighed by estimate (not simulated): a lower off-state level for the bank plates needs
a source that charges 62 plates within a band change's settling (about 1 mA for 1.5 ns): a divider
with a decap is far too slow and an nmos follower from vdd puts the plates near 0.6 V, where the
switches' junction capacitance would lower the top band at the slow corner by about the range_high
margin (0.27%); a raised off level on the switches' gates would leave the pull-up pmos too weak at
the slow corner cold. Both left the varactor and the pair's drains as they were.

**Side effects:** a smaller swing raises the fast corner's frequencies by about 0.45% (band 0 at
vtune 0.3 V, fine 0, fast, 105 C: 3.4667 GHz before, 3.4830 GHz after, stress runs), which eats into
range_low's margin there; the typical corner's swing is also lower (0.46 to 0.38 V a side at 27 C).
In the vco bench (its stand-in tail) the fast corner's figures before and after (`python3 benches/vco.py
--corner fast --temp T --dir DIR` on the trees of commits 93fe14d and ee15c87): fmin 3.48901 to
3.49152 GHz at 105 C and 3.48880 to 3.48913 GHz at -40 C; the gain on the band nearest 3.645 GHz
(vtune 0.5 to 0.7 V) 82.4 to 73.0 MHz/V at 105 C and 97.1 to 110.1 MHz/V at -40 C: the regulated
swing flattens that band's curve at low vtune when hot (band 11 at fast, 105 C: 35 MHz/V from 0.3 to
0.6 V, 127 MHz/V from 0.6 to 0.9 V). The loop's model measures its own curves; the loop rows at the
fast corner are to be rerun on this VCO.

**The vco bench on the regulated design** (`python3 benches/vco.py --corner C --temp T`, its 100 uA
stand-in tail; schematic, on the tree of commit ee15c87; 244 to 343 s a run, two at a
time): fmin 3.4915 GHz at most (fast, 105 C; limit 3.51), fmax 3.7007 GHz at least (slow, 105 C;
limit 3.69), band overlap 261.9% at least (fast, 105 C), coarse step 0.4655% at most (slow, 105 C;
limit 0.5), fine unit 0.0567% at most (slow, 105 C; limit 0.1): every row met at -40 and 105 C at each
corner and at 27 C at typical. The buf bench (benches/buf.py, its operating points as they stand)
gave duty 50.43% at fast, -40 C, 50.33% at fast, 105 C, 49.51% and 49.55% at typical, -40 and 105 C,
48.50% and 48.57% at slow, -40 and 105 C (`python3 benches/buf.py CORNER DIR TEMP`, on the
tree of commit 859a552, where this was written).

**Why it was not kept:** the model's block measurement (`benches/loop.py`, the VCO measured with the bias
cell's tail at vtune 0.3, 0.45, 0.6, 0.75 and 0.9 V and fitted with a cubic in vtune) found no band
whose fitted curve rises over the whole range at typical, 27 C and at fast, -40 C (`python3
benches/loop.py loop --corner typical --dir DIR` and the same at fast, on this regulated VCO with the
divider fix, on the tree of commit a71caff, where this was written): at the smaller
swing the varactor's capacitance saturates at low vtune and the curves flatten there (typical, band
11: 5.2 MHz from 0.3 to 0.45 V against 18.8 MHz from 0.6 to 0.75 V), the cubic then dips near 0.3 V,
and the loop bench finds no preset. With the fit over 0.35 to 0.85 V the curves at -40 C still did not
rise everywhere (the same runs with the fit's range edited in model/blocks.py, on the same tree). So the amplitude that brings the bank switches within
their rating also needs a model whose tuning curves follow that shape, and a check of the loop's
gain over the flatter curves; neither was done. The VCO stands as at commit 93fe14d, with the figures
above the fix beyond the rating: an off coarse-bank switch 1.755 V gate-drain at fast, 105 C and the
varactor 1.79 V above vtune 0.1 V there; the other devices within their ratings. The stress mode of
the vco bench and its reader tools/vco_stress.py (with tests) stay, for the next attempt.
