"""tools/pex.py: the rewriting of Magic's flat netlist into the cell's extracted netlist."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pex  # noqa: E402

SCHEMATIC = """* a schematic
.subckt demo in out vdd vss
XM1 out in vss vss sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XM2 out in vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 m=1
.ends
"""

# Magic's order of ports and nets is its own; two fingers of M1 merged (M=2), a shorted dummy, a
# node of a stdcell inside (x1/a), a zero coupling, a floating piece of metal, a trailing comment
MAGIC = """* NGSPICE file created from demo_flat.ext - technology: ihp-sg13g2

.subckt demo_flat
X0 out in vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=0.13u M=2
X1 vdd in out vdd sg13_lv_pmos ad=0.8p pd=4.8u as=0.8p ps=4.8u w=4u l=0.13u
X2 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=0.13u M=2
X3 x1/a in vss rppd l=4u w=1u
C0 out vss 1.5f
C1 in out 0
C2 a_10_n20# out 0.25f $ **FLOATING
C3 x1/a vss 0.1f
.ends
"""


def test_ports_in_schematic_order_and_known_lines():
    text, counts = pex.rewrite(MAGIC, "demo", pex.subckt_ports(SCHEMATIC, "demo"))
    lines = text.splitlines()
    assert ".subckt demo in out vdd vss" in lines
    assert "X0 out in vss vss sg13_lv_nmos ad=0.4p pd=2.8u as=0.4p ps=2.8u w=1u l=0.13u M=2 pre_layout=0" in lines
    assert "X3 x1_a in vss rppd l=4u w=1u" in lines          # x1/a -> x1_a, not a MOS: no pre_layout
    assert "C0 a_10_n20# out 0.25f" in lines                 # the comment cut, renumbered in node order
    assert not any(l.startswith("X2 ") for l in lines)       # the shorted dummy dropped
    assert not any(l.startswith("C") and l.split()[1:] == ["in", "out", "0"] for l in lines)   # the zero coupling dropped
    assert "Rfloat0 a_10_n20# 0 1e15" in lines               # the only node touching no device
    assert counts == {"mos": 2, "merged_m": 3, "dropped": 1, "cap": 3, "other": 1, "floating": 1}


def test_a_port_the_layout_lacks_fails():
    with pytest.raises(pex.PexError, match="enable"):
        pex.rewrite(MAGIC, "demo", ["in", "out", "enable", "vdd", "vss"])


def test_garbled_lines_fail():
    with pytest.raises(pex.PexError, match="capacitor"):
        pex.rewrite(MAGIC.replace("C0 out vss 1.5f", "C0 out vss"), "demo", ["in", "out", "vdd", "vss"])
    with pytest.raises(pex.PexError, match="expect"):
        pex.rewrite(MAGIC.replace("C3 x1/a vss 0.1f", "L3 x1/a vss 1n"), "demo", ["in", "out", "vdd", "vss"])
    with pytest.raises(pex.PexError, match="single"):
        pex.rewrite(MAGIC.replace(".ends", ""), "demo", ["in", "out", "vdd", "vss"])
    with pytest.raises(pex.PexError, match="four terminals"):
        pex.rewrite(MAGIC.replace("X1 vdd in out vdd", "X1 vdd in vdd"), "demo", ["in", "out", "vdd", "vss"])


def test_schematic_ports_missing_cell_fails():
    with pytest.raises(pex.PexError, match="no .subckt other"):
        pex.subckt_ports(SCHEMATIC, "other")


def test_missing_gds_fails(tmp_path):
    with pytest.raises(pex.PexError, match="missing"):
        pex.extract("demo", tmp_path / "none.gds", tmp_path / "none.spice", tmp_path / "out.spice")


def test_the_same_layout_gives_the_same_netlist_whatever_magics_order():
    ports = pex.subckt_ports(SCHEMATIC, "demo")
    body = MAGIC.splitlines()
    a = body.index(".subckt demo_flat") + 1
    b = body.index(".ends")
    shuffled = "\n".join(body[:a] + list(reversed(body[a:b])) + body[b:])
    one, _ = pex.rewrite(MAGIC, "demo", ports)
    two, _ = pex.rewrite(shuffled, "demo", ports)
    assert one == two
    lines = one.splitlines()
    assert lines.index("C1 out vss 1.5f") < lines.index("C2 vss x1_a 0.1f")      # by nodes, renumbered
