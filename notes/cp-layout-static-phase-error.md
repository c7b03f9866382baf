# Pump layout: the extracted pump moved the static phase error, and the fast corner's hold check failed on two placements

All runs: the pump bench (benches/pump.py, icp 3) on the netlist that signoff extracts from
build/layout/cp.gds (capacitance only), with pfd, lpf, bias and vtmon as schematics, through an
uncommitted copy of signoff/pll.toml with the pump's layout listed (`signoff sim ... pump --corner C`,
ten mismatch samples, seeds 1 to 10), or design runs of the same bench without mismatch (`python3
benches/pump.py --corner C --cells DIR`). Schematic (CKND 2u, no CWOUT; transistors, schematic):
slow -23.93 to +18.07 ps, fast -12.46 to +8.25 ps, worst sample 9 each (`signoff sim signoff/pll.toml
pump --corner C` on the tree of commit 8f21e85); without mismatch, vtlo / vmid / vthi: slow +2.26 /
-1.87 / -4.22 ps, fast -0.79 / -2.18 / -2.50 ps (`python3 benches/pump.py --corner C --rundir DIR` on
the same tree).

**Seen, first placement** (rows aligned, the output quads at the right; extracted wiring up 30, upb 36,
dn 44, dnb 36 fF, xn 25 fF; layout/cp.tcl of commit 06bba55): slow -21.51 to +16.25 ps; at fast
nine samples gave -8.80 to +21.96 ps and sample 6 stopped on the bench's hold check: the filter's input
opened its window at 0.6393 V against the hold 0.6312 V (8.1 mV, the bench allows 8 mV). The turn-on skew of the switches (upb falling minus dn rising) was
-9.8 to -10.0 ps at fast, against -7.0 ps on the schematic.

**Causes measured** (design runs at fast without mismatch at vthi, and fast sample 6 at the vmid hold,
on copies of the extracted netlist of that layout with some capacitors taken out, through `--cells
DIR`; the copies are not kept in the repository):
- the lines: with upb and dn given about the same wiring (42 and 40 fF, by where the kick capacitors
  sit over the spines) the skew came back to -7.4 ps; vthi still +7.33 ps against -2.50 ps;
- without any extracted capacitor (the devices alone, as extracted, pre_layout=0) +1.70 ps: about +4 ps
  come from the devices' own form (per-finger junctions, no pre-layout estimate in the models), the
  rest from the wiring;
- without the wiring on pcs +15.37 ps: pcs's 28 fF pull the other way;
- xn (the sink's cascode node) carried 25 fF of wiring where the schematic has only junctions: without
  it, sample 6 gave +3.48 ps against +6.99 ps and its filter input opened 5.0 mV off the hold
  against 6.8 mV. At the first dn pulse after the idle start MON must first pull xn down
  (notes/pump-static-hold-start.md), and more capacitance on xn means less charge into the first pulse.

**Second placement** (lines paired, the sink and cascode as one row of eight, MONC beside MON: xn
18 fF; layout/cp.tcl of commit 07b98c5): slow -23.69 to +10.98 ps; fast: nine samples -8.55 to
+18.42 ps, sample 9 stopped on the hold check at vmid (0.6399 V against 0.6315 V, 8.4 mV, at a pin
offset of -19.62 ps). The same sample without xn's wiring (a copy of that extraction, through `--cells
DIR --seed 9`) ran (-10.08 ps, its filter input at most 6.6 mV off at vmid and 7.7 mV at vthi).

**Fix drawn:** xn takes no channel track: MON's drain bars and MONC's source bars are joined in Metal2
from bar to bar within the row (xn 11 fF extracted). Result on that layout below.
On it: slow -25.36 to +9.50 ps (worst sample 9), fast -10.17 to +12.95 ps (worst sample 2), every
sample ran (layout/cp.tcl of commit 674a9e9; the runs as above, on the tree of commit beabe15, where
this note was written); without mismatch, vtlo / vmid / vthi: slow -3.13 / -5.76 / -7.58 ps, fast
+0.18 / +0.77 / +2.99 ps. Fast sample 9,
which stopped before, ran (-10.17 ps), but its filter input opened its window 8.0 mV off the hold at
vthi (0.7441 V against 0.7360 V), at the bench's limit (on the schematic the same sample's largest is
6.7 mV): the margin is gone, and any more capacitance on xn, or a corner the bench does not run, may
stop it again. Still open: the start charge itself (notes/pump-static-hold-start.md lists the ways out,
a circuit or bench change outside the drawing).
