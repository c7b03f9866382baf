# logic bench: the drift case stopped making the tracker step once the search ended on the nearest band

- Seen: with the band search ending on the band nearest its target and the case file of the 5-bit fine
  bank (tests/cases/model_typical.json), the drift case (a cold start at -40 C, N = 24.3, then a ramp
  to 105 C and back, 16000 reference cycles a leg) failed its own check that the ramp makes the tracker
  step: band 21, vtune 0.555 V in lock at -40 C, and the ramp's +0.13 V of vtune never reached vthi, so
  the fine code stayed at 16 all the way (`python3 benches/logic.py --cases drift_ramp`, model with the
  logic, on the tree of commit efe98e4). Under the former rule the search left vtune high in the window,
  and the same ramp always crossed vthi.
- Cause: the case's stimulus relied on the start that the former rule gave. With the nearest band the
  start lies anywhere within about half a coarse step of vmid; a start low in the window at -40 C warms
  to 105 C inside it (and one high in it at 105 C cools to -40 C inside it), which is what the nearest
  band is for, and leaves the tracker untested.
- Fix: the case runs two cold starts, at -40 C and at 105 C, each ramped to the other end and back, and
  asks that the two together make the tracker step; every other check holds for each. On the same tree:
  from -40 C no step (band 21, 0.555 V), from 105 C eight steps down, 16 to 8 (band 22, 0.538 V), no
  loss of lock, no step against vtmon's hi or lo, none missed. The modulator's check now reads each
  start's clk_fb edges from its own reset: read across the second reset it counted one edge at the reset
  as differing from the MASH, since the check follows one reset sequence from the start of the log.
  The logic's fault (tests/faults/logic_drift_sign.patch) is still caught by this case (29534 failures on
  a patched copy).
