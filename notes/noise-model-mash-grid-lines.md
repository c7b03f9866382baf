# Noise model: the MASH's spectrum on the log grid, read between two bins, rippled by 2 dB

**Seen:** with the MASH's Welch bins 4.58 kHz apart (notes/noise-model-welch-dc-bin.md), the spectrum
on the offset grid, each grid point interpolated between the two nearest bins, departed from the
textbook third-order shape by -1.7 to +1.9 dB over 1 to 10 MHz and -1.6 to +1.7 dB over 10 to 75 MHz
(with 9.16 kHz bins it had been -1.1 to +1.4 dB). 511 averaged segments leave a chi-square scatter of
about 0.2 dB a bin, so the rest is the deterministic sequence's own fine lines, resolved better by
finer bins; a grid point above 1 MHz stands for hundreds of bins but read two of them.

**Fix:** model/noise.py's on_grid: each grid point takes the mean of the bins in its cell (between the
geometric midpoints to its neighbours) where the cell holds two bins or more (from about 400 kHz up),
else the two nearest bins as before. Now within -0.63 to +0.89 dB of the textbook over 1 to 10 MHz
(decade mean -0.01 dB) and -0.25 to +0.28 dB over 10 to 75 MHz; the integral of the one-sided S_phi
over the band, 19.727 rad^2 against the textbook's 19.742 (2 L). tests/test_noise.py holds 1 to 10 MHz
within 1 dB a point and 0.2 dB on the mean, and the one-sided S_phi itself 2 to 4 dB above (a factor 2).
