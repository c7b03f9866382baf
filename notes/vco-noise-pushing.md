# VCO noise: the low-frequency sensitivities are not the ISF's

**Seen:** at slow, 105 C, band 27, fine 8, vtune 0.537 V (`python3 tools/vco_noise.py slow DIR
--band 27 --vtune 0.537`, on the trees of commits af380bd and a0eea2a, where this note was written and
revised; transistors (schematic)):
- the tail gate offset by +10 and -10 mV moved the frequency by -541 and +21 kHz (kvbtail
  -28.1 MHz/V, central difference) and the differential amplitude by +6% and -6%; the same sensitivity
  through the ISF, <Gamma H>/(2 pi q_max) with H the tail gate's 100 kHz transfer to the tank current at
  each forced phase, gave +6.6 MHz/V;
- one pair device's gate offset by +-10 mV moved the frequency by -321 and +304 kHz (-31.3 MHz/V) with
  the amplitude unchanged (0.7563 and 0.7560 V); through the ISF the same offset gave +0.84 MHz/V on one
  device and +0.28 MHz/V on the other.
The flicker c3 through the ISF's effective dc was accordingly 214 rad^2 Hz^2 for the pair and 95 for
the tail, against 44308 and 2773 through the pushed sensitivities.
**Cause:** a gate offset on a pair device widens its conduction on both edges of the cycle alike, so
its extra current into the tank cancels through the ISF (Gamma near cos x), but it also changes for
how long the device's own gate capacitance (60 um x 0.13 um) is in inversion, and so the tank's mean
capacitance; the tail's bias moves the swing and with it the varactor's and the junctions' mean
capacitance. A frozen operating point has no dv/dt, so the forced-state transfer (a current at
100 kHz) carries none of these capacitance changes; the kicks' ISF itself was settled (its rms moved
0.3% between 0.5 and 2.5 ns of settling after each kick).
**Fix (kept):** each pair and tail device's flicker, a fluctuation at its gate, goes through the
pushed sensitivity as well: c3 = kpush^2 K_vg, K_vg the device's gate-referred flicker from the forced
states (its flicker into the tank over its squared gate transfer, least squares over the phases:
2.27e-11 V^2 for each pair device, 3.51e-12 V^2 for the tail); the class keeps the larger of that and
its ISF figure. The second pair device is taken as the first's mirror image (one device pushed).
**Open:** the same capacitance paths for the banks' and the varactor's own low-frequency noise (their
flicker at the tank is 1e-9 of the pair's and they were not pushed); the white noise's low-frequency
part through the pushed sensitivities (the tail's gate-referred thermal noise gives about 4e-4 rad^2 Hz
through kvbtail, against a total c2 of 2.59: not added).
