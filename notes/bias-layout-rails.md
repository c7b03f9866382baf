# Bias cell layout: the divider's current on the core's supply path

**Seen:** signoff's own extraction of the drawn cell with wire resistance (`signoff run -j 1
signoff/bias.toml` at commit 0811431 with `parasitics = "rc"` in place of `extracted`; transistors
(extracted layout)): at bias_dc's operating point (pd low) at typical, -40 C, MNB's source sat 28.2 to
28.9 mV above the cell's vss port (its four fingers), MN1's 26.8 mV, MNT's 30.4 mV, MNDV's 30.9 mV, and
MP2's source 6.75 mV below vdd (25.3 to 26.0 mV and 6.64 mV at slow, 105 C; 31.9 to 32.6 mV and 7.31 mV
at fast, -40 C). The outputs moved with it: vbn 0.4360 against 0.4086 V on the capacitance-only
extraction, vbtail 0.5584 against 0.5298 V, vmid 0.6171 against 0.6013 V (typical, -40 C): the pump's
mirror units and the VCO's tail, whose sources sit on their own vss, see those 27 to 29 mV as gate
overdrive. The capacitance-only extraction that the sign-off simulated could not show it. A hand
estimate of channel 2's track alone gives about 2.8 mV; the rest was the links.

**Cause:** every nmos source, MNDV's too (the divider's 0.63 mA at typical), returned along channel 2's
1.2 um vss track, west past the core, to one 0.5 um Metal4 link about 80 um long up to channel 0, where
the vss label was, through one via3 cut at either end (about 14 ohm of Metal4 and 9 ohm a cut, shared
by the divider's and the core's 0.9 mA). The pmos sources reached vdd's label in channel 0 the same way
(a 0.5 um link and single cuts, about 27 ohm at 0.25 mA). Every device end landed on its track through
one via2 cut.

**Fix (layout/bias.tcl):**
- The supplies come in on the core's own tracks: vss at the west end of channel 2's vss track, vdd at
  the west end of channel 1's, each 3 um wide; nothing but the core's devices and rings is on them.
- The divider's return never touches them: MNDV's sources and ring and the divider's rings are on their
  own track vssd (in line with vss, east of where the core's track ends), which rises on a 2 um Metal4
  riser east of the block to channel 0's vss track (2 um), runs west and comes down the west vss link
  (2 um) to the vss entry, which it reaches from the west while the core's track leaves it to the
  east. The divider's vdd comes from the vdd entry up the west vdd link and along channel 0's vdd track.
- Every drop onto a wide track lands through a column of via2 cuts (6 on 3 um, 2 on 1.2 um), every 2 um
  link or riser through a via3 array (3 x 6 cuts on 3 um, 3 x 3 on 2 um); the sources of the devices of
  l >= 0.5 um go down on Metal2 0.5 um wide.
- MNT and MNB, the outputs' diodes, sit first in the nmos row, next to the vss entry.
- vmid's route from the divider to its port (channel 0's track, the riser from the tap) is 1 to 1.2 um
  wide with 2 x 2 cuts. With it at 0.4 / 0.5 um and single cuts, the first build of this fix gave vmid a
  source resistance of 561 ohm at the port against 474 ohm without wire resistance (operating-point
  runs with 10 uA injected, typical, -40 C), and bias_start 1405.1 ns at slow, 105 C with resistance
  (vmid's slow tail crosses the 2% band later the larger that resistance is, notes/bias-vmid-settling.md);
  widened, 519 ohm and 1200.8 ns.

**After** (commit 99424da, `signoff run -j 1 signoff/bias.toml`, SIGNOFF PASS; transistors (extracted
layout with wire resistance)): MNB's source 0.19 to 0.41 mV above vss (mean 0.31 mV) at typical, -40 C,
0.19 to 0.41 mV at slow, 105 C, 0.21 to 0.44 mV at fast, -40 C; MP2's 0.41, 0.40 and 0.44 mV below vdd;
MN1's 0.34 mV, MNT's 0.70 mV; MNDV's, on the divider's own path, 8.8 mV. These are operating points (pd
low) of the bias_dc deck on the netlist that run extracted, each MOS finger's source node read (design
runs). By hand from the drawn wires, channel 2's 3 um track (0.029 ohm a um) gives MNB under 0.05 mV
(about 0.24 mA over 2 um, then 0.1 mA over 11 um); the rest is each strip's own Metal2 stub, via2
column and contacts. vbn, vbp, vbtail, vmid at typical, -40 C: 0.4089, 0.5759, 0.5305, 0.6066 V with
resistance; 0.4087, 0.5759, 0.5299, 0.6013 V without (the same commit, `extracted =
"build/pex/{cell}.spice"` in place of `parasitics = "rc"`). vmid and the window's taps stay about 5 mV
high with resistance: the divider's vss return (8.8 mV) is longer than its vdd feed.

| run | bias_start, -40 / 105 C (ns) typical | slow | fast | worst |
| --- | --- | --- | --- | --- |
| 0811431, capacitance only | 876.3 / 996.9 | 705.5 / 999.4 | 832.2 / 860.1 | 999.4 |
| 0811431, with resistance | 1150.3 / 1242.1 | 1049.3 / 1309.2 | 1050.3 / 1065.1 | 1309.2 |
| 99424da, capacitance only | 876.4 / 997.0 | 705.6 / 999.5 | 832.2 / 860.2 | 999.5 |
| 99424da, with resistance (signed off) | 1049.2 / 1162.3 | 909.1 / 1200.8 | 973.6 / 1000.5 | 1200.8 |
| b9170cf (8u array and quad), with resistance (signed off) | 1038.4 / 1150.5 | 894.0 / 1185.9 | 964.7 / 992.0 | 1185.9 |

(The 0811431 run with resistance used gmin stepping at slow, 105 C and the full fallback at slow,
-40 C, which the bench now refuses, notes/bias-layout-operating-points.md; its slow, 105 C point
remade with the present bench gives the same 1309.2 ns.)

**Also in this change:** the mirror array is 44 fingers of 4u/2u (8u units), so that MP1 and MP2 have
two units each: MP1 MP2 MP2 MP1 in the middle, the array mirror-symmetric (every device's centroid at
its middle). MD1 and MD2, which sat in their own rings beside MN2, are gone
(notes/bias-layout-core-dummies.md).

**Since (commit b9170cf):** the mirror array is back in 8u/2u fingers, and MP1/MP2 stay
common-centroid as a quad of 8u fingers on its own diffusion (n1 vdd vbp vdd n1) between the two
halves of MP3/MP4 (notes/bias-layout-mirror-fingers.md); everything else of this change stands. What
moved, with resistance at typical, -40 C (`signoff run -j 2 signoff/bias.toml`, SIGNOFF PASS; the
operating point of the bias_dc deck on that run's netlist, each finger's supply-side node read; design
runs): MP2's two fingers 0.34 and 0.36 mV below vdd (0.41 mV before), MP1's 0.34 and 0.36 mV, MP3's
and MP4's 0.08 to 0.41 mV; MNB's fingers 0.19 to 0.41 mV above vss and MN1's 0.34 mV, as before. vbn,
vbp, vbtail, vmid: 0.4089, 0.5721, 0.5304, 0.6057 V (0.4089, 0.5759, 0.5305, 0.6066 V before). The
pmos row now ends at x = 103.2 um (143.9 before), so the nmos row (108.5 um) sets where the divider
and its riser stand, 35.3 um further west, and channel 0's vss track, the divider's return, runs
from 10.75 to 110.0 um (to 145.4 before): vmid sits 0.9 mV lower, MNDV's sources 7.5 to 7.7 mV
above vss (8.8 mV before). The block is 179.0 x 140.6 um (the decaps set its width), 25,164 um2.
bias_start in the table above.

**What the 4u fingers move:** vbp sits 4.0 mV nearer vdd than with the 8u fingers (0.5759 against
0.5719 V at typical, -40 C, capacitance-only extractions; 0.5682 V on the schematic, one 16u finger):
in the kit's pmos model a narrower finger carries more current per um of width at the same
gate voltage. The pump's pmos units are
single 16u/2u fingers (layout/cp.tcl) and copy vbp, so each gives 25.0 uA instead of 25.8 uA (the
old layout) and 26.5 uA (the schematic) at typical, -40 C (operating point of one 16u/2u pmos at
those gate voltages, drain at 0.6 V): about 3% less current on the pump's vbp side than before. The
pump bench without a mismatch sample (`python3 benches/pump.py --corner C --cells DIR`, DIR holding
build/xschem's netlists with build/pex/cp.spice and the bias cell's capacitance-only extraction of
commit 0811431 or of 99424da; design runs) gives a static phase error of -5.2 against -3.5 ps at
slow, -1.4 against +0.9 ps at typical, +1.4 against +3.4 ps at fast (the worst of vtlo, vmid, vthi;
old layout first): a shift of +1.3 to +2.0 ps, against the row's +-30 ps and the mismatch samples'
-18.9 to +18.4 ps. Drawing the pump's pmos units with the same 4u fingers would remove it. It is
removed instead in the bias cell, whose array is back in 8u fingers since commit b9170cf (vbp 0.5719 V
again; notes/bias-layout-mirror-fingers.md).

**Cost:** area 25,794 um2 against 24,716 (183.5 x 140.6 um), extracted wiring 1,005 fF against 916;
the sign-off's extraction 94 MOS instances and 991 resistors; a bias_dc run 36.6 to 37.6 s a corner
and temperature with resistance, 6.8 to 7.0 s without; `signoff run -j 1 signoff/bias.toml` 4 min
5 s (its spec 239 s), 1 min 2 s capacitance-only. The project's capacitance-only extraction
(tools/pex.py), which signoff/pll.toml's benches simulate, keeps 19 PSP instances (273 capacitors
against 272). The loop deck (benches/loop.py's deck at fast, preset band 16, fine 8, icp 4,
vtune 0.6 V, its first 10 ns, cells from tools/sim.py, one ngspice): 10207 and 10196 iterations, 2876
and 2872 time points with the old and the new extraction; 2.38, 2.95, 2.97 against 2.80, 2.59, 2.69 s a
simulated ns in three runs each, on a machine whose other work held a load average of 6 to 7 of its 8
cores, so no difference is resolved.
