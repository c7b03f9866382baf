# Model: the band search's first trials start with vtune still settling from the preset

**Seen:** with the model's preset tied to vmid through its measured path instead of an ideal tie
(model, `python3 model/bench.py PARAMS.json RUNDIR` on the params of the CI run of commit 358b854 at
each corner, with the preset section that model/blocks.py's item 4b measured on that run's corner
netlists added), vtune at the reference edge at which the sequencer enters the band search (256
cycles of preset hold, 1.71 us after reset) is still well below vmid:

| corner, temp | vmid's source (ohm) | preset switch (ohm) | time constant (us) | vtune - vmid at the first trial (mV) |
| --- | --- | --- | --- | --- |
| typical, -40 C | 474 | 3296 | 2.03 | -71.2 |
| typical, 27 C | 476 | 2301 | 1.89 | -52.9 |
| typical, 105 C | 481 | 1691 | 1.80 | -41.5 |
| slow, -40 C | 518 | 15718 | 4.46 | -232.5 |
| slow, 105 C | 527 | 4036 | 2.55 | -85.3 |
| fast, -40 C | 430 | 1312 | 1.42 | -30.8 |
| fast, 105 C | 436 | 938 | 1.37 | -24.1 |

(the resistances: model/blocks.py's preset deck at each corner and temperature, transistors
(schematic), 1.9 to 3.7 s a run; the rest: model.)

**Cause:** the preset charges C2 (147 pF) from 0 V through R1 and the path R_p (the pump's preset
transmission gate MTN 2u/0.13u with MTP 4u/0.13u, plus vmid's source resistance, the divider's 6 units
of 79 ohm). While C2 charges, v1 and vtune sit R_p i below vmid, so at the hold's end
vtune - vmid = -vmid R_p / (R_p + R1) exp(-T / tau), tau about (R_p + R1) C2: 1.37 to 4.46 us against a
hold of 1.71 us. The gate is weakest at slow, -40 C (vdd 1.14 V, vmid 0.571 V: both devices near their
thresholds), 15.7 kohm, 12 times its fast, 105 C value. vmid's source is the bias cell's divider
(430 to 527 ohm), no longer the 6.6 kohm of the former divider (the note "Bias cell: vmid settled too
slowly into the loop filter").

**Effect:** every cold start still locks (121 values of N from 23.4 to 24.6 at each corner and
temperature: 0 without lock), but the first trials judge a frequency offset by the VCO's gain times
that error, and the band chosen can differ from the one an ideal tie gives: the lowest vtune - vmid in
lock over N goes from -34.8 to -93.4 mV at slow, -40 C and from -41.3 to -72.7 mV at typical, 27 C (the
same runs with the path at 1 ohm: model/bench.py vtune_spread). The share of N above vthi moves both
ways (2.5 against 0.8 % at typical, 27 C; 15.7 against 19.0 % at typical, 105 C): it is set mostly by
the band search's own rule, which keeps a band whose frequency at vmid is at or below N f_ref.

**Fix (not made here):** a preset hold of a few time constants, or a lower path. By the expression
above, vtune is within 10 mV of vmid after 727 cycles at typical, 27 C, 1101 at slow, 105 C and 2391
at slow, -40 C (within 5 mV: 923, 1366 and 2855). A switch four times wider would bring slow, -40 C's
path near 4.4 kohm (estimate from the measured 15.7 kohm, not simulated). The model bench prints the
path, the time constant, the logic's hold (the twin's T_PRESET) and vtune - vmid at the first trial's
start and its counting window's start for each cold start, so a longer hold shows there.
