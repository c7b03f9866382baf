# CI: time-outs and length on an AMD EPYC of family 23

**Seen:** three clean-clone CI runs on this kind of machine whose log names an AMD EPYC, family 23,
model 1 (fma, avx2), of commits 0fd1903, df3aea4 and 05480f3 (`env -u HOME CI=true bash .ci/run`):
- 0fd1903: all three model-bench runs were still in their last charge-table decks when signoff's
  35-minute time-out stopped them (the run was stopped by hand after 42 minutes).
- df3aea4 (time-out 50 minutes): the fast corner's model bench took 44 minutes, its block runs about
  three times as long as on an idle machine (9071 s of ngspice runs against 2761 s in a design run with
  two jobs); typical and slow were stopped at 50 minutes.
- 05480f3 (time-out 90 minutes): the model bench took 46.4 to 60.1 minutes, the loop bench 64.5 to 83.4
  minutes (4.96 to 6.21 s a simulated ns, against 2.26 to 2.87 s in the CI run of commit be2f277 on a
  family 25 EPYC), and signoff/cp.toml's and signoff/bias.toml's benches, under nice beside them, ran
  past their 10-minute time-out (pump_dc: none of six finished; bias_dc: five of six): both
  configurations SIGNOFF FAIL for that alone.

**Cause:** the run holds more work than fits beside the three loop runs on this machine: the loops
(nice 0), three model benches of four ngspice jobs each, the vco, div, pump and buf runs and the two
cell configurations, all under nice, share eight slower cores. The charge table's 21 offsets a code
(17 before) and the logic bench's cases on the measured charge table add to it; the loop runs are
shorter than before (the model's lock 90 ns sooner with the filter's R1 and R3 at 12.2 kohm).

In that run three of the vco bench's six runs also passed its 30-minute time-out (range_low,
range_high and band_overlap without a figure at those), and the pll configuration's spec stage took
6529 s (109 minutes) before its three fault runs.

**Fix:** the time-outs follow the machine, about twice the longest run seen there: loop 150 minutes
(83.4 seen), model 120 (60.1), vco 60 (over 30), div 60 (18.7), pump 45 (5.0), buf 40 (4.0), logic 45
(9.3), flow 60 (20.6), pump_dc and bias_dc 30 (over 10; 6 to 10 alone). The whole run is far longer
than the 75 minutes aimed at on this machine, near CI's limit; shortening it needs less work in the run
(open).
