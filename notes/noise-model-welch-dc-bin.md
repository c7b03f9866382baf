# Noise model: the MASH's Welch spectrum at 10 kHz sat in the window's DC lobe

**Seen:** model/noise.py's first MASH spectrum (the fb time error of the sequence for N = 24 +
314573/2^20, 2^22 edges, Welch with 2^14-sample periodic Hann segments, 9.16 kHz bins) followed the
textbook third-order shape L(f) = (2 pi)^2 / (12 f_ref) (2 sin(pi f / f_ref))^4 within 0.8 dB from
18 kHz up, but its first bin (9.16 kHz) read -119 dBc/Hz against the textbook's -213: the offset grid's
lowest point, 10 kHz, was interpolated from it and showed 92 dB too much. A longer segment moved the
bad value to its own first bin (2^16 segments: 2.29 kHz, -129 against -237 dBc/Hz) and left the second
bin right (within 2 dB), so it is the window's DC lobe (each segment's mean is removed, but the Hann
window's first bin still takes leakage from the DC content), not the sequence. No effect on a jitter
figure (the MASH's power there is some 60 dB below the band's), but the spectrum and its plot were
wrong at the band's low end.

**Fix:** 2^15-sample segments over 2^23 edges (511 segments averaged, as before): bins 4.58 kHz apart,
so that 10 kHz lies between the second and third bins, above the DC lobe. 10 kHz to 100 kHz now within
-0.7 to +2.9 dB of the textbook, the most at its low end (10 kHz: -208.9 against -211.7 dBc/Hz; 20 kHz:
-197.6 against -199.7; 30 kHz on within 0.7 dB), where the spectrum's steep f^4 meets the window's
leakage from the bins above. Computed in about 1.5 s.
