# Noise model: the phase-noise plot at 79 kB

**Seen:** tools/plot_noise.py's first plot (13 curves on a log axis, minor grid lines, 6.4 x 4.2 in
at 90 dpi), drawn from synthetic inputs (the plot's test input, on the tree of commit a318ef1, where
this note was written), was 79 kB,
at the edge of the 80 kB that a docs figure may take; its title ran off the figure.

**Fix:** 80 dpi, major grid lines only, the PNG written with Pillow's optimize: 61 kB; the title in
two lines, the run's name wrapped at 100 characters. tests/test_noise.py checks a plot of its own
inputs stays under 80 kB.
