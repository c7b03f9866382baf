"""Tests of benches/div.py's own measurement: the VCO's single-side swing and the drive table lookup."""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import div  # noqa: E402
import edges  # noqa: E402


def sine(amp, freq=3.7e9, mean=1.2, stop=10e-9, step=1e-12):
    t = np.arange(0.0, stop, step)
    return t, mean + amp * np.sin(2 * np.pi * freq * t)


def test_swing_of_a_sine_is_its_amplitude():
    t, v = sine(0.3)
    assert div.side_swing(t, v, 2e-9) == pytest.approx(0.3, abs=2e-3)


def test_swing_is_half_the_peak_to_peak_not_the_whole():
    t, v = sine(0.45, mean=1.13)
    assert div.side_swing(t, v, 2e-9) == pytest.approx(0.45, abs=2e-3)


def test_swing_reads_only_after_the_start():
    # a start-up of twice the amplitude before 4 ns must not count
    t, v = sine(0.3)
    v = np.where(t < 4e-9, 1.2 + 2 * (v - 1.2), v)
    assert div.side_swing(t, v, 4e-9) == pytest.approx(0.3, abs=2e-3)


def test_swing_bad_input_fails():
    t, v = sine(0.3)
    with pytest.raises(edges.MeasureError):
        div.side_swing(t, v, 20e-9)                     # nothing after the start
    with pytest.raises(edges.MeasureError):
        div.side_swing(t, np.full_like(t, 1.2), 2e-9)   # no oscillation
    bad = v.copy()
    bad[5000] = np.nan
    with pytest.raises(edges.MeasureError):
        div.side_swing(t, bad, 2e-9)
    with pytest.raises(edges.MeasureError):
        div.side_swing(t, v[:-3], 2e-9)                 # garbled: lengths differ


def test_drive_table_known_and_missing():
    assert div.swing("slow", -40) == div.SWING[("slow", -40)]
    assert div.swing("fast", 105.0) == div.SWING[("fast", 105)]
    assert div.swing("slow", -40) < div.swing("fast", 105)
    with pytest.raises(SystemExit):
        div.swing("slow", 27)
    with pytest.raises(SystemExit):
        div.swing("nominal", -40)
    with pytest.raises(SystemExit):
        div.swing("slow", -40.5)


def test_deck_starts_from_power_down_and_runs_with_pd_low(tmp_path):
    run = div.deck(3.9e9, tmp_path / "h.spice", tmp_path / "c.spice", "d", 5e-9, 1.14, 0.3)
    start = div.deck(3.9e9, tmp_path / "h.spice", tmp_path / "c.spice", "d", 5e-9, 1.14, 0.3, power_down=True)
    assert "Vpd pd 0 0\n" in run and "Vpd pd 0 1.14\n" in start
    for text in (run, start):
        assert "Xbuf inp inn pd clk clkb vddb vss buf" in text and "Xdiv clk r3 r2 r1 r0 pd fb vddd vss div" in text
        assert "rshunt" not in text
    # the two decks differ in pd alone
    assert [l for l in run.splitlines() if not l.startswith(("Vpd", "*"))] == \
           [l for l in start.splitlines() if not l.startswith(("Vpd", "*"))]
