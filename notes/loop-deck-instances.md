# Loop: the closed-loop deck's instance count, and its time a simulated ns

**Seen:** the closed-loop transistor deck was CI's critical path (the loop bench at fast: 807 ns of
transistor run in 5929 s, 7.35 s a simulated ns, in the clean-clone CI run of commit c2c4f30). Device
evaluation is about 88% of the transient, and ngspice evaluates every OSDI instance at every Newton
iteration, so the cost goes with the instance count (tool notes; notes/loop-simulation-time.md).

**PSP instances of the deck, by block** (counted from the netlists: spice/pll.spice over the xschem
netlists and the kit's standard-cell netlist, m= units counted once, by a design script not kept in
the repository, on the tree of commit 2fae389, where this note was written):

| block | commit c2c4f30 | now | what changed |
|---|---|---|---|
| div | 233 | 189 | ratio register of four C2MOS latches (6 each) on a three-inverter clock (30) in place of four kit dlhq latches and their gate inverter (74); the four tspc23 cells (144), the retiming flop (9) and the fb driver (6) as they were |
| pfd | 112 | 46 | two semi-static flops with keepers, a nor2 reset through two inverters, in place of two kit dfrbp flops, and2 and a four-inverter delay; the output stages as they were |
| cp | 82 | 82 | |
| vco | 68 | 68 | |
| vtmon | 48 | 36 | no kit buf_2 drivers, no precharge devices on the latch inputs |
| bias | 19 | 19 | |
| buf | 13 | 13 | |
| spice/pll.spice in all | 575 | 453 | |
| the bench's kit cells (reference receiver, tie cells, ratio buffers, hi/lo loads) | 32 | 32 | |
| the deck | 607 | 485 | 20% fewer |

and 38 rppd in both.

**Time points:** the count of accepted points a simulated ns depends on the loop's state as much as on
the cells. At fast the new deck's first 50 ns take about 258 points a ns (12728 accepted points in 49.6 ns),
where the c2c4f30 deck's took 186 (the loop bench's fast main deck of each tree, run alone in ngspice;
the deck variants below are edits of it not kept in the repository, on the tree of commit 2fae389); the
cause is not the new detector: the old detector in the same deck gives 258 a ns too once its DN flop
starts cleared (the deck with the old detector, idle against left set), and
186 with its DN flop left set by the operating point, as the c2c4f30 bench started it (the pump then
sinks until the first reference edge and vtune falls from 0.64 to 0.47 V in 9 ns; notes/loop-start-
detector-state.md). With the start the bench now makes (the detector idle, vtune at its preset), the
whole fast run averaged 3.80 s a simulated ns on a machine loaded by eight other runs (`python3
benches/loop.py loop --corner fast --dir DIR` on the tree of commit 2fae389).

**Time a simulated ns, alone on one core** (each deck run by itself on the otherwise idle machine, one
after the other, after the clean-clone CI run of commit bee09f8; the fast corner; transistors
(schematic)):

| deck | simulated | transient | s a simulated ns | accepted points a ns | Newton iterations a ns | ms an iteration | deck of |
|---|---|---|---|---|---|---|---|
| c2c4f30's cells and solver, from this bench's start (detector idle, vtune at its preset) | 25 ns | 124.9 s | 5.00 | 226 | 883 | 5.66 | c2c4f30's cells, edited start |
| the present cells with `.options klu`, the same start | 25 ns | 100.3 s | 4.01 | 256 | 1001 | 4.01 | 2fae389 |
| c2c4f30's loop bench as it was (its start: DN flop left set, vtune falling) | 46.8 ns | 196.3 s | 4.20 | 196 | 752 | 5.59 | c2c4f30 |
| the present loop bench's main deck | 49.6 ns | 207.0 s | 4.17 | 257 | 1003 | 4.16 | 2fae389 |

From the same start the present deck is 1.25 times faster a simulated ns: each Newton iteration costs
1.41 times less (20% fewer instances and KLU), and it takes 13% more accepted points a ns. The last
two rows are not a like-for-like pair: the c2c4f30 bench started with the pump sinking, where the deck
takes fewer points a ns. In the clean-clone CI runs, sharing the machine with the other benches, the
loop at fast went from 807 ns in 5929 s (7.35 s a ns, commit c2c4f30) to 703 ns in 2817 s (4.01 s a ns,
commit bee09f8), and CI from 129 min 48 s to 54 min 42 s (notes/ci-time-critical-path.md).
