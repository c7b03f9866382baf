# div: the bench's operating point fails with the latch ratio register

- Seen: benches/div.py at typical: "Transient op failed, timestep too small" after gmin and source stepping, once
  the ratio register became four sg13g2_dlhq_1 latches and the ratio source an XSPICE counter (with kit flops it
  converged by source stepping).
- Cause: the TSPC flops' dynamic nodes and the transparent latches give the DC solution no unique state.
- Fix: `option rshunt=1e8` in the benches (100 Mohm from every node to ground: a 0.5 us time constant on a 5 fF
  dynamic node, far beyond the cells' longest hold of about 2 ns); the operating point then converges by gmin
  stepping or source stepping; 1e10 still failed at the slow corner (design decks op1.cir to op3.cir,
  not kept in the repository; op3.cir passes).
- Run: the first-cut div bench's deck div_3p900 at typical and slow, and those decks, on the tree of
  commit 9f069ee, where this note was written.
- Replaced: no bench sets a shunt from its nodes to ground; the divider starts from its power-down state,
  its start run's, held through the operating point (notes/blocks-operating-point-start.md).
