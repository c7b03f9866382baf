# Loop: the slow corner's lock figure read on its settling tail

**Seen:** in the sign-off run of commit 75f5ad3 (the redrawn buffer; 120, 124 and 120 reference
cycles) lock_corners was met, but at slow with 18.4 ps of 20: the TIE peak to peak over the trailing
200 ns was 21.0, 27.2, 29.0 and 24.7 ps at 0.65, 0.70, 0.75 and 0.80 us, and the mean time error per
reference period fell from +16 to -20 ps over the last 400 ns, flat only over the last 50 ns
(waveform of build/signoff/pll/spec/loop/slow in that run, read with tools/loopmeas.py).

**Cause:** the buffer's gate load moved the tank about 0.1% down, so the model's preset at slow
moved from band 29 at 0.615 V to band 30 at 0.50 V; from there the phase settles on a slower tail
(the filter's zero, a time constant of about 1 us) than the model's predicted lock (728 ns) allows
for in 124 cycles. The run's window still held that tail; the loop was not unstable.

**Fix:** the slow run is 140 cycles (benches/loop.py CYCLES). In the sign-off run of commit 3a0ba66
it gave 16.7 and 12.2 ps at 0.85 and 0.90 us and 8.57 ps at its end (0.94 us). At 2.93 s a simulated
ns against 3.89 at fast, the slow run still ends before the fast one (48 against 55 minutes there).
