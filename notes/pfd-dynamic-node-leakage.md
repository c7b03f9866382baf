# pfd: a cleared dynamic node leaked up and fired the flop at the fast corner, hot

- Seen: ref held high 1 us after the flops had cleared (ff, 105 C): the up flop's dynamic node au rose
  from 0 to 0.42 V in 500 ns and to the rail by 1 us, and up went high with no edge (MPU1 0.5u/0.13u;
  transistors, schematic, the detector's hold deck, not kept in the repository, on the tree before
  commit 232ed2e, where this note was written). 50 ns held (au 0.15 V).
- Cause: while ref is high a cleared au is held only by the leakage balance of MNU1 (off, gate rst)
  against MPU1 (off, gate ref, in series with MPU2, on) and the keeper MKU (off): at ff and 105 C the
  short pmos MPU1 leaked more than MNU1.
- Tried: an nmos keeper on au (gate bu) as well as the pmos one. It fights au's precharge through the
  two series pmos while ref is low: au sat at 0.79 V with 0.3u/1u and at 1.12 V (typical) with 0.15u/2u,
  which made the flop 60 ps slower and its pulses shorter (the detector's test deck). Not kept.
- Fix: MPU1/MPD1 at l=0.3u (the longer length cuts the off-state leakage, and the precharge has the
  whole low half of the reference period): with 0.3u/0.3u against MNU1 0.5u au rose to 0.07 V in 500 ns
  and 0.24 V in 5 us, with no output (the hold deck held 5 us, fast, 105 C); the present 0.6u/0.3u
  against MNU1 1u, 0.13 V in 5 us (the same deck on the tree of commit ce75b39). A request that is on (au high) is held by the keeper MKU.
