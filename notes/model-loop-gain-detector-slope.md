# Model: the linear loop's gain against the measured detector's slope in lock

**Seen:** model/loop_design.py, from which the model bench's bw_mhz and pm_deg come, takes the detector
and pump's gain as the pump's mean DC current, (i_up + i_dn)/2. The measured charge table (model/blocks.py
item 2b) is steeper: its least-squares slope within +-100 ps of zero is 1.69 times (typical), 1.50 times
(fast) and 1.81 times (slow) its slope from 300 to 1000 ps, which lies within about 1% of the DC
currents. In lock the modulator spreads the pairs' pin offsets over about -0.38..+0.53 ns (N = 24.3), so
the slope that the loop sees, the table's slope averaged over those offsets (model/bench.py lock_slope),
is 1.19 (typical, icp 3), 1.11 (fast, icp 4) and 1.24 (slow, icp 3) times (i_up + i_dn)/2. With it in
loop_design's place the bandwidth at slow, 105 C, goes from 1.76..1.79 MHz to 2.18..2.22 MHz over bands
21 to 31, and at -40 C (that ratio applied to the pump measured there) from 1.82..1.88 MHz to
2.27..2.33 MHz, against the row's 2.025 MHz; the phase margin falls by 0.8 (fast) to 3.6 (slow) degrees (model figures:
`python3 benches/loop.py model --corner typical|fast --dir DIR` at commits feb9ce0 and 4a725c1, and the
same block measurements and model figures without the jitter estimate at slow, model/blocks.py
measure(charge_table=True) and model/bench.py model_figures at commit 7fe999f, two processes).

**Cause:** the detector's reset ends the pulses later, counted from the later edge, when the edges
arrive together (notes/model-frac-spur-detector-bend.md), and in lock about a third of the pairs fall
within +-100 ps, where the charge a cycle is up to 2.3 times as steep.

**Fix:** open. loop_design's gain is left at (i_up + i_dn)/2, so bw_mhz and pm_deg are unchanged by the
charge table; the model bench prints, for each band, the bandwidth and margin with the near-lock slope
and with the in-lock mean slope beside them. Taking the in-lock slope would put slow's bandwidth over
its limit until the band-to-icp table or the filter is sized for it (or the detector's bend is removed).
