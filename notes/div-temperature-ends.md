# div: misdivision at the slow corner cold and at the fast corner hot (fixed; slow corner short of 4.2 GHz)

**Seen:** divider_speed runs at -40 and 105 C at every corner. In the sign-off run of commit 21e6b38
(div bench, buf driven at 0.5 V a side through 75 ohm) the slow corner at -40 C divided every ratio
from 20 to 29 right only up to 3.6 GHz (at 3.75 and 3.9 GHz each odd N came out as N + 1), and the
fast corner at 105 C at no frequency from 2.7 GHz up (N = 28 and 29 came out as 20 and 21). The other
four runs reached 4.2 to 5.7 GHz.

## 1. Slow corner cold: cell 0's swallow flop recovered too late

**Cause** (design runs of the div bench's deck with the cells' inner nodes saved, the deck edited by
hand and not kept in the repository, on the tree of commit 7147e43, where this note was written;
transistors, schematic; times at vdd/2): at ss, 1.14 V, -40 C and 3.9 GHz (256 ps
a period) flop B of cell 0 must see A fall within one input period: after the edge at which it
captures the swallow, its stage-1 node xb (NAND of A, m1 and p0) can recharge only through A's fall,
since m1 is still high. That path, fin -> stage 2 -> stage 3 (An, 110 ps) -> inv1 (A, 173 ps; inv1
drove fout's 12 um, the modout NAND and flop B, about 20 um of gate) -> two 3 um PMOS in series,
put xb at vdd/2 248 ps after the edge, 8 ps before the next one; bn0 then rose a whole period late
and the odd N lasted N + 1 (runs ss_m40_3p9, ss_m40_3p9_static5). At 105 C m1 happened to miss that
first edge and the swallow came two periods later. The drive amplitude played no part (0.4 V a side
moved cell 0's delays by under 2 ps).

**Fix** (xschem/tspc23.sch): flop B takes A from an inverter of its own, invb (2/2 um, net ab), which
drives only flop B's two A devices (5.5 um of gate); inv1 keeps fout and the modout NAND. Two
transistors a cell. With it xb recovers 188.6 ps after the capturing edge at 4.2 GHz (49 ps before
the next edge; bn0 back 93 ps after it, within the 118 ps of clk high), against 248 ps at 3.9 GHz
before (run exp/F1_ss_m40_4p2_sw, div bench deck, ss, -40 C, 0.338 V a side; transistors,
schematic). Tried and not kept: flop B also fed by Bn (a NAND4, so that a capture clears itself at
once; netlist variants in the same edited deck): it recovered at the slow corner cold but the longer
stack and the precharged node made m1's set-up longer than its hold, and at ss, 105 C, 3.9 GHz cell 0
or cell 1 missed its swallow altogether; and flop B's PMOS at 6 um (run whatifA), which loads the
clock.

## 2. Fast corner hot: leakage emptied a dynamic node of cell 3's swallow flop

**Cause** (same folder; runs ff_105_3p9, ff_105_3p9_static13, ff_105_3p3_static12): after cell 3
captures its swallow, A falls while f2 is high, and its PMOS joined the node between the clocked PMOS
(then at the top, next to vdd) and the data PMOS, charged to vdd, to the floating low xb3: charge
sharing lifted xb3 to about 0.29 V (0.303 V at most). At ff, 1.26 V, 105 C the 3 um MNby then
conducted below threshold, and over cell 3's fin-high phase, which grows by one input period per
step of the ratio (2.27 ns for N = 29 at 3.9 GHz), yb3 fell from 1.26 to 0.55-0.61 V, bn3 was read as
1, cell 3 divided by 2 instead of 3, and the period lost 8 input periods. Flop A has the same stage 1
and the same exposure (An falls while fin is high after A has captured a 1).

**Fix** (xschem/tspc23.sch, both flops, every cell): the clocked PMOS moved next to x (vdd -> data
PMOS in parallel -> node ta or tb -> clocked PMOS -> x). A data PMOS that turns on while fin is high
now charges only the node above the clocked PMOS. In cell 3, over the same long phases xb3 stays at
-0.21 to -0.14 V and yb3 above 1.09 V (the same edited deck, static ratio 13 at 3.9 GHz:
every period 29; a variant at static 12 at 3.3 GHz: every period 28; transistors,
schematic). No transistor and no clock load added.

## 3. The bench's drive

The bench drove buf at 0.5 V a side at every corner. It now drives it at the VCO's own single-side
swing on band 31 at vtune 0.9 V (the highest frequency the divider sees), measured at each corner and
temperature from benches/buf.py's deck (a design script on that deck, not kept in the repository, on
commit 93fe14d's VCO; `python3 benches/div.py --vco-swing CORNER TEMP DIR` makes the same measurement;
table SWING in benches/div.py): typical 0.474 / 0.549 V, slow 0.338 / 0.422 V,
fast 0.550 / 0.686 V at -40 / 105 C. `python3 benches/div.py --vco-swing CORNER TEMP DIR`, the same deck
and measure in the bench, gave the same figures where rerun (slow, -40 C: 0.338 V at 3.716 GHz,
swing/repo_slow_-40; fast, 105 C: 0.686 V at 3.936 GHz, swing/repo_fast_105).

## Result

div bench on the fixed cell (tspc23 of 36 transistors, 34 before; div 233 transistors, 225 before),
buf at the VCO's swing, `python3 benches/div.py CORNER DIR TEMP` on the tree of commit 7147e43;
transistors, schematic; fmax is
the highest passing frequency of the bench's search (5.7 GHz its highest step), with the wall time of
each bench on a shared 8-core machine, three benches at a time (12.5 to 20 minutes; 4 or 5 runs each):

| corner | -40 C | 105 C |
|---|---|---|
| typical (tt, 1.2 V) | 5.7 GHz at 0.474 V (810 s) | 4.35 GHz at 0.549 V (1080 s) |
| slow (ss, 1.14 V) | 4.05 GHz at 0.338 V (806 s) | 4.05 GHz at 0.422 V (749 s) |
| fast (ff, 1.26 V) | 5.7 GHz at 0.550 V (1202 s) | 5.7 GHz at 0.686 V (857 s) |

Before (sign-off run of 21e6b38, 0.5 V a side): 5.7 / 4.35, 3.6 / 4.2, 5.7 / none. At 80% of the swing:
slow, -40 C at 0.270 V a side: fmax 3.9 GHz (4.05 fails, odd N four long; bench F1_slow_-40_x0.8,
1035 s); fast, 105 C at 0.549 V, design runs of the bench deck with the fixed cell (every ratio swept):
right at 3.5 GHz (the loop's low end, where cell 3's holds are longest: 2.83 ns, xb3 at most
-0.125 V, yb3 at least 1.094 V; exp/final_ff_105_3p5_x0.8) and at 3.9 GHz (exp/final_ff_105_3p9_x0.8).

## Still open

- The slow corner stops at 4.05 GHz (3.9 GHz at 80% of the cold swing), short of the 4.2 GHz aimed
  for, and slow, 105 C is 0.15 GHz below its old figure (4.2 GHz at 0.5 V a side). At 4.2 GHz cell 1's
  modulus output m1 reaches cell 0 within about 10 ps of its first chance to swallow (4 ps before that
  clk edge at -40 C, 8 ps after it at 105 C), and cell 0 swallows two periods later (m1 is still high).
  At -40 C modout of cell 0 (A AND m1) then pulses twice in the cycle, from 116 ps after one clk edge
  to 70 ps after the next and again from 213 ps after that edge; the retiming flop samples the first,
  spurious pulse and fb marks the cycle early: odd N come out N + 1 (exp/F1_ss_m40_4p2_sw). At 105 C
  odd N come out N + 2 (exp/F1_ss_105_4p2_sw; not traced further). The delay from a clk edge to m1
  (about 470 ps at ss, two input periods at 4.2 GHz) sets where this lands; 30 ps less of it (inv1's NMOS 3 um, finv's PMOS 10 um, a skewed
  modout gate: exp/F1s_*) did not move the failure. A modout that cannot pulse twice (taken from the
  swallow flop's own state, so that it changes only just after fin edges) would cure it, but changes
  the cell's state machine and the ratio register's timing from m3; not done.
- Tried and not kept, all at ss: flop B's stage 1 fed by Bn as well (see 1.).
- buf's clock load: the clocked devices on fin are the same four per flop at the same sizes. buf bench
  on the fixed cell at the slow corner, -40 C (the VCO's least swing): duty_pct = 48.45 (clkb on band 31;
  clk 49.04 to 49.11%; `python3 benches/buf.py slow DIR -40` on the tree of commit 7ee0812, where this
  was written, 89 s; transistors, schematic).
