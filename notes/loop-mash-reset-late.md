# Loop: the modulator's reset held the ratio at 24 for the first cycles

**Seen:** in the first closed-loop run (loop/f1, typical, 60 ns) every feedback period was 6.58 ns,
24 VCO cycles, and the phase error grew by 89 ps a reference cycle on top of the start's 1.37 ns.

**Cause:** the bench released the MASH's reset at 20 ns, copied from the d_cosim check deck; until
then, and for the few cycles that a MASH 1-1-1 needs from a cleared state before its first carry,
the ratio stood at the integer 24 instead of 24.3: a 1.2% frequency error for about 60 ns.

**Fix:** the reset falls at 0.25 ns (to clear the registers, as before) and rises at 2 ns, before the
divider's first edge (4.5 ns at typical), so the modulator runs from the first feedback cycle.
