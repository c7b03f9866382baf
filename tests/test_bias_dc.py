"""Tests of benches/bias_dc.py's run checks, its start state and its device lookup (no simulation:
a stand-in ngspice prints a log)."""
import os
import stat
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tools"))
import bias_dc  # noqa: E402
import settle  # noqa: E402


def fake_env(tmp_path, body):
    """An environment whose ngspice is a shell script with BODY."""
    folder = tmp_path / "bin"
    folder.mkdir()
    path = folder / "ngspice"
    path.write_text("#!/bin/sh\n" + body)
    path.chmod(path.stat().st_mode | stat.S_IEXEC)
    env = dict(os.environ)
    env["PATH"] = f"{folder}{os.pathsep}{env['PATH']}"
    return env


@pytest.mark.parametrize("line", [
    "Warning: singular matrix:  check node xbias.n1",
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",          # a fallback that succeeded is still one
    "Warning: True gmin stepping failed",
    "Note: Starting source stepping",
    "Note: Transient op started",
    "doAnalyses: TRAN:  Timestep too small",
    "Error: no such vector",
])
def test_a_run_whose_log_shows_a_fallback_or_an_error_fails(tmp_path, line):
    env = fake_env(tmp_path, f"echo 'Circuit: deck'\necho '{line}'\nexit 0\n")
    with pytest.raises(settle.MeasureError):
        bias_dc.run(tmp_path, "deck.cir", "* deck\n.end\n", env)


def test_a_clean_run_passes_and_a_failed_one_does_not(tmp_path):
    env = fake_env(tmp_path, "echo 'Note: Simulation executed from .control section'\n"
                             "echo 'Doing analysis at TEMP = 105.000000'\nexit 0\n")
    out = bias_dc.run(tmp_path, "deck.cir", "* deck\n.end\n", env)
    assert "Doing analysis" in out
    (tmp_path / "bin" / "ngspice").write_text("#!/bin/sh\necho ok\nexit 1\n")
    with pytest.raises(settle.MeasureError):
        bias_dc.run(tmp_path, "deck.cir", "* deck\n.end\n", env)


def test_the_off_state_names_only_the_inner_nets_the_netlist_has(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt other pdb dbot\n.ends\n"
                       ".subckt bias pd vbn vbp vbtail vmid vthi vtlo vdd vss\n"
                       "X0 n1 n1 vss vss sg13_lv_nmos w=8u l=2u\n"
                       "X1 st pd vss vss sg13_lv_nmos w=0.5u l=0.13u\n"
                       "+ m=1\nX2 nr vss rppd w=1u l=16.5u\n"
                       "* pdb and dbot only in this comment\n.ends\n")
    line = bias_dc.off_nodeset(netlist)
    assert line.startswith(".nodeset ") and line.endswith("\n")
    values = dict(item.split("=") for item in line.split()[1:])
    # the cell off: n1, st, nr at vss, vbp and the divider at vdd
    assert values["v(xbias.n1)"] == "0" and values["v(xbias.st)"] == "0" and values["v(xbias.nr)"] == "0"
    assert values["v(vbp)"] == "{vdd}" and values["v(vmid)"] == "{vdd}" and values["v(vbn)"] == "0"
    assert "v(xbias.pdb)" not in values and "v(xbias.dbot)" not in values


def test_the_preset_low_run_starts_high_and_falls_before_pd():
    text = bias_dc.deck("h.spice", "n.spice", "t", "0", "op", preset=False)
    preset = next(line for line in text.splitlines() if line.startswith("vpreset "))
    presetb = next(line for line in text.splitlines() if line.startswith("vpresetb "))
    t1 = f"{bias_dc.T_PRESET:.6e}"
    assert preset == f"vpreset preset 0 pwl(0 {{vdd}} {t1} {{vdd}} {bias_dc.T_PRESET + bias_dc.T_EDGE:.6e} 0)"
    assert presetb.startswith("vpresetb presetb 0 pwl(0 0 ") and presetb.endswith(" {vdd})")
    assert bias_dc.T_PRESET < bias_dc.T_PD
    held = bias_dc.deck("h.spice", "n.spice", "t", "0", "op")
    assert "vpreset preset 0 {vdd}" in held and "vpresetb presetb 0 0" in held


def test_probes_find_a_device_by_its_nets_pieces(tmp_path):
    netlist = tmp_path / "cell.spice"
    netlist.write_text(".subckt bias pd vbn vbp vbtail vmid vthi vtlo vdd vss\n"
                       "X0 vss__label1xt95 n1__label9xt3 n1__label9xt4 vss__label1xt94 sg13_lv_nmos w=8u l=2u\n"
                       "X1 vbp__label4xt8 n1__label9xt7 nr__label11xt0 vss sg13_lv_nmos w=8u l=2u\n"
                       "X2 nr__a n1__b vbp__c vss sg13_lv_nmos w=8u l=2u\n"
                       "X3 st__a st__b n1 vss sg13_lv_nmos w=0.5u l=0.5u\n"
                       ".ends\n")
    found = bias_dc.probe_devices(netlist)
    assert found["mn1"] == ["x0"] and found["mn2"] == ["x1", "x2"]
    assert found["mni"] == [] and found["mps"] == []
    assert bias_dc.net_of("vss__label1xt48") == "vss" and bias_dc.net_of("n1") == "n1"
