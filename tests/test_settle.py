"""Tests of tools/settle.py, the bias bench's settling measurement, on signals of known answer."""
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import settle  # noqa: E402
from edges import MeasureError  # noqa: E402

TAU = 200e-9
T0 = 100e-9


def exponential(final=0.6, start=0.0, n=20001, tstop=5e-6):
    t = np.linspace(0, tstop, n)
    v = np.where(t < T0, start, final + (start - final) * np.exp(-(t - T0) / TAU))
    return t, v


def test_exponential_known_time():
    # from 0 to the final value: within 2% after tau ln(1/0.02) = 3.912 tau = 782.4 ns
    t, v = exponential()
    got = settle.settle_time(t, v, 0.6, T0)
    assert got == pytest.approx(TAU * math.log(50), rel=2e-3)


def test_exponential_from_above_and_tighter_band():
    # from 1.2 V down to 0.6 V (an error of one final value: the same 2% time); 1% takes tau ln(100)
    t, v = exponential(start=1.2)
    assert settle.settle_time(t, v, 0.6, T0) == pytest.approx(TAU * math.log(50), rel=2e-3)
    assert settle.settle_time(t, v, 0.6, T0, tol=0.01) == pytest.approx(TAU * math.log(100), rel=2e-3)


def test_time_constant_doubled_doubles_the_answer():
    t, v = exponential()
    t2 = np.linspace(0, 5e-6, 20001)
    v2 = np.where(t2 < T0, 0.0, 0.6 * (1 - np.exp(-(t2 - T0) / (2 * TAU))))
    one, two = settle.settle_time(t, v, 0.6, T0), settle.settle_time(t2, v2, 0.6, T0)
    assert two == pytest.approx(2 * one, rel=3e-3)


def test_ringing_counts_its_last_exit():
    # a decaying ring: the answer is its last exit from the band, later than the envelope's own 2% time
    t = np.linspace(0, 5e-6, 50001)
    x = np.maximum(t - T0, 0)
    v = 0.6 * (1 - np.exp(-x / TAU) * np.cos(2 * np.pi * x / 100e-9))
    got = settle.settle_time(t, v, 0.6, T0)
    envelope = TAU * math.log(50)
    assert envelope - 60e-9 < got <= envelope + 1e-9
    band = np.abs(v - 0.6) > 0.012
    assert not band[t >= T0 + got + 1e-9].any()


def test_already_settled_is_zero():
    t = np.linspace(0, 1e-6, 101)
    assert settle.settle_time(t, np.full_like(t, 0.6), 0.6, 0.0) == 0.0


def test_never_settles_fails():
    # a slow ramp that is still moving at the end, and a steady oscillation about the final value
    t = np.linspace(0, 5e-6, 1001)
    with pytest.raises(MeasureError, match="never settled"):
        settle.settle_time(t, 0.1 * t / 1e-6, 0.6, 0.0)
    with pytest.raises(MeasureError):
        settle.settle_time(t, 0.6 + 0.05 * np.sin(2 * np.pi * t / 1e-7 + 0.3), 0.6, 0.0)


def test_settling_only_at_the_end_is_not_shown():
    # enters the band in the record's last 2%: not shown to stay there
    t, v = exponential(tstop=T0 + 3.95 * TAU)
    with pytest.raises(MeasureError, match="not shown settled"):
        settle.settle_time(t, v, 0.6, T0)


def test_bad_inputs_fail():
    t, v = exponential()
    with pytest.raises(MeasureError):
        settle.settle_time(t, v, 0.0, T0)
    with pytest.raises(MeasureError):
        settle.settle_time(t, v, 0.6, 10e-6)
    bad = v.copy()
    bad[5000] = np.nan
    with pytest.raises(MeasureError):
        settle.settle_time(t, bad, 0.6, T0)


def write_wrdata(path, t, waves):
    rows = [" ".join(f"{tt:.9e} {w[k]:.9e}" for w in waves) for k, tt in enumerate(t)]
    path.write_text("\n".join(rows) + "\n")


def test_wrdata_round_trip(tmp_path):
    t, v = exponential()
    write_wrdata(tmp_path / "w.dat", t, [v, 2 * v])
    time, (a, b) = settle.read_wrdata(tmp_path / "w.dat", 2)
    assert settle.settle_time(time, a, 0.6, T0) == pytest.approx(TAU * math.log(50), rel=2e-3)
    assert settle.settle_time(time, b, 1.2, T0) == pytest.approx(TAU * math.log(50), rel=2e-3)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no waveform file"):
        settle.read_wrdata(tmp_path / "absent.dat", 1)


def test_garbled_file_fails(tmp_path):
    t, v = exponential(n=101)
    write_wrdata(tmp_path / "w.dat", t, [v])
    text = (tmp_path / "w.dat").read_text().splitlines()
    text[50] = "1.0e-7 nonsense"
    (tmp_path / "g.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="not numbers"):
        settle.read_wrdata(tmp_path / "g.dat", 1)
    # a line cut short (a run that stopped while writing)
    text[50] = "1.0e-7"
    (tmp_path / "c.dat").write_text("\n".join(text) + "\n")
    with pytest.raises(MeasureError, match="columns"):
        settle.read_wrdata(tmp_path / "c.dat", 1)
    (tmp_path / "e.dat").write_text("")
    with pytest.raises(MeasureError, match="too few"):
        settle.read_wrdata(tmp_path / "e.dat", 1)
