# Model: the phase-step lock waits on the slow mode of the filter's zero

Seen: from the loop bench's start (band preset, all filter nodes at the preset vtune, the reference
1.07 ns after the first fb edge), the model with the block parameters of each corner puts the lock
time (time interval error over the trailing 200 ns under 20 ps for good) at 1.67 us typical, 1.22 us
slow, 1.85 us fast, and between 0.7 and 2.4 us over steps of 0.5 to 2 ns and presets 30 mV either
side (model runs by a design script, filter_study3.py, not kept in the repository, on the tree of
commit aa6b329, where this note was written). The error overshoots within 0.6 us, then creeps back
at 5 to 15 ps per 100 ns for a microsecond.
Cause: with the zero a factor 6 below the crossover (model/loop_design.py's a = 6), the closed loop
keeps a pole next to the zero (about 0.15 MHz). The start's large error keeps the pump on for up to a
sixth of each cycle, which leaves C2's charge away from its lock value; it returns only through that
slow mode, whose frequency error (vtune a few mV off) sets the time interval error's slope.
Fix (drawn in xschem/lpf.sch): the zero a factor 12 below the crossover and the R3-C3 pole 10 above
it, placed for 1.4 MHz at the typical operating point (102.3 uA, 112.6 MHz/V, band 21):
R1 = R3 = 13.15 kohm, C1 = 1.03 pF, C2 = 147 pF, C3 = 1.23 pF (totals on each node). Model, same
starts: lock 0.80 / 0.69 / 0.85 us (typical / slow / fast), 1.04 us mean and 2.18 us worst over the
nine starts at typical; every covering band at every corner keeps bw 1.11 to 1.94 MHz and phase margin
63.7 deg or more (limits 0.975 to 2.025 MHz, 50 deg). The cost is C2's area, twice the first filter's.

Also seen: an interim drawing (zero a factor 12 down, R3-C3 pole a factor 8 up, placed for 1.5 MHz:
R1 = R3 = 14.07 kohm, C1 = 0.907 pF, C2 = 131.9 pF, C3 = 1.34 pF in all), scaled to each corner by the
corner's fitted rppd and cap_cmim values, locks as fast (0.75 / 0.87 / 0.81 us) but its bandwidth at
the slow corner reaches 2.08 MHz on bands 21 to 31 (1.98 to 2.08 MHz at the middle of each band's
part of the range), over the specification's 2.025 MHz: the slow corner's pump current (110 uA at
icp 3), rppd (+12%) and gain (117 MHz/V) add up to 1.33 times the typical loop gain, and a design
centred on 1.5 MHz at typical leaves no room for that. Placing for 1.4 MHz (the values above) keeps
slow at 1.94 MHz and fast at 1.11 MHz or more (the model by a design script, drawn_check.py, not kept
in the repository, on the same tree).
