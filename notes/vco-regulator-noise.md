# VCO regulator: its own low-frequency noise reaches the frequency (measured roughly; open)

**Seen:** tools/vco_noise.py stops on the regulated vco_core: with its SETTLE_S of 8 ns the kicks'
schedule is made from a frequency still moving with the regulator's start-up ("the kicks leave a gap
of 2.370 rad in the cycle"), and with SETTLE_S at 40 ns it stops on the regulator's MIMs ("noise entry
of xcore.xcgc.r1: not a device of the VCO's classes": NOISY_CELLS has no class for vco_core's non-MOS
devices). With both changed in a copy of the tool (SETTLE_S 40 ns, vco_core's other devices classed
vco.tail; `python3 tools/vco_noise.py slow DIR --band 27 --vtune 0.537 --fine 8` on that copy at
commit fcd7f76, 549 s on two processes) it gave vco.tail flicker c3 3.8e9 rad2 Hz2 through the ISF,
L = -57 dBc/Hz at 100 kHz and -87 dBc/Hz at 1 MHz, against -100 and -120 dBc/Hz for the pair; kvbtail
96.6 MHz/V, kvdda -90.5 MHz/V (model estimates from .noise and simulated sensitivities).

A second, rough estimate (design runs, at the slow corner, 105 C, on the cells of commit fcd7f76):
the frequency moves by 79 MHz per volt of offset between pk and pr (a 2 mV source in series with MB's
gate, both signs, band 27, fine 8, vtune 0.537 V, the stress deck's bias-cell tail), and the
regulator's noise referred to that point is 230 nV/rtHz at 100 kHz and 99 nV/rtHz at 1 MHz (.noise of
vco_core with the bias cell at a DC point where gc sits at 0.75 V, the tank nets held at vdd + 0.18 V):
L about -78 dBc/Hz at 100 kHz and -105 dBc/Hz at 1 MHz. No one device dominates: sixteen times the area
of MA/MB, MR, MF, MFS/MRS or MPA/MPB, an ideal RD or an ideal vbtail each took 1 to 117 nV (in
quadrature) off the 230 nV.

**Cause:** a regulated swing follows its reference, so the reference's and the detector's
low-frequency noise (the small devices MR, MF1/MF2, MFS, MRS, the OTA, the rhigh drop and the bias
current through it) becomes amplitude noise, and the varactor's amplitude-to-frequency conversion (about
53 MHz per volt of single-side swing here) turns it into frequency noise; the forced-state decks of
vco_noise.py hold gc and the other regulator nodes open at low frequency, with the regulator's loop
frozen, so they overstate it (the OTA's open-loop gain is in their transfer).

**Fix (not built):** larger devices throughout the reference path (all of them, since none dominates)
and a look at a slower regulator in the band where the loop does not suppress the VCO; tools/vco_noise.py
needs SETTLE_S of about 40 ns and a class for vco_core's MIMs and resistors, and a way to carry the
regulator's closed loop. Open; the regulated tail was not kept (notes/vco-device-voltage.md).

**What it would cost the jitter** (a design run of the model, not of the tool): the two estimates above
taken as power laws through their two points (L = -78 dBc/Hz at 100 kHz and -105 dBc/Hz at 1 MHz, about
1/f^2.7; and the frozen states' -57 and -87 dBc/Hz, 1/f^3), one-sided S_phi = 2 L, through the loop's
high-pass |1/(1+G)|^2 at the operating point of tests/cases/model_typical.json (typical, 27 C, N = 24.3,
band 18, icp 3, kvco 116 MHz/V, fc 0.92 MHz; model/noise.py's transfer and jitter_s, 10 kHz to 75 MHz):
0.570 ps rms for the rough estimate and 5.23 ps for the frozen states' (13.5 and 197 ps open-loop). The
rough figure added in quadrature to the slow corner's 0.551 ps (the CI run of commit a9a3f47) gives
about 0.79 ps against the jitter row's 1.5 ps; the frozen states' figure would miss the row. The spectra
are the slow corner's and the transfer the typical corner's (the only case file), so this is a guide to
the next attempt, not a figure of the design: the regulator's noise need not stop it if the noise tool
carries the regulator's closed loop (its forced-state decks hold it open) and the rough estimate holds.
