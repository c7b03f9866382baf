# Bias cell: vmid settled too slowly into the loop filter

*The runs below were made on the cell with the start-up's release (MNS 4u/2u), which is not in the cell
as it stands (notes/bias-start-up-cold.md). On the cell as it stands (MNS 2u/0.13u, this ladder) start_ns
is 876 / 996 ns at typical, 705 / 999 ns at slow and 832 / 860 ns at fast, at -40 / 105 C, vmid the last
everywhere, and the ladder's values are the same (bias_dc, transistors (schematic): `python3 benches/bias_dc.py --corner CORNER --temp T --rundir DIR` at each
corner and temperature end, on the tree of commit a71caff, where this was written).*

**Seen:** with the start-up's release in place (commit 1745209), the bias_dc bench's start_ns was 6.9 to
10.9 us at every corner at -40 and 105 C, against the bias_start row's 2000 ns, while vbn, vbp and
vbtail settled in 555 to 930 ns (transistors (schematic), `python3 benches/bias_dc.py --corner CORNER --temp T --rundir DIR` at each corner and
temperature end on the tree of commit 1745209; notes/bias-start-up-cold.md). The last output was vmid every time.

**Cause:** the sequencer lowers pd on leaving OFF for PRESET with preset still high, so at pd's fall
vmid drives the loop filter through the pump's preset switch, and power-down leaves the filter at vdd.
The filter's current into vmid, at most vdd/2 / (R1 + Rs + the switch) with R1 13.15 kohm, decays with
(R1 + Rs + switch) x C2 (C2 147 pF), and while it flows vmid sits I x Rs above its final value, where Rs
is vmid's source resistance. The divider was 24 rppd units of 1u x 4u (1.1 kohm each), so Rs was
6 units, 6.6 kohm: vmid started 0.19 to 0.20 V high, and that error decayed with 2.5 to 3.8 us
(fast, -40 C to slow, 105 C; the same runs), so vmid took 6.9 to 10.9 us to come within 2% (11 to 13 mV).

**Fix:** the same divider, 24 identical units with the same taps (vthi = 14/24, vmid = 12/24,
vtlo = 10/24 of vdd), each unit 14 times wider: 14u x 4u, 79 ohm at typical, 27 C (71 to 88 ohm over
the corners and temperatures). vmid's source resistance is 475 ohm at typical, 27 C (429 to 525 ohm),
vthi's and vtlo's 462 ohm. The power-down switch MNDV grows with the current, from 10u/0.13u to
140u/0.13u (28 fingers), so that its drop stays 2.5 to 3.6 mV. The cell's ports are unchanged. The
ladder is drawn with wires in xschem/bias.sch: a meander in two rows, labels for vdd, vthi, vmid, vtlo,
pdb and vss.

**Why this value:** vmid's error after pd's fall is I x Rs, with I about 40 uA at first and decaying
with 1.8 to 2.9 us; the 2% band is 11 to 13 mV, so settling within about 1 us needs Rs near 0.5 kohm.
Because the error decays so slowly, the settling time is steep in Rs. At slow, 105 C (bias_dc,
transistors (schematic), `python3 benches/bias_dc.py --corner slow --netlist FILE --rundir DIR` on
netlist variants of the unit width W not kept in the repository, MNDV scaled with it, on the tree of
commit 3e5f58f, where this note was written):

| unit width | Rs at slow, 105 C | vmid settled (ns) | start_ns |
| --- | --- | --- | --- |
| 1u (before) | 6.6 kohm | 10926.8 | 10926.8 |
| 10u | 0.73 kohm | 1992.1 | 1992.1 |
| 12u | 0.61 kohm | 1449.5 | 1449.5 |
| 14u (chosen) | 0.525 kohm | 998.8 | 998.8 |
| 16u | 0.46 kohm | 613.9 | 929.8 (the core) |

14u puts vmid's time beside the core's own at the slow corner (930 ns at slow, 105 C). Two microseconds
after pd's fall vmid is then 6.6 to 8.2 mV off its final value at the six points, about 0.6 of the band
(`python3 benches/bias_dc.py --corner CORNER --temp T --rundir DIR` at each corner and temperature end on the tree of commit 3e5f58f, its bias_start.dat).

**Extra current:** the divider draws 630 uA at typical, 27 C (541 uA at slow, 105 C; 733 uA at fast,
-40 C), against 45 uA before: 584 uA more at typical, 0.70 mW from vdda (0.86 mW at fast, -40 C). The
loop drew 10.06 mW at typical (5.29 mW from vdda) in the sign-off run of commit 3a0ba66; the limit is
80 mW. The loop bench has not been rerun with this cell.

**Alternatives:** any divider draws vdd / (4 Rs) for a source resistance Rs at its midpoint, whatever
its units. A separate low-value two-unit divider for vmid beside the old ladder would draw the same
plus the old 45 uA and leave vthi and vtlo at 6.4 kohm. An amplifier buffer on vmid built from kit
transistors (a unity-gain amplifier able to sink the filter's 40 uA) would draw perhaps a fifth as much,
but adds its offset to the window's centre, must be stable into C1 and the 147 pF behind R1 and needs a
start of its own; for 0.7 mW, under 1% of the limit, the divider keeps vmid an exact ratio of vdd.

**Start from pd** (bias_dc bench, transistors (schematic), `python3 benches/bias_dc.py --corner CORNER --temp T --rundir DIR` at each corner and temperature
end on the tree of commit 3e5f58f, where this note was written, whose xschem/bias.sch is the netlist
run; the outputs loaded as the loop loads them, the pump in preset). Times from pd's fall to within 2% of the final value, in ns:

| corner, temp | vbn | vbp | vbtail | vmid | start_ns | before (final/) |
| --- | --- | --- | --- | --- | --- | --- |
| typical, -40 C | 629.7 | 614.7 | 628.4 | 875.8 | 875.8 | 8770.5 |
| typical, 105 C | 792.6 | 787.7 | 779.3 | 996.4 | 996.4 | 8761.3 |
| slow, -40 C | 744.6 | 758.2 | 743.7 | 704.8 | 758.2 | 10908.3 |
| slow, 105 C | 907.4 | 929.9 | 892.8 | 998.8 | 998.8 | 10926.8 |
| fast, -40 C | 554.5 | 518.5 | 553.0 | 831.8 | 831.8 | 6945.6 |
| fast, 105 C | 707.4 | 683.5 | 695.7 | 859.8 | 859.8 | 7014.5 |

At 27 C start_ns is 940.4 (typical), 847.3 (slow) and 846.9 ns (fast); at typical with vdd 1.14 and
1.26 V, 795.1 to 1020.9 ns (`python3 benches/bias_dc.py --corner typical --temp T --vdd V --rundir DIR`
on the same tree). With preset low (vmid not
joined to the filter) vmid settles in 5 to 8 ns. vbn, vbp and vbtail are those of the cell before to
0.4 ns: nothing in the core changed.

**From zero current** (bias_dc --zero, the same runs): with pd low throughout and the core held at zero
current, vbn, vbp and vbtail settle in 592 to 1071 ns and vmid in 746 to 1033 ns; zero_start_ns is
840.5 to 1070.7 ns (1070.7 at slow, 105 C, set by vbp). The start-up still starts the core at every
point.

**Operating points, pd low** (bias_dc bench, transistors (schematic), `python3 benches/bias_dc.py --corner CORNER --temp T --rundir DIR`; before: on the
tree of commit 1745209, after: on the tree of commit 3e5f58f), in V:

| corner, temp | before: vbn / vbp / vbtail / vmid / vthi / vtlo | after: vbn / vbp / vbtail / vmid / vthi / vtlo |
| --- | --- | --- |
| typical, -40 C | 0.3777 / 0.6161 / 0.4893 / 0.6013 / 0.7011 / 0.5015 | 0.3777 / 0.6161 / 0.4893 / 0.6013 / 0.7011 / 0.5015 |
| typical, 27 C | 0.3877 / 0.5848 / 0.5096 / 0.6014 / 0.7012 / 0.5017 | 0.3877 / 0.5848 / 0.5096 / 0.6014 / 0.7012 / 0.5016 |
| typical, 105 C | 0.4136 / 0.5482 / 0.5526 / 0.6016 / 0.7014 / 0.5019 | 0.4136 / 0.5482 / 0.5526 / 0.6016 / 0.7014 / 0.5019 |
| slow, -40 C | 0.4045 / 0.5284 / 0.5207 / 0.5713 / 0.6661 / 0.4765 | 0.4045 / 0.5284 / 0.5207 / 0.5713 / 0.6661 / 0.4765 |
| slow, 27 C | 0.4110 / 0.5002 / 0.5374 / 0.5714 / 0.6662 / 0.4766 | 0.4110 / 0.5002 / 0.5374 / 0.5714 / 0.6661 / 0.4766 |
| slow, 105 C | 0.4313 / 0.4680 / 0.5741 / 0.5716 / 0.6663 / 0.4769 | 0.4313 / 0.4680 / 0.5741 / 0.5716 / 0.6663 / 0.4768 |
| fast, -40 C | 0.3533 / 0.7045 / 0.4602 / 0.6314 / 0.7362 / 0.5266 | 0.3533 / 0.7045 / 0.4602 / 0.6314 / 0.7361 / 0.5266 |
| fast, 27 C | 0.3676 / 0.6694 / 0.4853 / 0.6316 / 0.7363 / 0.5268 | 0.3676 / 0.6694 / 0.4853 / 0.6315 / 0.7363 / 0.5268 |
| fast, 105 C | 0.4001 / 0.6274 / 0.5363 / 0.6318 / 0.7365 / 0.5271 | 0.4001 / 0.6274 / 0.5363 / 0.6318 / 0.7365 / 0.5271 |

The thresholds and vmid hold their values to 0.1 mV: vmid is 1.3 to 1.6 mV above vdd/2, and vthi and
vtlo 1.0 to 2.1 mV above their ratios, as before (MNDV's drop, 2.5 to 3.6 mV, sets that; design-check
decks and a script not kept in the repository, on the old and new netlists, on the tree of commit
3e5f58f).

**Window comparator's kick** (design check, transistors (schematic), a deck not kept in the repository,
on the tree of commit 3e5f58f: the
bias cell with vtmon clocked at 150 MHz, vtune from a source 10 mV above vthi and then 10 mV below vtlo,
peak to peak of vthi and vtlo over 40 ns after 60 ns): vthi moves by 4.0 to 7.3 mV and vtlo by 3.3 to
7.4 mV over the three corners at -40, 27 and 105 C, against 4.3 to 9.7 and 5.4 to 12.6 mV with the
former divider. The kick is no worse; the 1.2 pF decaps on vthi and vtlo stay.

**Power-down:** pd still opens the divider and cuts the current, leaving leakage: 24 nA at typical,
27 C (18 nA before) and 1.5 uA at fast, 105 C (0.83 uA before; the wider MNDV's drain adds 0.7 uA).
pdb rises within 2 ns of pd's fall with MNDV's larger gate (0.2 ns before), and the ladder's bottom
falls with it.

**Not done here:** the loop, pump and VCO benches were not rerun; the power table in README.md and
docs/datasheet.md still gives the loop's power without the divider's extra 0.70 mW.
