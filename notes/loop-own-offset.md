# Loop: the fractional loop's own phase offset, with the modulator's share removed

**Seen:** the loop bench printed final_phase_error_ps, the mean of the phase errors at the detector (fb
minus ref) over the rows' window, the last 200 ns. In a fractional loop that mean holds the modulator's
own share as well: the MASH 1-1-1 moves fb's edges by up to a few hundred ps from one period to the
next, and over 30 reference periods their mean, after the loop's own high-pass, is tens of ps (at
fast, in the run of notes/loop-model-agreement.md, -42.4 ps of the -45.0 ps). In the CI run of commit 8e16d3c the fast loop
ended at -15.6 ps there, and the bench had no figure of the loop's own offset to set beside the
static_phase_error row (pump bench, integer drive).

**Measurement (benches/loop.py, tools/loopmeas.py offset_without_modulator):** phase_offset_ps is the
mean over the rows' window of the transistors' phase errors at the detector (fb minus ref, positive when
fb lags) less the modulator's share, modulator_share_ps: the mean over the same reference edges of the
phase errors of the edge-by-edge model run from the same start (the filter's three nodes at fb's first
edge, the step measured at the detector, the same codes, the modulator bit-exact from the same reset
at the same first fb edge) with a matched pump (pll_model.matched_pump: up and down currents both the
mean of the two measured, the overlap kept), so that the model's only phase error in lock is the
modulator's. Each reference edge of the window is paired with the model's within a quarter period.
Tests: a known offset under a synthetic modulator share in both signs and twice the size, the plain
mean shown off by the share, a half-period misalignment, a short window, a NaN and unequal lengths
failing (tests/test_loopmeas.py); matched_pump's mean and the settled integer-mode error (17.8 ps
mismatched, 0 matched) in tests/test_model.py.

The pump bench's static_phase_error_ps is ref minus fb (positive when fb comes first): the other sign.

**Figures** (`python3 benches/loop.py loop --corner CORNER --dir build/sim/loop.CORNER` at commit
a1093cc, transistors (schematic; cp and bias extracted); notes/loop-model-agreement.md): phase_offset_ps
-2.61, +2.34 and +12.29 ps at fast (icp 4), typical and slow (icp 3), with modulator shares of -42.42,
-38.40 and -24.97 ps in final_phase_error_ps of -45.04, -36.05 and -12.69 ps. No mismatch samples (the
loop runs the nominal devices). The slow corner's +12.3 ps (fb behind, 105 C) is the largest; it is
the loop's own, beside the pump bench's static_phase_error_ps (the other sign) at that corner's code.
