# Noise model: the duty's detector errors, read one a period, lost the lagging pairs

**Seen:** model/noise.py's first locked_duty took the detector's error e from pll_model's per-period
phase_error_s (the last pair completed in each reference period). In the model's locked run at
N = 24 + 314573/2^20 on the typical parameters of tests/cases/model_typical.json, its mean was -123 ps
(median -131 ps), while the same loop with no fraction sat at +4.0 ps, its static offset; with a
fraction of 1/2^20 the mean was -102 ps with a median of -0.6 ps. A type-II loop holds the pump's mean
charge at zero, so the mean error must stay near the static offset: a pair whose fb edge lags
completes in the next period, and when the next pair (fb leading) completes in that same period only
the later is kept, so lagging pairs were dropped and the mean leaned to fb leading. mean |e| was
158.9 ps, and the duty at slow 0.0660.

**Fix:** each reference edge is paired with its nearest fb edge (pll_model.nearest_phase_error over
the fb edges recorded in the run; the first and last edges of the record dropped, since their fb edge
may lie outside it). Typical parameters: mean e +6.6 ps, mean |e| 158.3 ps, rms 192.1 ps (the MASH's
open-loop fb error is sqrt(6/12) VCO cycles, 194 ps); slow (the model on the slow corner's block parameters of `python3 model/blocks.py slow DIR OUT.json`,
on the tree of commit 5c153f4, where this note was written): mean
-3.0 ps, mean |e| 158.1 ps, duty 0.0658. tests/test_noise.py checks the rms against 194 ps and the
mean against the run with no fraction within 10 ps.
