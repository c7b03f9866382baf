# pfd: the first lean flops with a reset through two inverters gave pulses too short for the pump

- Seen: the lean detector (two dynamic flops with D tied high, reset = nor2 of the request nodes bu and
  bd, then two kit inv_1) with MNU1/MND1 0.5u and MPU4/MPD4 1.5u: the later pulse about 166 ps at
  typical with 120 fF a line, and upb stopped at 0.30 V instead of reaching vss (transistors,
  schematic, /work/runs/w25-pfd/explore/run_A_typical; the former cell gave 198 ps and 0.09 V in the
  same deck, run_OLD_typical).
- Cause: the dynamic flops clear in two fast stages (au falls, bu rises), where the kit flops took
  about 470 ps from RESET_B to Q; the loop from the later edge to the end of both pulses was three gate
  delays shorter than the former cell's gated outputs gave.
- Fix: the flops' clearing devices smaller against the loads they drive (MNU1 0.5u with MPU4 0.8u,
  222 ps and upb to 0.08 V in that deck, explore/tb_func_H4_typical_27; the present flop, every width
  doubled for mismatch, notes/pfd-flop-mismatch.md: 197 ps and 0.11 V, tb_func_H5_typical_27), with the
  same two inverters.
  Four inverters (239 ps with the first flop) or a kit nand2 of the buffered requests su/sd (274 ps at
  typical, 392 ps at slow: su's slow edges sit in that loop) gave longer overlaps than needed
  (run_B_typical, run_C_typical, run_C_slow).
