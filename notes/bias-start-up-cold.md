# Bias cell: the start-up stays on when cold (a release designed, not yet in the cell)

**Seen:** in the bias cell (as at commit 93fe14d, and as it stands), the start-up's injector MNI never turned off at
-40 C. Operating points of the cell alone with pd low (bias_dc bench, transistors (schematic), `python3 benches/bias_dc.py --corner CORNER --temp T --rundir DIR`
at each corner and temperature end on the tree before commit 1745209, whose xschem/bias.sch is the old
netlist):
MNI carried 3.23 uA at typical, 2.57 uA at slow and 2.41 uA at fast at -40 C, and also 0.53 uA at slow
at 27 C (st at 0.87 V there); at typical at 27 C it carried 25 nA and at 105 C under 1 pA. MNI feeds
n1 from vbp, so the core ran above its own working point: MN1 30.0 uA against MN2's 23.4 uA at
typical, -40 C.

**Cause:** the release device MNS (gate n1, source vss, 2u/0.13u) must sink more than the pull-up MPS's
current (0.5u/10u, 1.5 to 2.5 uA cold) to take st, MNI's gate, low. Its channel is short, and its
threshold lies well above that of the core's 2 um long MN1, which sets n1: cold, n1 is only 0.38 to
0.44 V, where MNS sank no more than MPS's current (1.96 uA at fast, -40 C), so st stayed at 0.80 to
1.06 V and MNI stayed on. Hot, the thresholds fall and MNS won.

**Fix designed:** MNS at 4u/2u: MN1's own length, so that its threshold follows MN1's over process and
temperature, and half of MN1's width, so that as a mirror of MN1 it sinks half of MN1's current,
7.5 to 19 uA over the corners and -40 to 105 C, at least 4.4 times MPS's current (fast, -40 C; 4.1 at
typical with vdd 1.26 V, -40 C). Once the core runs, st sits at 11 to 22 mV, MNI's gate 0.33 to 0.42 V
below its source, and MNI carries under 1 pA at every point (0.1 pA at most, fast, 105 C). Nothing
else in the cell changes; its ports are the same. Tried on the way (netlist edits not kept in the
repository, through `--netlist FILE`, on the tree of commit 1745209, where this note was written): a
whole 8u/2u copy of MN1 gave a margin of 9 but lets go of st at half the core current, and the core
then took 690 to 1170 ns to start; a 2u/2u quarter started in 380 to 780 ns with a margin of only 2.2.

**Why it is not in the cell yet:** without MNI's share the reference falls by 17 to 24% at -40 C, and
the VCO's tail (40 copies of the bias cell's diode) with it. On the design with that release (and the
divider's new ladder, the divider fix of notes/div-temperature-ends.md), the VCO's single-side swing at
buf's input on band 31 at vtune 0.9 V fell at the slow corner, -40 C, from 0.338 to 0.222 V
(`python3 benches/div.py --vco-swing slow -40 DIR`, transistors (schematic), on the tree of commit
a71caff, where this was written), under
the 0.270 V (80% of the former swing) at which the divider was last shown to divide right at 3.9 GHz
there; and the model's block measurement at the fast corner, -40 C (`python3 benches/loop.py loop
--corner fast --dir DIR`, its block measurements, on the same tree) found no coarse band whose fitted tuning curve
rises over the whole of 0.3 to 0.9 V, since the smaller swing flattens the curves at low vtune (3 MHz
over 0.3 to 0.45 V against 18 MHz over 0.75 to 0.9 V), so the loop bench could not choose its preset.
MNS is therefore back at 2u/0.13u, MNI carries 2.41 to 3.23 uA cold, and the release waits for a VCO
tail whose current does not fall cold (and a model whose tuning curves follow such a shape).

**Operating points, pd low** (bias_dc bench, transistors (schematic), `python3 benches/bias_dc.py --corner CORNER --temp T --rundir DIR`; the cell as it
stood ("before"): on the tree before commit 1745209, with the release ("after"): on the tree of commit
1745209). Iref is MN2's current.

| corner, temp | before: vbn / vbp / vbtail / vmid (V) | Iref, MN1, MNI (uA) | after: vbn / vbp / vbtail / vmid (V) | Iref, MN1 (uA); MNI |
| --- | --- | --- | --- | --- |
| typical, -40 C | 0.4086 / 0.5682 / 0.5297 / 0.6013 | 23.35, 29.96, 3.23 | 0.3777 / 0.6161 / 0.4893 / 0.6013 | 17.81, 17.98; under 1 pA |
| typical, 27 C | 0.3881 / 0.5843 / 0.5100 / 0.6014 | 23.49, 23.69, 0.025 | 0.3877 / 0.5848 / 0.5096 / 0.6014 | 23.43, 23.58; under 1 pA |
| typical, 105 C | 0.4137 / 0.5482 / 0.5526 / 0.6016 | 31.52, 31.64, 0 | 0.4136 / 0.5482 / 0.5526 / 0.6016 | 31.52, 31.64; under 1 pA |
| slow, -40 C | 0.4329 / 0.4855 / 0.5577 / 0.5713 | 19.38, 24.55, 2.57 | 0.4045 / 0.5284 / 0.5207 / 0.5713 | 14.85, 14.93; under 1 pA |
| slow, 27 C | 0.4189 / 0.4889 / 0.5474 / 0.5714 | 20.83, 21.95, 0.53 | 0.4110 / 0.5002 / 0.5374 / 0.5714 | 19.65, 19.71; under 1 pA |
| slow, 105 C | 0.4313 / 0.4680 / 0.5741 / 0.5716 | 26.53, 26.56, 0 | 0.4313 / 0.4680 / 0.5741 / 0.5716 | 26.53, 26.56; under 1 pA |
| fast, -40 C | 0.3754 / 0.6696 / 0.4890 / 0.6314 | 25.82, 30.93, 2.41 | 0.3533 / 0.7045 / 0.4602 / 0.6314 | 21.41, 21.70; under 1 pA |
| fast, 27 C | 0.3676 / 0.6694 / 0.4853 / 0.6316 | 28.06, 28.33, 0 | 0.3676 / 0.6694 / 0.4853 / 0.6316 | 28.06, 28.33; under 1 pA |
| fast, 105 C | 0.4001 / 0.6274 / 0.5363 / 0.6318 | 37.70, 37.92, 0 | 0.4001 / 0.6274 / 0.5363 / 0.6318 | 37.70, 37.92; under 1 pA |

With the release, at 105 C and at typical and fast at 27 C the outputs are unchanged (to 0.5 mV). Cold, the reference
would be what the core alone gives: 24% lower at typical and slow and 17% lower at fast at -40 C, and 6%
lower at slow at 27 C, and vbn, vbp and vbtail move with it. At typical with vdd 1.14 and 1.26 V
(`python3 benches/bias_dc.py --corner typical --temp T --vdd V --rundir DIR`, the tree of commit 1745209)
MNI also carries under 1 pA, st at 11 to 22 mV.
Every block that takes vbn, vbp or vbtail was designed on the old cold values: the pump's current and
the VCO's tail now fall by the same 17 to 24% at -40 C. One check made: the buf bench (VCO with this
cell's vbtail, the divider on clk) at slow, -40 C gives duty_pct = 48.87% (`python3 benches/buf.py slow DIR
-40` on the tree of commit 1745209, 80 s), where the sign-off run had 48.46%. The pump, VCO and loop benches cold have not been rerun.

**Start from pd with the release and the former ladder** (bias_dc bench, transistors (schematic), `python3 benches/bias_dc.py --corner CORNER --temp T --rundir DIR`
on the tree of commit 1745209; pd
from an ideal source with 100 ps edges through 1 kohm; the outputs loaded as the loop loads them while
pd falls, the pump in preset: its 16 nmos and 16 pmos mirror units off, its preset switch joining vmid
to the loop filter; the VCO's 40 tail devices; the window comparator's inputs):

| corner | -40 C: vbn, vbp, vbtail settled (ns) | -40 C: start_ns | 105 C: vbn, vbp, vbtail settled (ns) | 105 C: start_ns |
| --- | --- | --- | --- | --- |
| typical | 629.6 | 8770.5 | 792.7 | 8761.3 |
| slow | 758.4 | 10908.3 | 929.8 | 10926.8 |
| fast | 554.5 | 6945.6 | 707.3 | 7014.5 |

Before the fix the core's outputs settled in 135 to 570 ns: the injector that stayed on also sped the
start, and with MNS letting go earlier the core's own loop now carries it the last part of the way.

start_ns is set by vmid, not by the core. The sequencer lowers pd on leaving OFF for PRESET with preset
still high, so vmid drives the loop filter through the pump's preset switch; in power-down the
divider is open and vmid, and with it the filter, sits at vdd. From there vmid must pull the filter's
C2 (147 pF) through R1 (13.15 kohm) and its own 6.6 kohm of source resistance down to vdd/2, a time
constant of about 2.5 us: 6.9 to 10.9 us to come within 2%. With preset low (vmid joined to nothing)
vmid settles in 67 to 100 ns, and the last output is the core's (the numbers above). No sizing inside
the start-up bears on this. Tried once, not adopted: with the divider kept on in power-down (MNDV's gate
at vdd, a netlist edit through `--netlist FILE` at slow, 105 C, not kept in the repository) vmid holds the filter at vdd/2 through
power-down and start_ns at slow, 105 C is 929.2 ns, but the cell then draws the divider's 40 to 48 uA in
power-down. Which way to go (that, a buffer on vmid, or a bench and row that start from a filter already
at vmid) was open then, and bias_start stood failed. Since fixed in the divider itself: 24 units 14
times wider, vmid's source resistance 0.43 to 0.53 kohm, the divider drawing 584 uA more at typical
(notes/bias-vmid-settling.md). On the cell as it stands (MNS 2u/0.13u, the new ladder) start_ns is
876 / 996 ns at typical, 705 / 999 ns at slow and 832 / 860 ns at fast, at -40 / 105 C, vmid the last
everywhere (bias_dc, transistors (schematic), `python3 benches/bias_dc.py --corner CORNER --temp T --rundir DIR` on the tree of commit a71caff).

**Zero current is not a second stable state:** with pd low throughout and the core started at zero
current (uic: n1 at vss, vbp at vdd, st at vss, the outputs at their power-down values), the start-up
starts the core at every corner at -40 and 105 C: vbn, vbp and vbtail within 2% 598 to 1079 ns after
the release (1079 ns at slow, 105 C; bias_dc --zero, the same runs).

**Bench:** benches/bias_dc.py, 14 to 17 s wall a corner and temperature on one core (an operating
point, a 16.1 us transient with the loop's loads and one with preset low; --zero adds a third
transient); the settling measurement is tools/settle.py, tested in tests/test_settle.py.
