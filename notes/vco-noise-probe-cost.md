# VCO noise: gate probes on every device took 11 s a phase

**Seen:** the first probe deck put an AC source in series with the gate of each of the 68 MOS devices
of vco_core, varactor and both banks, one .ac at 100 kHz each: 22 s for 2 phases (slow, a design
run of tools/vco_noise.py's first version on the tree of commit af380bd, where this note was written), about 6 minutes for 32 phases, each .ac paying its own operating point
(about 0.3 s).
**Cause:** the flicker of the bank devices is 1e-9 of the pair's at the tank (same run, phase 0 and 1:
the pull-ups' flicker 2e-9 of the total, the switches less), so their signs do not move c3.
**Fix:** only vco_core's devices (the pair and the tail) and the vbtail line are probed (3 + 1 probes a
phase, 41 s for 32 phases); every other device's flicker is bounded by <|Gamma| sqrt(K)>^2 and the
bound is returned ("c3_bound": the banks 0.73 rad^2 Hz^2 of a total c3 near 3000 at slow).
