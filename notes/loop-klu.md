# Loop: `.options klu` on the closed-loop deck

**Run:** the loop bench twice at typical on the same tree, side by side on an otherwise lightly loaded
machine, 8 reference cycles after fb's first edge with the lock figures over the last 40 ns (design
options `--cycles 8 --window 40e-9`; the block measurements one run at a time), once as committed
(`.options klu`) and once with `--no-klu` (ngspice's default sparse solver): `python3 benches/loop.py
loop --corner typical --cycles 8 --window 40e-9 --dir DIR`, with and without `--no-klu`, on the tree of
commit 96d1810, where this note was written; transistors (schematic).

**Printed figures, identical to every printed digit (the bench prints 6 significant digits):**
lock_tie_pp_ps 10.2433 (over 40 ns, not the row's 200 ns), ref_spur_dbc -60.4974, power_mw 10.877,
step_error_pct 4.87144 (over 60 ns of the response only), init_phase_error_ps 65.0187, start_net_ps
264.182, final_phase_error_ps -253.177, vtune_end_v 0.557181 (model_lock_us nan: the model's run is
as short as the transistor run, 80 ns, too short for its 200 ns lock window).

**Waveforms:** the same 13252 accepted time points in the main run (1398 in the start run); 46212
Newton iterations with KLU against 46310 without (5081 against 5179 in the start run); the six saved
vectors within 5.9 uV (v(clk)), 0.18 uV (v(vtune)) and 28 nA (supply currents) of each other, and the
213 clk edges within 0.005 fs.

**Time:** transient analysis 150.3 s with KLU against 189.1 s without for 66 ns (main run; 1.26 times
faster), 20.2 s against 22.4 s for the 6.39 ns start run. KLU stays in the deck.
