"""Tests of model/loop_design.py: known answers for the open loop and the design search."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))
import loop_design as ld  # noqa: E402


def test_open_loop_matches_hand_formula_above_the_zero():
    # With C1 and C3 negligible and R3 tiny, above the zero Z = R1, so |G| = Icp R1 Kvco / (N 2 pi f)
    # (Icp/2pi A/rad times 2pi Kvco rad/s/V over N s): a factor 2 pi here is the classic slip.
    icp, kvco, n, r1 = 100e-6, 100e6, 25.0, 10e3
    values = (r1, 1e-18, 1e-9, 1e-3, 1e-18)
    f = 1e6
    g = ld.open_loop(f, icp, kvco, n, values)
    assert abs(g) == pytest.approx(icp * r1 * kvco / (n * 2 * math.pi * f), rel=0.01)


def test_crossover_of_a_pure_zero_loop():
    icp, kvco, n, r1 = 100e-6, 100e6, 25.0, 10e3
    values = (r1, 1e-18, 1e-9, 1e-3, 1e-18)
    fc, pm = ld.crossover_and_margin(icp, kvco, n, values)
    assert fc == pytest.approx(icp * r1 * kvco / (2 * math.pi * n), rel=0.02)   # 637 kHz
    fz = 1 / (2 * math.pi * r1 * 1e-9)                                           # 15.9 kHz
    assert pm == pytest.approx(math.degrees(math.atan(fc / fz)), abs=0.2)         # 88.6 degrees


def test_design_meets_its_targets_and_scales_with_gain():
    values, fc, pm, bw = ld.design(102e-6, 110e6, 24.3, 1.5e6, 6, 10)
    assert bw == pytest.approx(1.5e6, rel=1e-3)
    assert 55 < pm < 66
    # doubling the pump current halves R1 at the same bandwidth (R1 ~ N wc / (Icp Kvco))
    values2, *_ = ld.design(204e-6, 110e6, 24.3, 1.5e6, 6, 10)
    assert values2[0] == pytest.approx(values[0] / 2, rel=0.02)
    assert values2[2] == pytest.approx(values[2] * 2, rel=0.02)


def test_closed_loop_is_lowpass_with_unity_dc_gain():
    values, *_ = ld.design(102e-6, 110e6, 24.3, 1.5e6, 6, 10)
    f = np.array([1e3, 1e8])
    g = ld.open_loop(f, 102e-6, 110e6, 24.3, values)
    h = np.abs(g / (1 + g))
    assert h[0] == pytest.approx(1.0, abs=1e-3)
    assert h[1] < 0.01


def test_no_crossover_fails():
    with pytest.raises(ValueError):
        ld.crossover_and_margin(1e-15, 1.0, 24.0, (1.0, 1e-3, 1e-3, 1.0, 1e-3))
