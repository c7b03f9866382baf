# UVULA-TICK

UVULA-TICK is a 3.6 GHz fractional-N sampling-clock PLL IP for a high-speed ADC on IHP SG13G2, designed
at transistor level with open tools. From a 150 MHz reference it makes the ADC's sampling clock at 3.51
to 3.69 GHz (N = 23.4 to 24.6) from 1.2 V (1.14 to 1.26 V) over -40 to 105 C, with a loop bandwidth of
1.5 MHz within 35%. Its blocks: an NMOS cross-coupled LC oscillator tuned by a MOS varactor and switched
cap_cmim banks (32 coarse bands, 32 fine codes), a two-flop phase-frequency detector, a charge pump whose
charge-removal transistors clear its current-source nodes (P. Larsson, "A 2-1600-MHz CMOS Clock Recovery
PLL with Low-Vdd Capability", IEEE JSSC, December 1999, Section V.B), a third-order rppd/cap_cmim filter,
a divider of four TSPC 2/3 cells driven by a third-order MASH 1-1-1, a bias cell, a CML-to-CMOS output
buffer and a window monitor on the tuning voltage; the control logic (registers, start-up sequencer,
coarse band search, fine-bank drift tracker, lock detector, MASH) is SystemVerilog at 150 MHz. Leaf cells
are xschem schematics (`xschem/`, each the cell's source), the levels above hand-written SPICE
(`spice/`), the logic in `rtl/`, and the edge-by-edge loop model Python with numpy, scipy and numba
(`model/`). The full datasheet (pins, operating conditions, characteristics, register map, power by
block) is docs/datasheet.md.

```
ref_in ──► pfd ──up,dn──► cp ──out──► lpf ──vtune──► vco ──outp,outn──► buf ──clk,clkb──► ADC
            ▲             ▲ icp, preset              ▲ band, fine          │
            └──fb── div (4 × tspc23) ◄───────────────┼──────── clk ────────┘
                     ▲ ratio[3:0]                    │
                     └────────── uvula_ctrl ─────────┘ ◄──hi,lo── vtmon ◄── vtune
                      regs, seq, band_search, drift, lock_det, mash111 (SystemVerilog, clk_ref 150 MHz)
bias ──► vbn, vbp, vmid to cp; vbtail to vco_core; vthi, vtlo to vtmon
```

## Characteristics at a glance

From the clean-clone CI run of commit 05480f3 (`bash .ci/run` on 8 cores of an AMD EPYC of family 23;
"Results of the last whole sign-off run" below says what that run left out: three vco runs and the
cell configurations' benches passed their former time-outs, so the output range row is from the CI run
of commit be2f277, the same VCO cells, and the layouts' row from signoff/cp.toml and signoff/bias.toml
run alone at commit a9e6c28; the results table below gives every row). "Transistors
(schematic)" is an ngspice run of the kit's devices on the schematics with junction areas and
estimated wire loads; the pump and the bias cell are drawn, and every bench that holds them simulates
their extracted layouts (capacitance only), which the source of such a row names ("cp and bias
extracted"); "transistors (extracted)" is a drawn cell alone on signoff's extraction with wire
resistance; "model" is the edge-by-edge model on block measurements that the same bench made at the
same corner ("model estimate": device noise and impulse sensitivities from ngspice, combined in the
model); "flow" is the logic's OpenROAD flow. Worst over the corners typical (tt, 1.2 V, 27 C), slow
(ss, 1.14 V, 105 C) and fast (ff, 1.26 V, -40 C), and over -40 and 105 C where the row asks.

| characteristic | value | limit | source |
|---|---|---|---|
| detector and pump, charge a cycle through zero | within 8.1% of straight (the slope within +-65 ps of zero over that from 140 to 310 ps, 1.046 to 1.081) at every corner and temperature end, both codes; every switch gate at its rail | none | transistors (schematic; cp and bias extracted), make detector-transfer at commit ad8e600 |
| output range, at the pump's compliance limits (vtune 0.35 and 0.85 V) | covered at every corner at -40 and 105 C: the lowest band reaches 3.490 GHz or below, the highest 3.697 GHz or above | 3.51 to 3.69 GHz | transistors (schematic) |
| lock, TIE peak to peak over the last 200 ns | 6.5 ps typical, 7.6 ps worst (fast) | 20 ps | transistors (schematic; cp and bias extracted) |
| reference spur | -67.7 dBc worst (typical) | -40 dBc | transistors (schematic; cp and bias extracted) |
| power, locked | 11.01 mW typical | 80 mW | transistors (schematic; cp and bias extracted) |
| static phase error under mismatch, pump codes 3 and 4 | -9.8 to +19.6 ps (60 values: ten samples a corner, both codes) | +-30 ps | transistors (schematic; cp and bias extracted) |
| the loop's own mean offset at the detector, modulator removed | -3.3 to +6.2 ps | none | transistors (schematic; cp and bias extracted) |
| loop bandwidth, every covering band, own temperature and the other end(s), with the detector-and-pump gain measured in lock, and at N = 24.0 with the charge table's slope at its zero | 1.12 to 1.79 MHz | 0.975 to 2.025 MHz | model |
| phase margin | 65.4 deg least (slow) | 50 deg | model |
| cold start to lock, through the band search (nearest band), longest over N = 23.4 to 24.6 at every corner and temperature end | 39.2 us (fast, -40 C, N = 23.40, band 0 counted twice); 35.8 us elsewhere | 40 us | model with the logic |
| -40 to 105 C and 105 to -40 C ramps in 100 ms | no loss of lock, no end of the fine bank reached, 61.6 ps largest time error (typical) | none, 75 ps | model with the logic |
| model against transistors, a 600 ps reference step | 1.61% of the step worst (typical) | 20% | transistors against model |
| the model's VCO curve against the loop's VCO at the preset | 18.2 ppm worst (slow) | none (50 ppm aimed at) | transistors against model |
| output duty cycle | 48.72 to 50.55% | 45 to 55% | transistors (schematic; bias extracted) |
| power-down current (bias cell, VCO, buffer, divider) | 9.17 uA worst (fast, 105 C), 1.6 nA least (slow, -40 C) | none | transistors (schematic; bias extracted) |
| integrated jitter, 10 kHz to 75 MHz, at slow | 0.626 ps rms (the modulator, the model in lock on the measured charge table, worst of the pump's mismatch samples, 0.563; pump 0.174, filter 0.122, vdda at 20 nV/sqrt(Hz) 0.114 ps) | 1.5 ps rms | model estimate (from .noise and simulated sensitivities) |
| fractional spur (stretch row) | -38.3 dBc worst (fast), with the detector and pump as measured (-18.5 dBc with the former detector, whose later pulse was a runt) | -45 dBc | model |
| logic through OpenROAD | setup +0.098 ns, hold +0.111 ns worst over slow and fast; 0 route and 0 antenna violations | 0 ns, 0 | flow |
| pump and bias cell layouts | drawn; DRC clean, LVS match; pump 17,206 um2, pump_match 6.63% worst with wire resistance; bias cell 25,164 um2, bias_start 1282.5 ns | 10%, 2000 ns | transistors (extracted) (signoff/cp.toml, signoff/bias.toml: SIGNOFF PASS, each run alone at commit a9e6c28) |

## How to run

On a fresh machine of this kind (the EDA tools and the kit in `$PDK_ROOT` come with it), each command does
all of its own set-up (a Python virtual environment in `build/venv` from `requirements.txt`, the xschem
netlists, the logic for ngspice's d_cosim):

    make test       # builds everything and passes the tests (pytest): the README's test command
    make loop       # the typical closed loop at transistor level, as under signoff (30 minutes in a
                    # clean clone of d094a8e, beside a CI run); prints its lock figures, writes
                    # docs/lock_transient.png and docs/step_response.png
    make layout     # the drawn cells (layout/cp.tcl, layout/bias.tcl) through Magic into
                    # build/layout/CELL.gds, and their extraction for simulation (tools/pex.py)
                    # into build/pex/CELL.spice; part of make test
    make pump-pair  # the pump bench at every corner with and without the charge-removal
                    # transistors (13 minutes, two runs side by side)
    make detector-transfer  # the detector-and-pump charge a cycle through zero at every corner and
                    # temperature end, both pump codes (benches/pump.py --transfer; 11 minutes,
                    # seven runs side by side): the zero, the slopes near and far from it, how far
                    # the switches' gates came to their rails
    make flow       # the logic through OpenROAD-flow-scripts at $FLOW_HOME (flow/), into build/flow
                    # (9 minutes of one core in the d094a8e CI run)
    bash .ci/run    # CI: installs what it uses, make test, then signoff run whole on every
                    # configuration in signoff/; fails on SIGNOFF FAIL or ERROR; prints signoff/pending

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`): only a last
line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all that failed is listed, with its
reason, in `signoff/pending`. Python packages: numpy, scipy, numba, cocotb, pytest, matplotlib (pinned
in requirements.txt).

## Results of the last whole sign-off run

The table below is generated by `tools/readme_table.py` from the report of the whole sign-off run that
`bash .ci/run` made on a clean clone of commit 05480f3, with an empty HOME, on 8 cores of an AMD EPYC of
family 23 (notes/ci-time-epyc-family23.md): 148 min 44 s in all; signoff/pll.toml's spec stage 6529 s
(109 minutes), then its three fault runs, 2148 s, each caught (the logic's drift tracker stepping the
wrong way by logic_bench, 52906 failures; the buffer's clkb driver at a tenth of its width by
output_duty, 30.32 to 39.87% in all six runs; the filter's C2 typed with a digit dropped by
phase_margin, 30.2 to 37.9 deg); the bias cell's layout fault caught by lvs. That run is not signed off: three of the vco bench's six
runs (typical at -40 C among them) passed the bench's former 30-minute time-out, so range_low,
range_high and band_overlap hold only the other three runs' figures there, and signoff/cp.toml's and
signoff/bias.toml's benches, beside it, passed their former 10-minute time-outs (each configuration
SIGNOFF PASS when run alone at commit a9e6c28, the cell configurations' rows below). The time-outs are
now about twice the longest runs seen (commit af90320); the VCO's cells are those of the CI run of
commit be2f277, whose vco figures were range_low 3.48997 GHz, range_high 3.69672 GHz and band_overlap
215.83% at their worst. Every other row of the PLL without the doubler is met, the stretch rows
frac_spur and coarse_span missed (they gate nothing), and the rows of the doubler mode and of the C
bring-up, which are not built, open in `signoff/pending`. Each figure is marked by where it comes
from. The flow rows print "at typical" because the locked rows name that corner for a bench that runs
once; the flow itself times the slow and fast Liberty corners ("The logic" below gives each). Figures
of the blocks not met yet, which have no row, stand in `signoff/pending` with their reason.

<!-- results:begin -->
<!-- generated by tools/readme_table.py from the run's report.json; do not edit by hand -->
Run: `signoff run signoff/pll.toml` of 2026-12-23 18:09 UTC on commit 05480f3 (build/signoff/pll/report.json). Verdict: SIGNOFF FAIL.

| row | figure | limit | result | margin | status | source |
|---|---|---|---|---|---|---|
| lock_typical | loop.lock_tie_pp_ps | at most 20 ps | 6.54422 ps (at most 20) at typical | +13.46 ps | met | transistors (schematic; cp and bias extracted) |
| lock_corners | loop.lock_tie_pp_ps | at most 20 ps | 7.63282 ps (at most 20) at fast; 3 values from 3.2144 to 7.6328 | +12.37 ps | met | transistors (schematic; cp and bias extracted) |
| ref_spur | loop.ref_spur_dbc | at most -40 dBc | -67.6984 dBc (at most -40) at typical; 3 values from -71.922 to -67.698 | +27.7 dBc | met | transistors (schematic; cp and bias extracted) |
| power | loop.power_mw | at most 80 mW | 11.0129 mW (at most 80) at typical | +68.99 mW | met | transistors (schematic; cp and bias extracted) |
| model_agreement | loop.step_error_pct | at most 20 % | 1.60612 % (at most 20) at typical; 3 values from 1.1509 to 1.6061 | +18.39 % | met | transistors (schematic; cp and bias extracted) |
| bandwidth | model.bw_mhz | 0.975 to 2.025 MHz | 1.12119 MHz (at least 0.975, at most 2.025) at fast; 101 values from 1.1212 to 1.791 | +0.1462 MHz | met | model |
| phase_margin | model.pm_deg | at least 50 deg | 65.3889 deg (at least 50) at slow; 101 values from 65.389 to 71.253 | +15.39 deg | met | model |
| divider_headroom | model.div_headroom_pct | at least 0 % | 6.10357 % (at least 0) at slow; 3 values from 6.1036 to 6.6579 | +6.104 % | met | model bench |
| cold_start | model.cold_lock_us | at most 40 us | 39.24 us (at most 40) at fast; 3 values from 35.773 to 39.24 | +0.76 us | met | model with the logic |
| drift_lock | model.drift_lol_flags | at most 0 | 0 (at most 0) at typical; 3 values from 0 to 0 | +0 | met | model with the logic |
| drift_time_error | model.drift_time_error_ps | at most 75 ps | 61.6301 ps (at most 75) at typical; 3 values from 25.635 to 61.63 | +13.37 ps | met | model with the logic |
| jitter | model.jitter_rms_ps | at most 1.5 ps | 0.626332 ps (at most 1.5) at slow | +0.8737 ps | met | model (an estimate from .noise and simulated sensitivities) |
| frac_spur | model.frac_spur_dbc | at most -45 dBc | -38.2932 dBc (at most -45) at fast; 3 values from -41.024 to -38.293, 3 outside | -6.707 dBc | missed on the schematic (stretch row, gates nothing) | model |
| range_low | vco.fmin_ghz | at most 3.51 GHz | 3 of 6 runs gave no value: at typical temp=-40, the command of bench vco had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/pll/spec/vco/typical_temp_-40/command.log | none (no figure) | error | transistors (schematic) |
| range_high | vco.fmax_ghz | at least 3.69 GHz | 3 of 6 runs gave no value: at typical temp=-40, the command of bench vco had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/pll/spec/vco/typical_temp_-40/command.log | none (no figure) | error | transistors (schematic) |
| band_overlap | vco.overlap_min_pct | at least 30 % | 3 of 6 runs gave no value: at typical temp=-40, the command of bench vco had not finished after 30 minutes (patience = 3 triples every time-out); see build/signoff/pll/spec/vco/typical_temp_-40/command.log | none (no figure) | error | transistors (schematic) |
| coarse_step | vco.coarse_step_max_pct | at most 0.5 % | 0.4634 % (at most 0.5) at slow; 3 values from 0.4209 to 0.4634 | +0.0366 % | met | transistors (schematic) |
| fine_unit | vco.fine_unit_max_pct | at most 0.1 % | 0.0449 % (at most 0.1) at slow; 3 values from 0.0333 to 0.0449 | +0.0551 % | met | transistors (schematic) |
| coarse_span | vco.coarse_span_pct | at least 15 % | 11.653 % (at least 15) at fast; 3 values from 11.653 to 12.724, 3 outside | -3.347 % | missed on the schematic (stretch row, gates nothing) | transistors (schematic) |
| divider_speed | div.fmax_ghz | at least 3.9 GHz | 3.9 GHz (at least 3.9) at slow temp=-40; 6 values from 3.9 to 5.7 | +0 GHz | met | transistors (schematic) |
| static_phase_error | pump.static_phase_error_ps | -30 to 30 ps | 19.574 ps (at least -30, at most 30) at slow sample 5; 60 values from -9.806 to 19.574 | +10.43 ps | met | transistors (schematic; cp and bias extracted) |
| output_duty | buf.duty_pct | 45 to 55 % | 48.72 % (at least 45, at most 55) at slow temp=-40; 6 values from 48.72 to 50.55 | +3.72 % | met | transistors (schematic; bias extracted) |
| logic_bench | logic.failures | at most 0 | 0 (at most 0) at typical | +0 | met | logic |
| logic_cases | logic.cases | at least 5 | 11 (at least 5) at typical | +6 | met | logic |
| logic_reset | logic.reset_unknowns | at most 0 | 0 (at most 0) at typical | +0 | met | logic |
| flow_setup | flow.setup_slack_ns | at least 0 ns | 0.098 ns (at least 0) at typical | +0.098 ns | met | flow |
| flow_hold | flow.hold_slack_ns | at least 0 ns | 0.111 ns (at least 0) at typical | +0.111 ns | met | flow |
| flow_routing | flow.route_violations | at most 0 | 0 (at most 0) at typical | +0 | met | flow |
| flow_antenna | flow.antenna_violations | at most 0 | 0 (at most 0) at typical | +0 | met | flow |
| doubler_lock | loop_doubler.lock_tie_pp_ps | at most 20 ps | there is no [[bench]] named loop_doubler yet | none (no figure) | pending: not built: the refdbl cell, the pll level's dbl and trim ports and the loop_doubler bench (the closed loop with the doubler on) do not exist yet | transistors (schematic) |
| doubler_ref_spur | loop_doubler.ref_spur_dbc | at most -40 dBc | there is no [[bench]] named loop_doubler yet | none (no figure) | pending: not built: the loop_doubler bench, which would measure the sidebands with the doubler on, does not exist yet | transistors (schematic) |
| doubler_model_agreement | loop_doubler.step_error_pct | at most 20 % | there is no [[bench]] named loop_doubler yet | none (no figure) | pending: not built: the loop_doubler bench and the model's doubler mode do not exist yet | transistors (schematic) |
| doubler_skew | doubler.skew_ps | at most 2 ps | there is no [[bench]] named doubler yet | none (no figure) | pending: not built: the refdbl cell (two edge paths with a duty trim) and its bench doubler do not exist yet | transistors (schematic) |
| doubler_divider_speed | div.doubler_fmax_ghz | at least 3.9 GHz | 6 of 6 runs gave no value: at typical temp=-40, no line 'doubler_fmax_ghz = number' was printed (only: fmax_ghz); see build/signoff/pll/spec/div/typical_temp_-40/command.log | none (no figure) | pending: not built: the divider has no extended range for N from 8 to 17 yet, so the div bench prints no doubler_fmax_ghz | transistors (schematic) |
| doubler_bandwidth | model.doubler_bw_mhz | 0.975 to 2.025 MHz | 3 of 3 runs gave no value: at typical, no line 'doubler_bw_mhz = number' was printed (only: bw_mhz, pm_deg, div_headroom_pct, cold_lock_us, drift_lol_flags, drift_time_error_ps, frac_spur_dbc); see build/signoff/pll/spec/model/typical/command.log | none (no figure) | pending: not built: the model has no doubler mode yet (detector at 300 MHz, N near 12), so the model bench prints no doubler_bw_mhz | model |
| doubler_phase_margin | model.doubler_pm_deg | at least 50 deg | 3 of 3 runs gave no value: at typical, no line 'doubler_pm_deg = number' was printed (only: bw_mhz, pm_deg, div_headroom_pct, cold_lock_us, drift_lol_flags, drift_time_error_ps, frac_spur_dbc); see build/signoff/pll/spec/model/typical/command.log | none (no figure) | pending: not built: the model has no doubler mode yet, so the model bench prints no doubler_pm_deg | model |
| doubler_cold_start | model.doubler_cold_lock_us | at most 40 us | 3 of 3 runs gave no value: at typical, no line 'doubler_cold_lock_us = number' was printed (only: bw_mhz, pm_deg, div_headroom_pct, cold_lock_us, drift_lol_flags, drift_time_error_ps, frac_spur_dbc); see build/signoff/pll/spec/model/typical/command.log | none (no figure) | pending: not built: the model and the logic have no doubler mode yet, so the model bench prints no doubler_cold_lock_us | model with the logic |
| doubler_jitter | model.doubler_jitter_rms_ps | at most 1.5 ps | 1 of 1 runs gave no value: at slow, no line 'doubler_jitter_rms_ps = number' was printed (only: bw_mhz, pm_deg, div_headroom_pct, cold_lock_us, drift_lol_flags, drift_time_error_ps, frac_spur_dbc, jitter_rms_ps and 14 more); see build/signoff/pll/spec/model/slow/command.log | none (no figure) | pending: not built: the jitter estimate has no doubler mode and the doubler has no device noise measurement yet, so the model bench prints no doubler_jitter_rms_ps | model |
| doubler_jitter_goal | model.doubler_jitter_rms_ps | at most 0.35 ps | 1 of 1 runs gave no value: at slow, no line 'doubler_jitter_rms_ps = number' was printed (only: bw_mhz, pm_deg, div_headroom_pct, cold_lock_us, drift_lol_flags, drift_time_error_ps, frac_spur_dbc, jitter_rms_ps and 14 more); see build/signoff/pll/spec/model/slow/command.log | none (no figure) | not measured (stretch row, gates nothing) | model |
| bringup_failures | bringup.failures | at most 0 | there is no [[bench]] named bringup yet | none (no figure) | pending: not built: the C driver (c/: the register map's header and a bring-up routine) and its bench bringup do not exist yet | logic |
| bringup_cases | bringup.cases | at least 4 | there is no [[bench]] named bringup yet | none (no figure) | pending: not built: the C driver and its bench bringup do not exist yet | logic |
<!-- results:end -->

The cell configurations' own rows (transistors (extracted); `signoff run signoff/cp.toml` and `signoff run
signoff/bias.toml`, each alone at commit a9e6c28, each SIGNOFF PASS with drc, lvs and pex passed; in the
CI run of commit 05480f3 beside the whole PLL's runs both benches ran past their former 10-minute
time-out, notes/ci-time-epyc-family23.md), both on signoff's own extraction with wire resistance
(`parasitics = "rc"`): pump_match (signoff/cp.toml, benches/pump_dc.py) at most 6.63% apart (limit
10%), at slow, 105 C, icp 4, 0.85 V, over every corner at -40 and 105 C, icp 3 and 4, 0.35, 0.6 and
0.85 V, each operating point converged (the bench fails on a stepping fallback); bias_start
(signoff/bias.toml, benches/bias_dc.py) at most 1282.5 ns (limit 2000 ns), at slow, 105 C, 1004.7 ns
least (1462.3 ns with the filter's R1 at 10.0 kohm: the filter's load on vmid draws more through the
smaller R1). The worst
pump_match at each corner and temperature, with wire resistance (that run) and with capacitance only
(`python3 benches/pump_dc.py --corner C --temp T --cell build/pex/cp.spice`, design runs at commit
b815388, the same layout):

| corner | -40 C, RC / C only | 105 C, RC / C only |
|---|---|---|
| typical | 3.67 / 3.50% | 5.34 / 5.39% |
| slow | 6.14 / 6.02% | 6.63 / 6.53% |
| fast | 3.97 / 4.40% | 5.05 / 5.12% |

The loop and the other benches that hold the pump simulate its capacitance-only extraction, for their
time (the loop deck is the CI's longest run).

What a row assumes besides its corner (docs/datasheet.md, "What each row assumes", gives each in
full): the three corners are aligned (tt, ss, ff MOS with typical, worst and best passive sections;
crossed sections are not covered); range_low and range_high are read at vtune 0.35 and 0.85 V, the ends
of the span over which pump_match holds the pump's up and down currents within 10%; band_overlap,
coarse_step and coarse_span read each band at vtune 0.3, 0.6 and 0.9 V (the overlap of neighbouring
bands over 0.3 to 0.9 V, a wider span than the range rows'); fine_unit is measured on the band nearest
3.645 GHz at 0.6 V (the fine codes are not measured on the other bands);
divider_speed drives the buffer with a sine stand-in for the VCO through 75 ohm at the VCO's own
single-side swing at that corner and temperature on band 31 at vtune 0.9 V (0.338 V at slow, -40 C to
0.686 V at fast, 105 C: benches/div.py names the runs); static_phase_error drives ref_in as the
datasheet's reference input (a 40 ps pulse through 50 ohm into kit inv_2 and inv_4) and fb through the
divider's output stage.

Each bench's runs in the CI run of commit 05480f3 (on an AMD EPYC of family 23; wall time of one run,
nine runs sharing the 8 cores, every bench but loop under nice; read from the times of each run's
command files in build/signoff/pll/spec/BENCH/RUN; notes/ci-time-epyc-family23.md):

| bench | runs | time of one run | what a run does |
|---|---|---|---|
| loop | 3 (one a corner) | 64.5 to 83.4 min | block measurements (445 to 449 s), a start run to fb's first edge, then 0.62 to 0.70 us of the whole loop (4.96 to 6.21 s a simulated ns) |
| model | 3 | 46.4 to 60.1 min | block measurements side by side (2426 to 3408 s: the detector-and-pump charge table's 47 runs, all 32 fine codes and the preset path at each temperature among them), then the model's rows with both drift ramps and the band search and cold starts over 121 values of N; at slow also the jitter estimate's noise measurements, begun beside the block runs, and the modulator's eleven runs in lock |
| div | 6 (three corners at -40 and 105 C) | 12.1 to 18.7 min | the frequency search at the VCO's own swing, every ratio at each step |
| vco | 6 (three corners, each at -40 and 105 C) | 10.2 to 21.8 min | every band at three tuning voltages, the end bands at the compliance limits, all 32 fine codes, the supply pushing |
| pump | 30 (ten mismatch samples a corner) | 4.0 to 5.0 min | offset search of the detector and pump at icp 3 and 4, each input driven as in the loop (two settling cycles and two measured a run) |
| buf | 6 (three corners at -40 and 105 C) | 1.9 to 4.0 min | two bands, 16 ns each, and the power-down deck (10 ms) |
| logic | 1 | 9.3 min (558 s) | the cocotb bench's eleven cases (the drift case from two cold starts, one cold start on the fast corner's parameters) and its reset test |
| flow | 1 | 20.6 min | uvula_ctrl through OpenROAD-flow-scripts on one thread, then its reports read |
| pump_dc (signoff/cp.toml) | 6 (three corners at -40 and 105 C) | all six stopped by the former 10-minute time-out | the pump alone on its RC extraction, up and dn held on, at 0.35, 0.6, 0.85 V, icp 3 and 4 |
| bias_dc (signoff/bias.toml) | 6 (three corners at -40 and 105 C) | one 6.4 min, five stopped by the former 10-minute time-out | the bias cell alone on its RC extraction, its start from pd with the loop's loads |

What the detector's present cell costs the loop deck, alone: the fast corner's loop deck of commit
ad8e600 (the deck that `python3 benches/loop.py loop --corner fast` wrote, cut to its first 85.8 ns) run
side by side with the same deck holding the detector of commit a18d2d3 in its place, one ngspice thread
each, on a machine loaded by other runs: 351.0 against 356.1 s of transient analysis, 4.09 against
4.15 s a simulated ns (-1.4%; 25,620 against 25,810 time points, 89,018 against 89,535 Newton
iterations; 42 transistors in the cell against 46). The loop's run is also shorter: the model predicts
lock sooner with the filter's R1 and R3 at 12.2 kohm (573 against 673 ns at fast), and the run lasts
that plus 120 ns.

Earlier runs and their machines are in notes/run-history.md.

## The closed loop at transistor level

The loop bench (`benches/loop.py loop`, also the command of `make loop`) runs the whole loop at
transistor level at each corner: every analog block is its transistor schematic with junction areas
and estimated wire loads, the pump and the bias cell their extracted layouts, the MASH 1-1-1 runs in Icarus inside ngspice (d_cosim) and reaches the
divider through kit buffers, N = 24.2999992 (3.645 GHz from 150 MHz). The start is the model's: the
bench first measures the blocks at the corner (model/blocks.py, its runs side by side: the VCO's tuning
curves with the bias cell's tail, the pump's currents, the detector's overlap, the filter, the bias
cell, and the loads that the loop puts on the filter's nodes: the oscillating VCO's and the monitor's
on vtune, the idle pump's on the filter's input), and the model picks the band whose measured curve
reaches N times the reference nearest the middle of the drift window, the tuning voltage where it does
(on every filter node) and that band's pump code from the logic's band-to-icp table. The VCO is
measured as the loop has it: vtune through the loop's own filter, the loop deck's time step, buf
loaded by the clock pins and its wire; beside the start run the bench measures the preset band again
at seven points over the span that the model's start runs through, with the divider itself on buf
(notes/model-vco-table-vs-loop.md: an ideal source on vtune, a shorter step, short windows and a cubic
through five points 0.15 V apart had put the model's curve 123 to 503 ppm below the loop's VCO).
No node has a shunt to ground: the cells' dynamic nodes start from the states that they hold there
(the divider's held state, both detector flops armed and idle), a run of the operating point alone
gives every node's voltage (that run may reach it by ngspice's gmin stepping, and the bench prints
what it took: its solution is only the start), and each run of the deck must reach its operating point
from those by Newton's method alone ("singular matrix", gmin or source stepping fail the bench;
notes/loop-operating-point.md). A start run, with the reference held low, stops at the divider's
first rising edge. The reference's first edge then reaches the detector 600 ps before that fb edge:
the reference step, fb 600 ps behind. Out of the logic's reset state the modulator's own start puts fb
329 ps ahead of where it started, so the net phase error that the loop corrects is about -271 ps (fb
behind); the bench fails unless the reference step by itself and the net are each at least 250 ps.
The step's sign was chosen with the model so that the run is no longer than before: the same step the
other way (+250 ps, a net of +579 ps) predicted lock at 660 ns at fast against 526 ns for this one
(notes/loop-start-step.md). The run lasts the model's predicted lock plus 120 ns. step_error_pct is the
largest difference of the output's time error between the transistors and the model over the run, as a
share of the 600 ps reference step (the bench also prints it as a share of the net,
step_error_net_pct). The bench prints the loop's VCO against the model's curve along the run's own
vtune (vco_offset_ppm over the rows' window, vco_offset_run_ppm from 20 ns on) and the loop's own phase
offset at the detector over the rows' window with the modulator's share removed (phase_offset_ps: the
mean error, fb after the reference, less the same mean of the model's run from the same start with up
and down currents equal, modulator_share_ps). Trap integration, at most 5.4 ps a step (50 a cycle at
3.7 GHz), `set xtrtol=7` (notes/loop-xtrtol.md), `.options klu` (notes/loop-klu.md), only the bench's
vectors saved; the preset tuning voltage goes into the deck on a 1 uV grid, so that the model's last
bits (numpy's least squares, whose kernel follows the host's CPU) leave the deck the same on every host
(notes/ci-determinism-fast-loop.md).

<!-- loop:begin -->
The CI run of commit 05480f3 (the results table above), transistors (schematic; the pump and the bias
cell extracted) except the model's lock time, which is the model's on that run's block measurements;
the preset is the registers as the logic leaves them after its band search (its twin's cold start on
the bench's own block measurements, which at every corner gives the band nearest the drift window's
middle too); times after fb's first edge; the reference step is the one measured at the detector's
first pair of edges, the net start that step with the modulator's own start:

| corner | preset from the band search | reference step | net start | model's lock | run | lock_tie_pp_ps | ref_spur_dbc | power_mw | step_error_pct (of the reference step) | step_error_net_pct | VCO against the model, ppm (rows' window / from 20 ns) | own mean offset at the detector (modulator removed) | mean phase error over the rows' window | transistor run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | band 21, fine 16, icp 3, vtune 0.562 V | fb 600 ps behind | -270.8 ps | 546 ns | 673 ns | 6.54 | -67.7 | 11.01 | 1.61 | 3.56 | +8.2 / +7.0 | -1.77 ps | -31.3 ps | 3341 s (4.96 s a simulated ns); 3955 s in all |
| slow | band 29, fine 16, icp 3, vtune 0.630 V | fb 600 ps behind | -270.9 ps | 486 ns | 615 ns | 3.21 | -71.9 | 10.14 | 1.27 | 2.81 | +18.2 / +12.9 | +6.19 ps | -3.8 ps | 3256 s (5.29 s a simulated ns); 3871 s in all |
| fast | band 11, fine 16, icp 4, vtune 0.623 V | fb 600 ps behind | -270.8 ps | 573 ns | 699 ns | 7.63 | -68.3 | 13.56 | 1.15 | 2.55 | -5.4 / -3.2 | -3.34 ps | -29.8 ps | 4342 s (6.21 s a simulated ns); 5001 s in all |

step_error_pct is the row model_agreement (limit 20% of the reference step): 1.15 to 1.61%; the same
differences as a share of the net start are 2.55 to 3.56%. The loop's VCO runs within 18.2 ppm of the
model's curve at the preset at every corner (the rows' window; 12.9 ppm from 20 ns on; the curve
passes through the seven points measured there; the slow corner's, the largest, is not explained yet).
The loop's own offset at the detector with the modulator's share removed is -1.77 / +6.19 / -3.34 ps at
typical / slow / fast; the datasheet gives it beside the pump bench's static phase error at both codes.
Against the CI run of commit be2f277 (the former detector, whose later pulse was a runt, and the filter's
R1 and R3 at 10.0 kohm) the presets are the same bands; the model's lock is 546 / 486 / 573 ns against
633 / 579 / 673 ns, so each run is about 90 ns shorter; lock_tie_pp_ps went from 4.24 / 3.18 / 5.25 to
6.54 / 3.21 / 7.63 ps, step_error_pct from 2.35 / 3.93 / 2.57 to 1.61 / 1.27 / 1.15% (typical / slow /
fast). The runs took 4.96 to 6.21 s a simulated ns on this machine (AMD EPYC, family 23) under CI's
load, against 2.26 to 2.87 s in the CI run of be2f277 (family 25).
The runs of commit 1f70095, with a 65 ps reference step, are in notes/run-history.md.

The drawn cells' extractions in the deck merge parallel fingers (tools/pex.py), so the pump keeps 81
PSP instances and the bias cell 19 (82 and 19 in their schematics). tools/pex.py sorts the extraction's devices
and couplings, whose order Magic changes from run to run, so the same layout gives the same netlist.
The loop runs' speed follows the machine's load (notes/run-history.md).

![Lock transient](docs/lock_transient.png)

![Step response](docs/step_response.png)

`docs/lock_transient.png` (tuning voltage and phase error at the detector) and
`docs/step_response.png` (the output's time error after the start, transistors against the model)
are drawn by `tools/plot_lock.py` and `tools/plot_step.py` from the loop bench's typical run of the CI
run named in the results table.
<!-- loop:end -->

## The drawn cells

The pump and the bias cell are drawn in Magic, each by a short script for that one cell
(`layout/cp.tcl`, `layout/bias.tcl`: the kit's device generators placed and wired, the floor plan and
its reasons in the script's header). `make layout` runs each in build/layout and writes its GDS (Magic
writes the bias cell's rppd without the kit's EXTBlock layer, which `tools/gds_extblock.py` adds over
each resistor body). signoff/cp.toml and signoff/bias.toml judge each GDS with the kit's KLayout DRC
deck and Magic and netgen's LVS against the cell's xschem netlist, and simulate the cell's own row on
its extraction; signoff/pll.toml gives both cells their layouts, so every bench that holds them (loop,
model, pump, buf) simulates them extracted, and they carry no estimated wire loads of their own (the
nets between cells keep theirs in spice/pll.spice). The extraction simulated is the project's own
(`tools/pex.py`, capacitance only): Magic's, with the sign-off's extraction commands and parallel
fingers merged into one instance with M=, since each OSDI instance costs the same at every Newton
iteration and the plain extraction holds every finger apart (the pump 213 PSP instances against 82 in
its schematic, the bias cell 76 against 19; notes/cp-layout-finger-instances.md); signoff matches it
with the schematic and compares its capacitance with Magic's before any bench uses it.

<!-- layout:begin -->
From the CI runs of commits d0649e4 and be2f277, the same figures in each (signoff/cp.toml and signoff/bias.toml, whole, each SIGNOFF PASS; the cells unchanged since d094a8e; bias_start's load, the loop filter, has the smaller R1 and R3):

| cell | area | extracted wiring (signoff's RC extraction) | DRC (kit's KLayout deck) | LVS | PSP instances: schematic / the merged capacitance-only extraction simulated | its row on the extraction with wire resistance |
|---|---|---|---|---|---|---|
| cp | 17,206 um2 (133 x 130 um) | 1,896 fF, 3,808 resistors | no violation | 89 devices and 15 ports match | 82 / 81 | pump_match 6.63% worst (limit 10%; slow, 105 C, icp 4, 0.85 V) |
| bias | 25,164 um2 (179 x 141 um) | 954 fF, 932 resistors | no violation | 50 devices and 9 ports match | 19 / 19 | bias_start 1282.5 ns worst (limit 2000 ns; slow, 105 C; at a9e6c28), 1004.7 ns least |

The pump's area fell from 33,874 um2 (the CI run of commit 1f70095) as its decaps went over the device
rows; its supplies were redrawn for the currents (the floor plan below); its largest drops at icp 4
(design runs on the RC extraction at commit b815388, fast, 105 C): 0.195 mV (vss, the nmos unit row)
and 0.170 mV (vdd, the pmos unit row), from 6 to 7 mV before, and 0.95 mV at the output branch's sink
switch MSN (0.93 mV at its replica's switch MQNS, on the same bus) and 1.03 mV at the cascode-bias diode
MBN, above the 0.5 mV aimed at (signoff/pending, pump_output_row_drop). The bias cell's divider current
returns to vss off the core's path: MNB's source sat 28.2 to 28.9 mV above the cell's vss entry on the
RC extraction before and 0.19 to 0.41 mV after (design runs at commit b9170cf, typical, -40 C). The
static phase error, on the capacitance-only extraction, and the loop's figures are in the tables above
and below. The layout fault (tests/faults/bias_layout_mn1_gate.patch: the bias cell's script with the
wire from MN1 to its gate track left out) was caught by lvs ("15 nets in the layout, 14 in the
schematic").
<!-- layout:end -->

![Pump layout](docs/layout_cp.png)

![Bias cell layout](docs/layout_bias.png)

The pictures are drawn by `tools/plot_layout.py` (the klayout module of $PYTHON_EXE) from the GDS that
`make layout` builds. The pump (133 x 131 um): seven rows between a left and a right pair of supply
trunks (vss outermost, then vdd, Metal3 and Metal4): the binary-weighted current units of both
polarities in common-centroid rows with a dummy at each end, each unit's switch beside it, the kit
gates of the enable logic between the nmos and pmos rows, the output branch's source with its replica
as an ABBA quad, the sink, its cascode and their replicas as one common-centroid row, the
charge-removal devices beside pcs and ncs; a supply bus of Metal2 to Metal4 under row 0, over row 6
and between rows 4 and 5, each from the left trunk to the right one, so that every row is fed from both
ends; the kick capacitors in the spine column at the right; and over everything the decaps, 32 cap_cmim
of 20 x 20 um in a grid, each bottom plate on a supply (CDN's on vss, CDP's on vdd). The bias cell
(179 x 141 um): the pmos mirror as one array of 8u fingers with the core pair MP1 MP2 MP2 MP1 on its
own diffusion and the outputs' units common-centroid about it (dummy units at the array's ends),
MN2 = 4 x MN1 common-centroid (MN2 MN1 MN2, no dummies: each end strip is a circuit node) with its
resistor beside it, the 24-unit divider as two columns of straight rppd bars tapped
at the ratio points with its current returned to vss off the core's path, the decaps above. Every
device sits in its own guard ring, and vss is the one substrate ground.

## The loop as designed

Filter (xschem/lpf.sch): R1 = R3 = 12.2 kohm (rppd), C1 = 1.07 pF, C2 = 147.2 pF, C3 = 1.23 pF in all
(cap_cmim, varactor and wire; ngspice's values at typical). It was placed by model/loop_design.py for a
closed-loop bandwidth of 1.4 MHz at typical with R1 = R3 = 13.15 kohm and the pump's DC currents as the
detector's gain; the zero then lay a factor 12 below the crossover, the C1 pole a factor 12 above it and
the R3-C3 pole a factor 10 above: with the zero that far down, the slow tail that the zero leaves after
a phase step is small (the edge-by-edge model locked from a 1 ns start in 0.7 to 0.9 us at the three
corners, where a filter with the zero a factor 6 down needed 1.2 to 1.9 us: notes/model-lock-slow-tail.md).
R1 and R3 at 12.2 kohm (0.93 times that placement) centre the bandwidth in its row on the detector-and-pump
gain as measured, which since the detector's pulses reach their rails is its DC currents' (the charge
table's slope in lock 0.99 to 1.02 times (i_up + i_dn)/2; 1.15 to 1.29 times with the former detector,
for which R1 and R3 had been cut to 10.0 kohm: notes/model-loop-gain-detector-slope.md). Over the
covering bands, every temperature end and the loop at N = 24.0, the bandwidth is 1.255 to 1.704 MHz at typical, 1.607 to
1.791 MHz at slow and 1.121 to 1.545 MHz at fast, the phase margin 65.4 deg or more (model bench at commit
ad8e600, `python3 benches/loop.py model --corner C --dir DIR`); the model's lock from the loop bench's
start takes 573 ns at fast (673 ns with the former detector and filter; the loop bench at ad8e600). The band-to-icp table
(rtl/regs.sv) gives pump code 4 on bands 0..14, which the fast corner uses across the output range
(with the 10.0 kohm filter its -40 C bandwidth at code 3 was 0.88 to 0.97 MHz, under the row's
0.975 MHz), and code 3 on bands 15..31. The drift window is vmid +- 0.1 V (the bias cell's
divider). The band search ends on the nearer to its target of two neighbouring bands, the highest whose
count at vmid is at most the target and the one above it (a tie keeps the lower; rtl/band_search.sv).
The count's quantisation (1/512, 0.195%) is about half a coarse step, so vtune settles within about half
a coarse step plus half a count of vmid. Over N = 23.4 to 24.6 (121 values; model, the cold start with
the logic's twin on each corner's block measurements in the CI run of commit efe98e4) vtune in lock lies
-61.0 to +86.4 mV about vmid at typical, 27 C (-62.4 to +98.1 at -40 C, -67.5 to +148.5 at 105 C),
-88.0 to +162.5 mV at slow, 105 C (-46.7 to +74.7 at -40 C) and -67.5 to +127.5 mV at fast, -40 C
(-86.6 to +165.8 at 105 C); it is above vthi for at most 7.4% of N (at 105 C) and never below vtlo.
The former rule (the highest band at most the target) left -44 to +112, -71 to +132 and -57 to +180 mV,
above vthi for 2 to 19% of N. The values beyond a half step lie at the output range's ends at 105 C,
where the search picks a band that the model bench does not measure (25 at typical, 16 at fast) and the
model extrapolates its curve. The preset holds the filter at vmid through vmid's source and the preset
switch (430 to 527 ohm and 0.94 to 15.7 kohm, measured; the switch's largest at slow, -40 C), a time
constant of 1.6 to 4.9 us; the sequencer holds preset for 1736 reference cycles (11.6 us) and the search
waits 8 cycles after each band change, so its first count starts 1744 cycles after pd's fall (rtl/seq.sv
and rtl/band_search.sv give their reasons). In the model that leaves vtune within 2.8 mV of vmid at the
first count at slow, 105 C, and 28.6 mV below it at slow, -40 C, the slowest path, over the half count
(26.4 mV at 130 MHz/V) the hold was set for with the filter's former R1 (signoff/pending,
preset_settling_cold). The cold start locks in 35.8 us where the search takes five windows and in 39.2 us
where every trial counts fast and band 0 is counted in a sixth (fast, -40 C, N = 23.40 to 23.43): the
model bench's longest over N = 23.4 to 24.6 at every corner and temperature end (limit 40 us; 40.04 us
with the former 32 settle cycles, notes/logic-cold-start-band0-verify.md). The tracker holds vtune in the window with the fine
bank's 32 codes (15 above the middle code 16 and 16 below; 0.48 to 0.65% of frequency up and 0.50 to
0.68% down, the vco bench at each corner and temperature end): in the model bench's 100 ms ramps in both
directions, each from its own cold start, no ramp reaches an end of the bank (one that did would fail
the bench); the worst time error over both directions is 61.6 / 25.6 / 44.0 ps at typical / slow / fast
(limit 75 ps; the CI run of commit 05480f3). In the window the pump's up and down currents
part by a few per cent (+5.5 to -4.0% at typical, icp 3, the pump bench's current decks;
notes/pump-static-error-redesign.md).

The model bench on each corner's block measurements (model: bandwidth and phase margin for each coarse
band that covers the output range, with that band's pump code, at the corner's temperature and at the
other temperature end(s), from the pump, filter and bias cell measured there; cold start through the band search;
the 100 ms drift ramp with the logic's twin) is in the results table above: bandwidth, phase_margin,
divider_headroom, cold_start, drift_lock, drift_time_error, frac_spur.

The model's blocks, as model/pll_model.py's docstring writes them out:
- **VCO curves.** Each band's tuning curve passes through its measured points (0.3 to 0.9 V, 0.15 V
  apart, at -40 C, the corner's temperature and 105 C; the loop bench's preset band at seven points) as
  a monotone piecewise cubic: its gains at the knots are the not-a-knot spline's slopes inside and a
  three-point rule at the ends, each held by Hyman's limits (0 to 3 times the neighbouring chords), so
  that every segment rises. The least-squares cubic it replaces missed the points by up to 217 ppm and
  fell near 0.3 V on band 0 cold; PCHIP's harmonic-mean gains, tried first, ran 5 to 6 % below the gain
  measured on a 0.05 V grid, the spline's within 1 % (notes/model-vco-monotone-curves.md). A
  measurement that does not rise fails the bench with the band, temperature and points.
- **Fine bank.** Every code is measured on the middle band at the corner's temperature and the model
  takes each code's own step (1.290 to 1.361 MHz at typical over the 32 codes of the 5-bit bank,
  tests/cases/model_typical.json, model/blocks.py's ngspice runs: the step up from the middle code 16
  is 1.7 % under the unit from codes 17 and 15; a code after a carry is read after 8 ns of settling,
  notes/vco-fine-carry-settling.md).
- **Detector and pump.** The model bench measures the net charge a cycle against the offset at the
  detector's pins (the pump bench's decks, 21 offsets from -1.2 to +1.2 ns, 10 ps apart within +-30 ps,
  icp 3 and 4, the output at vmid) and the model's pulses deliver that charge (the earlier flop held on
  for the difference from the model's own pulses). Every pulse of the detector, the later one too,
  reaches its rail (the pump bench fails a run whose switch gate stops more than 5% of vdd short), and
  the table's slope within +-100 ps of zero is 1.019 to 1.033 times that from 300 to 1000 ps (model
  bench at commit ad8e600, every corner, icp 3 and 4; `make detector-transfer` gives the transfer through zero at every corner and
  temperature end: xschem/pfd.sch). The detector of commit be2f277 was 1.5 to 1.8 times as steep there
  (2.3 times within +-20 ps): its later pulse was a runt (notes/pfd-later-pulse-runt.md). The linear
  loop (bw_mhz, pm_deg, and the jitter estimate's transfer functions) takes as the detector-and-pump
  gain the table's slope averaged over the pin offsets of the loop in lock with the modulator running,
  1.004, 1.010 and 0.991 times the pump's DC currents (typical, slow, fast; model bench, the same runs), measured at the
  corner's temperature, N = 24.3 and the preset band's pump code, and used at the other temperature
  ends and for the other pump code; at N = 24.0, where the modulator adds no spread and the loop locks
  at the table's zero, bw_mhz and pm_deg take the table's local slope there, 0.989 to 1.076 times the DC
  currents (notes/model-jitter-detector-fold.md). The bench also prints each band's bandwidth with the
  DC currents and with the near-lock slope. The loop bench's own model keeps the ideal detector: the
  table would cost its critical path about 90 s.
- **Supply.** The vco bench prints the VCO's supply pushing at each corner and temperature
  (pushing_mhz_per_v, the bench's supply 20 mV either side: -74.4 MHz/V at fast, 105 C to -111.8 MHz/V
  at slow, -40 C, -99.2 MHz/V at typical, 27 C, in the CI run of commit d0649e4; transistors, schematic,
  with the bench's 100 uA stand-in tail); the jitter estimate carries vdda's noise at the stated
  20 nV/sqrt(Hz) through the pushing that its own noise runs measure at slow (-90.9 MHz/V, the VCO with
  the bias cell).

![VCO tuning curves](docs/vco_tuning.png)

`docs/vco_tuning.png` is drawn by `tools/plot_tuning.py` from the vco bench's table at the typical
corner (a run of the vco bench, transistors (schematic); its tail is the bench's 100 uA stand-in, so
its curves sit about 0.2% below the loop's VCO: notes/blocks-vco-tail-bias.md).

## The jitter estimate

The row `jitter` (10 kHz to 75 MHz, reference noise excluded, at most 1.5 ps rms at slow) is a **model
estimate from .noise and simulated sensitivities**, made by bench `model` at the slow corner (ss, 1.14
V, 105 C) only, the row's corner. ngspice's devices are silent in transient, so no figure of a
noiseless run here is called random jitter. The estimate takes each source where it enters the loop,
measured on the corner's netlists (the pump and the bias cell extracted), and carries it to the output
through the loop's transfer functions at one operating point (model/noise.py):

- **Operating point**: N = 24.0 (3.6 GHz, the middle of the output range); the model's preset rule on
  the bench's own block measurements gives band 27, fine 16, vtune 0.526 V, pump code 3; there the
  VCO gain is 115.2 MHz/V, the detector-and-pump gain 106.5 uA (1.010 times the pump's DC currents,
  the charge table's slope in lock), the open loop's crossover 1.04 MHz, the closed loop's -3 dB
  bandwidth 1.64 MHz and the phase margin 65.7 deg (model/loop_design.py's G(s) with the filter's
  measured loads; 69.8 deg and 1.57 MHz with the lpf cell alone).
- **VCO** (tools/vco_noise.py, transistors (schematic), the tail on the bias cell's own vbtail, loaded by
  buf): the differential impulse sensitivity function from 24 charge kicks of 2 fC in one transient at
  200 steps a cycle against a reference run without kicks (rms 0.667, dc -0.004; q_max 0.90 pC); each
  device's noise from `.noise` at 32 forced states of the oscillation cycle, white through the ISF's
  rms weighted over the cycle, flicker through the ISF's dc and, for the pair and the tail, through
  their pushed gate sensitivity (the larger kept: the forced states miss the capacitance changes that
  a slow gate fluctuation makes); the coil's series resistance and the buffer as stationary sources.
  Free running it gives L = -98.2, -118.8 and -138.9 dBc/Hz at 100 kHz, 1 MHz and 10 MHz (a design
  run of the tool at slow, `python3 tools/vco_noise.py slow DIR --band 27 --vtune 0.537 --fine 8` at
  commit 4ddf37e; transistors (schematic)).
- **Pump and bias cell** (tools/loop_noise.py, transistors, cp and bias extracted): the noise current
  into the pump's output held at vtune, from `.noise` with up and dn both on and with both idle, split
  by the pump's devices and the bias cell's, and device by device by its class, read from the device's
  own white spectrum at the output: a device still white at f_ref / 2 (the output devices and
  switches, which conduct only in the detector's window) weighs by the duty d, one band-limited below
  that (the mirror diodes, units and replicas behind the pump's decaps, the bias cell) and every
  device's flicker by d^2, since they are frozen over the window (model/noise.py gives the bounds of
  the two classes, and tests/test_loop_noise.py known spectra of each class); d = 0.071 (the detector's overlap,
  315 ps, plus the mean |phase error|, 158 ps, of the model's locked run at N = 24 + 314573/2^20, the
  registers' reset ratio). The pump's 0.174 ps: 0.150 in the window, 0.051 band-limited, 0.072
  flicker; the bias cell's 0.042 ps: 0.033 band-limited, 0.026 flicker.
- Every deck of the estimate reaches its operating point without ngspice's fallbacks (a strict Runner:
  a singular matrix, gmin or source stepping fails the estimate; notes/noise-operating-points.md).
- **The filter as the loop loads it**: G(s) and every transfer carry, besides the lpf cell's own
  capacitors, the idle pump's output and its wire on the filter's input (an .ac of that node) and, on
  vtune, the oscillating VCO's mean load (a sine on vtune in a transient of the VCO, against the same
  run without it) with the window monitor's input and vtune's wire (an .ac).
- **Supply**: the VCO's and the bias cell's supply vdda pushed by +-10 mV at the operating point (a
  transient each), carried at the supply noise density the IP requires of vdda (20 nV/sqrt(Hz),
  white, 10 kHz to 75 MHz; model/noise.py's SUPPLY_NOISE_V_RTHZ) as a frequency noise through the
  loop's high-pass.
- **Filter**: the rppd resistors' noise at vtune from `.noise`, the pump idle on the filter's input.
- **Bias cell on vbtail**: its noise voltage from `.noise`, to the VCO through the tail line's pushed
  sensitivity (-28.1 MHz/V).
- **Divider and detector**: each stage's device noise (PSP's own noise, at the moment its output
  crosses vdd/2 in a transient) over its slew, summed over the stages of the edge's path: 185 fs of
  the divider's retimed output and 461 fs of the detector per reference edge, white; a conservative
  figure (the noise of each stage frozen at its crossing).
- **The modulator (MASH 1-1-1)**: the model's own edge-by-edge run in lock on the measured
  detector-and-pump charge table at the reset ratio N = 24 + 314573/2^20, from its preset there (band
  29, icp 3 at slow), 16384 reference periods to settle, then the output's time error at 2^20
  reference edges, its spectrum by Welch (periodic Hann segments of 2^16, half overlap): the run
  carries whatever the detector's curve and the pump's up/down mismatch do to the modulator's noise.
  The share is the largest of that run with the nominal pump and of one run for each of the pump's ten
  seeded mismatch samples (the static phase error row's seeds, the pump as the loop holds it with its
  bias cell; each sample's up and down currents, at the drift window's level where its mismatch is
  largest, scaled onto the model's pump): a bound for the row's samples at the run's lock point. The
  same modulator's fb time error through the linear loop (no detector curve, no mismatch) is printed
  beside it, 0.261 ps.

Budget at slow (model estimate, rms over 10 kHz to 75 MHz; the squares add to the total): the
model bench at slow at commit ad8e600 (`UVULA_BLOCK_JOBS=2 python3 benches/loop.py model --corner slow --dir
DIR`, a design run; the circuits of the CI run named in the results table), beside the CI run
of commit be2f277, whose detector's later pulse was a runt (notes/pfd-later-pulse-runt.md) and whose
estimate carried the modulator through the linear loop plus a separate term for the pump's mismatch,
with the filter's R1 and R3 at 10.0 kohm:

| source | ad8e600 | be2f277 |
|---|---|---|
| modulator, the model in lock on the charge table (worst of the nominal pump and the ten mismatch samples: seed 3 at 0.477 V, up and down 3.12% apart; nominal pump 0.394 ps) | 0.563 ps | |
| MASH 1-1-1 through the linear loop / folded by the worst sample's mismatch (the former estimate's two terms) | | 0.349 / 0.394 ps |
| pump devices | 0.174 ps | 0.133 ps |
| filter resistors | 0.122 ps | 0.108 ps |
| vdda at 20 nV/sqrt(Hz) (VCO and bias cell pushing) | 0.114 ps | 0.109 ps |
| detector | 0.043 ps | 0.076 ps |
| bias cell through the pump | 0.042 ps | 0.031 ps |
| bias cell through vbtail | 0.040 ps | 0.038 ps |
| VCO cross pair | 0.061 ps | 0.058 ps |
| VCO coil | 0.059 ps | 0.057 ps |
| VCO tail | 0.052 ps | 0.049 ps |
| divider | 0.037 ps | 0.037 ps |
| VCO banks | 0.028 ps | 0.027 ps |
| VCO varactor | 0.016 ps | 0.015 ps |
| buffer (VCO load) | 0.007 ps | 0.007 ps |
| **total** | **0.626 ps** (limit 1.5 ps) | 0.581 ps |

On the former detector the same in-lock run gave 2.826 ps (nominal pump) and 2.915 ps (the worst
sample) at slow: the modulator's noise folded through the bend of its charge table near zero, which
the linear estimate did not hold (model bench at commits e468c72 and 4753d87 on that detector,
notes/model-jitter-detector-fold.md). With the detector's pulses at their rails the table is straight
within 2 to 3% and the modulator's share is set by the pump's mismatch: the nominal run gives 0.394 ps,
seed 3 (up and down 3.1% apart) 0.563 ps. The loop's own filter now has R1 and R3 at 12.2 kohm
(bandwidth 1.64 MHz at the operating point), so the filter's and the pump's shares grew a little. The
detector's own devices fell from 0.076 to 0.043 ps with its faster edges. The output's phase noise
there: -102.2 dBc/Hz at 10 kHz, -104.6 at 100 kHz, -104.8 at 1 MHz, -121.4 at 10 MHz (model estimate).

![Output phase noise by source](docs/phase_noise.png)

`docs/phase_noise.png` is drawn by `tools/plot_noise.py` from the noise.json of that run (its title
names the run). Not in the estimate: the supply's noise other than vdda's through the VCO's and the
bias cell's pushing at the stated density (the pump's, divider's and detector's supply sensitivity;
vddd), the reference and its receiver, the correlation between the bias cell's two paths (through the
pump and through vbtail, added as powers), the modulator at other fractions and lock points, the banks' and
the varactor's flicker beyond a bound, and every cell's layout other than the pump's and the bias
cell's. The measurements run beside the bench's block runs once the corner's own VCO curves, pump,
filter and bias cell are in: 471 s of the bench's 1141 s in that run.

## The charge-removal pump, measured

The pump bench without mismatch, on the pump as designed and on a copy with its two charge-removal
transistors (MRN, MRP; Larsson, Section V.B) taken out (`make pump-pair`, which applies
tests/cases/no_charge_removal.patch to a copy of the netlist; transistors, schematic, each input driven
as in the loop, at both codes of the band-to-icp table, the worst of the three holds vtlo, vmid, vthi;
`make pump-pair` in a clean clone of commit 358b854, the filter's R1 and R3 at 10.0 kohm, with an
empty HOME, 11.9 minutes with two runs side by side):

| corner | with them, icp 3 | icp 4 | without them, icp 3 | icp 4 |
|---|---|---|---|---|
| typical | -4.24 ps | -2.70 ps | +289.99 ps | +250.19 ps |
| slow | -4.42 ps | +4.97 ps | +256.08 ps | +221.53 ps |
| fast | -3.15 ps | -1.69 ps | +263.46 ps | +226.88 ps |

Without them the static offset is +221 to +290 ps at every corner and code, with them at most 5.0 ps
either way (with the 13.15 kohm filter, in a clean clone of commit d54c619, within 0.7 ps of these) (a design run of `make pump-pair` at commit 95a4654 gave the same within 0.8 ps). The +13.4 against +87.7 ps given here before came from the pump of commit 21e6b38 (before
its cascodes, with the former detector of kit flops).

## The logic

`rtl/uvula_ctrl.sv` and its modules: `regs` (APB registers: ratio, band-to-icp table, manual codes,
control, status; a write to an unknown address or of an out-of-range value is refused with pslverr
and changes nothing; the map is in the module's header), `seq` (bias, preset, band search, release of
the pump, lock; a loss of lock leads to a relock), `band_search` (a binary search on the five band
bits, each trial counting clk_fb edges over 512 reference cycles against 512 with the pump preset, then
the nearer to 512 of the last band kept and the one above it; CALCNT is the chosen band's count; cal_fail
when no band fits, in bounded time), `drift` (the fine-bank tracker on vtmon's hi and lo, codes 0 to 31),
`lock_det` (a running count e of fb edges less reference cycles: lock after 1024 reference cycles in
which e spans at most two adjacent values, which bounds the mean frequency error under 1953 ppm; while
locked, e leaving that pair raises lol, as a single cycle slip does with the modulator spreading the fb
edges; at an integer N with no spread a one-cycle slip can go unseen, a two-cycle slip cannot), `mash111` and the divider's ratio register in the clk_fb domain (a
Gray-coded count and a handshake carry the crossings; each module's header says how). Yosys
(read_slang) maps it to the kit's cells with no latch (tests/test_logic_rtl.py). The logic bench
(`benches/logic.py`) runs ten cocotb cases on Icarus with the logic's loops closed around the
edge-by-edge model (tests/cases/model_typical.json, written by model/write_cases.py from a typical
run of the block measurements) and the logic's cycle twin (model/logic_twin.py) beside the RTL, plus
a reset test that fails on any unknown output; the model bench runs the same twin, compiled, for the
cold start and the 100 ms drift ramps in both directions.

**Through the kit's stock OpenROAD flow.** `make flow` (flow/flow.sh with flow/config.mk and
flow/constraint.sdc) takes uvula_ctrl through OpenROAD-flow-scripts at $FLOW_HOME, platform ihp-sg13g2,
to a routed, finished block on one thread, writing only into build/flow; bench `flow` (benches/flow.py)
runs it from a clean build/flow and reads the flow's own reports (a missing report, section or an
unparsed line fails the bench). The SDC constrains clk_ref at 150 MHz and clk_fb at 200 MHz (the
oscillator's top, under 4 GHz at every corner, over the smallest ratio the logic lets through, 20),
with a 5% derate (early 0.95, late 1.05); the flow repairs and times at the platform's slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners. The two domains cross only at the registers that the
RTL makes safe: fb_count's Gray count into its synchroniser, ratio_fb's request and acknowledge
toggles into their two-flop synchronisers, and the quasi-static copy of N, which the handshake holds
still while it is taken; each of those 31 end points gets a datapath bound of one clk_fb period and no
hold check, and every other path between the domains stays timed. In the clean-clone CI run of commit
05480f3 (flow, transistor corners not involved; in that of commit be2f277, before the band search's
settle count and the preset hold changed, +0.490 ns of setup slack at slow on clk_ref,
u_band_search.last_cnt[4], +0.098 ns of hold slack at fast, 9.10 / 13.90 mW and 3,707 cells; the
synthesis and placement of the changed constants moved the slow corner's worst path to the MASH):

| figure | slow | fast | row |
|---|---|---|---|
| worst setup slack | +0.098 ns (clk_fb, u_ratio.u_mash.r1[18]) | +2.642 ns (clk_ref, prdata[3]) | flow_setup: at least 0 |
| worst hold slack | +0.267 ns (clk_ref, u_fb_count.s2[0]) | +0.111 ns (clk_ref, u_fb_count.s2[0]) | flow_hold: at least 0 |
| route violations | 0 | | flow_routing: 0 |
| antenna violations (nets and pins) | 0 | | flow_antenna: 0 |
| power (report_power; clocks at 150 and 200 MHz, OpenSTA's default activity elsewhere) | 9.57 mW | 14.70 mW | none |

The routed block: 3,832 standard cells (516 flip-flops; fillers not counted), 65,387 um2 of cells at
45% utilisation; 1239 s of one core in that run (under CI's load on an AMD EPYC of family 23). The power figure takes OpenSTA's default switching activity
(no activity file is read), not the locked logic's own (the MASH and the counters change at every
clock edge, the registers and the sequencer rarely): no activity of a simulation was carried into it.

## Sign-off

The project needs the sign-off command `signoff` (installed on the machine; `signoff help`). It judges every
row of the specification from the benches listed in `signoff/pll.toml` (the transistor benches, the
model bench with the jitter estimate, the logic's bench and the flow bench), which includes the locked limits
`signoff/pll.limits.toml`; `signoff/cp.toml` and `signoff/bias.toml` hold the pump's and the bias cell's
own rows (pump_match from benches/pump_dc.py, bias_start from benches/bias_dc.py, with the locked
signoff/cp.limits.toml and signoff/bias.limits.toml) and judge each drawn cell's GDS: the kit's KLayout
DRC deck, LVS against the schematic, and the rows on the extraction. Only a last line of **SIGNOFF PASS** is signed off; SIGNOFF OPEN means that all
that failed is listed, with its reason, in `signoff/pending`. Four planted faults, each a patch under
tests/faults/ applied to a copy, must each turn a met item into a failed one: the bias cell's layout
script with the wire from MN1 to its gate track left out (lvs, in signoff/bias.toml), and in
signoff/pll.toml the logic's drift tracker
stepping the wrong way (logic_bench), the filter's C2 typed with a digit dropped (phase_margin, on
the model bench) and the buffer's clkb driver at a tenth of its width (output_duty, on the buf
bench, which counts a clock output that stops switching as a duty of 0 or 100%).

## What is not built yet

Every row of the specification's PLL without the doubler has its bench and is met (coarse_span, a
stretch row, is missed: 11.67 to 12.72% against "about 15%"). The specification's reference doubler
mode (the refdbl cell, its benches doubler and loop_doubler, the divider's extended range, the doubler
figures of the div and model benches) and the register bring-up in C (the C driver and its bench
bringup) are not built: their rows stand in `signoff/pending` as not built, so signoff/pll.toml ends
SIGNOFF OPEN on them alone. The cells other than the pump and the bias cell are not drawn, and the top
level is not assembled. Figures of the blocks that have no row and are not met, each with the designs
tried: the pump's sink cascode is out of saturation at 0.35 V at every corner and temperature and the
pump leaks into its output while idle when hot (three redesigns recorded, none kept:
notes/pump-cascode-headroom.md, notes/pump-output-switch-replica-loop.md, notes/pump-idle-leak.md);
the bias cell's start-up device stays on at -40 C (about a tenth of the reference; its release takes
24 to 32% of the pump's and the VCO tail's current cold, which a mirror ratio cannot give back at both
temperature ends: notes/bias-start-up-release-compensation.md); the VCO's pair and varactor (1.977 V
against vss at the fast corner, 105 C), its off coarse-bank switches (1.770 V), the varactor at vtune
0.1 V (1.788 V) and the fine bank (1.625 V) see more than the kit model cards' 1.6 V SOA limits (three regulated tails tried, not kept:
notes/vco-device-voltage.md); the coil's pi model has no temperature
coefficient (with the kit's aluminium coefficient the fixed tail's swing and the VCO's gain follow Q,
and the model's bandwidth left its row at typical, 105 C: notes/coil-temperature-coefficient.md); the pump's output-branch rows drop 0.95 mV and its cascode-bias diode
1.03 mV on the supply at icp 4, above the 0.5 mV aimed at (the unit rows 0.195 and 0.170 mV; pump_match
holds with wire resistance). The buffer, the divider and its TSPC cells carry a power-down port pd that
the page "UVULA-TICK blocks and ports" does not list for them. Each open part stands in
`signoff/pending`. The divider's speed at the slow corner, -40 C, is 3.90 GHz, the row's limit: met,
with no margin left on the bench's search grid (notes/div-power-down-speed.md). The jitter estimate is
made at the slow corner alone, the row's corner. Every leaf schematic is drawn with wires for its local
connections.
