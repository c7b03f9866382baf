# CI: the fast loop's figures differ between two clean-clone runs of one commit

**Seen:** the clean-clone CI run of commit 8e16d3c gave the figures of the CI run of commit 1f70095
(same circuits and benches) except for the loop bench at fast, whose figures moved in their last digits:
lock_tie_pp_ps 8.5 to 8.41, ref_spur_dbc -66.5 to -66.24, step_error_pct 15.62 to 15.65. No input of the
loop changed between the two commits; the confirmation run of commit cfa3aaa had given every figure of
1f70095 where compared.

**What was run** (transistors: schematic, the pump and the bias cell as tools/pex.py's extraction;
commit 0811431 unless said; one machine, 8 cores of an AMD EPYC, family 25 model 1, with FMA and AVX2
and no AVX-512). "The blocks at fast" is the loop bench's block measurement alone: `python3 -c "import
sim, blocks; d = sim.prepare('fast', DIR); blocks.measure(d / 'header.spice', d / 'cells.spice', d /
'blocks', 'fast', 1.26, other_temps=False, div=False, jobs=J)"` (tools and model on the path), its
params dict written with every digit; "the preset" is pll_model.pick_preset on it with N = 24.2999992,
and "the model's lock" pll_model.phase_step from it with the bench's step.

| experiment | outcome |
|---|---|
| the layouts and extractions rebuilt (`make all`) | build/pex/cp.spice and bias.spice the same bytes as before (a third rebuild); the xschem netlists differ only in the schematic's path in their first comment |
| signoff's header and netlist: `signoff sim signoff/pll.toml loop --corner fast` twice (the bench itself stopped at once, the venv not on PATH) | the same header, netlist and .spiceinit both times (`.option seed=1`; the .spiceinit names the clone's folder in a sourcepath setting) |
| the blocks at fast with J = 1 and J = 2 (runs finishing in other orders: the overlap run before or after the pump's sweep) | the two params dicts the same to the last bit |
| the blocks at fast on signoff's header and netlist (its cells in another order) against tools/sim.py's | the same to the last bit |
| the preset and the model's lock under NUMBA_DISABLE_JIT=1, NUMBA_CPU_NAME=generic, haswell, skylake-avx512, against the host's; with numba's cache removed, made by the tests first (as CI does) and loaded | every one the same to the last bit (band 11, vtune 0.6369823535088952 V, lock 579.935 ns, 105 cycles, the model's output time error hash for hash) |
| OPENBLAS_NUM_THREADS=1 and 8; NPY_DISABLE_CPU_FEATURES=X86_V3 | the same to the last bit |
| OPENBLAS_CORETYPE: the host's (Haswell kernels), Haswell, Zen; and Prescott, Core2, Penryn, Nehalem, Sandybridge, Barcelona, Bulldozer to Excavator (kernels without FMA) | two answers: 0.6369823535088952 V with the FMA kernels, 0.6369823535088991 V without (35 units in the last place); at typical and slow (their blocks run the same way) 36 and 81 units; the filter's modal matrices and the model's lock unchanged, its output time error moved by about 5e-24 s |
| the model bench's figures (`python3 model/bench.py tests/cases/model_typical.json`) with the host's kernel and with Prescott | every printed figure the same |
| the same start deck and a 40 ns main deck of the loop (d_cosim and Icarus in it), each run twice side by side | the same waveform files byte for byte, the same accepted and rejected time points |
| glibc's libm without its FMA code (GLIBC_TUNABLES=glibc.cpu.hwcaps=-AVX2,-FMA, as on a machine without FMA or AVX2): 200,000 values each of exp, log and pow | exp, log and pow give other last bits on some values (exp2 not); the kit's compiled models (psp103, mosvar, r3_cmc) call exp, log and pow |
| the blocks at fast with that libm | every VCO frequency moved, by up to 3.4e-5 (120 kHz), the pump's currents by 3e-9, the overlap by 3e-4, the filter by 5e-11 (its .ac run the same bytes); the preset 0.6369824 to 0.6363311 V |

**The transistor runs:** `python3 benches/loop.py loop --corner fast --dir DIR --cycles 30 --window
100e-9` (UVULA_BLOCK_JOBS=1; 30 reference cycles hold the largest model difference, at 146.6 ns), once
as is (A), once under OPENBLAS_CORETYPE=Prescott (B), once with the libm above for the whole bench (C):

| run | deck against A | start run (accepted / rejected points) | init_phase_error_ps | start_net_ps | step_error_pct | TIE over the last 100 ns |
|---|---|---|---|---|---|---|
| A | | 2397 / 267 | 64.8438 | 264.357 | 15.6194 | 100.602 ps |
| B | `.ic` of vtune in its 16th digit | 2401 / 279 | 64.7849 | 264.416 | 15.6412 | 100.514 ps |
| C | preset 0.65 mV lower, receiver 0.4 ps faster | | 64.3897 | 264.811 | 15.0655 | 101.222 ps |

A gives 15.6194%, the figure of the CI run of 1f70095. B's deck differs from A's in nothing but the 16th
digit of the preset on the three filter nodes, and yet the output time errors of the two parted by up to
0.084 ps in the first 200 ns; the largest difference against the model moved from 41.29 to 41.36 ps,
step_error_pct by 0.022 points, about as much as the CI run's 0.03.

**Cause:** every result compared here is the same to the last bit on one machine, run after run, in any
order of the block runs. What differs between machines is the arithmetic that their CPU chooses:
OpenBLAS's kernels (with or without FMA, and AVX-512 kernels where the CPU has it) in numpy's least
squares that fits the VCO's tuning curves, and glibc's libm code in every ngspice run. A transient takes
its time steps by tolerances, so a deck that differs in its last digits takes other steps, and the
trapezoidal rule's error (the oscillator's frequency runs low by about (w h)^2 / 12 for a step h, the
note "Loop: trtol 7 against trtol 1 on a 50 ns window") then differs by the steps taken: in the VCO's
block runs by up to 3e-5 of the frequency, in the loop by a few hundredths of a picosecond. The preset
went into the loop's decks with every digit of the fit, so a machine with other BLAS kernels wrote other
decks. Which of the two the run of 8e16d3c met was not recorded: CI printed nothing of the machine. The
FMA-less libm moves every transient result tried (the VCO's frequencies by 3e-5, the fast loop's
step_error_pct by 0.55 points), and would move the other benches' figures as well, where the CI run of
8e16d3c moved only the loop's figures at fast, by about as much as B.

**Fix:** the loop bench writes the preset tuning voltage into its decks on a 1 uV grid (benches/loop.py
`deck`, six decimals, as the noise decks already have it), so the last bits of the fit no longer reach a
deck: runs A and B made again with the change of commit ccae642 (`--cycles 2 --window 10e-9`, a window
too short for the spur's two cycles, so the bench stopped on that after its runs) wrote the same decks
(the include paths apart) and the same waveform file byte for byte. A value within about a hundred units
in the last place of a half-microvolt would still round two ways: a few runs in 10^8. The test
test_deck_writes_the_preset_voltage_on_a_microvolt_grid holds the two fast values of the table to one
deck. The deck is otherwise unchanged, so its time a simulated ns is unchanged; the rounded start run
took 2401 accepted points against 2397, 27.9 s of user time against the 28 s that run A printed. CI now
prints the CPU's model and whether it has FMA, AVX2 and AVX-512 (.ci/run, "== machine").

**Not pinned, and why:** glibc's libm on a machine without FMA or AVX2 gives other ngspice results
everywhere; forcing its baseline code on every machine (GLIBC_TUNABLES) would change every figure of
this machine and cost about 4% of a start run's time (27.9 against 29.1 s of user time, one pair side by
side). Numba's target CPU, OpenBLAS's thread count and numpy's dispatch changed no bit here. The model's
own figures take the BLAS kernels' last bits (5e-24 s of output time error) and print the same; the
filter's fit moved by 5e-11 under the other libm's exp and log (its input the same), a scale for numpy's
own exp and log on an AVX-512 machine, and reaches a deck only through the run length; that length from
the model's lock sits 0.28 ps from the 20 ps bar at the reference edge before lock at fast, far from
such bits (that margin moved by 0.001 ps between the start runs of A, B and the rounded deck; C's model
also predicted 580 ns).

**Not excluded without two CI runs:** that the run of 8e16d3c met another difference than a BLAS kernel
(a machine without FMA or AVX2, other package builds under the pinned versions: llvmlite is held only by
numba's own range); that an AVX-512 machine's numpy (its own exp and log) or OpenBLAS kernels change
another value that reaches a deck (none found here, where no AVX-512 can run); and B's kind of
difference writes other decks at typical and slow too (36 and 81 units in the last place), where the CI
run of 8e16d3c kept the figures: whether theirs would move in the printed digits was not run (a
full-length loop at each corner). Two CI runs of one commit on machines that print the same "== machine"
lines, and one on a machine that differs, would tell.

**Run times (this machine, alongside other work):** the blocks at fast 207.9 s with one process, 125.0 s
with two (100.5 s under the FMA-less libm, 93.6 s on signoff's netlist); the loop bench's runs A / B /
C: blocks 185 / 180 / 192 s, start run 28 / 26 / 24 s for 9.60 ns, transistor run 595 / 606 / 618 s for
210 ns (2.84 / 2.89 / 2.95 s a simulated ns, two side by side).
