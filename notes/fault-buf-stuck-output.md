# Fault: the buffer driver slip is not caught at every corner

**Seen:** in the sign-off run of commit affce7f the planted fault tests/faults/buf_driver_width.patch
(the buffer's clkb pmos MP3p at 3.2u for 32u) took output_duty to 34.9% at fast, but at slow clkb
never rose through vdd/2 and the buf bench stopped with "0 rising edges after 8e-09 s"; signoff
counts a bench that stops as no catch, so the faults check failed (build/signoff/pll/faults).

**Cause:** the buf bench measured duty from rising edges and had no figure for an output stuck at one
level, although a stuck sampling clock is the worst duty there is. At slow with the slip, clkb swings
from -0.04 to 0.536 V after 8 ns on band 21, just under vdd/2 = 0.54 V.

**Fix:** tools/edges.py has clock_duty(): an output that does not cross the level at all after the
start is a stopped clock, 0% if it stays below and 100% if above (tests/test_edges.py: stuck high,
stuck low, a running clock at 30 and 70%, too few cycles, no sample after the start, a NaN, unequal
lengths). The buf bench uses it and says "stuck low/high" in its comment line. With the patch applied
to a copy, `python3 benches/buf.py slow` printed clkb 0.00% (stuck low after 8 ns) on band 21 and
`python3 benches/buf.py fast` clkb 35.48% on band 0 (run folders buf_fault/slow2 and buf_fault/fast);
the fault is back on the [[fault]] list of signoff/pll.toml, failing spec:output_duty.
