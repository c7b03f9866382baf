# Pump bench: the drawn pump's first pulse after the idle start opens the window past the hold check

**Seen:** with the pump and the bias cell extracted (the project's merged extraction, build/pex), the
pump bench at the fast corner (`signoff sim signoff/pll.toml pump --corner fast`, ten mismatch samples,
runs build/signoff/sim.pump.fast of that commit) stopped at sample 10: "the filter's input was at
0.7446 V, not the hold 0.7361 V (more than 8.0 mV off)", so the row got no value from that sample. On
signoff's own extraction of the same layout the pump's layout runs had reached 8.0 mV at fast, sample 9
(notes/cp-layout-static-phase-error.md); on the schematic the largest start was 6.7 to 7.4 mV. The slow
corner ran through (-18.85 to +18.33 ps).

**Cause:** the one in notes/pump-static-hold-start.md: each run starts from an operating point with the
pump idle for ever, where MON has filled the sink's cascode node xn above its level between pulses in the
loop, so the first dn pulse takes less charge and the filter's input (the 1.06 pF C1 in front of R1)
starts the window high. The layout's wiring on xn (11 fF extracted) adds to the charge that first pulse
must take from xn. The bench opened its window after one settling cycle, before the filter's input had
relaxed from that pulse (R1 C1 about 14 ns, two reference periods).

**Fix:** the bench settles two cycles before its window (SETTLE 2 in benches/pump.py; the 8 mV check is
unchanged). Its own evidence holds for this: the charge per cycle is the same from the second cycle on to
0.01 fC, and one against two settling cycles put the zero within 0.02 ps (slow, seed 8, vmid; the
bench's docstring). With it (transistors, pump and bias extracted; runs build/signoff/sim.pump.fast2 and
sim.pump.typ2 of that commit) every sample runs: fast -7.00 to +13.50 ps, typical -11.78 to +16.04 ps.
A run costs one reference period more (four simulated periods instead of three).

**Then seen:** in the clean-clone CI run with two settling cycles, slow sample 1 stopped at vtlo: its
search bracketed the zero (about -16 ps) between -15.03 ps (-0.21 fC a cycle) and -54.36 ps (+8.14 fC,
where the filter's input opened 8.1 mV off the hold, 0.4853 against 0.4772 V). The refinement run,
meant for a pair wider than 13 ps, did not go, because its estimate fell within 1 ps of the near point,
so the far point, whose own charge had moved the filter's input, stayed in the pair that the hold check
judges. **Fix:** where the estimate falls next to a measured point, the refinement runs 3 ps beyond it
towards the far point, so that the pair that gives the zero is two close points (tests/test_pump_bench.py:
that case, linear pump, passes with the nudge and fails the hold check without it). The hold check and
its 8 mV are unchanged.
