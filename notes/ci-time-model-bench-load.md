# CI: the 5-bit fine bank and the preset path took the run to about 74 of its 75 minutes

- Seen: in the clean-clone CI run of commit efe98e4 signoff's spec stage of signoff/pll.toml took
  3396 s (56.6 min) against 2651 s (44.2 min) in that of d0649e4, whose faults then took 608 s; the loop at fast, the critical path, took 45.5 min against 35.5 min
  (2.99 against 2.49 s a simulated ns), the model bench 23.1 to 29.6 min against 15.3 to 19.6 min (its
  block measurements 1161 to 1670 s against 830 to 1141 s). With be2f277's fault stage of 910 s (15.2 minutes)
  (the C2 fault runs the model bench again) the whole run comes to an estimated 74 minutes against CI's
  75 (be2f277's own run: 75 min 4 s, its first 16 minutes beside another run's end).
- Cause: not the loop deck. The fast corner's deck of commit 59d1f23 (the 4-bit bank) and of be2f277,
  85.8 ns each from the same start, side by side on an otherwise idle machine (`python3 benches/loop.py
  loop --corner fast --cycles 12`, one ngspice thread each), took 201.6 and 210.1 s of transient
  analysis (2.35 and 2.45 s a simulated ns, +4%; the same Newton iterations, 1% more non-zeroes). The
  rest is load: the model bench's block measurements grew with the fine table's 32 codes (one deck of
  twice the length, eight carry windows of 10 ns among them) and the preset path at each temperature,
  and with the vco bench's 32-code sweep they keep the 8 cores full through the loop at fast's first
  half hour.
- Fix: none yet. The places to take it from are the model bench's fine-table deck (split in two, or the
  table from fewer codes with the vco bench's steps beside it) and the vco bench's sweep at the
  temperature ends; the loop deck itself is not where the time went.
