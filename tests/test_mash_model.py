"""The loop model's MASH 1-1-1 (model/mash.py) against the SystemVerilog module in Icarus.

Icarus runs the logic's own bench (mash111 and mash_ratio, one line per clock edge from reset); the
model must give the same dn at each of 10,000 consecutive edges, and the divider periods it derives
must follow the ratio register (NINT + dn, one fb edge later).
"""
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))
import mash  # noqa: E402

RTL = [ROOT / "rtl/mash111.sv", ROOT / "rtl/mash_ratio.sv"]
BENCH = ROOT / "tests/rtl/tb_mash111.sv"


def icarus(tmp_path, frac, nint=24, ncyc=10_000, w=20):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed: the comparison cannot run")
    vvp, out = tmp_path / "tb.vvp", tmp_path / "tb.txt"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_mash111", f"-Ptb_mash111.W={w}", f"-Ptb_mash111.NINT={nint}",
                    f"-Ptb_mash111.FRAC={frac}", "-o", str(vvp), *map(str, RTL), str(BENCH)],
                   check=True, capture_output=True, text=True)
    subprocess.run(["vvp", "-n", str(vvp), f"+ncyc={ncyc}", f"+out={out}"], check=True, capture_output=True)
    lines = out.read_text().splitlines()
    assert lines[0] == f"reset 0 {nint - 16}", lines[0]
    rows = [tuple(map(int, line.split())) for line in lines[1:ncyc + 1]]
    assert len(rows) == ncyc
    return np.array([d for d, _ in rows]), np.array([r for _, r in rows])


@pytest.mark.parametrize("frac,nint", [(314573, 24), (1048573, 23), (3, 24)])
def test_model_matches_icarus(tmp_path, frac, nint):
    """314573 (odd, N = 24.3), 2^20 - 3 (just under an integer) and 3 (just over one)."""
    dn_rtl, ratio_rtl = icarus(tmp_path, frac, nint)
    dn_model = mash.sequence(frac, 20, len(dn_rtl))
    assert np.array_equal(dn_model, dn_rtl), np.nonzero(dn_model != dn_rtl)[0][:5]
    # the stepping class gives the same sequence
    m = mash.Mash111(frac)
    assert [m.clock() for _ in range(2000)] == list(dn_rtl[:2000])
    # ratio register: NINT + dn one edge later; divider periods one more edge later
    assert ratio_rtl[0] == nint - 16 and np.array_equal(ratio_rtl[1:], nint - 16 + dn_rtl[:-1])
    periods = mash.divide_ratios(nint, frac, 20, 500)
    assert periods[0] == periods[1] == nint
    assert np.array_equal(periods[2:], 16 + ratio_rtl[1:499])


def test_mean_and_range():
    dn = mash.sequence(314573, 20, 200_000)
    assert dn.min() == -3 and dn.max() == 4
    assert abs(dn.sum() - 200_000 * 314573 / 2**20) < 6


@pytest.mark.parametrize("frac,w", [(-1, 20), (2**20, 20), (0.5, 20), (3, 0)])
def test_bad_fraction_or_width_fails(frac, w):
    with pytest.raises(ValueError):
        mash.Mash111(frac, w)
