# Pump bench: every operating point came from ngspice's gmin stepping

**Seen:** every ngspice run of benches/pump.py, the bias deck, the delay run and each offset deck,
printed "Note: Starting dynamic gmin stepping" and then "Note: Dynamic gmin stepping completed". That
is: Newton's iterations from the solver's first guess did not converge within ngspice's limit (100),
and ngspice then stepped gmin down to reach the operating point. Every run's log kept did so at typical
without mismatch (16 of 16, `python3 benches/pump.py --corner typical --rundir DIR`, schematics), and
152 of 156 at slow and 155 of 156 at fast in `signoff sim signoff/pll.toml pump --corner slow -j 2` (and
`--corner fast`), the ten samples of the row (transistors; pfd, lpf and vtmon schematic, cp and bias
extracted), all at commit 1f45a8a; the five others were bias decks of icp 4 (the bias deck's log of
icp 3 is overwritten by icp 4's).
The bench treated only "singular matrix" as a failure, so it passed all of them. The operating point
reached that way had the window monitor's two latches at their metastable point: hi and hqb 0.613 V,
lo and lqb 0.594 V, the inverters that hi and lo drive at mid-rail (typical, icp 3, vtlo).

**Cause** (each part found by giving ngspice a .nodeset of some nodes taken from the solution and counting
Newton's iterations, `rusage`, on the bench's decks edited by hand; those decks are not kept):
- The pump from every node at 0 V needs more than 100 iterations: 132 on the bias deck (bias cell, pump
  and the tail diode; typical, icp 4), 303 on the pump alone with vbn, vbp and vmid from sources. No
  single node is the cause: a .nodeset of one group of the pump's nodes or another (the mirror units'
  nodes, the replica diodes vqbp and vqbn, the cascode bias, the enable logic) gave anything from 30 to
  2235 iterations, with no order; only a start for every node brought it to 5 or 6. The bias cell alone
  converged in 18.
- The window monitor's SR latches hold either state while clk is low, and its comparators' inner nodes
  (the input pairs' drains and tails, under an off tail switch) are set by leakage alone. With the bias
  cell and the pump started from the bias deck's solution and every rail node of the logic given, 14 of
  the 132 offset decks' operating points at slow and fast (samples 3, 7, 8 and 9, one hold or another,
  both codes) still fell back on gmin stepping; in one of them (fast, sample 9, icp 3, vtlo) giving the
  comparators' inner nodes as well brought it to 55 iterations.
- The bias deck was not the offset decks' circuit, and the kit's mismatch model draws each device's
  sample in netlist order: the bias deck of a seed held another sample of the bias cell and the pump than
  that seed's offset decks (fast, seed 9: vbp 0.6587 V in the bias deck against 0.6672 V in the offset
  decks, vbn 0.3818 against 0.3772 V). So its solution was not the offset decks' state, and the three
  holds were read from the other sample (0.1 to 0.5 mV off, the divider's ratio holding them).

**Fix (bench):**
- The bias decks are the bench's own circuit, listed in the offset decks' element order, idle, with the
  pump's output held at mid-rail by a source placed after every other element: the same sample.
- A start run: from every node at 0 V, with the supplies and the held output also at 0 V (its exact
  state: uic), all ramped to their values in 10 ns; the bias cell's own start-up starts it; at 2.5 us
  each source gives one pulse, so that the detector takes one pair of edges and resets to idle and the
  window monitor decides once (vtune inside the window: hi and lo low); it ends at 3 us. Its last point
  is the .nodeset of the bias operating point, which then converges directly and must hold the bench's
  idle state (the detector armed with no request on, the latches low; else the bench fails, as it did in
  no run here); that solution, every node
  (less the nodes that a source or the offset decks' .ic set), is the .nodeset of the delay run and of
  every offset deck of the code. The detector's .ic and the hold's .ic are as before, rshunt stays at
  1e12, and no tolerance or iteration limit was changed.
- Any run whose log holds a singular matrix, gmin stepping, source stepping or ngspice's transient ramp
  to an operating point ("Transient op started"), an ngspice error word, or no end line, or a log that
  is missing, fails the bench with the deck's name (tools/pump_measure.py, check_log; tests of each
  word, a clean log and a missing one in tests/test_pump_measure.py, and of the whole bench failing on a
  fallback in the start run, the bias operating point or the delay run in tests/test_pump_bench.py). The
  same check reads the pump current decks that `--currents` runs (benches/pump_dc.py).

**Checked:** the operating point of every code and hold, at typical, slow and fast, without mismatch and
at seeds 1 to 10, on the schematics and with cp and bias extracted, 396 operating points: all converged
directly, in 35 to 49 iterations, with the detector idle and hi and lo low (a screening script built on
the bench's own functions, each offset deck cut to 10 ps; not kept). In the runs below no log holds a
fallback. `make pump-pair PAIR_CORNERS=typical` runs (-4.09 and -2.17 ps with the charge-removal
transistors, +289.91 and +250.22 ps without them, against -4.21, -2.08, +289.89 and +250.17 ps in the
README's table).

**Figures** (static_phase_error, the worst of the three holds; before: commit 1f45a8a, after: commit
6759c28, each with `signoff sim signoff/pll.toml pump --corner C -j 2`; transistors, pfd, lpf and vtmon
schematic, cp and bias extracted). Typical without mismatch (`python3 benches/pump.py --corner typical
--rundir DIR`, schematics): icp 3 -4.213 ps before, -4.086 ps after; icp 4 -2.081 ps before, -2.173 ps
after.

| slow sample | icp 3 before | icp 3 after | icp 4 before | icp 4 after |
|---|---|---|---|---|
| 1 | -16.581 (vthi) | -16.751 (vthi) | -15.837 (vthi) | -15.983 (vthi) |
| 2 | -12.554 (vthi) | -12.410 (vthi) | -11.475 (vthi) | -11.641 (vthi) |
| 3 | -8.239 (vthi) | -7.954 (vthi) | -7.306 (vthi) | -7.410 (vthi) |
| 4 | +5.608 (vtlo) | +5.725 (vtlo) | +6.068 (vtlo) | +6.079 (vtlo) |
| 5 | -7.555 (vthi) | -7.311 (vthi) | -6.265 (vthi) | -6.413 (vthi) |
| 6 | +15.464 (vtlo) | +14.913 (vtlo) | +15.274 (vtlo) | +15.740 (vtlo) |
| 7 | +6.592 (vtlo) | +6.579 (vtlo) | +7.099 (vtlo) | +6.981 (vtlo) |
| 8 | -9.048 (vthi) | -8.935 (vthi) | -8.212 (vthi) | -8.191 (vthi) |
| 9 | -5.632 (vthi) | -5.696 (vthi) | -4.987 (vthi) | -4.932 (vthi) |
| 10 | +20.036 (vtlo) | +20.207 (vtlo) | +21.471 (vtlo) | +21.300 (vtlo) |

| fast sample | icp 3 before | icp 3 after | icp 4 before | icp 4 after |
|---|---|---|---|---|
| 1 | -5.334 (vthi) | -5.337 (vthi) | -5.500 (vthi) | -5.148 (vthi) |
| 2 | -2.949 (vthi) | -2.741 (vmid) | -2.990 (vthi) | -2.807 (vthi) |
| 3 | -0.798 (vthi) | -0.905 (vthi) | +0.600 (vtlo) | +0.410 (vtlo) |
| 4 | +6.174 (vmid) | +5.996 (vtlo) | +5.928 (vtlo) | +6.167 (vtlo) |
| 5 | -1.351 (vthi) | -1.743 (vthi) | -1.309 (vthi) | -0.933 (vthi) |
| 6 | +14.025 (vtlo) | +13.958 (vtlo) | +14.416 (vtlo) | +14.369 (vtlo) |
| 7 | +8.877 (vtlo) | +8.318 (vtlo) | +8.041 (vtlo) | +8.232 (vtlo) |
| 8 | -2.974 (vthi) | -2.880 (vthi) | -2.678 (vthi) | -2.824 (vthi) |
| 9 | +1.061 (vtlo) | +1.065 (vtlo) | +0.852 (vtlo) | +0.881 (vtlo) |
| 10 | +15.248 (vtlo) | +15.391 (vtlo) | +14.976 (vtlo) | +15.011 (vtlo) |

Slow: -16.581 to +21.471 ps before, -16.751 to +21.300 ps after; fast: -5.500 to +15.248 ps before,
-5.337 to +15.391 ps after. A figure moved by -0.559 to +0.466 ps, a single hold's zero by up to
0.673 ps (slow, sample 9, icp 3, vmid). The row is met at both corners before and after.

**What moved them** (decks of those runs run again by hand in ngspice, each changed in one thing):
- At a fixed deck the new start itself moves the charge per cycle by 0.01 to 0.03 fC (0.05 to 0.1 ps):
  slow sample 9, icp 3, vmid, source +132.53 ps: -1.1224 fC with gmin stepping, -1.1356 fC with the
  .nodeset; slow sample 6, icp 3, vtlo, source +149.74 ps: -0.0645 and -0.0359 fC. At typical without
  mismatch the two starts differ only in the window monitor's latches and the nodes they drive (every
  other node within 0.2 mV), and the old deck with the latches given their idle state by .ic reproduces
  the new charge per cycle to 0.0001 fC (icp 3, vtlo, source +98.50 ps: -0.7402 against -0.7401 fC; -0.7583
  fC before).
- The rest is the bench's sensitivity to its time grid, larger at slow than its docstring's 0.3 ps:
  the same deck (slow sample 9, icp 3, vmid, +132.53 ps) with its hold moved by -0.3 to +0.2 mV gave
  -0.96 to -1.31 fC a cycle, not monotonic in the hold (about 0.26 fC a ps there: up to 1.3 ps across
  one point); slow sample 6's deck at +149.737 ps instead of +149.741 ps (4 fs) gave -0.2144 against
  -0.0344 fC and a pin offset 0.12 ps later. The holds moved by -0.5 to +0.5 mV (as printed, to 0.1 mV;
  the bias decks now hold the offset decks' sample), and each search then aims its later runs at
  slightly other offsets.

**Cost:** the start run and the bias operating point take 2.4 to 3.4 s and 0.6 s a code (fast), the old
bias deck 0.5 s; an offset deck 8.9 s on average either way (fast, 136 runs each); about 6 s more a
sample. The ten samples on two cores took 688 s at slow and 655 s at fast after, 595 s and 624 s before
(the machine shared with other runs); typical without mismatch 127 s after, 135 s before;
`make pump-pair PAIR_CORNERS=typical` 3 min 51 s.

**Not changed:** benches/pump_dc.py, whose current deck `--currents` runs, reaches every one of its
operating points through dynamic gmin stepping too (`python3 benches/pump_dc.py --corner C --rundir DIR`
at typical, slow and fast, on the tree of commit 6759c28: nine of nine); the pump bench now fails on it, so `--currents`
cannot run until that deck starts its pump from a state of its own.
