"""Tests of benches/pump.py's deck and set-up (its measurements are in tests/test_pump_measure.py)."""
import argparse
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import pump  # noqa: E402


def args_for(**kw):
    base = dict(corner="slow", temp=None, seed=None, rundir=None, cells=None, icp=3)
    base.update(kw)
    return argparse.Namespace(**base)


def subckt_nets(path, name):
    """Every net named on a device line of subckt NAME in the netlist at PATH."""
    nets, inside = set(), False
    for line in Path(path).read_text().splitlines():
        words = line.split()
        if words[:2] == [".subckt", name]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            return nets
        elif inside and words and words[0][0] in "XxCc":
            nets.update(w for w in words[1:] if "=" not in w)
    raise AssertionError(f"no subckt {name} in {path}")


def test_deck_starts_the_detector_idle_on_its_own_nodes():
    deck = pump.offset_deck(0.0, args_for(), "h.spice", "c.spice", 0.5, 1e-8, 1e-9, 2e-9)
    # slow corner: 1.14 V; both flops armed (au, ad high), requests off (bu, bd high, su, sd low), and
    # no other detector node is forced
    idle = ".ic v(xpfd.bu)=1.14 v(xpfd.bd)=1.14 v(xpfd.su)=0 v(xpfd.sd)=0 v(xpfd.au)=1.14 v(xpfd.ad)=1.14"
    assert [line for line in deck.splitlines() if "xpfd." in line and line.startswith(".ic")] == [idle]
    typical = pump.offset_deck(0.0, args_for(corner="typical"), "h.spice", "c.spice", 0.5, 1e-8, 1e-9, 2e-9)
    assert ".ic v(xpfd.bu)=1.2 v(xpfd.bd)=1.2 v(xpfd.su)=0 v(xpfd.sd)=0 v(xpfd.au)=1.2 v(xpfd.ad)=1.2" in typical
    # every node has its 1 Tohm shunt (no empty row in the first matrix)
    assert ".options method=gear reltol=1e-3 chgtol=1e-16 rshunt=1e12" in deck.splitlines()


def test_the_nodes_the_deck_forces_exist_in_the_detector():
    netlist = ROOT / "build/xschem/pfd.spice"
    assert netlist.exists(), "run make netlist"
    nets = subckt_nets(netlist, "pfd")
    assert {"bu", "bd", "su", "sd", "au", "ad"} <= nets


def test_temp_option_sets_the_header_temperature(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    header, _, _, _ = pump.header_files(args_for(temp=-40.0, rundir=str(tmp_path / "cold")))
    lines = header.read_text().splitlines()
    assert ".temp -40.0" in lines and ".temp 105" not in lines
    # without the option the corner's own temperature (slow: 105 C)
    header, _, _, _ = pump.header_files(args_for(rundir=str(tmp_path / "own")))
    lines = header.read_text().splitlines()
    assert ".temp 105" in lines and not any(line.startswith(".temp -40") for line in lines)


def test_temp_option_refused_under_signoff(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "h.spice"))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "n.spice"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        pump.header_files(args_for(temp=105.0))
    # without it sign-off's own files are used
    header, netlist, rundir, own = pump.header_files(args_for())
    assert (header, netlist, rundir, own) == (tmp_path / "h.spice", tmp_path / "n.spice", tmp_path, False)


def test_missing_cell_netlist_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    cells = tmp_path / "cells"
    cells.mkdir()
    (cells / "pfd.spice").write_text(".subckt pfd\n.ends\n")
    with pytest.raises(SystemExit):
        pump.header_files(args_for(rundir=str(tmp_path / "run"), cells=str(cells)))


def fake_pump(monkeypatch, zero, slope, drift_per_fc, delay=-134e-12):
    """run_offset replaced by a pump whose charge per cycle falls linearly through ZERO (s) with the pin
    offset, and whose filter input opens the window DRIFT_PER_FC volts off the hold per fC of it."""
    runs = []

    def run_offset(dt, args, header, netlist, rundir, vhold, tag):
        pin = dt + delay
        q = -slope * (pin - zero)
        runs.append(pin)
        v0 = vhold + drift_per_fc * q * 1e15
        return q, {"vhold_start": v0, "vhold_end": v0, "pin": pin, "skew": 0.0, "upw": 1e-10,
                   "dnw": 1e-10, "trefrise": 0, "tfbrise": 0, "tupbon": 0, "tdnon": 0}
    monkeypatch.setattr(pump, "run_offset", run_offset)
    return runs


def test_refinement_next_to_a_point_goes_beyond_it_and_drops_the_far_point(monkeypatch):
    # the slow corner's sample 1 of the CI run: a point 1 ps from the zero, the next outward 39 ps away
    # at +8 fC, whose filter input starts 8.1 mV off the hold; one mV a fC
    runs = fake_pump(monkeypatch, zero=-16.0e-12, slope=0.21e-15 / 1e-12, drift_per_fc=1e-3)
    state = {"delay": -134e-12}
    zero = pump.zero_at_hold(args_for(), None, None, None, 0.4772, "vtlo", state)
    assert zero == pytest.approx(-16.0e-12, abs=1e-15)
    assert any(x < -50e-12 for x in runs)                 # the outward step went far
    assert runs.count(runs[-1]) == 1 and runs[-1] == pytest.approx(-19e-12, abs=1e-15)   # 3 ps past the estimate, -16 ps


def test_a_far_point_in_the_pair_still_fails_the_hold_check(monkeypatch):
    # a pump whose every point moves the filter 20 mV a fC: no pair can start at the hold
    fake_pump(monkeypatch, zero=-16.0e-12, slope=0.21e-15 / 1e-12, drift_per_fc=20e-3)
    with pytest.raises(Exception, match="hold"):
        pump.zero_at_hold(args_for(), None, None, None, 0.4772, "vtlo", {"delay": -134e-12})
