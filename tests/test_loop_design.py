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


def test_loads_add_to_c1_and_c3_and_set_the_high_frequency_impedance():
    # R1 huge and C2 tiny leave C1 and C3 (R3 tiny) in parallel: Z = 1 / (s (C1 + C3)); the loads add
    values = (1e15, 1e-12, 1e-18, 1e-3, 0.9e-12)
    loaded = ld.with_loads(values, 0.2e-12, 0.35e-12)
    assert loaded == pytest.approx((1e15, 1.2e-12, 1e-18, 1e-3, 1.25e-12), rel=1e-12)
    s = 2j * math.pi * 1e6
    assert abs(ld.impedance(s, *loaded)) == pytest.approx(1 / (2 * math.pi * 1e6 * 2.45e-12), rel=1e-4)
    assert abs(ld.impedance(s, *values)) == pytest.approx(1 / (2 * math.pi * 1e6 * 1.9e-12), rel=1e-4)
    # a load on vtune alone moves the R3-C3 pole down and takes phase margin from a designed loop
    values, fc, pm, bw = ld.design(102e-6, 110e6, 24.3, 1.5e6, 6, 10)
    _, pm2 = ld.crossover_and_margin(102e-6, 110e6, 24.3, ld.with_loads(values, 0.0, 0.4e-12))
    assert pm2 < pm - 0.5
    for bad in ((-1e-15, 0.0), (0.0, math.nan), (0.0, "1p")):
        with pytest.raises(ValueError):
            ld.with_loads(values, *bad)
