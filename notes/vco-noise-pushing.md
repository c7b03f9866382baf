# VCO noise: the tail's low-frequency sensitivity is not the ISF's

**Seen:** at slow, 105 C, band 27, vtune 0.537 V (run /work/runs/w7-vco/slow1), the tail gate offset by
+10 and -10 mV moved the frequency by -541 and +21 kHz (kvbtail -28.1 MHz/V, central difference), the
differential amplitude by +6% and -6%; the same sensitivity through the ISF, <Gamma H>/(2 pi q_max)
with H the tail gate's 100 kHz transfer to the tank current at each forced phase, gave +6.6 MHz/V.
**Cause:** the frequency follows the amplitude (the varactor's and the junctions' capacitance change
with the swing, strongly and one-sidedly here), and a bias change moves the pair's capacitances; a
low-frequency current into the tank at a frozen state carries neither. The kicks' ISF holds the
amplitude's relaxation only as far as it has settled 2.5 ns after a kick; the bank plates (1.6 ns)
and the bias line are slower.
**Fix (kept):** the tail device's flicker, a fluctuation at its gate like the bias cell's on vbtail,
is also carried by the simulated kvbtail: c3 = kvbtail^2 K_vg, K_vg its gate-referred flicker from the
forced states (K into the tank over the squared gate transfer, least squares over the phases); the
class keeps the larger of that (2773 rad^2 Hz^2) and its ISF figure (95). **Still open:** the same
low-frequency paths for the pair's own flicker (its ISF c3, 214, is likely low by a similar factor);
a push of one pair device's gate would measure it.
