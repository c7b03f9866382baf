"""Tests of tools/vco_stress.py with netlists and waveforms whose answers are known."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import vco_stress as vs  # noqa: E402

CELLS = """* two levels, as the VCO has them
.subckt pair outp outn tail vss
XM1 outp outn tail vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1
XM2 outn outp tail vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1
XMU x on vdd vdd sg13_lv_pmos w=0.15u l=0.4u ng=1 m=1
XC outp x cap_cmim w=4u l=4u m=1
R1 outp outn 1k
CW tail vss {2f*cap_cpara} m=1
.ends
.subckt top outp outn vss
xcore outp outn mid vss pair
.ends
"""


def test_flatten_names_nodes_as_ngspice_does():
    devices = vs.flatten(CELLS, "xtop a b 0 top")
    by = {d["name"]: d for d in devices}
    assert sorted(by) == ["xtop.xcore.xc", "xtop.xcore.xm1", "xtop.xcore.xm2", "xtop.xcore.xmu"]
    assert by["xtop.xcore.xm1"]["nodes"] == {"d": "a", "g": "b", "s": "xtop.mid", "b": "0"}
    assert by["xtop.xcore.xmu"]["kind"] == "pmos"
    assert by["xtop.xcore.xmu"]["nodes"]["d"] == "xtop.xcore.x"
    assert by["xtop.xcore.xc"]["nodes"] == {"a": "a", "b": "xtop.xcore.x"}
    assert vs.device_class(by["xtop.xcore.xm2"]) == "pair M"
    assert vs.node_names(devices) == ["a", "b", "xtop.mid", "xtop.xcore.on", "xtop.xcore.vdd", "xtop.xcore.x"]


def test_flatten_rejects_bad_netlists():
    with pytest.raises(vs.StressError):
        vs.flatten(CELLS, "xtop a b 0 nosuch")
    with pytest.raises(vs.StressError):
        vs.flatten(CELLS, "xtop a 0 top")                      # a port without a net
    with pytest.raises(vs.StressError):
        vs.flatten(CELLS.replace(".ends\n.subckt top", ".subckt top", 1), "xtop a b 0 top")
    with pytest.raises(vs.StressError):
        vs.flatten(CELLS.replace("XM1 outp outn tail vss", "XM1 outp outn tail"), "xtop a b 0 top")


def cycle(amp=0.5, mid=1.2, tail=0.6, f=3.6e9, n=2000):
    t = np.linspace(0, 4 / f, n)
    s = np.sin(2 * np.pi * f * t)
    return t, {"a": mid + amp * s, "b": mid - amp * s, "m": np.full(n, tail)}


PAIR = [{"name": "m1", "cell": "core", "device": "M1", "kind": "nmos", "model": "sg13_lv_nmos",
         "nodes": {"d": "a", "g": "b", "s": "m", "b": "0"}},
        {"name": "m2", "cell": "core", "device": "M2", "kind": "nmos", "model": "sg13_lv_nmos",
         "nodes": {"d": "b", "g": "a", "s": "m", "b": "0"}},
        {"name": "c", "cell": "bank", "device": "CA0", "kind": "mim", "model": "cap_cmim",
         "nodes": {"a": "a", "b": "0"}}]


def test_known_answer_cycle():
    t, nodes = cycle()
    out = vs.window_stress(t, nodes, PAIR, 0, t[-1])
    m1 = out["m1"]
    assert m1["vds"][0] == pytest.approx(1.1, abs=1e-4) and m1["vds"][1] == pytest.approx(0.1, abs=1e-4)
    assert m1["vgd"][0] == pytest.approx(1.0, abs=1e-4) and m1["vgd"][1] == pytest.approx(-1.0, abs=1e-4)
    assert m1["vdb"][0] == pytest.approx(1.7, abs=1e-4)
    assert m1["vsb"] == (pytest.approx(0.6), pytest.approx(0.6))
    assert out["c"]["vc"][0] == pytest.approx(1.7, abs=1e-4)
    worst = vs.worst_by_class([("s", out)], PAIR)
    assert worst["core M"]["vgd"][0] == pytest.approx(1.0, abs=1e-4)
    assert worst["bank CA"]["vc"][1] == pytest.approx(1.7, abs=1e-4)


def test_worst_is_found_in_either_order():
    t, small = cycle(amp=0.3)
    _, large = cycle(amp=0.6)
    a = vs.window_stress(t, small, PAIR, 0, t[-1])
    b = vs.window_stress(t, large, PAIR, 0, t[-1])
    for results in ([("small", a), ("large", b)], [("large", b), ("small", a)]):
        worst = vs.worst_by_class(results, PAIR)
        mag, value, name, label = worst["core M"]["vgd"]
        assert label == "large" and mag == pytest.approx(1.2, abs=1e-4)
        assert worst["core M"]["vds"][3] == "large"
    # a negative extreme larger than the positive one is kept with its sign
    t, nodes = cycle()
    nodes["m"] = np.full(t.size, 2.5)
    out = vs.window_stress(t, nodes, PAIR, 0, t[-1])
    worst = vs.worst_by_class([("x", out)], PAIR)
    assert worst["core M"]["vds"][1] == pytest.approx(-1.8, abs=1e-4)
    # the window picks its own part of the run
    t, nodes = cycle()
    nodes["a"][t > t[-1] / 2] += 1.0
    early = vs.window_stress(t, nodes, PAIR, 0, t[-1] / 2 - 1e-12)
    late = vs.window_stress(t, nodes, PAIR, t[-1] / 2 + 1e-12, t[-1])
    assert early["c"]["vc"][0] == pytest.approx(1.7, abs=1e-3)
    assert late["c"]["vc"][0] == pytest.approx(2.7, abs=1e-3)


def test_missing_or_garbled_input_fails(tmp_path):
    t, nodes = cycle()
    del nodes["m"]
    with pytest.raises(vs.StressError):
        vs.window_stress(t, nodes, PAIR, 0, t[-1])
    t, nodes = cycle()
    nodes["a"][10] = np.nan
    with pytest.raises(vs.StressError):
        vs.window_stress(t, nodes, PAIR, 0, t[-1])
    with pytest.raises(vs.StressError):
        vs.window_stress(t, cycle()[1], PAIR, 0, 2 * t[-1])   # past the run's end
    with pytest.raises(vs.StressError):
        vs.worst_by_class([], PAIR)
    with pytest.raises(vs.StressError):
        vs.load_nodes(tmp_path / "none.txt", ["a"])
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 2\n1e-12 x 2\n2e-12 1 2\n")
    with pytest.raises(vs.StressError):
        vs.load_nodes(bad, ["a", "b"])
    short = tmp_path / "short.txt"
    short.write_text("0 1 2\n1e-12 1 2\n2e-12 1 2\n")
    with pytest.raises(vs.StressError):
        vs.load_nodes(short, ["a", "b", "c"])                  # a column fewer than the names
    good = tmp_path / "good.txt"
    good.write_text("0 1 2\n1e-12 1.5 2\n2e-12 1 2.5\n")
    t, nodes = vs.load_nodes(good, ["a", "b"])
    assert nodes["a"][1] == 1.5 and nodes["b"][2] == 2.5


def test_swing_about_the_mean():
    t, nodes = cycle(amp=0.4, mid=1.26)
    up, down, mean = vs.swing(t, nodes["a"], 0, t[-1])
    assert mean == pytest.approx(1.26, abs=1e-4)
    assert up == pytest.approx(0.4, abs=1e-4) and down == pytest.approx(0.4, abs=1e-4)
    with pytest.raises(vs.StressError):
        vs.swing(t, nodes["a"], t[-1], 2 * t[-1])
