"""Tests of benches/pump_dc.py's start run, convergence check and rail drops, on inputs of known answer."""
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "benches"))
import pump_dc  # noqa: E402
import pump_measure as pm  # noqa: E402

# a cell with a wire of three pieces (a - b - c, 2 ohm each) from its port p to a device, a 1e15 ohm leak
# that is no wire, and a capacitor across the wire that the start run drops
NETLIST = """* test cell
.subckt cp p q vss
Rw1 p p__n1 2
Rw2 p__n1 p__n2 2.0
+
Rw3 p__n2 p__t3 2
Rleak fl 0 1e15
C1 p p__t3 1f
C2 p__t3 q 3f
X1 p__t3 g vss__t1 vss sg13_lv_nmos w=1u l=1u
X2 q__a g q vss sg13_lv_nmos w=1u l=1u
Rq q q__a 1k
X3 vdd__x g out__t0 vss sg13_lv_pmos w=1u l=1u
X4 vss__t1 g n5 vss sg13_lv_nmos w=1u l=1u
.ends
"""


def test_spice_value_reads_suffixes_and_fails_on_garbage():
    assert pump_dc.spice_value("1k") == pytest.approx(1e3)
    assert pump_dc.spice_value("2.5meg") == pytest.approx(2.5e6)
    assert pump_dc.spice_value("3f") == pytest.approx(3e-15)
    assert pump_dc.spice_value("1e15") == pytest.approx(1e15)
    assert pump_dc.spice_value("4.7M") == pytest.approx(4.7e-3)    # SPICE: m is milli, any case
    for bad in ("", "k1", "abc", "1..2"):
        with pytest.raises(pm.MeasureError):
            pump_dc.spice_value(bad)


def test_short_wires_joins_wire_pieces_and_keeps_the_rest():
    text, mapping, ports = pump_dc.short_wires(NETLIST)
    assert ports == ["p", "q", "vss"]
    # the three wire pieces become the port p; the 1 kohm wire q - q__a becomes q; the leak stays
    for node in ("p", "p__n1", "p__n2", "p__t3"):
        assert mapping[node] == "p"
    assert mapping["q__a"] == "q"
    assert mapping["fl"] == "fl" and mapping["0"] == "0"
    assert mapping["vss__t1"] == "vss__t1"
    assert "Rleak fl 0 1e15" in text
    assert "Rw" not in text and "Rq" not in text
    # C1 joined p to itself and is gone; C2 now runs from p to q
    assert "C1 " not in text and "C2 p q 3f" in text
    assert "X1 p g vss__t1 vss sg13_lv_nmos w=1u l=1u" in text
    assert "X2 q g q vss sg13_lv_nmos" in text


def test_short_wires_fails_without_the_cell_or_on_garbage():
    with pytest.raises(pm.MeasureError):
        pump_dc.short_wires(NETLIST.replace(".subckt cp", ".subckt other"))
    with pytest.raises(pm.MeasureError):
        pump_dc.short_wires(NETLIST.replace(".ends\n", ""))           # no .ends
    with pytest.raises(pm.MeasureError):
        pump_dc.short_wires(NETLIST.replace("Rw2 p__n1 p__n2 2.0", "Rw2 p__n1 p__n2 two"))
    with pytest.raises(pm.MeasureError):
        pump_dc.short_wires("+ a continuation first\n" + NETLIST)


def raw_file(names, points):
    """An ngspice ASCII raw file with the vectors NAMES and the given points (lists of values)."""
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{'time' if k == 0 else 'voltage'}" for k, name in enumerate(names)]
    lines.append("Values:")
    for n, point in enumerate(points):
        lines.append(f" {n}\t{point[0]:.6e}")
        lines += [f"\t{v:.6e}" for v in point[1:]]
        lines.append("")
    return "\n".join(lines) + "\n"


def test_final_state_reads_the_last_point():
    raw = raw_file(["time", "v(a)", "v(x1.b)"], [[0.0, 0.1, 0.2], [1e-6, 0.7, -0.3]])
    state = pump_dc.final_state(raw)
    assert state == {"time": pytest.approx(1e-6), "v(a)": pytest.approx(0.7), "v(x1.b)": pytest.approx(-0.3)}


def test_final_state_fails_on_a_garbled_file():
    raw = raw_file(["time", "v(a)"], [[0.0, 0.1], [1e-6, 0.7]])
    with pytest.raises(pm.MeasureError):
        pump_dc.final_state(raw.replace("No. Points: 2", "No. Points: 3"))      # values missing
    with pytest.raises(pm.MeasureError):
        pump_dc.final_state(raw.replace("7.000000e-01", "nan"))                 # not finite
    with pytest.raises(pm.MeasureError):
        pump_dc.final_state(raw.replace("7.000000e-01", "x"))                   # not a number
    with pytest.raises(pm.MeasureError):
        pump_dc.final_state("")


def test_nodeset_lines_take_each_node_from_the_node_it_became():
    _, mapping, ports = pump_dc.short_wires(NETLIST)
    # copy x1 with p on the deck's node top, q on ground, vss on ground
    state = {"v(top)": 0.42, "v(x1.vss__t1)": 0.011, "v(x1.fl)": 0.3, "v(x1.g)": 0.8,
             "v(x1.n5)": 0.02, "v(x1.out__t0)": 0.5, "v(x1.vdd__x)": 1.2, "time": 1e-6}
    lines = pump_dc.nodeset_lines(state, mapping, ports, [("x1", ["top", "0", "0"])])
    assert ".nodeset v(top)=0.42" in lines
    # the wire pieces of p take the value of top; q's wire that of ground
    assert ".nodeset v(x1.p__n1)=0.42" in lines and ".nodeset v(x1.p__t3)=0.42" in lines
    assert ".nodeset v(x1.q__a)=0" in lines
    assert ".nodeset v(x1.vss__t1)=0.011" in lines
    # ports themselves are the outer nodes: no x1.p line
    assert not any(line.startswith(".nodeset v(x1.p)=") for line in lines)
    del state["v(x1.vss__t1)"]
    with pytest.raises(pm.MeasureError):
        pump_dc.nodeset_lines(state, mapping, ports, [("x1", ["top", "0", "0"])])
    with pytest.raises(pm.MeasureError):
        pump_dc.nodeset_lines(state, mapping, ports, [("x1", ["top", "0"])])   # a port left open


def test_check_log_fails_on_each_fallback_and_error():
    log = Path("pump_dc.sp.log")
    pump_dc.check_log("Doing analysis at TEMP = 27\npumpdc icp=3 vout=0.35 iup=1e-4 idn=-1e-4\n", "here", log)
    for text in ("Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n",
                 "Note: Starting true gmin stepping\n",
                 "Note: Starting source stepping\n",
                 "Note: Transient op started\n",
                 "Warning: singular matrix:  check node x1.a\n",
                 "Error: Transient op failed, timestep too small\n"):
        with pytest.raises(pm.MeasureError):
            pump_dc.check_log(text, "here", log)


def test_supply_sources_find_the_source_in_either_order():
    found = pump_dc.supply_sources(NETLIST)
    # X1: drain p__t3, source vss__t1 (on vss); X3: vdd__x written first, so it is the source; X4:
    # vss__t1 written first, so n5 is the drain; X2 has no end on a supply
    assert ("p", "vss__t1", "vss") in found
    assert ("out", "vdd__x", "vdd") in found
    assert ("n5", "vss__t1", "vss") in found
    assert len(found) == 3
    with pytest.raises(pm.MeasureError):
        pump_dc.supply_sources(NETLIST.replace(".subckt cp", ".subckt other"))


def test_rail_drops_sign_and_size_on_each_supply(tmp_path):
    netlist = tmp_path / "cp.spice"
    netlist.write_text(NETLIST)
    names = ["v(vdd)"] + [f"v({inst}.{node})" for inst, _ in pump_dc.copies([3])
                          for node in ("vss__t1", "vdd__x")]
    # vss__t1 0.4 mV above ground in xup3 and 0.7 mV in xdn3; vdd__x 1.1 mV under vdd in xdn3
    for k in range(3):
        values = [1.2, 0.4e-3, 1.2, 0.7e-3, 1.2 - 1.1e-3]
        (tmp_path / f"pump_dc_op_{k}").write_text(raw_file(["time"] + names, [[0.0] + values]))
    drops = pump_dc.rail_drops(tmp_path, netlist, [3], [0.35, 0.6, 0.85])
    assert drops[0][:3] == (pytest.approx(1.1e-3), "vdd", "out")
    assert drops[0][3] == "xdn3"
    vss = [d for d in drops if d[1] == "vss" and d[3] == "xup3"]
    assert max(d[0] for d in vss) == pytest.approx(0.4e-3)
    assert all(d[0] >= 0 for d in drops)
    (tmp_path / "pump_dc_op_2").unlink()
    with pytest.raises(pm.MeasureError):
        pump_dc.rail_drops(tmp_path, netlist, [3], [0.35, 0.6, 0.85])
