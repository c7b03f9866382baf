# VCO noise: a printed node voltage cut by ngspice's own note

**Seen:** reading the freed operating points of the forced-state deck at slow, 105 C (`python3
tools/vco_noise.py slow DIR`, its first version, on the tree of commit af380bd, where this note was
written) stopped with "0 values printed for v(xfine__y1)":
the log held `v(xfine__y1) = 2.2285902853e-0Note: Starting dynamic gmin stepping` at phase 8.
**Cause:** the Runner joins ngspice's stderr to its stdout; the operating point of the following
.noise at that phase needed gmin stepping, and its note (stderr, unbuffered) landed inside the
buffered stdout line. The reader failed on it, as it should.
**Fix:** every value the tool reads is printed to a file of the run's own (`print ... >> ops.txt`,
force.txt, probe.txt); the log keeps ngspice's notes. The freed state at that phase still met the
forced one within 1 mV (NODE_TOL_V).
