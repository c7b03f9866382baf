"""benches/loop.py's own measurements: the output time error against an ideal clock and the step
comparison with the model (known answers, a factor of 2, a sign, missing input)."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import loop  # noqa: E402

F_IDEAL = loop.N_RATIO * loop.FREF


def clock(t_end, te):
    """Rising edges of a clock at F_IDEAL whose time error is te(t) (s)."""
    k = np.arange(int(t_end * F_IDEAL))
    ideal = k / F_IDEAL
    return ideal + te(ideal)


def test_output_te_of_a_late_clock():
    # a clock that slides late by 100 ps over 1 us
    edges = clock(1e-6, lambda t: 100e-12 * t / 1e-6)
    at = np.array([0.25e-6, 0.5e-6, 0.9e-6])
    te = loop.output_te(edges, 0.0, at)
    assert np.allclose(te, 100e-12 * at / 1e-6, atol=0.05e-12)       # positive: late


def test_output_te_is_zero_at_the_start_edge():
    edges = clock(1e-6, lambda t: 30e-12 + 0 * t)
    te = loop.output_te(edges, 0.5e-9, np.array([0.6e-6]))
    assert abs(te[0]) < 0.01e-12


def test_output_te_fails_on_a_missing_edge():
    edges = clock(0.2e-6, lambda t: 0 * t)
    edges = np.delete(edges, 100)
    with pytest.raises(SystemExit):
        loop.output_te(edges, 0.0, np.array([0.1e-6]))


def test_step_error_known_answer_and_factor_two():
    t = np.linspace(0, 1e-6, 151)
    model = 1e-9 * (1 - np.exp(-t / 2e-7))
    tr = model + 50e-12 * np.sin(2 * np.pi * t / 1e-6)       # 50 ps off at most: 5% of a 1 ns step
    pct, diff = loop.step_error_pct(t, tr, t, model, 1e-9)
    assert pct == pytest.approx(5.0, abs=0.05)
    pct2, _ = loop.step_error_pct(t, tr, t, model, 0.5e-9)    # half the step: twice the share
    assert pct2 == pytest.approx(10.0, abs=0.1)
    # the sign of the difference is kept in diff, the figure is its largest magnitude
    pct3, diff3 = loop.step_error_pct(t, model - 50e-12 * np.sin(2 * np.pi * t / 1e-6), t, model, 1e-9)
    assert pct3 == pytest.approx(pct) and np.allclose(diff3, -diff)


def test_step_error_needs_the_model_to_cover_the_run():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(ValueError):
        loop.step_error_pct(t, t * 0, t[:5], t[:5] * 0, 1e-9)
    with pytest.raises(ValueError):
        loop.step_error_pct(t, t * 0, t, t * 0, 0.0)


def test_output_te_ignores_the_start_up_before_the_zero_edge():
    edges = clock(0.5e-6, lambda t: 0 * t)
    # a glitch (an extra edge) during the oscillator's start-up, before the first feedback edge
    glitchy = np.sort(np.concatenate([edges, [edges[2] + 0.1e-9]]))
    te = loop.output_te(glitchy, edges[10] + 1e-12, np.array([0.3e-6]))
    assert abs(te[0]) < 0.01e-12
    # the same glitch after it fails
    late = np.sort(np.concatenate([edges, [edges[500] + 0.1e-9]]))
    with pytest.raises(SystemExit):
        loop.output_te(late, edges[10] + 1e-12, np.array([0.3e-6]))


def test_output_te_follows_an_error_of_several_periods():
    # a 1 ns step response (about 3.6 output periods): counted edges, not rounded to the ideal grid
    edges = clock(1.2e-6, lambda t: 1e-9 * (1 - np.exp(-t / 2e-7)))
    at = np.array([0.1e-6, 0.4e-6, 1.0e-6])
    te = loop.output_te(edges, 0.0, at)
    # (interpolated at the output edges, which lag the ideal ones by the error: a few ps here)
    assert np.allclose(te, 1e-9 * (1 - np.exp(-at / 2e-7)), atol=3e-12)
