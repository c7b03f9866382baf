# CI: the critical path of the sign-off run, and what shortens it

**Seen:** the clean-clone `.ci/run` of commit c2c4f30 took 129 min 48 s on this kind of machine
(8 cores; CI stops at 120 and aims at 75): set-up and tests 2.1 min; signoff/cp.toml and
signoff/bias.toml under a minute each, before pll; the pll configuration's rows 104.1 min, ended by the
loop bench at fast (block measurements 235 s, a 15 ns start run 80 s, then 807 ns of transistor run in
5929 s, 7.35 s a simulated ns); then the three faults, 23.6 min, which start only when the last loop run
ends: with 8 cores and three faults each fault run had 8 // 3 = 2 cores, so the filter fault's model
bench at three corners ran in two waves (14.1 and 10.3 min, then 13.2).

**What was changed:**
- The loop bench's transistor run is shorter: the start is a net phase error of 264 ps (the reference
  65 ps before fb's first edge and the modulator's own start, notes/loop-start-step.md) instead of
  about 1.4 ns, and the run lasts the model's predicted lock plus 120 ns: 707, 660 and 693 ns after
  fb's first edge at typical, slow and fast (model, on block measurements of the present cells)
  against 807 to 943 ns.
- The start run stops at fb's first edge (6.39 ns at typical) instead of running 15 ns.
- `.options klu` on the loop deck: the same printed figures and accepted points, 1.26 times faster
  (notes/loop-klu.md).
- The block measurements run side by side, four at a time (notes/model-block-time.md), so the model
  bench and the filter fault's reruns of it are short, and the loop bench's own block part too.
- `.ci/run`: `signoff run -j 9 signoff/pll.toml`, so each of the three fault runs gets 9 // 3 = 3
  cores and runs its three corners in one wave; signoff/cp.toml and signoff/bias.toml run beside pll
  under nice (their logs printed after it) instead of before it.
- signoff/pll.toml: every bench but loop runs under `nice -n 10` (checked: `signoff sim
  signoff/pll.toml logic` ran `bash -e -o pipefail -c 'nice -n 10 python3 benches/logic.py'` and
  judged its rows), so that the three loop runs, the longest, keep their cores while the other
  benches fill the rest.

**Measured here** (this machine, shared with other runs, load about 8; transistors (schematic)):

| what | before | after | runs |
|---|---|---|---|
| model bench block measurements, typical | 417 s (one at a time) | 289 s with two at a time, 168 s replayed on four | `python3 model/blocks.py typical DIR OUT.json` on the tree before commit 8670cd4 (one at a time) and of 8670cd4 (side by side) |
| the same, slow | 311 s | 157 s with two, 123 s replayed on four | same |
| the same, fast | 378 s | 217 s with two, 165 s replayed on four | same |
| model bench, model part (typical, with the temperature ends) | | 45 s | `python3 benches/loop.py model --corner typical --dir DIR`, on the tree of commit c1f99ff |
| loop bench block part, typical (one at a time) | | 145 s | `python3 benches/loop.py loop --corner typical --dir DIR` with `--cycles 8 --window 40e-9`, on the tree of commit 96d1810 (notes/loop-klu.md) |
| start run, typical | 15 ns | 6.39 ns, 22 s | the same run |
| loop main run, typical, 60 ns | | 152 s with KLU (2.54 s a simulated ns), 191 s without | the same run, and with `--no-klu` (notes/loop-klu.md) |
| loop bench at typical, whole (blocks one at a time) | 79.3 min in c2c4f30's CI | 40.3 min: blocks 137 s, start run 45 s (6.38 ns), 713 ns in 2224 s (3.12 s a simulated ns) | `python3 benches/loop.py loop --corner typical --dir DIR`, on the tree of commit 13dc245 |
| loop bench at slow, whole (first try, the detector's DN flop left set) | 86.0 min in c2c4f30's CI | 34.5 min: blocks 102 s, start run 48 s (8.41 ns), 668 ns in 1906 s (2.85 s a simulated ns) | `python3 benches/loop.py loop --corner slow --dir DIR`, on the tree of commit 13dc245 |

("Replayed": the measured run times of that corner put through the bench's queue on four processes, a
schedule computed from the runs, not a run.)

The two whole loop runs ran side by side while other designers' runs kept the machine's load at 6.7 to
8; c2c4f30's CI run saw 7.35 s a simulated ns at fast with the same deck less KLU, so the main runs'
speed in CI depends on what shares the machine there. At the speeds measured here the loop bench takes
35 to 45 minutes a corner, and with the faults in one wave after it the pll configuration's critical
path comes to about an hour; at c2c4f30's CI speed (7.35 / 1.26 = 5.8 s a simulated ns with KLU) the
fast corner's 693 ns would take about 67 minutes, and the run about 80.


**The clean-clone CI run of commit bee09f8** (`bash .ci/run` with an empty HOME, on this kind of machine,
8 cores; every configuration SIGNOFF OPEN, faults 3 of 3): 54 min 42 s in all. Set-up and tests about
2 minutes; signoff/cp.toml and signoff/bias.toml beside pll (36 and 79 s of spec); the pll
configuration's rows 2949 s, ended by the loop bench at fast (blocks 90 s, start run 38 s for 9.60
ns, 703 ns of transistor run in 2817 s, 4.01 s a simulated ns; 49.1 min in all), typical 39.0 min
(3.07 s a ns), slow 32.7 min (2.77 s a ns); then the three faults in one wave, 256 s (the filter
fault's model bench 4.1 to 4.2 minutes a corner, its block measurements 216 to 226 s). The model bench
in the rows' own runs, beside the loop runs and under nice: 5.8 to 6.2 minutes, its block
measurements 315 to 331 s, over the 4 minutes aimed at; with the machine less loaded (the fault
runs, or `signoff sim` alone: 104 to 122 s) they come within it.
