# Model: the modulator's jitter folds through the detector's bend, and the loop at frac 0 is twice as wide

**Seen:** `cd /work/wt-model && PATH=/work/main/build/venv/bin:$PATH UVULA_BLOCK_JOBS=2 python3
benches/loop.py model --corner slow --dir DIR` at commit e468c72 (transistors at slow, 105 C; the
charge table measured in the same run; model estimate) gives jitter_rms_ps = 2.837 against the row's
1.5 ps, of which jitter_mash_ps = 2.826. The same bench at commit cb0ce16's estimate (the MASH through the
linear loop plus the mismatch-fold term), combined on the same noise measurements, gave 0.581 ps (mash
0.349, mash_fold 0.394). bw_mhz at N = 24.0 (frac 0) is 3.618 MHz at -40 C and 3.375 MHz at 105 C, pm
56.61 and 56.68 deg, against the bandwidth row's 0.975 to 2.025 MHz; the covering bands' values at 24.3's
in-lock gain stay 1.656 to 1.839 MHz, pm 67.41 to 68.09 deg. `python3 model/bench.py DIR/params.json
DIR2 --noise DIR/noise_measured.json` at the same commit gives every figure again to the printed digit.
At typical (`UVULA_BLOCK_JOBS=4 python3 benches/loop.py model --corner typical --dir DIR` at commit
ed04eab) the loop at N = 24.0 has bw 2.741, 2.529 and 2.625 MHz at -40, 27 and 105 C on the preset's
bands (18, 18, 19) and 2.593 and 2.626 MHz on the band search's (17 at -40 C, 18 at 105 C), pm 63.97 to
65.32 deg; local slope 2.32 to 2.35 times the DC currents; the covering bands 1.235 to 1.651 MHz.

**Cause:** the two-flop detector's later pulse is a runt (tool-notes, sixth review), so the measured
charge a cycle bends near zero: at slow, icp 3, the table's segments are 2.59 and 2.19 times the DC
currents (105.3 uA) from -20 to 0 and 0 to +20 ps, 1.88 and 2.02 from -50 to -20 and +20 to +50 ps,
0.98 to 1.01 beyond 250 ps.
The MASH 1-1-1 spreads the pairs over -527 to +515 ps (35 % within +-100 ps), and through that bend its
high-passed time error folds into the loop band. A linear transfer of the modulator's noise plus a
mismatch-fold term (the pump's DC up/down mismatch alone) does not bound it. At N = 24.0 the fraction is
zero: the modulator adds no spread, the loop locks at the table's zero (-2.9 ps at 105 C, -3.9 ps at
-40 C) and its gain there is the local slope, 2.52 and 2.56 times the DC currents, not the in-lock mean
at 24.3 (1.287 times) that the rows took for every N.

**Now:** model/noise.py's modulator share (mash, modulator_psd) is pll_model's LoopModel in lock on the
charge table at N = 24 + 314573/2^20 from its preset there (band 29, icp 3 at slow), 16384 reference
periods to settle, then the output's time error at 2^20 reference edges, Welch (periodic Hann, 2^16
samples, half overlap), S_phi = (2 pi f_out)^2 S_TE with no transfer applied; the run took 2.3 s, the
whole combination 3.3 s (4.4 s before: the fold term's 2^23-sample Welch is gone). The linear MASH is
reported beside it (mash_linear, 0.349 ps). On a straight table the run agrees with the linear loop
within 2.3 % (0.168 against 0.165 ps, tests/test_noise.py); a table 2.4 times as steep within +-25 ps
gives 1.92 ps there. model/bench.py's bw_mhz and pm_deg also hold the loop at N = 24.0 on the preset's
band at each temperature (charge_zero, frac0_view), each with a comment line naming its place in the
lists; the band search took the preset's bands at 24.0 at both temperatures.

**Fixed in the detector** (xschem/pfd.sch, notes/pfd-later-pulse-runt.md): with every pulse at its rail
and the chain settled within the shortest pulse, the model bench at commit ad8e600 gives at slow
jitter_rms_ps 0.626 (jitter_mash_ps 0.563, the largest of the nominal run and the pump's ten mismatch
samples), and bw_mhz at N = 24.0 1.785 and 1.607 MHz (-40 and 105 C; local slope 1.042 and 0.989 times
the DC currents), with the filter's R1 and R3 at 12.2 kohm (xschem/lpf.sch). Both rows are met; the
figures of record are the CI run's (README).
**Also:** the modulator's share carries the pump's mismatch samples (model/noise.py, modulator_runs: the
largest of the nominal run and one run a sample, each with that sample's up and down currents scaled
onto the model's pump); on the former detector's slow measurements above it gave 2.915 ps against the
nominal run's 2.826 ps. The in-lock slope at 24.3 sets the covering bands' gain for every other N: the
MASH's fb time error has the same spread at every non-zero fraction tried (0.71 VCO cycles rms for
fractions 2^-10 to 0.3, model/noise.py's mash_time_error), so only frac 0 locks on the table's local
slope alone.
