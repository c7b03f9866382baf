# Loop: the model against the transistors on a 600 ps reference step, each corner

Runs: `python3 benches/loop.py loop --corner CORNER --dir build/sim/loop.CORNER` at commit a1093cc, the
three corners side by side with `UVULA_BLOCK_JOBS=1` (one ngspice process each; the preset band's run
then before the start run), on a machine loaded by other runs (load 7 to 9 on 8 cores); transistors
(schematic; cp and bias extracted) for the loop, the model on that corner's block measurements with
the preset band's own fine curve (notes/model-vco-table-vs-loop.md). The start: the reference 600 ps
before fb's first edge at the detector, the net with the modulator's start -271 ps
(notes/loop-start-step.md).

| | fast | typical | slow |
|---|---|---|---|
| preset (the block table's curve) | band 11, icp 4, 0.6282 V | band 21, icp 3, 0.5653 V | band 29, icp 3, 0.6407 V |
| reference step at the detector (init_phase_error_ps, fb behind) | 599.95 ps | 600.04 ps | 599.99 ps |
| net start (start_net_ps) | -270.7 ps | -270.8 ps | -270.8 ps |
| the preset band's curve measured at | 0.5971..0.7155 V | 0.5391..0.6321 V | 0.6153..0.7126 V |
| oscillator against the model's curve, rows' window (vco_offset_ppm) | -3.4 ppm | +6.7 ppm | +24.9 ppm |
| the same from 20 ns to the end (vco_offset_run_ppm) | -6.0 ppm | +6.6 ppm | +20.2 ppm |
| the same window against the five-point table's curve | +142 ppm | +125 ppm | +67 ppm |
| lock voltage (vtune_end_v, time average) | 0.6225 V | 0.5605 V | 0.6369 V |
| model's lock after fb's first edge | 546 ns | 526 ns | 466 ns |
| transistors' lock (TIE over the trailing 200 ns under 20 ps from then on, read from the run's clk) | 487 ns | 460 ns | 420 ns |
| run (model's lock + 120 ns, whole reference cycles from fb's first edge; the run's end) | 100 cycles, 672 ns | 97, 653 ns | 88, 595 ns |
| lock_tie_pp_ps | 4.12 | 6.05 | 12.17 |
| ref_spur_dbc | -69.50 | -64.23 | -73.42 |
| power_mw | 13.35 | 10.83 | 10.00 |
| step_error_pct (of the 600 ps reference step; the row allows 20) | 2.15 | 2.62 | 3.53 |
| step_error_net_pct (of the 271 ps net) | 4.77 | 5.80 | 7.82 |
| final_phase_error_ps (mean at the detector over the window, fb minus ref) | -45.04 | -36.05 | -12.69 |
| modulator_share_ps (the matched-pump model's mean there) | -42.42 | -38.40 | -24.97 |
| phase_offset_ps (the loop's own, modulator removed; fb minus ref) | -2.61 | +2.34 | +12.29 |
| transistor run | 1615 s, 2.40 s a simulated ns | 1208 s, 1.85 | 1242 s, 2.09 |
| the bench in all | 2124 s | 1666 s | 1597 s |

The same runs without the divider and with 20 fF loads on buf in the preset band's measurement (commit
a445c7d): vco_offset_ppm -6.1, +11.6, +40.8; step_error_pct 2.22, 2.51, 3.92; phase_offset_ps -1.98,
+1.72, +10.56 (the rest within the last digits).

**Reading:** the model now agrees with the transistors within 3.5% of the reference step at every
corner (the largest difference 13 to 21 ps), against 15.6% of the former net (63.7% of its 65 ps
reference step) at fast before. The transistors lock 46 to 66 ns before the model predicts; the
margin of 120 ns leaves them 167 to 187 ns locked before the run ends. The oscillator agrees with the
model's curve within 25 ppm at the lock voltage at every corner; at slow 20 to 25 ppm remain that no
change tried here removed (the step statistics of the two runs agree within 2 ppm of the trapezoidal
warp, (2 pi f h)^2 / 12 summed over the steps; the bias cell's vbtail differs by 20 uV at the operating
point; the detector, pump and window monitor that share the loop's bias cell and vtune are not in the
preset band's run). The loop's own offset at the detector is small at fast and typical and +12.3 ps
(fb behind) at slow, 105 C.
