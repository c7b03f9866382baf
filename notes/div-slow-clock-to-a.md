# div: cell 0 misdivides at 3.9 GHz at the slow corner (first sizing)

- Seen: benches/div.py deck at 3.9 GHz, slow corner (ss, 1.14 V, 105 C): fb periods of 16, 20, 18, 22, 20, 28 ...
  input periods where 17, 18, 19 ... were due (every odd ratio lost, extra periods elsewhere); typical passed.
- Cause: two slow paths. buf's clk reached only 0.04-1.08 V with about 100 ps edges (stage 3 at n 10 / p 20 um
  behind a 4/8 um stage 2, loaded by the ADC pin, the divider and its wire), and in tspc23 the path fin -> stage 2
  -> stage 3 -> inv1 (A) took about one whole input period: A was still moving at the next clock edge, so flop B
  (NAND3 of A, modin, p) captured a wrong value.
- Fix: tspc23 widths about doubled on that path (stage 2/3 NMOS 3 um, stage 3 PMOS 4 um, inv1 2/4 um, finv 4/8 um,
  stage 1 3 um PMOS); buf stages 3/6, 6/12, 16/32 um with 150 fF coupling capacitors.
- Run: the first-cut div bench's deck div_3p900 at slow, before and after the change, on the tree of
  commit 9f069ee, where this note was written.
