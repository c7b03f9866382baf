# Model: tuning curves through the measured points, and the fine bank code by code

**Seen:** the model (model/pll_model.py) took each band's tuning curve as a least-squares cubic in vtune
through its five measured points (0.3 to 0.9 V, 0.15 V apart) and the fine bank as one unit,
(f(fine 9) - f(fine 7)) / 2, while the drift tracker steps the bank through every code.
- The cubic misses the points. On the block measurements at typical (`UVULA_BLOCK_JOBS=2 python3
  model/write_cases.py DIR` at commit 19d662a, the cells of commit e01b9fc), at 27 C: the measured
  bands 11 and 24 by up to 175 and 428 kHz (50 and 116 ppm, at 0.6 V; the residuals -29, +117, -175,
  +117, -29 kHz and -71, +286, -428, +286, -71 kHz at 0.3 ... 0.9 V), band 31 (predicted from 1/f^2)
  by up to 828 kHz (217 ppm: -138, +552, -828, +552, -138 kHz); at -40 C band 11 by up to 418 kHz (119 ppm).
- The cubic does not rise everywhere: band 0 (predicted) falls near 0.3 V at -40 C and at 27 C (its
  gain there -4.3 and -21.6 MHz/V; the points -1.6, +6.4, -9.5, +6.4, -1.6 kHz off at 27 C). On the
  amplitude-regulated VCO of notes/vco-device-voltage.md the measured bands flatten at low vtune
  (5.2 MHz from 0.3 to 0.45 V against 18.8 MHz from 0.6 to 0.75 V on band 11 at typical), the cubic
  dipped there and the loop bench found no preset.
- The fine bank is not one unit: the 16 codes measured on band 18 at 0.6 V (the same run) step by
  1.265 to 1.383 MHz (mean 1.313 MHz); 7 -> 8 (every bit toggles) 1.383 MHz and 8 -> 9 1.265 MHz,
  so the unit from fine 9 and 7 (1.324 MHz) overstates the step up from mid by 4.7%.

**Cause:** a polynomial of least squares through few points has no reason to pass through them or to
rise between them; one unit stands for a bank whose binary plates do not add up exactly.

**Fix:**
- model/pll_model.py: each band's curve (every measured band and temperature, and the predicted bands
  from their predicted points) is a monotone piecewise-cubic Hermite interpolant through its points,
  its gains at the knots the not-a-knot cubic spline's slopes inside and the three-point rule at the
  two ends, each limited by Hyman's filter (0 <= d_k <= 3 min(m_k-1, m_k), which keeps every segment
  rising: Fritsch and Carlson's condition); first built as PCHIP (the harmonic-mean gains of
  scipy.interpolate.PchipInterpolator), whose gains fell short of the measured ones (below); its
  gain df/dvtune the derivative, continued by the end tangents outside the measured range,
  linear in temperature between the measured temperatures. A measured curve that does not rise
  strictly fails with the band, temperature and points printed. In the numba core the curves are
  coefficients (temperatures, 32 bands, segments, 4) evaluated by a search over the knots.
- The fine bank: model/blocks.py measures every code (0 to 15 in turn, FINE_WINDOW each) on the middle
  band at the corner's temperature, in the transient that held fine 9 and 7, and params carry
  vco.fine_hz (each code's offset from fine_mid) and vco.fine_codes (the codes measured); the model
  takes the code's own offset. A table not monotonic in the code fails with the codes printed. The
  loop bench measures fine 9 and 7 alone as before (its model runs at fine_mid, whose offset is zero;
  its table is the line through the two).

**Effect at typical, first build with PCHIP** (the spline's figures are under "The gain at the knots"; the model; before: model/bench.py's run_model_bench, what `python3 benches/loop.py
model --corner typical --dir DIR` runs, with UVULA_BLOCK_JOBS=2 on the tree of commit e01b9fc; after:
`UVULA_BLOCK_JOBS=2 python3 model/write_cases.py DIR` and `python3 model/bench.py
tests/cases/model_typical.json DIR` at commit 19d662a; the same cells):

| figure | before | after |
|---|---|---|
| bw_mhz (41 values: the covering bands at 27, -40 and 105 C) | 1.360 to 1.883 | 1.291 to 1.834 |
| pm_deg | 65.24 to 68.75 | 65.57 to 69.33 |
| cold_lock_us | 26.707 | 26.707 |
| drift_lol_flags | 0 | 0 |
| drift_time_error_ps | 52.41 | 54.12 |
| frac_spur_dbc | -47.98 | -47.98 |
| div_headroom_pct | 2.00 | 2.00 |

Apart (`python3 model/bench.py PARAMS.json DIR` on the saved params of each run, with the model of
either tree): the curves alone (the new model on the old params, the fine table the old unit's line)
move bw_mhz by up to -0.140 MHz and pm_deg by up to +0.89 deg, drift_time_error_ps to 53.54; the new
block run alone (the old model on the new params) moves bw_mhz by up to 0.011 MHz and
drift_time_error_ps to 53.82; the table in place of the unit's line (new model, new params) moves
drift_time_error_ps from 55.32 to 54.12 and fine_step's response from 53.2 to 50.8 ps (the step up
from mid 1.265 MHz, not 1.324).

**The gain at the knots** (why the spline's gains): PCHIP's gain at a knot is the harmonic mean of the two chords
beside it, which lies below the tangent where the slope peaks between them. Against the same bands
measured on a grid 0.05 V apart (blocks.measure_band at 27 C, 0.45 to 0.75 V, on the same cells:
the central difference over 0.55 to 0.65 V), the gain at 0.6 V is
- band 21: 123.4 MHz/V on the fine grid; PCHIP on the table 117.1 (-5.1%), the old cubic 124.1 (+0.6%);
- band 12: 114.8 MHz/V on the fine grid; PCHIP 107.8 (-6.1%), the old cubic 114.5 (-0.3%).
Between the table's points (0.5, 0.55, 0.65, 0.7 V, less each curve's offset at 0.6 V) PCHIP lies
-85 to +9 ppm from the fine grid on band 21 and -41 to +5 ppm on band 12, the cubic -64 to +23 and -43
to +60 ppm. So most bw_mhz values fall by 4 to 7% with PCHIP (each value -6.9 to +11.4% against
before; the largest rise on band 24, the top covering band, at 0.55 V, between two knots) because its
gain at and near the knots does, not because the loop does.
A monotone interpolant whose gains come from a not-a-knot cubic spline through the same points,
limited by Hyman's filter to 0 <= d_k <= 3 min(m_k-1, m_k) (which keeps every segment rising, Fritsch
and Carlson's condition), gives 124.1 and 114.5 MHz/V there (+0.6% and -0.3%), passes through every
point and in the model bench gives bw_mhz 1.384 to 1.858 (each value -3.7 to +3.8% against before),
pm_deg 65.32 to 68.76, drift_time_error_ps
55.02, frac_spur_dbc -47.95, cold_lock_us 26.707 (a design run on the params of the run above, the
coefficients' layout unchanged, with the spline's own end slopes). Taken: with the three-point rule at
the ends in place of the spline's own end slopes (which turn negative on a curve flat at low vtune:
-1.0 MHz/V at 0.3 V on the test curve of tests/test_model.py), the model's figures at typical on
tests/cases/model_typical.json (`python3 model/bench.py tests/cases/model_typical.json DIR`, 33 s, on
the tree of this note's commit) are bw_mhz 1.384 to 1.858, pm_deg 65.32 to 68.76, drift_time_error_ps
55.02, frac_spur_dbc -47.95, cold_lock_us 26.707, drift_lol_flags 0, div_headroom_pct 2.0. The other
way, more points in the table (0.075 V apart), costs four more windows a band.

**Also seen:** with the 16 fine windows (70 ns) inserted after the middle band (18), the bands measured
after it in the same transient (19 to 24, 27 C) moved by 12 to 40 ppm against the run without them
(the bands before it and the other temperatures' runs agree to the last digit): a window's frequency
depends on where it sits in the transient by tens of ppm (notes/model-block-time.md has the vtune
windows' direction-dependent bias of the same size). Still open.

**Cost:** the corner temperature's transient that holds the middle band: 99.2 ns simulated before, 169.2
ns after; 49.0 and 91.7 s of one core at typical (the two decks run side by side as they were written,
on a machine loaded by other runs). The whole block measurement took 671 s before and 600 s after with
two processes (the machine's load differs between the two). The model's figures on the same params
(`python3 model/bench.py tests/cases/model_typical.json DIR` with either tree, the old one given the
fine unit, two runs each, old and new side by side): the 100 ms drift ramp 19.8 and 20.4 s with the
knot search against 17.4 and 19.1 s with the cubic (about 10% more); every figure 26.0 and 27.9 s
against 29.2 and 26.8 s.

The logic bench on the new model and case file: failures 0 in its 8 cases, reset_unknowns 0, 25 s
(`python3 benches/logic.py --build DIR` at commit 4997907).
