"""model/write_cases.py --from: a corner's case for the logic bench from a params dict that a model bench
saved, and the committed fast-corner case it wrote."""
import copy
import json
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tests"))
import blocks  # noqa: E402
import write_cases  # noqa: E402

FAST = ROOT / "tests/cases/model_fast.json"
TYPICAL = ROOT / "tests/cases/model_typical.json"


def measured():
    """A params dict as measured (the committed typical case), named as a fast-corner run's."""
    return dict(json.loads(TYPICAL.read_text()), corner="fast")


def test_a_case_keeps_every_key_but_its_origin():
    params = measured()
    case = write_cases.case_from(copy.deepcopy(params), "the model bench at the fast corner of commit abc1234")
    assert "write_cases.py --from" in case["generated_by"] and "commit abc1234" in case["generated_by"]
    assert "fast corner" in case["generated_by"]
    assert {k: v for k, v in case.items() if k != "generated_by"} == {k: v for k, v in params.items()
                                                                        if k != "generated_by"}
    with pytest.raises(ValueError, match="source"):
        write_cases.case_from(params, " ")


@pytest.mark.parametrize("damage, match", [
    (lambda p: p.pop("preset"), "preset"),
    (lambda p: p.pop("corner"), "corner"),
    (lambda p: p["vco"].pop("f_hz"), None),
    (lambda p: p["filter"].__setitem__("c2_f", -1.0), "c2_f"),
])
def test_a_garbled_params_dict_is_refused(damage, match):
    params = measured()
    damage(params)
    with pytest.raises((ValueError, KeyError, blocks.BlockError), match=match):
        write_cases.case_from(params, "a run")


def test_the_command_writes_the_case_and_refuses_missing_input(tmp_path):
    src = tmp_path / "params.json"
    src.write_text(json.dumps(measured()))
    out = tmp_path / "case.json"
    cmd = [sys.executable, str(ROOT / "model/write_cases.py"), "--from", str(src), "--source", "a run", "--out", str(out)]
    assert subprocess.run(cmd, capture_output=True, text=True).returncode == 0
    assert json.loads(out.read_text())["corner"] == "fast"
    missing = subprocess.run(cmd[:3] + [str(tmp_path / "none.json")] + cmd[4:], capture_output=True, text=True)
    assert missing.returncode == 1 and "none.json" in missing.stderr
    src.write_text("{not json")
    assert subprocess.run(cmd, capture_output=True, text=True).returncode == 1
    assert subprocess.run(cmd[:4], capture_output=True, text=True).returncode == 2        # no --source


def test_the_fast_case_is_the_fast_corner_at_minus_40_with_its_preset():
    params = json.loads(FAST.read_text())
    blocks.check_params(params)
    assert "generated" in params["generated_by"] and "write_cases.py" in params["generated_by"]
    assert params["corner"] == "fast" and params["temp_c"] == -40.0 and params["vdd"] == 1.26
    assert "preset" in params and "charge_table" in params["pump"]
