# VCO: fine steps irregular after a bank code change

Seen: the 16 fine-code frequencies at band 16 stepped irregularly (0.46 to 2.16 MHz for a nominal
1.3 MHz unit) and the cycle period drifted back by about a quarter of each step within 2 ns of the
change (the vco bench's deck vco_fine.sp at typical, a design run of the first-cut bench on the tree of
commit 9f069ee, where this note was written).
Cause: a unit that turns off lets its plates rise to vdd only through the weak pull-up PMOS
(0.15u/2u, about 250 kohm); the switch's junction capacitance falls as the plate rises, with a
time constant of 1 ns (fine, 4 fF plate) and about 8 ns (coarse, 33 fF plate).
Fix: coarse pull-ups 0.15u/0.4u (about 50 kohm, 1.6 ns), and the bench waits 4 ns after a band
change and 3 ns after a fine change before it measures (the runs after the fix, on the same tree).
