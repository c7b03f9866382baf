# Model: the linear loop's gain against the measured detector's slope in lock

**Seen:** model/loop_design.py, from which the model bench's bw_mhz and pm_deg come, takes the detector
and pump's gain as the pump's mean DC current, (i_up + i_dn)/2. The measured charge table (model/blocks.py
item 2b) is steeper: its least-squares slope within +-100 ps of zero is 1.69 times (typical), 1.50 times
(fast) and 1.81 times (slow) its slope from 300 to 1000 ps, which lies within about 1% of the DC
currents. In lock the modulator spreads the pairs' pin offsets over about -0.53..+0.53 ns (N = 24.3), so
the slope that the loop sees, the table's slope averaged over those offsets (model/bench.py lock_slope),
is 1.22 (typical, icp 3), 1.15 (fast, icp 4) and 1.29 (slow, icp 3) times (i_up + i_dn)/2. With it in
loop_design's place the bandwidth at slow, 105 C, goes from 1.73..1.82 MHz to 2.25..2.35 MHz over the
covering bands, and at typical, 27 C, from 1.38..1.78 MHz to 1.74..2.22 MHz, against the row's 2.025 MHz
(model figures: model/bench.py detector_gain on the params of the model bench's runs in the clean-clone
CI run of commit a9a3f47, on the tree of the commit that wrote this).

**Also seen:** the first lock_slope read each period's last completed pair (the run's phase_error_s),
which drops a lagging pair whenever the next completes in the same period, as model/noise.py's duty had
already found: it gave offsets of -0.38..+0.51 ns with a mean of +127 ps at slow and ratios of 1.19,
1.11 and 1.24 (typical, fast, slow), 2.18..2.22 MHz at slow (the same params). lock_slope now reads each
reference edge's pair once through pll_model.locked_pair_errors, which the duty uses too (mean -3 ps).

**Cause:** the detector's reset ends the pulses later, counted from the later edge, when the edges
arrive together (notes/model-frac-spur-detector-bend.md), and in lock about a third of the pairs fall
within +-100 ps, where the charge a cycle is up to 2.3 times as steep.

**Fix:** open. loop_design's gain is left at (i_up + i_dn)/2, so bw_mhz and pm_deg are unchanged by the
charge table; the model bench prints, for each band, the bandwidth and margin with the near-lock slope
and with the in-lock mean slope beside them. Taking the in-lock slope would put slow's bandwidth over
its limit until the band-to-icp table or the filter is sized for it (or the detector's bend is removed).
