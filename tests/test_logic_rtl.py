"""uvula_ctrl's RTL: synthesis to the kit's cells with no latch, the band-to-icp table's two lines,
the twin's parameters against the RTL's, and the Icarus reset test's own check."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL_FILES = ["rst_sync.sv", "fb_count.sv", "mash111.sv", "ratio_fb.sv", "regs.sv", "seq.sv", "band_search.sv",
             "lock_det.sv", "drift.sv", "uvula_ctrl.sv"]
RTL = [ROOT / "rtl" / f for f in RTL_FILES]


def liberty():
    import os
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    lib = pdk / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
    if not lib.exists():
        pytest.fail(f"the kit's typical Liberty is missing: {lib}")
    return lib


def synth_cells(sources, top, tmp_path):
    """Synthesise with yosys (read_slang), map flops and logic to the kit's cells; returns the mapped
    cell counts. Fails on a yosys error or on any latch (generic or kit cell)."""
    if shutil.which("yosys") is None:
        pytest.fail("yosys is not installed")
    lib = liberty()
    stat = tmp_path / "stat.txt"
    script = (f"read_slang {' '.join(map(str, sources))} --top {top}; synth -top {top}; "
              f"check -assert; select -assert-none t:$dlatch t:$adlatch t:$dlatchsr t:$_DLATCH*; "
              f"dfflibmap -liberty {lib}; abc -liberty {lib}; opt_clean; tee -o {stat} stat")
    done = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    assert done.returncode == 0, "yosys failed:\n" + done.stdout[-3000:] + done.stderr[-3000:]
    cells = {}
    for line in stat.read_text().splitlines():
        m = re.match(r"\s+(\d+)\s+(\S+)\s*$", line) or re.match(r"\s+(\S+)\s+(\d+)\s*$", line)
        if m:
            a, b = m.groups()
            n, name = (int(a), b) if a.isdigit() else (int(b), a)
            if name.startswith("sg13g2_") or name.startswith("$"):
                cells[name] = cells.get(name, 0) + n
    latches = {c: n for c, n in cells.items() if re.match(r"sg13g2_dl[hl]", c) or "DLATCH" in c}
    assert not latches, f"latches in {top}: {latches}"
    return cells


def test_uvula_ctrl_synthesises_without_latch(tmp_path):
    cells = synth_cells(RTL, "uvula_ctrl", tmp_path)
    flops = {c: n for c, n in cells.items() if c.startswith("sg13g2_dfr")}
    # every flop has the asynchronous reset (dfrbp: flop with active-low reset); none left generic
    assert sum(flops.values()) > 300, cells
    assert not [c for c in cells if c.startswith("$")], f"unmapped cells: {cells}"


def test_latch_check_catches_a_latch(tmp_path):
    src = tmp_path / "lat.sv"
    src.write_text("module lat (input logic en, input logic d, output logic q);\n"
                   "  always_latch if (en) q = d;\nendmodule\n")
    with pytest.raises(AssertionError, match="latch|yosys failed"):
        synth_cells([src], "lat", tmp_path)


def table_line(text, pattern):
    m = re.search(pattern + r"\s*=\s*'\{([^}]*)\}\s*;", text)
    assert m, pattern
    return [int(v) for v in m.group(1).split(",")]


def test_icp_table_lines_agree():
    text = (ROOT / "rtl/regs.sv").read_text()
    a = table_line(text, r"localparam logic \[3:0\] ICP_TABLE_RESET \[32\]")
    b = table_line(text, r"logic \[3:0\] ICP_TABLE_RESET_ICARUS \[32\]")
    assert len(a) == 32 and a == b
    from model import logic_twin as lt
    assert lt.ICP_TABLE == a
    # uvula_ctrl's icp output resets to the table's code for band 16 (the reset band)
    top = (ROOT / "rtl/uvula_ctrl.sv").read_text()
    m = re.search(r"icp\s*<=\s*4'd(\d+);\s*// ICP_TABLE_RESET\[16\]", top)
    assert m and int(m.group(1)) == a[16]


def test_twin_rejects_a_garbled_table(tmp_path):
    from model import logic_twin as lt
    bad = tmp_path / "regs.sv"
    bad.write_text("localparam logic [3:0] ICP_TABLE_RESET [32] = '{3, 3, 3};\n")
    with pytest.raises(ValueError):
        lt.read_icp_table(bad)
    bad.write_text("// no table here\n")
    with pytest.raises(ValueError):
        lt.read_icp_table(bad)


def param(file, name):
    m = re.search(rf"parameter int {name}\s*=\s*(\d+)", (ROOT / "rtl" / file).read_text())
    assert m, (file, name)
    return int(m.group(1))


def test_twin_parameters_are_the_rtl_defaults():
    from model import logic_twin as lt
    assert (param("seq.sv", "T_PRESET"), param("seq.sv", "ACQ_WIN"), param("seq.sv", "MAX_TRIES")) == \
        (lt.T_PRESET, lt.ACQ_WIN, lt.MAX_TRIES)
    assert (param("band_search.sv", "S"), param("band_search.sv", "M"), param("band_search.sv", "TOL")) == \
        (lt.SB_S, lt.SB_M, lt.SB_TOL)
    assert (param("lock_det.sv", "M"), param("lock_det.sv", "K")) == (lt.LD_M, lt.LD_K)
    assert (param("drift.sv", "F"), param("drift.sv", "HOLD")) == (lt.DR_F, lt.DR_HOLD)
    regs = (ROOT / "rtl/regs.sv").read_text()
    assert f"25'd{lt.RATIO_MIN}" in regs and f"25'd{lt.RATIO_MAX}" in regs
    assert lt.RATIO_MIN / 2**20 <= 23.4 < (lt.RATIO_MIN + 1) / 2**20
    assert (lt.RATIO_MAX - 1) / 2**20 < 24.6 <= lt.RATIO_MAX / 2**20


def run_reset_tb(tmp_path, defines=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            pytest.fail(f"{tool} is not installed")
    vvp = tmp_path / "r.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "tb_uvula_reset", *[f"-D{d}" for d in defines], "-o", str(vvp),
                    *map(str, RTL), str(ROOT / "tests/rtl/tb_uvula_reset.sv")], check=True, capture_output=True)
    out = subprocess.run(["vvp", "-n", str(vvp)], check=True, capture_output=True, text=True).stdout
    m = re.search(r"^reset_unknowns (\d+)$", out, re.M)
    assert m, out
    return int(m.group(1)), out


def test_reset_test_passes_and_sees_unknowns_before_reset(tmp_path):
    n, out = run_reset_tb(tmp_path)
    assert n == 0, out
    n, out = run_reset_tb(tmp_path, ["SAMPLE_BEFORE_RESET"])
    assert n == 1 and "unknown before_reset 0" in out, out
