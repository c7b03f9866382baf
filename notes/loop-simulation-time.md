# Loop: the lock run is longer than CI's time

**Seen:** the typical closed loop at transistor level (about 620 PSP transistors, 29 rppd, the MASH in
d_cosim) ran 60 ns in 9.5 minutes of one core after its operating point, about 9.5 s a simulated ns:
3.55 ps a time step on average (the limit is 5.4 ps, 50 steps a cycle at 3.7 GHz), about three
Newton iterations a step, and 12 to 17 us an iteration for each PSP device through OSDI (run
loop/f1, typical, T_STOP 60 ns). The loop's linear model (model/loop_design.py, the filter as
designed) settles from a 1 ns phase error to a time interval error under 20 ps in about 1.2 us.

**Cause:** a 1.5 MHz loop needs about a microsecond to settle, and every ns of it costs the whole
transistor deck at 50 steps a VCO cycle; neither the step nor the device count can drop without
breaking the bench's rules. The full 1.3 us lock run took 3 h 14 min of one core (on a shared
machine; 6 s a ns when fewer runs share it), where CI has 120 minutes in all.

**What was done:** the bench's full lock run is `make loop` (T_LOCK = 1.3 us), run outside CI and
recorded in the README (10.3 ps, locked from 0.8 us on); under signoff the loop bench runs
T_SIGNOFF = 250 ns, which shows the loop acquiring but not locked, and `lock_typical` stays pending
with that figure. ngspice options
(reltol, trtol) did not shorten the run. Still open: a faster deck (fewer devices in the divider and
the detector) or a faster device model evaluation.

**Later:** the filter redrawn with its zero a factor 12 below the crossover (notes/model-lock-slow-tail.md)
and a start with little frequency error (the preset from the model on the corner's block measurements,
with the bias cell's tail: notes/blocks-vco-tail-bias.md) lock in 0.68 to 0.86 us at transistor level
(the first full-length runs at each corner, README), and `set xtrtol=7` with only the bench's vectors
saved (notes/loop-xtrtol.md) brings the deck to 5.1 to 6.0 s a simulated ns on a machine shared by
about nine runs. The loop bench under signoff now runs 120 to 124 reference cycles a corner (0.81 to
0.84 us): 73 to 90 minutes a corner in the sign-off run of commit affce7f at 125 to 132 cycles.

**Idle-core speed, measured:** the typical deck as committed (xtrtol 7, the bench's vectors saved),
run alone on the machine (`python3 benches/loop.py loop --corner typical --dir speed/typ --cycles 4`,
no other simulation running): the 15 ns start run took 111.8 s of transient analysis (7.45 s a
simulated ns, 3432 accepted points, 98.3 s of it device load), the 32.7 ns main run 239.6 s (7.32 s a
simulated ns, 7436 accepted points). The aim of 3 s a simulated ns on one idle core is NOT met: the
cost is the devices' evaluation (88% of the time), at 3.7 Newton iterations an accepted point
(27871 for 7436) and about 62 points a VCO cycle. That run's main part stopped, as meant, at the measurement (4 cycles are shorter than the
200 ns lock window); it was a timing run only.
