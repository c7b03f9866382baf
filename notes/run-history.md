# Run history: the whole sign-off runs and the loop's runs of earlier commits

What the README said of runs before the present one; the README keeps only the last clean-clone CI run.
Machines: "the Xeon machine" is 8 cores of an Intel Xeon at 2.0 GHz, "the EPYC machine" 8 cores of an
AMD EPYC at 2.0 GHz (notes/ci-time-slow-machine.md); all figures transistors (schematic) unless said
"model".

## Whole clean-clone CI runs

| commit | machine | length | critical path |
|---|---|---|---|
| 3a0ba66 | a faster machine | 64 min | loop deck 2.9 to 3.9 s a simulated ns |
| 147050e | the landing machine | 93 min | |
| 93fe14d | the landing machine | 95 min | |
| bcfcbf3 | the EPYC machine | 141 min, over CI's 120 | loop at typical and fast over their 115 minutes; the loop at slow 113 min (7.59 s a simulated ns) |
| 21e6b38 | the Xeon machine | 114 min | loop 78 / 83 / 96 min at typical / slow / fast (5.47 / 5.03 / 6.69 s a simulated ns), faults 17 min after |
| f565252 | the Xeon machine | 124 min | loop 83 / 87 / 101 min (5.72 / 5.26 / 6.99 s a simulated ns), faults 21 min after |
| c2c4f30 | this kind of machine | 129 min 48 s | loop at fast: blocks 235 s, a 15 ns start run 80 s, 807 ns in 5929 s (7.35 s a simulated ns); faults 23.6 min after |
| 5ea2e13 | this kind of machine | 67 min 32 s | loop at fast 59.0 min (4.72 s a simulated ns); faults 7.0 min after |
| 1f70095 | this kind of machine | 58 min 44 s | loop at fast 48.1 min (3.75 s a simulated ns; the same circuit as 5ea2e13's, its extraction's lines now sorted); the flow bench 12.4 min beside it; faults 8.7 min after (the model bench at slow now with the jitter estimate) |
| cfa3aaa | this kind of machine | 69 min 23 s | the same circuits and benches as 1f70095 (a confirmation run after its docs): loop at fast 58.2 min, typical 47.2 min (3.63 s a simulated ns against 2.82); the flow bench 15.0 min; faults 9.5 min after; every figure the same as 1f70095's to the digits printed where compared (jitter 0.545983 ps) |
| 09dfe34 | this kind of machine | 69 min 38 s | the last commit of that work (two readers and a deck's control block merged, the decks byte for byte the same): loop at fast 57.6 min, the flow bench 14.4 min, faults 10.6 min after; every configuration SIGNOFF PASS |
| d094a8e | this kind of machine | 58 min 46 s | the reference step of 600 ps, the pump bench at icp 3 and 4, no node shunts, the pump and bias cell on RC extraction in their own configurations: loop at fast 38.9 min (3.21 s a simulated ns), typical 31.8, slow 31.5; the model bench 13.3 to 20.2 min; faults 9.6 min after; signoff/pll.toml SIGNOFF OPEN on the doubler and C bring-up rows alone (not built), cp and bias SIGNOFF PASS |
| d54c619 | this kind of machine | 64 min 55 s | the same circuits and benches as d094a8e (its documents only changed), `make loop` in a clean clone of d094a8e running beside it for its first 30 minutes: loop at fast 40.2 min (3.30 s a simulated ns); faults 10.5 min after; every figure that any bench printed (462 values in 71 runs of pll, cp and bias) and every item of the three reports the same as d094a8e's |
| a9a3f47 | this kind of machine | 64 min 38 s | the model's monotone VCO curves, fine table and measured detector-and-pump charge table (39 more runs in the model bench), the vco bench's stress mode and supply pushing: loop at fast 38.7 min (3.18 s a simulated ns), typical 31.3, slow 30.7; the model bench 17.7 to 22.8 min; faults 11.6 min after; signoff/pll.toml SIGNOFF OPEN on the doubler and C bring-up rows alone (not built), cp and bias SIGNOFF PASS |
| 69df1e9 | this kind of machine (its log: AMD EPYC, family 25, model 1; fma, avx2) | 55 min 16 s | the same circuits and benches as a9a3f47; the model bench's lock_slope reads each reference edge's pair once (a printed figure, no row): loop at fast 32.5 min (2.65 s a simulated ns), typical 26.2, slow 25.9; the model bench 16.2 to 20.3 min; faults 10.1 min after; every row's figure and the loop's, the jitter's, the flow's, the pump's and the bias cell's figures compared are the same as a9a3f47's to the digits printed; signoff/pll.toml SIGNOFF OPEN on the doubler and C bring-up rows alone (not built), cp and bias SIGNOFF PASS |
| d0649e4 | this kind of machine (its log: AMD EPYC, family 25, model 1; fma, avx2) | 55 min 51 s | the linear loop on the measured detector-and-pump gain in lock and the filter's R1 and R3 at 10.0 kohm: loop at fast 35.5 min (2.49 s a simulated ns, a run of 786 ns against 672), typical 28.3, slow 27.2; the model bench 15.3 to 19.6 min; faults 10.1 min after; lock_tie_pp_ps 3.78 / 2.56 / 5.47 ps, step_error_pct 2.49 / 4.03 / 2.63 %, bw_mhz 1.058 to 1.837, pm_deg 67.4 or more, jitter 0.585 ps, bias_start 1462.3 ns worst; signoff/pll.toml SIGNOFF OPEN on the doubler and C bring-up rows alone (not built), cp and bias SIGNOFF PASS |
| efe98e4 | this kind of machine | spec stage 59 min; the fault stage stopped after 20 minutes, unfinished, to free the cores for be2f277's run | the 5-bit fine bank (middle code 16), the range rows at 0.35 and 0.85 V, the band search on the nearest band, the lock detector's running count, the preset held 1712 cycles and modelled through its measured path, both drift ramps: loop at fast 45.5 min (2.99 s a simulated ns, a run of 799 ns, with a design run of one ngspice process beside it for 30 minutes), typical 36.1, slow 36.1; the model bench 23.1 to 29.6 min; tests 623 passed; signoff/pll.toml's spec rows 27 of 38 passed (the 11 of the doubler mode and the C bring-up, not built) |
| be2f277 | this kind of machine | 75 min 4 s (its first 16 minutes beside the end of efe98e4's run, a load of up to 27 on the 8 cores) | efe98e4 with the loop bench's start from the logic's band search (the same bands at every corner) and tests: loop at fast 42.8 min (2.87 s a simulated ns), typical 32.0, slow 32.0; the model bench 26.0 to 31.4 min; its first 16 minutes beside the end of efe98e4's run; every figure that pll's benches printed the same as in efe98e4's run to the digits printed (the loop bench's comment lines name the start's rule); faults 3 of 3 caught (15.2 min); signoff/pll.toml SIGNOFF OPEN on the doubler and C bring-up rows alone (not built), cp and bias SIGNOFF PASS |
| 05480f3 | this kind of machine (its log: AMD EPYC, family 23, model 1; fma, avx2) | spec stage 109 min, then the fault runs | the detector whose every pulse reaches its rail, the filter's R1 and R3 at 12.2 kohm, the logic's 8 settle cycles and 1736-cycle preset: loop 65.9 / 64.5 / 83.4 min at typical / slow / fast (4.96 / 5.29 / 6.21 s a simulated ns), model 46.4 to 60.1 min; three vco runs, the pump_dc and the bias_dc runs past their former time-outs (notes/ci-time-epyc-family23.md) |

## The loop bench's figures in those runs

With the start of those commits (the reference's first edge 1 ns after the divider's first, a step of
1.06 to 1.09 ns at the detector) and a fixed count of reference cycles a corner:

- f565252 (120, 140, 120 cycles; 0.81, 0.94, 0.81 us): lock_tie_pp_ps 7.8 / 9.6 / 5.1, ref_spur_dbc
  -64.9 / -64.2 / -67.8, power_mw 10.85 / 10.01 / 13.36, step_error_pct 5.1 / 8.6 / 9.8 at typical /
  slow / fast; presets band 21 (icp 3, 0.569 V), band 30 (icp 3, 0.502 V), band 11 (icp 4, 0.637 V).
- 21e6b38, with the former pump, divider and ladder: 10.2 / 8.6 / 5.7 ps, -63.3 / -63.7 / -67.6 dBc,
  10.06 / 9.34 / 12.41 mW and 8.8 / 8.6 / 9.5%; the power rose by about 0.7 mW with the bias cell's
  ladder and 0.06 mW with the pump's cascode branches in f565252.
- 75f5ad3 (120, 124 and 120 cycles) ended at 10.2, 18.4 and 5.7 ps; at slow (preset band 30 at 0.50 V)
  the trailing 200 ns still held the phase's settling tail, its mean time error per reference period
  falling from +16 to -20 ps over the last 400 ns and flat only over the last 50 ns, so the slow run
  was made longer.
- 3a0ba66: the TIE peak to peak over the trailing 200 ns read from the runs' waveforms at 0.65 / 0.70
  / 0.75 / 0.80 us after the start: typical 32.3 / 12.5 / 6.0 / 9.5 ps (10.2 at 0.81 us); slow 21.0 /
  27.2 / 29.0 / 24.7 ps, then 16.7 and 12.2 at 0.85 and 0.90 us (8.6 at 0.94 us). At typical the power
  split into vdda 5.29 mW (bias, pump, filter, VCO) and vddd 4.77 mW (detector, divider, buffer,
  monitor) over the last 200 ns.
- `make loop` (the typical loop as under signoff): 83 minutes of one core in the f565252 CI run on the
  Xeon machine, 78 in the 21e6b38 run there, 45 in the 3a0ba66 CI run on a faster machine, over 115 on
  the EPYC machine of the bcfcbf3 run.
- The charge-removal comparison (`make pump-pair`, commit 21e6b38, the pump before its cascodes,
  typical, no mismatch, worst of vtlo, vmid, vthi): +13.4 ps with the charge-removal transistors,
  +87.7 ps without; 8 minutes of CPU time for the two runs.

The loop deck then held about 580 PSP transistors in spice/pll.spice (607 instances with the bench's
kit cells); `set xtrtol=7` took 1.21 times fewer Newton iterations and 1.13 times fewer accepted time
points (notes/loop-xtrtol.md). The deck's speed alone on one idle core was measured once, on the EPYC
machine on commit bcfcbf3's deck: 7.3 s a simulated ns (notes/loop-simulation-time.md).

## The loop bench's figures with the 65 ps reference step (commit 1f70095, its clean-clone CI run)

The reference's first edge 65 ps before fb's first (fb ahead by the modulator's own 329 ps lead, a net
of +264 ps), step_error_pct as a share of the net:

| corner | preset from the model | model's lock | run | lock_tie_pp_ps | ref_spur_dbc | power_mw | step_error_pct (of the net) | final phase error | transistor run |
|---|---|---|---|---|---|---|---|---|---|
| typical | band 21, fine 8, icp 3, vtune 0.568 V | 607 ns | 737 ns | 2.2 | -64.4 | 10.86 | 4.8 | -3.2 ps | 2081 s (2.82 s a simulated ns) |
| slow | band 30, fine 8, icp 3, vtune 0.501 V | 547 ns | 679 ns | 10.6 | -66.7 | 10.01 | 9.3 | +2.2 ps | 1781 s (2.62 s a simulated ns) |
| fast | band 11, fine 8, icp 4, vtune 0.637 V | 580 ns | 710 ns | 8.5 | -66.5 | 13.36 | 15.6 | -15.6 ps | 2661 s (3.75 s a simulated ns) |

As a share of the 65 ps reference step the same differences were 19.6, 37.7 and 63.7% (design runs on
the netlists of the CI run of commit 8e16d3c), and the loop's VCO ran 228, 123 and 503 ppm above the model's curve at
the preset (notes/model-vco-table-vs-loop.md).

## The loop bench's figures with the 600 ps reference step and the 4-bit fine bank (commit d0649e4, its clean-clone CI run)

The reference's first edge 600 ps after fb's (fb behind), the filter's R1 and R3 at 10.0 kohm, the
preset from the model's pick (the band nearest the drift window's middle), fine at the 4-bit bank's
middle code 8; transistors (schematic; the pump and the bias cell extracted):

| corner | preset from the model | reference step | net start | model's lock | run | lock_tie_pp_ps | ref_spur_dbc | power_mw | step_error_pct (of the reference step) | step_error_net_pct | VCO against the model, ppm (rows' window / from 20 ns) | own mean offset at the detector (modulator removed) | mean phase error over the rows' window | transistor run |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typical | band 21, fine 8, icp 3, vtune 0.563 V | fb 600 ps behind | -270.8 ps | 639 ns | 767 ns | 3.78 | -66.3 | 10.95 | 2.49 | 5.52 | +10.4 / +10.3 | -3.86 ps | -29.9 ps | 1486 s (1.94 s a simulated ns); 1699 s in all |
| slow | band 29, fine 8, icp 3, vtune 0.638 V | fb 600 ps behind | -270.8 ps | 579 ns | 709 ns | 2.56 | -73.1 | 10.08 | 4.03 | 8.94 | +21.8 / +20.3 | +5.23 ps | -4.3 ps | 1459 s (2.06 s a simulated ns); 1634 s in all |
| fast | band 11, fine 8, icp 4, vtune 0.623 V | fb 600 ps behind | -270.7 ps | 659 ns | 786 ns | 5.47 | -67.6 | 13.50 | 2.63 | 5.82 | -4.6 / -2.8 | -7.08 ps | -42.7 ps | 1958 s (2.49 s a simulated ns); 2130 s in all |
