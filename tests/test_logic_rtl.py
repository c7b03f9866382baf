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


def test_fine_width_is_one_parameter_and_the_twins():
    from model import logic_twin as lt
    assert param("uvula_ctrl.sv", "FINE_W") == param("drift.sv", "FINE_W") == param("regs.sv", "FINE_W") == lt.FINE_W == 5
    assert (lt.FINE_MID, lt.FINE_TOP) == (16, 31)
    top = (ROOT / "rtl/uvula_ctrl.sv").read_text()
    assert "output logic [FINE_W-1:0] fine" in top
    assert ".FINE_W(FINE_W)" in top
    # no other 4-bit fine code left in the logic
    for f in RTL:
        text = f.read_text()
        assert not re.search(r"\[3:0\]\s+(man_)?fine\b|fine\w*\s*<=\s*4'd", text), f


def map_rows(path=ROOT / "rtl/regs.sv"):
    """The register map in rtl/regs.sv's header: [(address, field, bits set)]."""
    rows = []
    addr = None
    for line in Path(path).read_text().splitlines():
        m = re.match(r"//\s*\|\s*([^|]*)\|\s*([^|]*)\|\s*([^|]*)\|\s*([^|]*)\|\s*([^|]*)\|", line)
        if not m or (m.group(1).strip() and set(m.group(1).strip()) <= set("-")):
            continue
        a, _, _, bits, field = (g.strip() for g in m.groups())
        if a == "address":
            continue
        if a:
            addr = a
        if not bits:
            continue
        hi, _, lo = bits.partition(":")
        lo = lo or hi
        rows.append((addr, field, set(range(int(lo), int(hi) + 1))))
    return rows


def fields_by_address(rows):
    by_addr = {}
    for addr, field, bits in rows:
        for other, obits in by_addr.get(addr, []):
            assert not bits & obits, f"{addr}: {field} and {other} share bits {sorted(bits & obits)}"
        by_addr.setdefault(addr, []).append((field, bits))
    return by_addr


def test_overlap_check_catches_a_shared_bit(tmp_path):
    bad = tmp_path / "regs.sv"
    bad.write_text("// | 0x08 | MANUAL | RW | 12:8 | man_fine | 10 | x |\n"
                   "// |      |        | RW | 19:12 | man_icp | 3 | x |\n")
    with pytest.raises(AssertionError, match="share bits \\[12\\]"):
        fields_by_address(map_rows(bad))


def test_register_map_fields_do_not_overlap_and_match_the_logic():
    rows = map_rows()
    assert len(rows) >= 20, rows
    by_addr = fields_by_address(rows)
    fields = {f: b for _, f, b in rows}
    assert fields["man_fine"] == set(range(8, 13)) and fields["fine"] == set(range(24, 29))
    # MANUAL's writable bits are its fields, and read back where the map says (the twin, which the
    # RTL matches cycle for cycle in tests/test_logic_rtl_twin.py)
    from model import logic_twin as lt
    manual = set().union(*(b for f, b in by_addr["0x08"]))
    assert lt.MANUAL_RW == sum(1 << b for b in manual)
    reset = lt.CtrlTwin().apb_read(lt.A_MANUAL)[0]
    assert reset == 16 | (16 << 8) | (3 << 16)
    for bit in range(32):
        t = lt.CtrlTwin()
        t.tick(0, 0, 0)
        t.tick(0, 0, 0)
        err = t.apb_write(lt.A_MANUAL, 1 << bit)
        assert err == (0 if bit in manual else 1), bit
        t.tick(0, 0, 0)
        assert t.apb_read(lt.A_MANUAL)[0] == (1 << bit if bit in manual else reset), bit
