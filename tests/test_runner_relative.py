"""The design-run path from a relative folder: tools/sim.py prepares RUNDIR and model/blocks.py's
Runner runs one kit-device deck there, both given a folder relative to the current one, as `make
loop` gives build/sim/loop.typical. ngspice starts in RUNDIR/NAME, so a relative SPICE_USERINIT_DIR
would name another folder, the kit's compiled models would not load and the sg13_lv_nmos device
would be refused ("Unknown model type psp103va"). The test fails unless the transistor conducts as
one: a 1 um / 0.13 um nmos at vgs = vds = 1.2 V draws 0.1 to 1 mA at the typical corner (that
bracket is a factor of 10 wide either way around the kit's figure, so it only tells a loaded model
from none)."""
import os
import re
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "tools"))
import blocks  # noqa: E402
import sim  # noqa: E402

DECK = """* one kit nmos through the Runner from a relative folder
.include "{header}"
vd d 0 1.2
vg g 0 1.2
xm1 d g 0 0 sg13_lv_nmos w=1u l=0.13u ng=1
.control
op
print -i(vd)
.endc
.end
"""


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_runner_from_relative_folder_loads_the_kit_models(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    monkeypatch.delenv("SPICE_USERINIT_DIR", raising=False)
    folder = sim.prepare("typical", "rel/run")            # relative, as the Makefile gives it
    assert folder.is_absolute() and (folder / ".spiceinit").is_file()
    runner = blocks.Runner(Path("rel/run"))
    assert Path(runner.env["SPICE_USERINIT_DIR"]).is_absolute()
    with runner:
        out = runner.run("nmos", DECK.format(header=folder / "header.spice"))
    assert "unknown model" not in out.lower()
    found = re.search(r"-i\(vd\)\s*=\s*([-+0-9.eE]+)", out)
    assert found, out[-2000:]
    assert 1e-4 < float(found.group(1)) < 1e-3


def test_relative_spice_userinit_dir_is_made_absolute(tmp_path, monkeypatch):
    """A relative SPICE_USERINIT_DIR handed in is resolved from the folder the Runner starts in."""
    monkeypatch.chdir(tmp_path)
    (tmp_path / "init").mkdir()
    (tmp_path / "init" / ".spiceinit").write_text("set num_threads=1\n")
    monkeypatch.setenv("SPICE_USERINIT_DIR", "init")
    runner = blocks.Runner("rel/run")
    assert runner.env["SPICE_USERINIT_DIR"] == str(tmp_path / "init")
    runner.close()
