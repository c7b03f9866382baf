# VCO: small start-up loop gain with a 24 um pair

Seen: with the pair at w=24u (l=0.13u) and a 4 mA tail, gm was 11.4 mS per device and the
oscillation grew at only 0.85/ns: a small-signal loop gain of about 1.5 against the tank's
270 ohm differential parallel resistance (design decks op.sp and t1.sp, not kept in the repository,
at typical on the tree of commit 9f069ee, where this note was written).
Cause: at 2 mA in 24 um the pair runs at a high overdrive (gm/Id about 6 /V), and the tank loses
more than the coil alone (banks and varactor bring Q from 11 to about 8).
Fix: pair at w=60u ng=30: gm 16.7 mS per device (gm/Id 8.4 /V), loop gain about 2.25 at typical;
the extra gate capacitance replaces part of the fixed cap_cmim.
