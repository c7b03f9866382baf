"""Tests of the preset path's block measurement (model/blocks.py's item 4b: preset_deck, preset_path)
and of its section in the params dict (check_params, at_temperature)."""
import copy
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import blocks  # noqa: E402

CASE = Path(__file__).resolve().parent / "cases/model_typical.json"


def printed(i_a, vm_a, i_b, vm_b, i_m=None, vm_m=None):
    i_m = i_b if i_m is None else i_m
    vm_m = vm_b if vm_m is None else vm_m
    return "\n".join(f"{name:<20}=  {value:.6e}" for name, value in
                     (("i_a", i_a), ("vm_a", vm_a), ("i_m", i_m), ("vm_m", vm_m), ("i_b", i_b), ("vm_b", vm_b))) + "\n"


def test_preset_path_known_answer():
    """A path of 500 ohm (vmid's source) plus 2300 ohm (the switch) from a vmid of 0.6014 V, the output
    held at 0.55 and 0.65 V: I = (vmid - V)/2800, vmid moves by 500 I."""
    vmid0 = 0.6014
    ia, ib = (vmid0 - 0.55) / 2800, (vmid0 - 0.65) / 2800
    out = printed(ia, vmid0 - 500 * ia, ib, vmid0 - 500 * ib)
    r = blocks.preset_path(out, 1.2)
    assert r["r_vmid_ohm"] == pytest.approx(500.0, rel=1e-4)
    assert r["r_switch_ohm"] == pytest.approx(2300.0, rel=1e-4)
    # the two parts are told apart: the same path with the source and switch swapped
    out = printed(ia, vmid0 - 2300 * ia, ib, vmid0 - 2300 * ib)
    r = blocks.preset_path(out, 1.2)
    assert r["r_vmid_ohm"] == pytest.approx(2300.0, rel=1e-4) and r["r_switch_ohm"] == pytest.approx(500.0, rel=1e-4)


@pytest.mark.parametrize("text,match", [
    (printed(1.8e-5, 0.592, -1.7e-5, 0.609).replace("i_b", "i_x"), "values printed for i_b"),
    (printed(1.8e-5, 0.592, -1.7e-5, 0.609) + "i_a = 1e-5\n", "values printed for i_a"),
    (printed(1.8e-5, 0.592, -1.7e-5, 0.609).replace("1.800000e-05", "nan"), "i_a"),
    (printed(-1.8e-5, 0.592, 1.7e-5, 0.609), "does not change sign"),          # sign turned
    (printed(1.8e-5, 0.592, 1.7e-5, 0.609), "does not change sign"),           # vmid never crossed
    (printed(1.8e-5, 0.592, -1.7e-5, 0.609, i_m=-1.6e-5), "not settled"),
    (printed(1.8e-5, 0.609, -1.7e-5, 0.592), "not positive"),                  # vmid falls with the level
])
def test_preset_path_garbled_fails(text, match):
    with pytest.raises(blocks.BlockError, match=match):
        blocks.preset_path(text, 1.2)


def test_preset_deck_holds_the_pump_in_preset_and_steps_the_output():
    ports = {"bias": "pd vbn vbp vbtail vmid vthi vtlo vdd vss",
             "cp": "up upb dn dnb icp[3] icp[2] icp[1] icp[0] preset vbn vbp vmid out vdd vss",
             "vtmon": "vtune vthi vtlo clk hi lo vdd vss", "coil": "a b ct sub", "vco_core": "outp outn vbtail vdd vss"}
    cells = "".join(f".subckt {name} {p}\n.ends\n" for name, p in ports.items())
    text = blocks.preset_deck("h.spice", "c.spice", cells, 1.2, temp=-40)
    xcp = [line for line in text.splitlines() if line.startswith("xcp ")][0].split()
    names = ports["cp"].split()
    assert xcp[1 + names.index("preset")] == "one" and xcp[1 + names.index("out")] == "cpout"
    assert xcp[1 + names.index("up")] == "zero" and xcp[1 + names.index("dn")] == "zero"
    hold = [line for line in text.splitlines() if line.startswith("vhold ")][0]
    assert "0.55" in hold and "0.65" in hold
    assert "option temp=-40" in text and "meas tran i_a find i(vhold)" in text


def test_the_preset_section_is_optional_but_whole():
    params = json.loads(CASE.read_text())
    params.pop("temp_ends", None)
    blocks.check_params(params)                               # without one
    params["preset"] = {"r_vmid_ohm": 476.0, "r_switch_ohm": 2301.0}
    blocks.check_params(params)
    ends = {k: copy.deepcopy(params[k]) for k in blocks.END_SECTIONS}
    ends["pump"].pop("charge_table", None)                    # only the corner's own pump may hold it
    params["temp_ends"] = {"-40": dict(copy.deepcopy(ends), preset={"r_vmid_ohm": 474.0, "r_switch_ohm": 3296.0}),
                           "105": dict(copy.deepcopy(ends), preset={"r_vmid_ohm": 481.0, "r_switch_ohm": 1691.0})}
    blocks.check_params(params)
    assert blocks.at_temperature(params, -40.0)["preset"]["r_switch_ohm"] == 3296.0
    for damage in (lambda p: p["preset"].pop("r_switch_ohm"),
                   lambda p: p["preset"].__setitem__("r_vmid_ohm", -476.0),
                   lambda p: p["preset"].__setitem__("r_extra", 1.0),
                   lambda p: p["temp_ends"]["-40"].pop("preset"),          # measured at one end only
                   lambda p: p["temp_ends"]["105"]["preset"].__setitem__("r_switch_ohm", float("nan")),
                   lambda p: p.pop("preset")):                             # at the ends, not the corner
        broken = copy.deepcopy(params)
        damage(broken)
        with pytest.raises(blocks.BlockError):
            blocks.check_params(broken)
    # an end without the section gives a params dict without one (a preset run there fails)
    del params["temp_ends"]["105"]["preset"]
    assert "preset" not in blocks.at_temperature(params, 105.0)
