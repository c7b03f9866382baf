# Loop filter designed with 2 pi too much loop gain

**Seen:** a linear time-domain check of the first filter (R1 = 2.16 kohm, C2 = 323 pF, designed for
1.5 MHz) rang at about 0.18 MHz after a 1 ns phase step and took over 6 us to settle, where a
1.5 MHz loop settles in about 1.3 us.

**Cause:** `open_loop` in model/loop_design.py took the detector and pump gain as Icp A/rad; a
phase-frequency detector with a pump gives Icp/(2 pi) A/rad (Icp for a whole cycle of phase). The
model's loop gain was 2 pi too high, so the filter it placed gave the real loop a crossover far
below the target and a phase margin near 20 degrees.

**Fix:** the detector gain is Icp/(2 pi) in `open_loop` and in `place`. The filter was designed
again from the measured pump current (102 uA at icp = 3) and VCO gain (110 MHz/V): R1 = R3 =
13.4 kohm, C1 = 2.1 pF, C2 = 74 pF, C3 = 1.23 pF in all (model: crossover 0.92 MHz, phase margin
60.9 deg, bandwidth 1.50 MHz). tests/test_loop_design.py checks |G| against the hand formula
Icp R1 Kvco / (2 pi N f), which the old code misses by 2 pi.
