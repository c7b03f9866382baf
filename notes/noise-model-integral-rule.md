# Noise model: the integral's rule, and the budget's sum of squares

**Seen:** the first integral in model/noise.py, the trapezoid rule in ln f over the offset grid (100
points a decade), gave a 1/f^3 spectrum's integral over 10 kHz to 75 MHz 1.8e-4 high (its test asked
for 1e-4; the rule's error goes as (a + 1)^2 h^2 / 12 for S ~ f^a, h the step in ln f). A power law
between neighbouring points, integrated exactly on each interval, is exact for white, 1/f^2 and 1/f^3
spectra; with it, the budget's shares (each source integrated alone) no longer summed in squares to
the total curve's own integral: 0.478728 against 0.478736 ps on the synthetic inputs (1.6e-5), since
the rule is not linear in S.

**Fix:** the integral is the power law between points (on an interval where S touches zero, the
trapezoid in f); the total's integral is the sum of the sources' integrals, so the shares' sum of
squares is the total's square exactly, and the total curve's own integral must agree within 1e-3 or
the estimate fails. Tests: white, 1/f^2 and 1/f^3 within 1e-9, a loop-shaped spectrum within 1e-4 of
a 200001-point trapezoid.
