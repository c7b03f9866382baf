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

**Outcome:** the full 1.3 us transistor run (make loop, typical) locked sooner than that model
said: its time interval error over the trailing 200 ns was 63 ps at 0.7 us, 9.4 ps at 0.8 us, 17.8
to 19.1 ps at 0.9 to 1.0 us and 10.3 ps at 1.3 us, with vtune settling at 0.523 V rather than the
0.565 V preset. The quadratic tuning-curve model is thus pessimistic past the first 250 ns, and the
250 ns runs under signoff show only the first, slow part of the acquisition.

**Still open:** the margin at 0.9 to 1.0 us is thin (19.1 ps). A flatter varactor curve would keep
the gain up at low vtune, and a preset nearer the lock voltage would shorten the acquisition from
the band search's side; either needs a full-length run (about 3 hours) to confirm.
