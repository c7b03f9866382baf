# pfd: the first lean flops with a reset through two inverters gave pulses too short for the pump

- Seen: the lean detector (two dynamic flops with D tied high, reset = nor2 of the request nodes bu and
  bd, then two kit inv_1) with MNU1/MND1 0.5u and MPU4/MPD4 1.5u: the later pulse about 166 ps at
  typical with 120 fF a line, and upb stopped at 0.30 V instead of reaching vss (transistors,
  schematic, the detector's test deck, not kept in the repository, on the tree before commit 232ed2e,
  where this note was written; the former cell gave 198 ps and 0.09 V in the same deck).
- Cause: the dynamic flops clear in two fast stages (au falls, bu rises), where the kit flops took
  about 470 ps from RESET_B to Q; the loop from the later edge to the end of both pulses was three gate
  delays shorter than the former cell's gated outputs gave.
- Fix: the flops' clearing devices smaller against the loads they drive (MNU1 0.5u with MPU4 0.8u,
  222 ps and upb to 0.08 V in that deck at typical; the present flop, every width doubled for mismatch,
  notes/pfd-flop-mismatch.md: 197 ps and 0.11 V), with the same two inverters.
  Four inverters (239 ps with the first flop) or a kit nand2 of the buffered requests su/sd (274 ps at
  typical, 392 ps at slow: su's slow edges sit in that loop) gave longer overlaps than needed (the same
  deck).
