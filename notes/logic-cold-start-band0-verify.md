# logic: the cold start with band 0 verified took 40.04 us

- Seen: at the fast corner (ff, 1.26 V, -40 C; band 0 at vmid 3.5085 GHz in the model, 0.04% under
  3.51 GHz, band 1 0.29% above it) with N = 23.40 to 23.43, the cold start locked 6006 cycles, 40.04 us, after reset, against
  the specification's 40 us. The model bench's cold_lock_us was read at N = 24.3 alone (36.41 us at
  every corner), and the logic bench's cold starts took the typical corner's parameters, so neither
  saw it.
- Cause: at those N every trial of the band search (16, 8, 4, 2, 1) counts above M = 512, so no band is
  kept, and rtl/band_search.sv counts band 0 in a sixth window (its verify) before the nearer of bands
  0 and 1 is chosen. Five windows of S + M = 32 + 512 cycles gave 5462 cycles from reset to lock; the
  sixth added 544, while the 1712-cycle preset hold had left 3.59 us of margin, less than one window
  (3.63 us). A search that must find the nearest band with five comparisons cannot avoid that window:
  at band 0 the counts of both band 0 and band 1 are needed.
- Fix: S = 8 settle cycles after each band change (was 32) and T_PRESET = 1736 (was 1712), so that the
  first trial's count still starts T_PRESET + S = 1744 cycles after pd's fall, with the preset's
  settling that rtl/seq.sv's header derives. S = 8: the new code reaches the oscillator one edge after
  band_search sets it and the first period on it reaches the count three edges after that (S >= 3
  counts only periods on the new band; tests/test_logic_twin.py's
  test_a_trial_s_window_counts_only_periods_on_its_own_band fails at S = 2 and passes at S = 3); the
  other five periods (33 ns) are for the oscillator after the change (the bank's plates settle within
  2.7 ns in the vco bench) and vtune (C3 behind R3, about 14 ns), whose transients move a count by the
  integral of their frequency error, far under one clk_fb edge. Each later trial starts 24 cycles
  earlier: five windows now take 5366 cycles (35.77 us), six 5886 (39.24 us), 0.76 us under the row.
  The nearest-band rule, the windows and the lock detector are unchanged; the change is two parameter
  defaults (two timer compare constants in the netlist), so the flow (`signoff sim signoff/pll.toml
  flow`, or `make flow`) is to be run again on it; it was not run here.
- Figures, cold_lock_us (the longest over N 23.4..24.6, 121 values, at each temperature the model bench
  sweeps), `nice -n 19 python3 model/bench.py /tmp/runs/mb2/CORNER/model/params.json RUNDIR` (slow also
  with `--noise /tmp/runs/mb2/slow/model/noise_measured.json`), params of the model bench at commit
  ad8e600, one core:

  | corner | temperature | before (commit 55761f8) | after |
  |---|---|---|---|
  | fast | -40 C | 40.04 us at N = 23.40 (band 0 verified at N = 23.40..23.43) | 39.24 us, the same N |
  | fast | 105 C | 36.41 us at every N | 35.77 us |
  | typical | 27, -40, 105 C | 36.41 us at every N | 35.77 us |
  | slow | 105, -40 C | 36.41 us at every N | 35.77 us |

  The cold start at N = 24.3 (the comment line): 36.41 us before, 35.77 us after, at every corner.
  Other figures moved by the counts' quantisation (5 to 16 of the 121 N per temperature now end on the
  neighbouring band, each within a count of a tie; the band at N = 24.3 at each corner's temperature,
  which benches/loop.py starts from, is the same: 11, 21, 29): drift_time_error_ps 43.89 -> 43.96
  (fast), 61.49 -> 61.63 (typical), 25.88 -> 25.64 (slow); bw_mhz and pm_deg unchanged but the two
  values on the search's band at N = 24.0 at typical (1.30159 -> 1.30152 and 1.34412 -> 1.34397 MHz);
  jitter_rms_ps 0.626 at slow, frac_spur_dbc unchanged.
- The logic bench, `nice -n 19 python3 benches/logic.py`: its new case cold_start_fast_n23p4
  (tests/cases/model_fast.json, written by `python3 model/write_cases.py --from
  /tmp/runs/mb2/fast/model/params.json --source ...` from the fast params above) locked after 6006
  cycles (40.04 us) before, a failure; after, 5886 cycles (39.24 us), band 0, 0 failures. All 11 cases
  0 failures, reset_unknowns 0, cold starts at N = 23.4 and 24.6 (typical) 5366 cycles (35.77 us);
  582 s on one core under nice 19 beside a CI run.
- Left: the slow, -40 C preset in the model at ad8e600 leaves vtune 28.6 mV below vmid at the first
  counting window's start (the model bench's preset line), against the 20.3 mV that rtl/seq.sv's
  header cites from the transistor runs on commit de5c395 (R1 was 10.0 kohm there, 12.2 kohm now);
  the hold was not lengthened here.
