"""Tests of tools/vco_measure.py with signals and band tables whose answers are known."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import vco_measure as vm  # noqa: E402


def sine(f, t_end=10e-9, step=5e-12, phase=0.3, amp=0.8):
    t = np.arange(0, t_end, step)
    return t, amp * np.sin(2 * np.pi * f * t + phase)


def test_frequency_of_known_sine():
    t, v = sine(3.645e9)
    f = vm.window_frequency(t, v, 1e-9, 9e-9)
    assert abs(f / 3.645e9 - 1) < 1e-5


def test_frequency_catches_factor_of_two_and_sign():
    t, v = sine(1.8e9)
    f = vm.window_frequency(t, v, 1e-9, 9e-9)
    assert abs(f / 1.8e9 - 1) < 1e-5          # not 3.6 GHz: one rising crossing a cycle, not two
    up = vm.rising_crossings(t, v)
    down = vm.rising_crossings(t, -v)
    # a falling crossing of the sine is half a period from the rising one, never the same edge
    assert abs((down[0] - up[0]) % (1 / 1.8e9) - 0.5 / 1.8e9) < 1e-13


def test_crossing_interpolation_is_exact_for_a_ramp():
    t = np.array([0.0, 1.0, 2.0])
    v = np.array([-1.0, 0.5, 2.0])
    assert vm.rising_crossings(t, v) == pytest.approx([2 / 3])


def test_too_few_cycles_fails():
    t, v = sine(3.6e9)
    with pytest.raises(vm.MeasureError):
        vm.window_frequency(t, v, 1e-9, 1.5e-9)
    with pytest.raises(vm.MeasureError):
        vm.window_frequency(t, np.full_like(t, 0.1), 1e-9, 9e-9)   # no oscillation
    with pytest.raises(vm.MeasureError):
        vm.window_frequency(t, v, 5e-9, 20e-9)                     # past the end of the run


def bands(n=4, f0=3.3e9, step=0.01, tune=0.02):
    mid = f0 * (1 + step) ** np.arange(n)
    return mid * (1 - tune / 2), mid, mid * (1 + tune / 2)


def test_band_figures_known_answer():
    lo, mid, hi = bands()
    out = vm.band_figures(lo, mid, hi)
    # overlap = (hi[k] - lo[k+1]) / (mid[k+1] - mid[k]) = (1.01 - 1.01*0.99) ... computed directly:
    k = np.arange(3)
    expect = ((mid[k] * 1.01) - (mid[k + 1] * 0.99)) / (mid[k + 1] - mid[k]) * 100
    assert out["overlap_min_pct"] == pytest.approx(expect.min())
    assert out["coarse_step_max_pct"] == pytest.approx(100 * 0.01 / 1.005, rel=1e-3)
    assert out["coarse_span_pct"] == pytest.approx(100 * (1.01 ** 3 - 1) / ((1.01 ** 3 + 1) / 2))


def test_band_figures_pick_the_worst_in_either_order():
    lo, mid, hi = bands(3)
    mid = np.array([3.40e9, 3.42e9, 3.45e9])          # steps 20 and 30 MHz
    lo, hi = mid - 15e6, mid + 15e6
    up = vm.band_figures(lo, mid, hi)
    down = vm.band_figures(lo[::-1], mid[::-1], hi[::-1])   # same bank, codes counted the other way
    for out in (up, down):
        assert out["coarse_step_max_pct"] == pytest.approx(30e6 / 3.435e9 * 100)
        assert out["overlap_min_pct"] == pytest.approx((30e6 - 30e6) / 30e6 * 100 + 0.0, abs=1e-9)
    # smaller step first, then larger: the least overlap is at the larger step
    mid2 = np.array([3.40e9, 3.43e9, 3.45e9])          # steps 30 then 20 MHz
    out2 = vm.band_figures(mid2 - 20e6, mid2, mid2 + 20e6)
    assert out2["overlap_min_pct"] == pytest.approx((40e6 - 30e6) / 30e6 * 100)
    assert out2["overlap_min_at"] == 0
    out3 = vm.band_figures((mid2 - 20e6)[::-1], mid2[::-1], (mid2 + 20e6)[::-1])
    assert out3["overlap_min_pct"] == pytest.approx((40e6 - 30e6) / 30e6 * 100)


def test_band_figures_reject_garbage():
    lo, mid, hi = bands()
    with pytest.raises(vm.MeasureError):
        vm.band_figures(lo, mid[:-1], hi)
    with pytest.raises(vm.MeasureError):
        vm.band_figures(lo, np.array([3.4e9, 3.5e9, 3.45e9, 3.6e9]), hi)   # not monotonic
    with pytest.raises(vm.MeasureError):
        vm.band_figures(lo, mid * np.nan, hi)
    with pytest.raises(vm.MeasureError):
        vm.band_figures([], [], [])


def test_fine_unit_worst_in_both_orders():
    f = np.array([3.600e9, 3.602e9, 3.605e9, 3.606e9])  # steps 2, 3, 1 MHz
    worst = 3e6 / 3.6035e9 * 100
    assert vm.fine_unit_max_pct(f) == pytest.approx(worst)
    assert vm.fine_unit_max_pct(f[::-1]) == pytest.approx(worst)
    with pytest.raises(vm.MeasureError):
        vm.fine_unit_max_pct([3.6e9])
    with pytest.raises(vm.MeasureError):
        vm.fine_unit_max_pct([3.6e9, -1.0])


def test_gain_sign_and_scale():
    assert vm.gain_mhz_per_v(3.60e9, 3.61e9, 0.5, 0.7) == pytest.approx(50.0)
    assert vm.gain_mhz_per_v(3.61e9, 3.60e9, 0.5, 0.7) == pytest.approx(-50.0)
    with pytest.raises(vm.MeasureError):
        vm.gain_mhz_per_v(3.6e9, 3.6e9, 0.6, 0.6)
    with pytest.raises(vm.MeasureError):
        vm.gain_mhz_per_v(float("nan"), 3.6e9, 0.5, 0.7)


def test_load_wave_missing_and_garbled(tmp_path):
    with pytest.raises(vm.MeasureError):
        vm.load_wave(tmp_path / "none.txt")
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1\n1e-12 x\n")
    with pytest.raises(vm.MeasureError):
        vm.load_wave(bad)
    short = tmp_path / "short.txt"
    short.write_text("0 1\n")
    with pytest.raises(vm.MeasureError):
        vm.load_wave(short)
    back = tmp_path / "back.txt"
    back.write_text("0 1\n2e-12 2\n1e-12 3\n")
    with pytest.raises(vm.MeasureError):
        vm.load_wave(back)
    good = tmp_path / "good.txt"
    good.write_text("0 -1 1e-3\n1e-12 1 2e-3\n2e-12 3 3e-3\n")
    t, v, i = vm.load_wave(good, columns=3)
    assert v[1] == 1 and i[2] == 3e-3


def test_fine_monotonicity_names_the_steps_that_do_not_rise():
    f = 3.6e9 + 1.3e6 * np.arange(32)
    assert vm.fine_not_rising(f) == []
    bad = f.copy()
    bad[17] = bad[16] - 1e5                       # code 16 -> 17 falls, 17 -> 18 rises again
    bad[25] = bad[24]                             # a flat step is not a rise either
    assert vm.fine_not_rising(bad) == [16, 24]
    assert vm.fine_not_rising(f[::-1]) == list(range(31))     # a falling bank: every step
    with pytest.raises(vm.MeasureError):
        vm.fine_not_rising([3.6e9])
    with pytest.raises(vm.MeasureError):
        vm.fine_not_rising([3.6e9, float("nan")])


def test_fine_span_known_answer_in_both_directions():
    # 16 steps of 1.0 MHz below the middle code 16 and 15 of 1.2 MHz above it
    f = np.array([3.6e9 + 1.0e6 * k for k in range(17)] + [3.616e9 + 1.2e6 * k for k in range(1, 16)])
    down, up = vm.fine_span_pct(f, 16)
    assert down == pytest.approx(16e6 / 3.616e9 * 100) and up == pytest.approx(18e6 / 3.616e9 * 100)
    assert down != pytest.approx(up)              # not one span mirrored
    d2, u2 = vm.fine_span_pct(f[::-1], 15)        # a falling bank gives negative spans
    assert d2 == pytest.approx(-18e6 / 3.616e9 * 100) and u2 == pytest.approx(-16e6 / 3.616e9 * 100)
    for mid in (0, 31, 16.0, 40):
        with pytest.raises(vm.MeasureError):
            vm.fine_span_pct(f, mid)
    with pytest.raises(vm.MeasureError):
        vm.fine_span_pct(f[:1], 0)
