"""Tests of tools/edges.py: known answers, swapped edges, factor-of-2 errors, worst-case order, bad input."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import edges  # noqa: E402


def square(period, high, cycles, delay=0.0, vdd=1.2, points=400):
    """A clock with rising edges at delay + k*period and high for HIGH seconds (ramps of 1% of period)."""
    t = np.linspace(0, cycles * period, cycles * points + 1)
    phase = np.mod(t - delay, period)
    ramp = 0.01 * period
    v = np.where(phase < ramp, phase / ramp,
                 np.where(phase < high, 1.0, np.where(phase < high + ramp, 1 - (phase - high) / ramp, 0.0)))
    return t, vdd * v


def test_crossings_rise_and_fall_known_times():
    t, v = square(1e-9, 0.3e-9, 5, delay=0.1e-9)
    rises = edges.crossings(t, v, 0.6, "rise")
    falls = edges.crossings(t, v, 0.6, "fall")
    assert np.allclose(rises, 0.1e-9 + 0.005e-9 + np.arange(len(rises)) * 1e-9, atol=1e-13)
    assert np.allclose(falls[:3], 0.1e-9 + 0.3e-9 + 0.005e-9 + np.arange(3) * 1e-9, atol=1e-13)
    assert np.all(np.abs(falls[:3] - rises[:3] - 0.3e-9) < 1e-13)


def test_duty_known_answer_and_not_its_complement():
    t, v = square(250e-12, 0.46 * 250e-12, 20)
    mean, worst = edges.duty(t, v, 0.6)
    assert mean == pytest.approx(46.0, abs=0.05)
    assert worst == pytest.approx(46.0, abs=0.05)
    t, v = square(250e-12, 0.54 * 250e-12, 20)
    assert edges.duty(t, v, 0.6)[0] == pytest.approx(54.0, abs=0.05)


def test_duty_worst_cycle_in_both_orders():
    t1, v1 = square(1e-9, 0.50e-9, 6)
    t2, v2 = square(1e-9, 0.40e-9, 6)
    for first, second in (((t1, v1), (t2, v2)), ((t2, v2), (t1, v1))):
        t = np.concatenate([first[0], second[0][1:] + first[0][-1]])
        v = np.concatenate([first[1], second[1][1:]])
        mean, worst = edges.duty(t, v, 0.6)
        assert worst == pytest.approx(40.0, abs=0.1)
        assert 43 < mean < 47


def test_cycle_counts_catches_factor_of_two_and_fractions():
    fin = 4e9
    rises = np.cumsum([0, 20, 29, 24]) / fin
    assert list(edges.cycle_counts(rises, fin)) == [20, 29, 24]
    with pytest.raises(edges.MeasureError):
        edges.cycle_counts(rises, fin / 2)  # 14.5 periods is not whole
    with pytest.raises(edges.MeasureError):
        edges.cycle_counts(np.array([0, 20.5]) / fin, fin)


def test_ratio_check_lag_and_mismatch():
    fin = 3.9e9
    codes = [4, 5, 6, 7, 13]
    # period n lasts 16 + codes[n-1]
    lengths = [20] + [16 + c for c in codes[:-1]]
    rises = np.concatenate([[0], np.cumsum(lengths)]) / fin
    rows = edges.ratio_check(rises, fin, codes + [0], lag=1)
    assert all(expected == measured for _, _, expected, measured in rows)
    assert [r[1] for r in rows] == codes[:-1]
    rows0 = edges.ratio_check(rises, fin, codes + [0], lag=0)
    assert any(expected != measured for _, _, expected, measured in rows0)


def test_logic_at_rejects_midlevel():
    t = np.array([0, 1, 2.0])
    v = np.array([0, 0.6, 1.2])
    assert list(edges.logic_at(t, v, [0.0, 2.0], 1.2)) == [0, 1]
    with pytest.raises(edges.MeasureError):
        edges.logic_at(t, v, [1.0], 1.2)


def test_missing_and_garbled_inputs_fail(tmp_path):
    with pytest.raises(edges.MeasureError):
        edges.read_wrdata(tmp_path / "none.dat", 1)
    bad = tmp_path / "bad.dat"
    bad.write_text("0 1 0 2\n1e-9 x 1e-9 2\n2e-9 1 2e-9 2\n")
    with pytest.raises(edges.MeasureError):
        edges.read_wrdata(bad, 2)
    short = tmp_path / "short.dat"
    short.write_text("0 1\n1e-9 1\n2e-9 1\n")
    with pytest.raises(edges.MeasureError):
        edges.read_wrdata(short, 2)
    flat_t, flat_v = np.linspace(0, 1e-9, 50), np.zeros(50)
    with pytest.raises(edges.MeasureError):
        edges.duty(flat_t, flat_v, 0.6)
    with pytest.raises(edges.MeasureError):
        edges.cycle_counts([1e-9], 4e9)


def test_read_wrdata_round_trip(tmp_path):
    f = tmp_path / "ok.dat"
    f.write_text("".join(f"{k * 1e-12:.6e} {k:.1f} {k * 1e-12:.6e} {2 * k:.1f}\n" for k in range(5)))
    t, (a, b) = edges.read_wrdata(f, 2)
    assert list(a) == [0, 1, 2, 3, 4] and list(b) == [0, 2, 4, 6, 8] and t[-1] == pytest.approx(4e-12)


def test_clock_duty_stuck_high_and_low_and_running():
    t = np.linspace(0, 10e-9, 1001)
    high = np.full_like(t, 1.2)
    high[:50] = 0.0                      # rose once before START: still a stuck output after it
    assert edges.clock_duty(t, high, 0.6, start=1e-9) == (100.0, 100.0, True)
    low = np.full_like(t, 0.05)
    assert edges.clock_duty(t, low, 0.6, start=1e-9) == (0.0, 0.0, True)
    # a running clock is measured as duty() measures it, in both duty directions
    for share in (0.3, 0.7):
        tc, vc = square(1e-9, share * 1e-9, 12)
        mean, worst, stuck = edges.clock_duty(tc, vc, 0.6, start=0.5e-9)
        assert not stuck
        assert mean == pytest.approx(100 * share, abs=0.2)
        assert worst == pytest.approx(100 * share, abs=0.2)


def test_clock_duty_fails_on_too_few_edges_and_bad_input():
    tc, vc = square(1e-9, 0.5e-9, 3)     # it switches, but three cycles are too few for six
    with pytest.raises(edges.MeasureError):
        edges.clock_duty(tc, vc, 0.6, min_cycles=6)
    t = np.linspace(0, 1e-9, 20)
    with pytest.raises(edges.MeasureError):
        edges.clock_duty(t, np.full_like(t, 1.2), 0.6, start=2e-9)      # no sample after START
    bad = np.full_like(t, 1.2)
    bad[5] = np.nan
    with pytest.raises(edges.MeasureError):
        edges.clock_duty(t, bad, 0.6)
    with pytest.raises(edges.MeasureError):
        edges.clock_duty(t, np.ones(5), 0.6)
