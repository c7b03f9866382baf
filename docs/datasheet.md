# UVULA-TICK datasheet

3.6 GHz fractional-N sampling-clock PLL for a high-speed ADC, IHP SG13G2, 1.2 V. Every figure below
names its run and its source: **transistors (schematic)** is an ngspice run of the kit's devices on
the xschem schematics with junction areas and estimated wire loads, where the pump and the bias cell,
which are drawn, are their extracted layouts (capacitance only; a row's source says "cp and bias
extracted" where its bench holds them); **transistors (extracted)** is a run of a drawn cell's
extraction alone; **model** is the edge-by-edge loop model (model/) on block
measurements that the same bench made at the same corner, and for the jitter row **model (an estimate
from .noise and simulated sensitivities)**: device noise and impulse sensitivities from ngspice, combined
in the model; **logic** is the logic's own bench; **flow** is the logic's OpenROAD flow and its reports.
The margin column is the worst figure's distance inside its limit (for a row with two bounds, to the
nearer one).

Runs named here:
- **CI run**: `bash .ci/run` on a clean clone of the commit that the table below names, `signoff run
  signoff/pll.toml` (every row at typical, slow and fast; the pump bench's ten mismatch samples a
  corner); the table is generated from its report.json by tools/readme_table.py, as the README's is.
- **design runs**: runs of the benches and of design decks outside the repository, each named where its
  figure stands (in the cells' texts and notes/) by the command that makes it and the commit of the tree
  it was run on.

## Pins and supplies

Analog top level `pll` (spice/pll.spice):

| pin | direction | meaning |
|---|---|---|
| ref_in | in | 150 MHz reference, CMOS levels, driven as the reference input below |
| clk, clkb | out | the sampling clock and its complement, CMOS (the ADC's clock pin and the divider) |
| band[4:0] | in | coarse bank code, 0 the lowest frequency (from the logic) |
| fine[4:0] | in | fine bank code, 16 the middle (from the logic's drift tracker) |
| icp[3:0] | in | pump current (icp + 1) times the bias cell's unit current: 94.9 uA at icp 3 at typical, 27 C, and 84.9 to 155.5 uA at icp 3 over the corners and -40 to 105 C (xschem/cp.sch's text; from the logic's band-to-icp table) |
| ratio[3:0] | in | divider N = 16 + ratio, changed in the clk_fb domain by the MASH 1-1-1 |
| preset | in | ties the pump output to vmid (band search) |
| pd | in | powers the IP down: the bias cell (and with it the pump and the VCO's tail), the output buffer (clk held low, clkb high, no crowbar path) and the divider (its state held, fb low); the power-down current is under "Power-down" below |
| hi, lo | out | the window monitor: vtune above vthi, below vtlo (sampled on ref_in) |
| fb, vtune | out | probe ports: the divider's output, the tuning voltage |
| vdda | supply | 1.2 V: bias, cp, lpf, vco |
| vddd | supply | 1.2 V: pfd, div, buf, vtmon |
| vss | ground | |

Reference input. Every figure here assumes ref_in driven as the loop and pump benches drive it: a
150 MHz pulse with 40 ps edges through 50 ohm into a kit sg13g2_inv_2 and then an sg13g2_inv_4 whose
output is ref_in, on which sit the detector's flop and the window monitor's clock (no wire load on
ref_in is included). At the detector's pin that gives a 20-80% rise of 21 ps at typical, 28 ps at slow
and 15.5 ps at fast (pump bench, no mismatch; fb, from the divider's output stage, rises in 37, 55 and
25 ps). The static phase error depends on that edge: the detector's zero moves by about -0.6 ps for
each ps of slower rise at ref_in (design runs at the slow corner, notes/pump-bench-loop-drive.md), so
a sharper reference edge than this moves it towards +30 ps, and a receiver that drives ref_in must
give this edge with the IP's own load on it.

Logic `uvula_ctrl` (rtl/uvula_ctrl.sv), clocked by clk_ref (150 MHz): clk_ref, clk_fb, rst_n (active
low, asynchronous); APB psel, penable, pwrite, paddr[7:0], pwdata[31:0], prdata[31:0], pready,
pslverr; band[4:0], fine[4:0], icp[3:0], preset, pd to the analog; hi, lo from it; ratio[3:0] in the
clk_fb domain to the divider; lock, lol, cal_fail, cal_done.

## Operating conditions

| condition | range | corners simulated |
|---|---|---|
| supply vdda, vddd | 1.14 to 1.26 V | 1.2 V typical, 1.14 V slow, 1.26 V fast |
| temperature | -40 to 105 C | 27 C typical, 105 C slow, -40 C fast (the VCO's range rows and the output duty at both ends at every corner) |
| process | three aligned corners only: tt MOS with typical resistor, capacitor and bipolar sections; ss with worst (wcs); ff with best (bcs). The characteristics hold at these three; crossed sections (ff MOS with wcs capacitors, or tt with bcs capacitors, say) are not simulated and not covered | typical, slow, fast |
| coil Q at 3.6 GHz (pi model) | 10 to 12 | 11, 10, 12 |
| noise on vdda | at most 20 nV/sqrt(Hz), white, 10 kHz to 75 MHz (the supply the VCO and the bias cell share; the jitter estimate's supply term assumes it: 0.116 ps at slow) | slow (the jitter row's corner) |
| reference | 150 MHz, driven as the reference input above | |
| output | 3.51 to 3.69 GHz (N 23.4 to 24.6) | |

## Characteristics

Every row of the specification at its worst corner, from the CI run of commit 05480f3 (the result column gives the
worst figure, its limit and its corner, the margin column its distance inside the limit; "transistors
(schematic)" rows are ngspice runs of the schematics, "model" rows the edge-by-edge model on that
corner's block measurements, "logic" rows the logic's bench, "flow" rows the logic's OpenROAD flow,
whose rows print "at typical" because the locked rows name that corner for a bench that runs once:
the flow times the slow and fast Liberty corners, "The logic, implemented" below):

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

What each row assumes, besides the corner:
- The three corners are aligned (tt with typical, ss with worst and ff with best resistor, capacitor
  and bipolar sections); crossed sections are not covered (operating conditions above).
- range_low and range_high: fmin is read at vtune 0.35 V on band 0 and fmax at 0.85 V on band 31,
  fine code 16 (the middle), in the vco bench (its tail from a 100 uA stand-in), at the ends of the
  0.35 to 0.85 V over which pump_match holds the pump's up and down currents (at most 6.63% apart there, at slow, 105 C,
  icp 4, 0.85 V: benches/pump_dc.py at every corner at -40 and 105 C, transistors (extracted, with wire
  resistance), in signoff/cp.toml of the CI run of commit d0649e4).
- band_overlap, coarse_step and coarse_span: each band read at vtune 0.3, 0.6 and 0.9 V, fine code 16
  (benches/vco.py, deck 1): the overlap of neighbouring bands is taken over 0.3 to 0.9 V, a wider span
  than the 0.35 to 0.85 V of the range rows and of pump_match.
- fine_unit: the 32 fine codes on one band, the one nearest 3.645 GHz at 0.6 V (benches/vco.py, deck 2);
  the fine bank's steps on the other bands are not measured.
- divider_speed: the div bench drives buf from a sine stand-in for the VCO through 75 ohm at the VCO's
  own single-side swing at that corner and temperature, band 31 at vtune 0.9 V (typical 0.474 / 0.549 V,
  slow 0.338 / 0.422 V, fast 0.550 / 0.686 V at -40 / 105 C; benches/buf.py's deck with the real VCO
  and bias cell, commit 93fe14d's VCO cells, which are the present ones; benches/div.py names the runs).
  The model bench's divider measurement (divider_headroom) still drives buf at 0.5 V a side.
  The bench judges the divider at its steps (3.9, 4.5, 5.1, 5.7 GHz) alone; between them, at the slow
  corner, 105 C, fb's edges move near 3.6 GHz (by up to 0.44 input periods at 3.625 GHz), and at typical
  a runt appears on fb at 3.991 GHz, which sets divider_headroom's 2.0% there: signoff/pending
  (div_retiming_window), notes/div-retiming-window.md.
- pump_match and bias_start, the pump's and the bias cell's own rows (signoff/cp.toml and
  signoff/bias.toml, each run alone at commit a9e6c28, each SIGNOFF PASS; transistors (extracted), on signoff's own
  extraction with wire resistance, parasitics = "rc"): up and down at most 6.63% apart (limit 10%;
  slow, 105 C, icp 4, 0.85 V), over every corner at -40 and 105 C, icp 3 and 4, 0.35, 0.6 and 0.85 V; the bias cell settled
  at most 1282.5 ns after pd's fall (limit 2000 ns; slow, 105 C, vmid last; `signoff run signoff/bias.toml`
  alone at commit a9e6c28; 1462.3 ns with the filter's R1 at 10.0 kohm). The loop and the other benches hold
  the drawn cells' capacitance-only extraction (tools/pex.py), for its time; pump_match on that one is
  given in the README beside the resistance run's.
- static_phase_error: ref_in driven as the reference input above, fb by the divider's output stage
  with the loop's loads, the kit's mismatch with the row's ten seeds at each corner, at both pump codes
  that the band-to-icp table uses (3 and 4) at every sample: the table below.

Static phase error by pump code (pump bench, the CI run above; transistors (schematic; cp and bias
extracted); the worst of the holds vtlo, vmid, vthi for each sample, the range over the ten samples):

| corner | icp 3 | icp 4 |
|---|---|---|
| typical | -6.47 to +14.32 ps | -6.58 to +11.63 ps |
| slow | -9.81 to +19.57 ps | -6.72 to +17.39 ps |
| fast | -1.78 to +15.40 ps | -2.33 to +12.54 ps |

The row (limit -30 to +30 ps) takes the worst of all 60 values: +19.57 ps (slow, icp 3).

The loop's own offset (loop bench, the same CI run, transistors (schematic; cp and bias extracted), no
mismatch, each corner at the pump code its band takes): the mean phase error at the detector over the
rows' window (the last 200 ns), fb after the reference positive, with the modulator's share (the same
mean of the model's run from the same start with up and down currents equal) removed: -3.86 ps at typical (band 21, icp 3), +5.23 ps at slow (band 29, icp 3), -7.08 ps at fast (band 11,
icp 4).
The same mean with the modulator's share in it: -29.9, -4.3 and -42.7 ps (the share -26.1, -9.5 and
-35.6 ps).

Device voltages of the VCO against the kit's model cards' SOA limits, 1.6 V on each of VGS, VGD, VGB,
VDS, VDB and VSB of the sg13_lv devices (VGS_MAX ... VSB_MAX of sg13g2_lv_nmos_psp and sg13g2_lv_pmos_psp),
and the MIM's breakdown of at least 15 V (SG13G2 Process Specification, Section 2.12): stress mode of
benches/vco.py (tail from the bias cell, bands 31, 16 and 0, fine codes 15 and 0, vtune 0.1 to 1.1 V,
every corner at -40 and 105 C and typical at 27 C; transistors (schematic), commit 6d6a885). Worst at
ff, 1.26 V, 105 C, band 31: the pair's drains and the varactor's gates 1.977 V against vss (vdd plus a
0.72 V single-side swing), BEYOND 1.6 V (1.834 V at fast, -40 C, 1.779 V at typical, 105 C, 1.695 V at
typical, -40 C, 1.657 V at typical, 27 C; 1.581 V at slow, 105 C, within); an off coarse-bank switch
1.770 V drain to bulk and its plate pull-ups 1.759 V gate-drain, BEYOND; the varactor 1.788 V from gate
to vtune at vtune 0.1 V (a vtune the pump reaches only while the loop acquires), BEYOND; an off
fine-bank switch 1.625 V, BEYOND by 25 mV; the bank inverters 1.32 V and the tail 0.75 V, within; the
MIMs 1.96 V at most. Not yet within the limits: signoff/pending (vco_device_voltages) and
notes/vco-device-voltage.md, with three amplitude-regulated tails that were tried and not kept.

The bias cell's start-up device MNI carries 2.42, 3.24 and 2.57 uA (fast, typical, slow) at -40 C,
about a tenth of the reference, and 0.1 pA or less at 105 C (design runs with the bias cell's own
outputs into the pump, transistors (schematic); xschem/bias.sch's text); it should carry under 1% at
every corner and temperature: signoff/pending (bias_startup_release), notes/bias-start-up-cold.md and
notes/bias-start-up-release-compensation.md.

Layouts (the same CI run; the README's "The drawn cells" gives the floor plans): the pump 17,206 um2
(133 x 130 um), 1,896 fF and 3,808 resistors of extracted wiring (signoff's RC extraction); the bias cell
25,164 um2 (179 x 141 um), 954 fF and 932 resistors; both clean in the kit's KLayout DRC deck and matched by LVS (89
devices and 15 ports; 50 devices and 9 ports). The pump's largest supply drops at icp 4 (design runs on
the RC extraction of layout/cp.tcl at commit b815388, fast, 105 C): 0.95 mV on vss at the output branch's sink switch MSN (0.93 mV at its
replica's, MQNS), 1.03 mV at the cascode-bias diode MBN, 0.195 and 0.170 mV in the unit rows.

The pump, as drawn, still has two figures not met: its sink cascode is out of saturation
at 0.35 V at every corner and temperature, and hot it passes up to +0.62 uA into its output at 0.35 V and
-0.68 uA out of it at 0.85 V while idle (icp 4), about 21 and 35 ps of static offset near those ends of
the tuning range, outside the window (vtlo to vthi) where the loop runs and the static-phase-error row
is judged: signoff/pending (pump_cascode_saturation, pump_idle_leak), xschem/cp.sch's text. The pump
current at icp 3, 0.6 V is 94.9 uA at typical, 27 C and 84.9 to 155.5 uA over the corners and -40 to
105 C, (icp + 1) times the bias cell's unit current.

Design figures (typical corner, 27 C, model/blocks.py's measurements in tests/cases/model_typical.json,
which model/write_cases.py wrote at commit 11aad1f: ngspice runs of the netlisted leaf cells, as that file's
header says): pump current at code 3 and 0.6 V
95.1 uA up, 92.4 uA down; detector overlap 199 ps; VCO gain 108 to 119 MHz/V over bands 11 to 24
(0.45 to 0.75 V); fine bank steps 1.265 to 1.383 MHz (mean 1.313 MHz, 0.036%), each code measured;
VCO temperature coefficient about -27 ppm/C (band 18,
0.6 V, -40 to 105 C); filter R1 = R3 = 10.02 kohm, C1 = 1.07 pF, C2 = 147.2 pF, C3 = 0.93 pF in the cell;
the loads the loop adds: on vtune the oscillating VCO's 0.34 pF at 0.6 V on band 18 (0.44 to 0.27 pF
from 0.3 to 0.9 V) and 24 fF of the window monitor and wire, on the filter's input the idle pump and its
wire, 137 fF at 0.6 V; bias vmid 0.601 V, window 0.502 to 0.701 V.

## Jitter and phase noise (model estimate)

Integrated jitter at slow (ss, 1.14 V, 105 C), 10 kHz to 75 MHz, reference noise excluded: **0.626 ps
rms** (limit 1.5 ps), a model estimate from .noise and simulated sensitivities (bench model at slow
in a design run of the model bench at commit ad8e600, `python3 benches/loop.py model --corner slow
--dir DIR`; the README's "The jitter estimate" gives the method), with vdda's noise
at the operating conditions' 20 nV/sqrt(Hz). Budget: the modulator 0.563 ps (the model's own run in
lock on the measured detector-and-pump charge table, the worst of the nominal pump and the ten seeded
pump samples: seed 3 at 0.477 V, up and down 3.12% apart; the nominal pump 0.394 ps), pump devices
0.174, filter resistors 0.122, vdda 0.114, detector 0.043, the bias cell through the pump 0.042 and
through the VCO's tail line 0.040, the VCO 0.104 in all (pair 0.061, coil 0.059, tail 0.052, banks 0.028,
varactor 0.016, buffer load 0.007), divider 0.037. The linear loop of the other sources takes the
detector-and-pump gain that the model bench measures in lock (the charge table's slope averaged over
the loop's pin offsets, 1.010 times the pump's DC currents at slow).
Output phase noise (model estimate): -102.2 dBc/Hz at 10 kHz, -104.6 at 100 kHz, -104.8 at 1 MHz, -121.4 at 10 MHz
offset, at N = 24.0 on band 27 (loop bandwidth 1.64 MHz there). Not estimated at typical and fast, and
leaving out vddd's noise and vdda's other than through the VCO's and the bias cell's pushing, the
reference and its receiver (README).

## The logic, implemented

uvula_ctrl through OpenROAD-flow-scripts, platform ihp-sg13g2 (make flow; bench flow in the CI run of
commit 05480f3): 3,832 standard cells (516 flip-flops), 65,387 um2 of cells at 45% utilisation;
clk_ref 150 MHz and clk_fb 200 MHz with a 5% derate, timed at the platform's slow (1.08 V, 125 C) and
fast (1.32 V, -40 C) Liberty corners: worst setup slack +0.098 ns (slow, clk_fb, into the MASH's
register u_ratio.u_mash.r1[18]), worst hold slack +0.111 ns (fast, clk_ref); 0 route and 0 antenna
violations. Power from the flow's report_power at OpenSTA's default activity (no simulated activity):
9.57 mW at the slow corner, 14.70 mW at the fast one. The layout of the analog blocks beside it and the top-level assembly
are not drawn.

## Register map (APB, rtl/regs.sv)

| address | name    | access | bits    | field       | reset | meaning |
|---------|---------|--------|---------|-------------|-------|---------|
| 0x00    | CTRL    | RW     | 0       | enable      | 1     | 1: run (start-up sequence from reset); 0: bias powered down, sequencer off |
|         |         | W      | 1       | relock      | 0     | write 1: start again from the preset and the band search (reads 0) |
|         |         | RW     | 2       | auto_relock | 1     | 1: a loss of lock leads to the band search again; 0: to acquisition alone |
| 0x04    | RATIO   | RW     | 24:20   | nint        | 24    | integer part of N; N = nint + frac / 2^20 |
|         |         | RW     | 19:0    | frac        | 4CCCD | fraction (314573 / 2^20 = 0.3: N = 24.3 at reset); keep it odd for the MASH's long period |
|         |         |        |         |             |       | refused unless 24536678 <= bits 24:0 <= 25794970, i.e. N from 23.4 to 24.6 (the specification's output range) to the nearest 2^-20, which keeps N + dn inside 20..29 |
| 0x08    | MANUAL  | RW     | 4:0     | man_band    | 10    | band used when band_en is 1 (the search is skipped) |
|         |         | RW     | 12:8    | man_fine    | 10    | fine code 0..31 used when fine_en is 1 (the drift tracker is off) |
|         |         | RW     | 19:16   | man_icp     | 3     | pump code used when icp_en is 1 (instead of the table) |
|         |         | RW     | 24      | band_en     | 0     | manual band |
|         |         | RW     | 25      | fine_en     | 0     | manual fine code |
|         |         | RW     | 26      | icp_en      | 0     | manual pump code |
| 0x0C    | STATUS  | R      | 0       | lock        | 0     | locked (sequencer in its locked state) |
|         |         | R/W1C  | 1       | lol         | 0     | a loss of lock happened (sticky; write 1 to clear) |
|         |         | R      | 2       | cal_fail    | 0     | the last band search found no band that fits, or acquisition failed three times |
|         |         | R      | 3       | cal_done    | 0     | the last band search succeeded |
|         |         | R/W1C  | 4       | sat_hi      | 0     | the drift tracker wanted a fine code above 31 (sticky) |
|         |         | R/W1C  | 5       | sat_lo      | 0     | the drift tracker wanted a fine code below 0 (sticky) |
|         |         | R      | 10:8    | state       | 0     | sequencer: 0 off, 1 preset, 2 search, 3 acquire, 4 locked, 5 fail |
|         |         | R      | 20:16   | band        | 10    | band code driven to the oscillator |
|         |         | R      | 28:24   | fine        | 10    | fine code driven to the oscillator (0..31, 16 the middle) |
|         |         |        |         |             |       | a write with any bit but 1, 4 and 5 set is refused |
| 0x10    | CALCNT  | R      | 12:0    | count       | 0     | the band that the last band search ended on: its clk_fb edges in a window of 512 clk_ref cycles (512 at the target), written when the search ends (ok or not), held through the next search until it ends (any write refused) |
| 0x80 + 4 b | ICP[b] | RW   | 3:0     | icp         | 4 or 3 | pump code for band b = 0..31, at 0x80..0xFC: reset 4 on bands 0..14, 3 on bands 15..31 (ICP_TABLE_RESET in rtl/regs.sv) |

Reserved bits read 0; no two fields of a register share a bit. A refused transfer raises pslverr in its
access phase and changes nothing. The band search ends on the band whose count lies nearest 512 (of the
highest band counting at most 512 and the one above it; a tie keeps the lower), and succeeds (cal_done)
when that count is within 4 of 512, so with cal_done set CALCNT reads 508 to 516. The sequencer holds
the preset for 1736 reference cycles (11.6 us) before the search's first trial, and the search waits 8
cycles after each band change before it counts. The lock detector
raises lol on a single cycle slip of the divided clock against the reference, once it has seen the
divided clock's edges on both sides of the reference edges since lock (as the modulator spreads them),
and declares lock after 1024 cycles in which the phase stayed within an interval under two reference
cycles wide (a mean frequency error under 1953 ppm).

## Power by block

From the loop bench's runs in the CI run of commit 05480f3 (transistors (schematic; cp and bias
extracted), mean over the last 200 ns of each run, in lock): 11.01 mW in all at typical, 10.14 mW at
slow and 13.56 mW at fast. The split by supply, from the CI run of commit bee09f8 (every cell its
schematic), read from the supplies' currents in each run's waveform: 10.82 mW in all at typical (vdda 6.05 mW: bias cell, pump, filter, VCO
with its tail; vddd 4.78 mW: detector, divider, output buffer, window monitor), 9.98 mW at slow (6.01
and 3.97 mW) and 13.33 mW at fast (7.82 and 5.51 mW), read from the supplies' currents in each run's
waveform. At 3.9 GHz the output buffer alone drew 2.33 to 3.22 mA and the divider 1.08 to 1.40 mA over the
corners at -40 and 105 C (div bench, the CI run of commit d0649e4; buf driven at the VCO's own swing). The logic (uvula_ctrl, on its own digital
supply): 9.57 mW at the flow's slow Liberty corner and 14.70 mW at its fast one (report_power of the
routed block at OpenSTA's default switching activity, clocks at 150 and 200 MHz; flow, the CI run of
commit 05480f3), not included in the power row, which is the loop bench's vdda and vddd.

## Power-down

pd high (the logic's CTRL.enable at 0) powers down the bias cell (and with it the pump's currents and
the VCO's tail), the output buffer and the divider. The buffer then holds clk at 0 V and clkb at vdd,
the divider holds its state with fb at 0 V, and no gate of either sits at mid-rail. Current from the
supplies in power-down (buf bench's power-down deck: the bias cell and the VCO on vdda, the buffer, the
divider; the pump, detector, filter and monitor are not in that deck; transistors (schematic; bias
extracted); the CI run of commit d0649e4):

| corner | -40 C | 105 C |
|---|---|---|
| typical (1.2 V) | 9.0 nA (bias cell and VCO 5.1, buffer 0.9, divider 3.1 nA) | 2.63 uA (2.34, 0.11, 0.18 uA) |
| slow (1.14 V) | 1.5 nA (0.65, 0.18, 0.67 nA) | 0.64 uA (0.60, 0.014, 0.023 uA) |
| fast (1.26 V) | 54 nA (35, 4.6, 15 nA) | 9.15 uA (7.63, 0.59, 0.93 uA) |

In every run clk sat at 0 V, clkb at vdd and fb at 0 V; the current is read at the end of 10 ms in
power-down and agrees with the reading at 1 ms (benches/buf.py).

Leakage, rising steeply with temperature: the fast corner at 105 C is the largest.

