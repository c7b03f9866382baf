# Model bench: the block measurements' time

**Seen:** the model bench spent 85 to 93% of its time on the block measurements (model/blocks.py), one
ngspice run at a time: in the CI run of commit c2c4f30, 628 of 687 s at typical (the VCO at three
temperatures 402 s, the divider 188 s, the pump 36 s), and the filter fault, which reruns the model
bench at three corners, took 14.1 + 13.2 minutes in two waves. Measured here on the same cells before
the change (`python3 model/blocks.py CORNER DIR OUT.json` on the tree before commit 8670cd4, two corners at a
time on a machine loaded by other runs, sum of the ngspice runs' times): typical 417 s (VCO 301 s: the
corner's temperature 112 s, -40 C 99 s, 105 C 77 s, coarse pass 14 s; divider 91 s; pump 23 s), slow
311 s, fast 378 s.

**What changed** (model/blocks.py's docstring has the whole schedule):
- the runs go side by side, at most BLOCK_JOBS = 4 ngspice processes at once (one thread each, each
  run in its own folder; $UVULA_BLOCK_JOBS for design runs), queued so that the coarse pass comes
  first and the divider, the longest run, starts as soon as the coarse pass ends;
- the VCO runs at every temperature at once, each temperature's bands in two transients, with
  shorter windows: 2.7 ns of settling and 0.9 ns measured after a band change (3 ns and 1 ns before),
  0.35 ns and 0.9 ns after a vtune step (0.4 and 1 ns), 3 ns and 2 ns after a fine change (3 and 3);
- the divider: one run at 1.08 times the coarse pass's highest predicted band (chosen before the
  VCO's curves are in, so that it runs beside them), a second one at 1.02 times the VCO's highest
  frequency only where the first fails or falls below it (before: 1.10 times the highest measured
  frequency, after the VCO, and 1.05 times it on a failure). div_headroom_pct is the same kind of
  figure, a lower bound: 6.72% at typical now against 9.8% before, both at frequencies where the
  divider divided right at every ratio 20..29;
- the pump (currents and overlap), filter and bias cell also run at the other temperature end(s) for
  the model bench's bandwidth and phase margin there (typical: -40 and 105 C; slow: -40 C; fast:
  105 C): 25 to 55 s more.

**After** (two at a time, UVULA_BLOCK_JOBS=2, the machine loaded by other runs; `UVULA_BLOCK_JOBS=2
python3 model/blocks.py CORNER DIR OUT.json` on the tree of commit 8670cd4; wall time of measure(), sum of the runs): typical 289 s (569 s of
runs), slow 157 s (313 s), fast in the CI note. A replay of those run times on four processes in the
bench's queue order (a schedule computed from the measured times, not a run: the study's replay.py)
gives 168 s at typical and 123 s at slow; the typical corner's critical path is then the coarse
pass and the divider (13 + 155 s). With two processes the typical corner does not come within
4 minutes (289 s); with four it does.

**Design failures met:**
- A vtune window of 1.1 ns with 0.4 ns of settling leaves 0.7 ns measured, 2.4 cycles at 3.5 GHz:
  two rising crossings in some windows, one cycle, under the two the reader needs (the unit test's
  synthetic stepped sine caught it). Fix: 0.9 ns measured in every window (three crossings at
  3.4 GHz).
- Split into two transients, the second part's bands started their vtune sweep upward where the
  whole-list schedule has them run down, and their frequencies moved by up to 412 ppm at 0.9 V
  against the former schedule, with the sign alternating band by band (typical, blk0 against blk2).
  Cause: after a vtune step the frequency is still drifting, 25 to 40 ppm between 0.7 and 1.3 ns after
  it (blk0 typical, vco_t0, per-cycle frequency), so each measured point carries a bias that follows
  the sweep's direction, of order 100 to 200 ppm on the upper bands; with the direction flipped the
  difference shows it twice. Fix: each band keeps the direction it has in the whole list
  (vco_schedule's `first`). Still open: the direction-dependent bias itself, in both schedules, which
  longer vtune windows would cut (each 0.1 ns of settling costs about 5 s a temperature).
- On the slow corner, where the split kept every band's direction, the shorter windows moved the
  frequencies by at most 100 ppm (rms 20 ppm over 120 points), the fine unit by 2.3%, and neither the
  preset nor the model's lock times (533 to 547 ns for steps of -80 to -40 ps) by more than one
  reference period.

**Design failure met after the divider's new ratio register:** the model bench at typical stopped with
"the divider fails at 3.9903 GHz and at 3.8126 GHz ... only 11 fb rising edges" (`signoff sim
signoff/pll.toml model --corner typical`, commit 17a82ab). **Cause:** the divider's C2MOS latches
leave the operating point at code 15, so its first divide cycle is 31 input periods and fb's first edge
came at 9.76 ns at 3.99 GHz (near 3 ns with the former kit latches; the same deck 10 ns longer, run by hand on the tree of commit
17a82ab, then passing with 13 edges); the run's length had no room for that cycle. **Fix:**
div_stop holds a power-up cycle of up to DIV_FIRST_MAX = 31 input periods (about 8 ns more a run); the
model bench then ran at every corner (129 to 155 s with `signoff sim`).
