# div: misdivision at the slow corner cold and at the fast corner hot (fix not yet made)

**Seen:** divider_speed runs at -40 and 105 C at every corner. In the sign-off run of commit 21e6b38
(div bench, buf driven at 0.5 V a side through 75 ohm) the slow corner at -40 C divides every ratio
from 20 to 29 right only up to 3.6 GHz (at 3.75 and 3.9 GHz each odd N comes out as N + 1), and the
fast corner at 105 C at no frequency from 2.7 GHz up (N = 28 and 29 come out as 20 and 21). The other
four runs reach 4.2 to 5.7 GHz.

**Cause** (design runs of the div bench's deck with the cells' inner nodes saved, run folder
/work/runs/div19; transistors, schematic; times at vdd/2):
- *slow, -40 C, 3.9 GHz: cell 0's swallow flop (flop B) recovers too late.* When cell 1's modulus
  output m1 arrives just before the first clock edge at which cell 0 can swallow (45 ps before it),
  flop B's input node xb0 (NAND of a0, m1 and p0) can recharge only after a0 falls, through its two
  3 um PMOS in series: a0 falls 176 ps after that edge and xb0 crosses vdd/2 248 ps after it, 8 ps
  before the next edge (one input period is 256 ps). bn0 then rises a whole period late, flop A sees
  two swallow edges, and an odd N lasts N + 1. At 105 C m1 arrives 28 ps before that edge and misses
  it, the swallow comes two periods later, and xb0 recharges through the modulus PMOS in time. With
  a fixed ratio (no ratio change at all) the fault is the same, so neither the ratio bits nor the
  retiming flop cause it; the buffer's clk is not slower cold (20-80% rise 40 ps cold, 45 ps hot) and
  a drive of 0.4 V a side moves cell 0's delays by under 2 ps. At 3.6 GHz xb0 is high 26 ps before
  the edge.
- *fast, 105 C: leakage discharges a dynamic node of cell 3's flop B.* After cell 3 captures its
  swallow, a3 falls while f2 is high, and charge shared from the precharged node above lifts the
  floating xb3 to about 0.29 V (the same at -40 C). At ff and 105 C the 3 um MNby then conducts
  below threshold: over the hold phase, which grows by one input period for each step of the code,
  yb3 falls (from 1.26 to 0.61 V in the 2.27 ns of code 13 at 3.9 GHz; to 1.12 V at -40 C), MPbq
  lifts bn3 towards the threshold, and from a hold of about 2.1 ns bn3 is read as 1: cell 3 divides
  by 2 instead of 3 and the period loses 8 input periods (the ratio's top bit). At 3.9 GHz codes 8 to
  12 still hold (bn3 0.14 to 0.61 V before the next f2 edge), 13 and 14 fail; at 3.3 GHz code 12
  fails as well. r3 and the ratio latch's output stay at the rail, so the ratio path is not involved.

**Trial changes** (design runs in that folder only, one condition each; nothing changed in the
cells): cell 0's two flop-B PMOS at 6 um made a fixed ratio divide right at 3.9 GHz at the slow
corner, -40 C (xb0 0.92 V at the next edge), but bn0 then sits at 0.42 to 0.63 V between the two
edges because m1's set-up to the first edge is itself only 37 to 45 ps. In cell 3, the clocked PMOS
moved to the output side of flop B's input gate kept xb3 at ground and yb3 at or above 1.13 V, and
codes 12 and 13 divided right at 3.3 and 3.9 GHz, at the fast corner, 105 C only.

**Fix (not yet made):** in tspc23, flop B's recovery in cell 0 must take less than an input period
minus the set-up at the slow corner cold (wider pull-up, or a0 relieved of fout and the modulus NAND
by an inverter of their own), with m1 kept out of cell 0's set-up window; and the dynamic nodes of
the slower cells must hold for the longest hold phase at the fast corner hot (the clocked device at
the output side of each input gate, a keeper, or static flops in cells 2 and 3, which run at a
quarter and an eighth of the input). Flop A has the same topology as flop B and was not checked.
Until then divider_speed stands in signoff/pending with these figures.
