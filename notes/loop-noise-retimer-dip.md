# loop noise: the divider's edge read off a dip of the retiming flop's qn

- Seen: the first version of tools/loop_noise.py read each stage of fb's rising edge forwards, from
  the first crossing of vdd/2 after the settle time: qn "fell" at 5.151 ns, but o1 rose only at
  6.862 ns and fb at 6.984 ns, so qn's figure (slew 11.6 V/ns, 5.4 fF, 259 fs conservative) belonged
  to another event (slow, ss 1.14 V 105 C, N = 24 at 3.6 GHz; transistors, schematic divider;
  a design run of the tool's first version on the tree of commit 2707f15, where this note was written).
- Cause: while fb is low, qn dips once every clk cycle, at each clk rise, from 1.14 V to 0.542 V for
  about 10 ps (qn falls through vdd/2 at 5.151, 5.430, 5.706 ... ns and rises again 10 to 16 ps
  later; the same tool's divider deck with every node saved, on the same tree). The flop's last stage evaluates on clk (MNrqc)
  while its stage-2 node yr, precharged high in the low phase, has not yet fallen, so MNrqc and MNrq
  conduct together for a moment. div_fbdrv's first inverter filters it: o1 stays under 29 mV.
- Fix (in the measurement): the path is read backwards: fb's first rise after the settle time is the
  edge, and each earlier stage's edge is its last crossing before the next stage's (qn at 6.818 ns,
  35.3 V/ns, 101 fs conservative). A test holds a glitch before the edge and checks the edge read.
- Open, outside the measurement: the dip reaches 47% of vdd at slow, 105 C; the divider's own text
  does not mention it. Not changed here (spice/div.spice is not this block's).
