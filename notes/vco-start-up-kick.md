# VCO: an initial condition does not start the oscillator

Seen: with `.ic v(outp)=1.25 v(outn)=1.15` the tank began at 1e-11 V differential and grew by
about 2.3x per ns, so 0.7 V would take about 29 ns of transient (a design deck, t1.sp, not kept in the
repository, at typical on the tree of commit 9f069ee, where this note was written).
Cause: the coil joins outp and outn through about 3 ohm at DC, so the operating point can't hold
a differential voltage; the forced node voltages collapse before the transient starts.
Fix: the bench injects a start-up kick, a 2 mA, 100 ps current pulse from outn to outp at 0.1 ns
(0.2 pC, a bench stimulus). The amplitude reaches 0.37 V in the first ns and settles by 4 ns.
