# Fault: the buffer driver slip is not caught at every corner

**Seen:** in the sign-off run of commit affce7f the planted fault tests/faults/buf_driver_width.patch
(the buffer's clkb pmos MP3p at 3.2u for 32u) took output_duty to 34.9% at fast, but at slow clkb
never rose through vdd/2 and the buf bench stopped with "0 rising edges after 8e-09 s"; signoff
counts a bench that stops as no catch, so the faults check failed (build/signoff/pll/faults).

**Cause:** the buf bench measures duty from rising edges and has no figure for an output stuck at one
level, although a stuck sampling clock is the worst duty there is.

**Fix (not yet made):** the buf bench (tools/edges.py) reports a stuck output as a duty of 0 or 100%,
with a test; the fault then goes back on the [[fault]] list. Until then it is a listed miss in
signoff/pending (fault_circuit_short).
