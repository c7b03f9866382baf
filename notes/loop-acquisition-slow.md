# Loop: acquisition slower than the linear model

**Seen:** in the 250 ns loop runs of the first whole sign-off run (typical), vtune fell from its
0.565 V preset to 0.34-0.38 V within 100 ns and the phase error at the detector (averaged over the
MASH's steps) came back only from -1.07 ns to about -0.6 ns by 250 ns, where the linear model of the
loop as designed is at about -0.2 ns.

**Cause:** the start's 1.07 ns error keeps the pump on for a sixth of each cycle, which pulls vtune
through R1 (13.4 kohm) about 0.2 V below its lock value; down there the oscillator's gain is lower
(band 21 at typical: 78 MHz/V from 0.3 to 0.6 V against 108 MHz/V from 0.6 to 0.9 V, vco bench table),
so the loop runs at about 70% of its designed gain during acquisition, overshoots, and leaves more in
the slow mode of the filter's zero (zero at 0.15 MHz, time constant about 1 us). A model with the
measured tuning curve (a quadratic through the three points of band 21) puts the time interval error
over the last 200 ns at 28 ps after 1.3 us and 23 ps after 1.5 us, before the MASH's own share.

**Fix (open):** the run length that lock needs grows to 1.5 us or more. Two changes to try with the
model that holds the measured tuning curve: a zero nearer the crossover (factor 4 rather than 6: a
faster slow mode, but more of it, and 53.9 deg of phase margin as designed), and a flatter varactor
curve that keeps the gain up at low vtune. Either needs the filter or the varactor again, and a
full-length run (about 3.5 hours) to confirm.
