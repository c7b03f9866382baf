# Model: the bandwidth and margin rows and the edge-by-edge loop had the filter cell alone

**Seen:** the model bench's bw_mhz and pm_deg rows (pll_model.linear_view) and the edge-by-edge loop
(LoopModel and phase_step: the cold start, the drift ramp, the fine step, the fractional spurs and the
loop bench's comparison with the transistor loop) took R1, C1, C2, R3, C3 from the .ac fit of the lpf
cell alone (model/blocks.py, item 3). In the loop the filter's two nodes carry more: on vtune the
oscillating VCO's varactor, the window monitor's input and vtune's wire; on the pump's node the idle
pump's output and its wire. At fast (-40 C) the cell's C1 is 0.963 pF and C3 0.841 pF; at vmid (0.631 V)
the loads add 115 fF to C1 (12%) and 379 fF to C3 (45%). The jitter estimate already had them (the note
"Noise model: G(s) had the filter cell alone, without the loads on its two nodes").

**Fix:**
- model/blocks.py measures the loads (item 6 of its docstring) at the corner's temperature and at each
  other temperature end, where the pump, filter and bias cell are measured, at vtune 0.3, 0.45, 0.6,
  0.75 and 0.9 V: params["loads"] and temp_ends[T]["loads"], checked by check_params (keys, points
  ascending within 0..vdd, one positive capacitance under 100 pF a point). The VCO's part comes from
  tools/vco_noise.py's VCO deck (its Plan, imported) on one band, the coarse pass's band nearest
  3.60 GHz at 0.6 V: its vtune source becomes that tool's 10 mV, 500 MHz sine in series with a PWL
  that steps through the five points (5 ns of start, then 0.5 ns of settling and one sine period
  measured a point, 17.5 ns, trap at most 5 ps a step), against the same transient without the sine.
  The monitor, wire and pump part is tools/loop_noise.py's load deck (imported), an .ac at 1 MHz, at
  each point, pump code 3.
- model/pll_model.py: linear_view takes the filter as the loop loads it at the band's operating vtune
  (C1 + c_in, C3 + c_vco + c_vtune, loop_design.with_loads, the loads interpolated linearly in vtune,
  the end values held beyond 0.3 and 0.9 V). LoopModel, and so phase_step, builds its filter with the
  loads at one vtune held for the whole run (Params.load_vtune): the start's vtune when it lies in the
  drift window, else vmid. The cold start (from 0 V) and the drift ramp after it therefore take the
  loads at vmid; model/bench.py hands the numba loops the run's filter (LoopModel.filter) instead of
  the cell's. Not done: a load that follows vtune within a run. Over the drift ramp's vtune span at
  fast (0.628 to 0.807 V) the VCO's load falls by about 35 fF, 3% of C3 with its loads.
- model/noise.py's operating point keeps the cell's own fc, pm and bw (linear_view with the cell's
  values), since its loaded_op adds the loads that the jitter tools measure at that point.
- tests/cases/model_typical.json, whose format gained the loads, was written anew by its generator
  (`python3 model/write_cases.py`, UVULA_BLOCK_JOBS=2, commit 2971cc8). Every section was measured
  again, on the cells as they now are: against the file of commit aa6b329 the pump's currents moved by
  up to 6.9%, the overlap from 206 to 197 ps, the divider's fmax_hz from 4.105 to 3.990 GHz, band 10
  left the kept bands, and the temperature ends are now in it. The logic bench on it (`signoff sim
  signoff/pll.toml logic` at commit 8e661cb): 8 cases, 0 failures, 0 reset unknowns.

**Design failure met (the VCO's load read with a flat lock-in):** in design runs of submit_loads (fast,
-40 C, band 8), windows of one sine period read with a flat weight (tools/vco_noise.py's vtune_load)
scattered from run to run: changing only the settling (0.5, 0.7, 1.0 ns) moved single points by up to
5%, 5 ps steps by up to 16%, against a reference of 8 ns of start, 2 ns of settling and two periods
measured at 1.39 ps a step (200 a cycle). **Cause:** the tank's current into vtune at the oscillation's
harmonics (0.33 mA rms in the run without the sine, thirty times the sine's 11 uA) does not cancel
between the two runs: their time steps differ, so their oscillations drift apart in phase, more in the
later windows, and a flat one-period weight lets a few percent of that difference through. **Fix:** a
Hann weight over the window (blocks.windowed_load, normalised by a quarter of the window for whole
periods). Read so, the same runs (sine at 500 MHz; 1.39 to 5 ps a step, one or two periods, 0.5 to 2 ns
of settling) all gave the long reference's load within 0.3% at each point, and so did the chosen setting
at fast 105 C (band 8) and at slow 105 C (band 27), each against a reference run of its own.

**Measured** (transistors, schematic; fF at 0.3, 0.45, 0.6, 0.75, 0.9 V; design runs of
model/blocks.py's submit_loads at commit 8e661cb on the header and netlist that `signoff sim
signoff/pll.toml model --corner fast` writes, the same decks as that bench's own load runs, and on
tools/sim.py's slow corner; the references above are the same function with LOAD_STEP 1.39 ps,
LOAD_START 8 ns, LOAD_SETTLE 2 ns and LOAD_PERIODS 2):

| | c_vco (oscillating VCO) | c_vtune (monitor, wire) | c_in (idle pump, wire) |
|---|---|---|---|
| fast, -40 C, band 8 | 452.7 401.5 362.8 333.0 301.4 | 22.2 22.3 22.3 22.3 22.4 | 269.6 169.5 115.2 115.6 116.1 |
| fast, 105 C, band 8 | 438.1 392.8 359.0 333.0 307.7 | 22.2 22.7 24.6 23.4 22.7 | 329.9 298.8 212.3 169.5 121.1 |
| slow, 105 C, band 27 | 417.6 364.5 321.0 286.1 252.0 | 25.7 25.5 25.4 25.5 25.6 | 317.5 268.3 184.2 154.3 149.7 |

At slow the VCO's load interpolated at 0.537 V is 339 fF, the figure tools/vco_noise.py measured there
at that single vtune at commit b72f1cf; the monitor and wire 25.5 fF (an .ac at 0.537 V: 25.3 fF); the
pump's 220 fF against 209 fF from an .ac at 0.537 V (c_in bends between the points, so the linear
interpolation overstates it by 5% there, 0.9% of C1 with its loads). The VCO's load on bands 0 and 14
(fast, -40 C, the ends of the covering bands; two periods at 2.5 ps a step, Hann weight) lay within 0.3%
of band 8's at every point; the pump's at codes 1, 3, 4 and 7 within 0.3% of each other.

**Before and after** (model; `PATH=build/venv/bin:$PATH UVULA_BLOCK_JOBS=2 signoff sim signoff/pll.toml
model --corner fast`, before at commit 0143fbf, after at commit 8e661cb; all rows' limits as locked):

| row | before | after |
|---|---|---|
| bw_mhz (29 values, -40 and 105 C) | 1.2007 .. 1.5127 | 1.2669 .. 1.6066 |
| pm_deg | 72.536 .. 73.576 | 68.491 .. 70.462 |
| div_headroom_pct | 6.9294 | 6.9294 |
| cold_lock_us | 26.707 | 26.707 |
| drift_lol_flags | 0 | 0 |
| drift_time_error_ps | 38.492 | 39.322 |
| frac_spur_dbc | -40.552 (missed, limit -45) | -40.542 (missed) |

Band by band the margin falls by 3.1 to 4.0 deg (-40 C: 73.25 .. 73.58 to 69.91 .. 70.46 deg; 105 C:
72.54 .. 73.57 to 68.49 .. 70.25 deg) and the bandwidth rises by 5.2 to 6.2%; every value stays within
0.975 to 2.025 MHz and above 50 deg. The cold start's lock time stays at 4006 reference cycles: its
vtune trace moves (on the synthetic parameters of tests/test_model.py, three times the varactor load
moved vtune by up to 82 mV during the start) but the lock flag's cycle is set by the sequencer's and
lock detector's counts. The fractional spur row was missed before this change and still is;
drift_time_error_ps rises by 0.83 ps, the fine steps' transients through a loop with less margin (one
step forced in lock: 43.38 to 44.15 ps). At typical (tests/cases/model_typical.json as
model/write_cases.py wrote it for commit 2971cc8; the model bench's loop_dynamics on it at commit
8e661cb, once as the bench runs it and once with the cell's own values, a design run) the rows' pm_deg
go from 69.93 .. 72.64 to 65.63 .. 69.22 deg and bw_mhz from 1.2266 .. 1.7384 to 1.2934 .. 1.8205 MHz
over 27, -40 and 105 C.

**Time:** at commit 8e661cb the load runs took 46.1 s of the 414 s of block runs at fast (the VCO's four
transients 7.8 to 8.2 s each, the ten .ac runs 0.8 to 1.6 s each). Replaying that run's times in the
bench's queue order (a schedule computed from measured times, not a run) gives the block measurement 186
s without them and 207 s with them on two processes, 107 and 110 s on four (BLOCK_JOBS, the default),
where they fit mostly beside the divider; the loop bench's own block measurement (the corner's
temperature, no divider) 107 and 124 s on two, 74 s either way on four, where the pump's current sweep
(74 s) sets it. The model bench took 280 s before (block measurements 252 s) and 230 s after (207 s) on
a machine shared with other runs, whose VCO runs took 36 to 49 s after against 50 to 67 s before: the
wall times are not the change's cost. At typical write_cases' measurement took 282 s on two processes,
73 s of its 563 s of runs the loads at three temperatures. The loop deck is not touched.
