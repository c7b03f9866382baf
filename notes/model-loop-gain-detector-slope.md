# Model: the linear loop's gain against the measured detector's slope in lock (the filter resized for it)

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

**Fix:** the linear loop takes the in-lock slope (model/bench.py: loop_dynamics' gain_ratio, from
lock_slope's ratio to the DC currents at the corner's temperature; model/noise.py's operating point
for the jitter estimate the same, passed through bench.jitter_figures), and the filter's R1 and R3
were cut from 13.15 to 10.0 kohm (xschem/lpf.sch; 0.76 times), chosen on the params of the clean-clone
CI run of commit 69df1e9 with the two resistors scaled (model/bench.py's model part, `python3
model/bench.py PARAMS.json DIR`, design runs): bandwidth 1.225 to 1.641 MHz at typical, 1.631 to 1.836
MHz at slow and 1.048 to 1.329 MHz at fast over the covering bands and temperature ends, phase margin
67.4 deg or more, drift_time_error_ps 55.7 / 32.5 / 46.9 ps, cold_lock_us 26.71 at each corner (model).
Cutting R rather than raising C2 as well: scaling C2 by 1/0.76 or 1/0.76^2 with it shortened the model's
lock from the loop bench's start by 1 to 4% only (646 / 579 / 679 ns with C2 kept, typical / slow /
fast, against 519 / 479 / 546 ns before; pll_model.phase_step on the loop bench's model params of that
run). On the drawn filter, in the clean-clone CI run of commit d0649e4 (the model bench's own block
measurements; model): bandwidth 1.058 to 1.837 MHz, phase margin 67.4 deg or more, the in-lock ratio
1.218 / 1.288 / 1.153, drift_time_error_ps 57.9 / 32.4 / 47.4 ps, the jitter at slow 0.585 ps against
0.551 ps (the MASH share 0.352 against 0.255 ps: the filter's upper poles 1/0.76 times higher pass more of
its high-offset noise); and on transistors (loop bench) lock_tie_pp_ps 3.78 / 2.56 / 5.47 ps and
step_error_pct 2.49 / 4.03 / 2.63 %, the loop at fast 35.5 min against 32.5 (a run of 786 ns against 672). The pump code
table (rtl/regs.sv) is unchanged: at code 3 the fast corner's bandwidth at -40 C would be 0.88 to
0.97 MHz on bands 0 to 14, under the row's 0.975 MHz (the same params, loop_dynamics with the in-lock
ratio). The cost: the bias cell's vmid settles later after pd's fall, since the filter draws more
current through the smaller R1 (bias_start at slow, 105 C, on the schematic: 1311.5 ns against 998.7 ns
with the 13.15 kohm filter, `python3 benches/bias_dc.py --corner slow --temp 105 --rundir DIR` with the
bench's filter load at either length; limit 2000 ns).
