# div: the slow corner, 105 C, divided right only to 3.75 GHz after the power-down was added

- Seen: `python3 benches/div.py slow DIR 105` at commit ac33e9b (the divider and buf with their
  power-down) gave fmax_ghz = 3.750: 3.9 GHz failed with fb periods of 2 and 19 input periods (N = 21
  both; transistors, schematic). The other five corner and temperature points were 4.05 to 5.7 GHz.
  Commit 0811431 (before the power-down, with 100 Mohm from every node to ground) gave 4.05 GHz there.
- Bisection: the bench's deck at 3.9 GHz alone (slow, 105 C, commit ac33e9b, the built netlists changed
  in a scratch copy), one change reverted at a time: without MNpd in tspc23: fails; without MPpd in
  the divider: fails; buf's bias without MNRB and MPPD and with RB at 7.2 um: passes; buf's rf3 straight
  to its output, no pass gate: passes; the cells as they are with 100 Mohm from every node to ground:
  passes. No one change costs the speed. Written out, cell 0's nodes show why: cell 1's modout m1
  reached cell 0's flop B 28.3 to 29.1 ps before the clk edge at which it is to be taken, in every
  variant (29.0 ps at commit 0811431's cells and bench; 28.5 ps at ac33e9b; 29.1 ps without MNpd, whose
  drain on An is the one measurable cost, 0.6 ps), and flop B half-captured there: Bn dipped to 0.44 V
  at 0811431 and to 0.51-0.53 V (its switching point is near 0.57 V) at ac33e9b. The swallow was then
  taken at that edge or the next from cycle to cycle. Whether a variant passed depended on how those
  half-levels settled, not on a timing it moved.
- Cause: the path from a clk edge to m1 at cell 0 (clk -> An0 -> A0 -> fout0 -> An1 -> A1 -> m1, two
  input periods: 110.7, 122.4, 63.2 and 187.4 ps in its four parts at ss, 1.14 V, 105 C) left flop B's
  decision point at 3.9 GHz, with no margin before or after the power-down. A frequency at which m1
  comes this close to the edge always exists. Below it the swallow is taken at the first edge, above
  it at the next (the two-period-late swallow of the slow corner's 4.2 GHz, notes/div-temperature-ends.md).
  Only near it do periods come out wrong. It sat at the bench's first step.
- Fix (xschem/tspc23.sch): inv1 (A) from 2/4 to 3/6 um, modout's NAND from 1.2/1 to 2.4/2 um and
  its inverter from 1/2 to 2/4 um. At 3.9 GHz, slow, 105 C, m1 now comes 53 ps before the edge (A1 to
  m1 22 ps sooner, A0 to fout0 7 ps sooner, 5.7 ps lost to the added gate on An and on fout0), and Bn
  falls to 0.04-0.12 V at the first edge (a clean capture). The decision point should move up by about
  half the gained time per input period, from 3.90 to about 4.1 GHz (estimated, not run). The loop's
  highest frequency at that corner and temperature is 3.70 GHz (band 31 at the top of vtune), where m1
  comes about 80 ps early.
- Tried in the same deck and not kept:
  - the wider NAND alone: 3.5 ps gained;
  - the wider inverter alone: 12 ps lost (its gate slowed the 1.2/1 um NAND);
  - the NAND on invb's output (ab) with invb at 3/3 um: 8 ps gained and 3.9 GHz passed, but the div
    bench then failed 4.05 GHz at the slow corner at both ends and 5.7 GHz at typical, -40 C (fb periods
    one or two input periods off; not examined further);
  - a modout of one NOR gate from An: 95 ps sooner, but the swallow then comes so early that cell 0's
    modout pulse ends before any clk edge can retime it (no fb edge);
  - stage 3's An PMOS at 5 or 6 um with the fix: failed 3.9 GHz at slow, 105 C;
  - inv1 at 2.5/5 um: passed 3.9 and 4.05 GHz at slow, 105 C, and failed 4.05 GHz at slow, -40 C.
- Open: with the fix the slow corner at -40 C divides right to 3.9 GHz, not to 4.05 GHz as before. At
  4.05 GHz the periods of N = 21, 23 and 25 come out one input period too long (an extra swallow), so
  there is no step of margin above the limit there. Not examined: whether this is the same decision
  point reached from the other side (m1 now early enough at -40 C that the swallow is taken at the
  first edge where it used to be taken at the next), or flop B's recovery path through An, which carries
  3 um more gate.
- After the fix, at commit fbf990d (transistors, schematic; `python3 benches/div.py CORNER DIR TEMP`, wall
  time of each bench, four side by side on a shared machine): typical -40 C 5.700 GHz (362 s),
  typical 105 C 5.400 (454 s), slow -40 C 3.900 (348 s), slow 105 C 4.050 (330 s), fast -40 C 5.700
  (363 s), fast 105 C 5.700 (360 s). `python3 benches/buf.py slow DIR -40`: duty_pct = 48.68,
  pd_current_ua = 0.001509 (106 s); `python3 benches/buf.py fast DIR 105`: duty_pct = 50.28,
  pd_current_ua = 9.147 (52 s; the divider's share 0.93 uA, 0.84 uA before, for its wider devices'
  leakage). In power-down clk is 0 V, clkb at vdd and fb at 0 V at both points. The buffer's planted
  width fault (its patch applied to a copy) gives duty_pct = 38.06 at fast, 105 C.
