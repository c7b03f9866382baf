"""Tests of tools/pump_measure.py with signals of known answer."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import pump_measure as pm  # noqa: E402


def test_zero_of_a_line_with_known_zero():
    # Q = 200 uA * (dt - 7 ps): zero at +7 ps; a factor 2 or a sign swap would miss it.
    pts = [(dt, 200e-6 * (dt - 7e-12)) for dt in (-30e-12, 0.0, 30e-12)]
    assert pm.zero_crossing(pts) == pytest.approx(7e-12, abs=1e-16)


def test_zero_negative_side_and_order_independent():
    pts = [(dt, 150e-6 * (dt + 12e-12)) for dt in (30e-12, -30e-12, 0.0)]
    assert pm.zero_crossing(pts) == pytest.approx(-12e-12, abs=1e-16)
    assert pm.zero_crossing(list(reversed(pts))) == pytest.approx(-12e-12, abs=1e-16)


def test_zero_with_falling_slope():
    pts = [(-1.0, 3.0), (1.0, -1.0)]
    assert pm.zero_crossing(pts) == pytest.approx(0.5)


def test_exact_zero_point():
    assert pm.zero_crossing([(-1.0, -2.0), (0.25, 0.0), (1.0, 2.0)]) == 0.25


def test_not_bracketed_fails():
    with pytest.raises(pm.MeasureError):
        pm.zero_crossing([(-1.0, 1.0), (0.0, 2.0), (1.0, 3.0)])
    assert not pm.bracket([(-1.0, 1.0), (1.0, 3.0)])
    assert pm.bracket([(-1.0, -1.0), (1.0, 3.0)])


def test_two_crossings_fail():
    with pytest.raises(pm.MeasureError):
        pm.zero_crossing([(-1.0, -1.0), (0.0, 1.0), (1.0, -1.0)])


def test_garbled_points_fail():
    with pytest.raises(pm.MeasureError):
        pm.zero_crossing([(0.0, 1.0)])
    with pytest.raises(pm.MeasureError):
        pm.zero_crossing([(0.0, 1.0), (0.0, -1.0)])
    with pytest.raises(pm.MeasureError):
        pm.zero_crossing([(0.0, float("nan")), (1.0, -1.0)])


def test_meas_value_reads_and_fails():
    text = "qnet                =  -1.234500e-14 from=  2.0e-08 to=  5.0e-08\nwidth = 2.1e-10\n"
    assert pm.meas_value(text, "qnet") == pytest.approx(-1.2345e-14)
    assert pm.meas_value(text, "width") == pytest.approx(2.1e-10)
    with pytest.raises(pm.MeasureError):
        pm.meas_value(text, "missing")
    with pytest.raises(pm.MeasureError):
        pm.meas_value("qnet = failed\n", "qnet")
    with pytest.raises(pm.MeasureError):
        pm.meas_value("Error: measure  qnet  : failed!\n", "qnet")
    with pytest.raises(pm.MeasureError):
        pm.meas_value("qnet = 1e-15\nqnet = 2e-15\n", "qnet")


def test_charge_per_cycle():
    assert pm.charge_per_cycle(10e-15, 5) == pytest.approx(2e-15)
    with pytest.raises(pm.MeasureError):
        pm.charge_per_cycle(1e-15, 0)
    with pytest.raises(pm.MeasureError):
        pm.charge_per_cycle(float("nan"), 4)
    with pytest.raises(pm.MeasureError):
        pm.charge_per_cycle(None, 4)


def test_nearest_bracket_picks_closest_pair():
    # a bent curve: zero at +5; the refined pair must be the two points nearest the zero
    pts = [(-30.0, 12.0), (0.0, 2.0), (30.0, -20.0), (6.0, -0.5)]
    assert pm.nearest_bracket(pts) == [(0.0, 2.0), (6.0, -0.5)]
    assert pm.zero_crossing(pm.nearest_bracket(pts)) == pytest.approx(4.8)
    with pytest.raises(pm.MeasureError):
        pm.nearest_bracket([(0.0, 1.0), (1.0, 2.0)])


def test_worst_magnitude_keeps_sign_in_both_orders():
    # the negative one is the larger in magnitude: it must come back negative, whatever the order
    pts = [("vtlo", 12.5), ("vmid", -3.0), ("vthi", -21.25)]
    assert pm.worst_magnitude(pts) == ("vthi", -21.25)
    assert pm.worst_magnitude(list(reversed(pts))) == ("vthi", -21.25)
    # a positive worst, first and last
    pts = [("vtlo", 18.0), ("vmid", -17.5), ("vthi", 2.0)]
    assert pm.worst_magnitude(pts) == ("vtlo", 18.0)
    assert pm.worst_magnitude(list(reversed(pts))) == ("vtlo", 18.0)


def test_worst_magnitude_fails_on_missing_input():
    with pytest.raises(pm.MeasureError):
        pm.worst_magnitude([])
    with pytest.raises(pm.MeasureError):
        pm.worst_magnitude([("vtlo", 1.0), ("vmid", None)])
    with pytest.raises(pm.MeasureError):
        pm.worst_magnitude([("vtlo", float("nan")), ("vmid", 2.0)])


def test_pin_offset_known_answer_and_sign():
    # ref crosses vdd/2 at 10.0237 ns, fb at 10.0000 ns: fb first by 23.7 ps (positive); swapped, negative
    assert pm.pin_offset(10.0237e-9, 10.0e-9, 1 / 150e6) == pytest.approx(23.7e-12, abs=1e-17)
    assert pm.pin_offset(10.0e-9, 10.0237e-9, 1 / 150e6) == pytest.approx(-23.7e-12, abs=1e-17)


def test_pin_offset_edges_of_different_cycles_fail():
    period = 1 / 150e6
    with pytest.raises(pm.MeasureError):
        pm.pin_offset(10e-9 + 0.6 * period, 10e-9, period)
    with pytest.raises(pm.MeasureError):
        pm.pin_offset(10e-9, 10e-9 + 0.5 * period, period)


def test_pin_offset_missing_or_garbled_fails():
    with pytest.raises(pm.MeasureError):
        pm.pin_offset(None, 1e-9, 1e-8)
    with pytest.raises(pm.MeasureError):
        pm.pin_offset(float("nan"), 1e-9, 1e-8)
    with pytest.raises(pm.MeasureError):
        pm.pin_offset(1e-9, 1e-9, 0.0)


def test_check_hold_passes_within_and_fails_outside_either_way():
    pm.check_hold([0.5013, 0.5051], 0.5013, 8e-3)
    pm.check_hold([0.4950], 0.5013, 8e-3)
    # the case the check is for: a run whose filter input had jumped 39 mV above the hold, in either order
    with pytest.raises(pm.MeasureError):
        pm.check_hold([0.5013, 0.5404], 0.5013, 8e-3)
    with pytest.raises(pm.MeasureError):
        pm.check_hold([0.5404, 0.5013], 0.5013, 8e-3)
    with pytest.raises(pm.MeasureError):
        pm.check_hold([0.4900], 0.5013, 8e-3)


def test_check_hold_missing_or_garbled_fails():
    for bad in ([], [None], [float("nan")]):
        with pytest.raises(pm.MeasureError):
            pm.check_hold(bad, 0.5, 8e-3)
    with pytest.raises(pm.MeasureError):
        pm.check_hold([0.5], float("nan"), 8e-3)
    with pytest.raises(pm.MeasureError):
        pm.check_hold([0.5], 0.5, 0.0)


# ---------------------------------------------------------------- pump DC match (benches/pump_dc.py)

def test_mismatch_known_answer_both_orders():
    # Iup 110, Idn 90 uA: |110 - 90| / 100 = 20 %; swapped, the sign flips and the size stays
    assert pm.mismatch_pct(110e-6, 90e-6) == pytest.approx(20.0, abs=1e-9)
    assert pm.mismatch_pct(90e-6, 110e-6) == pytest.approx(-20.0, abs=1e-9)
    assert pm.mismatch_pct(100e-6, 100e-6) == 0.0
    # over the mean, not over one of the two (20/90 or 20/110 would be a slip)
    assert pm.mismatch_pct(125e-6, 100e-6) == pytest.approx(100 * 25 / 112.5)


def test_mismatch_missing_or_garbled_fails():
    for up, dn in ((None, 90e-6), (110e-6, None), (float("nan"), 90e-6), (110e-6, float("inf")),
                   (0.0, 90e-6), (110e-6, -90e-6), ("garbled", 90e-6), (True, 90e-6)):
        with pytest.raises(pm.MeasureError):
            pm.mismatch_pct(up, dn)


LINES = """Circuit: pump current deck
pumpdc icp=3 vout=0.350000 iup=1.100000e-04 idn=-9.000000e-05
pumpdc icp=3 vout=0.600000 iup=1.000000e-04 idn=-1.000000e-04
pumpdc icp=4 vout=0.350000 iup=1.250000e-04 idn=-1.200000e-04
pumpdc icp=4 vout=0.600000 iup=1.300000e-04 idn=-1.250000e-04
"""


def test_dc_currents_reads_magnitudes_by_code_and_voltage():
    got = pm.dc_currents(LINES, [3, 4], [0.35, 0.6])
    assert got[(3, 0.35)] == pytest.approx((110e-6, 90e-6))
    assert got[(4, 0.6)] == pytest.approx((130e-6, 125e-6))
    assert pm.mismatch_pct(*got[(3, 0.35)]) == pytest.approx(20.0)
    # the lines may come in any order
    shuffled = "\n".join(reversed(LINES.splitlines())) + "\n"
    assert pm.dc_currents(shuffled, [3, 4], [0.35, 0.6]) == got


def test_dc_currents_missing_value_fails():
    with pytest.raises(pm.MeasureError):
        pm.dc_currents(LINES, [3, 4], [0.35, 0.6, 0.85])      # no line at 0.85 V
    with pytest.raises(pm.MeasureError):
        pm.dc_currents(LINES, [3, 4, 5], [0.35])              # no line for code 5
    with pytest.raises(pm.MeasureError):
        pm.dc_currents("", [3], [0.35])


def test_dc_currents_garbled_or_wrong_sign_fails():
    bad = [
        "pumpdc icp=3 vout=0.350000 iup=garbled idn=-9e-05\n",         # not a number
        "pumpdc icp=3 vout=0.350000 idn=-9e-05\n",                     # no up reading
        "pumpdc icp=3 vout=0.350000 iup=1.1e-04 idn=-9e-05 junk\n",    # a field without '='
        "pumpdc icp=3 vout=0.350000 iup=nan idn=-9e-05\n",             # not finite
        "pumpdc icp=3 vout=0.350000 iup=-1.1e-04 idn=-9e-05\n",        # up sinks: wrong sign
        "pumpdc icp=3 vout=0.350000 iup=1.1e-04 idn=9e-05\n",          # down sources: wrong sign
        "pumpdc icp=3 vout=0.350000 iup=1.1e-04 idn=-9e-05\n" * 2,     # the same point twice
    ]
    for text in bad:
        with pytest.raises(pm.MeasureError):
            pm.dc_currents(text, [3], [0.35])


def test_pump_dc_codes_and_deck():
    sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
    import pump_dc
    # the band-to-icp table of rtl/regs.sv uses codes 4 (bands 0..14) and 3 (bands 15..31)
    assert pump_dc.table_codes() == [3, 4]
    deck = pump_dc.current_deck("h.spice", "cp.spice", [3, 4], pump_dc.VOLTS)
    # icp 3 = 0011 on icp[3..0]: up copy with up high, upb low, dn low, dnb high; preset low
    assert "xup3 vdd 0 0 vdd 0 0 vdd vdd 0 vbn vbp vmid oup3 vdd 0 cp" in deck
    assert "xdn4 0 vdd vdd 0 0 vdd 0 0 0 vbn vbp vmid odn4 vdd 0 cp" in deck
    assert "foreach v 0.350000 0.600000 0.850000" in deck
    # no tie cell: every logic pin on a rail
    assert "tiehi" not in deck and "tielo" not in deck


def test_reset_timing_known_answer_in_both_orders():
    # rst high from 100 to 300 ps; au falls at 150, ad at 180; bu rises at 220, bd at 260 (ps)
    ps = 1e-12
    r = pm.reset_timing(100 * ps, 300 * ps, 150 * ps, 180 * ps, 220 * ps, 260 * ps)
    assert r["rst_width"] == pytest.approx(200 * ps)
    assert r["rst_after_first"] == pytest.approx(80 * ps)     # after bu, the first request to clear
    assert r["rst_margin"] == pytest.approx(120 * ps)         # after ad, the later armed node
    assert r["late_clear"] == pytest.approx(-40 * ps)         # bd cleared before rst fell
    # the flops swapped: the same figures
    s = pm.reset_timing(100 * ps, 300 * ps, 180 * ps, 150 * ps, 260 * ps, 220 * ps)
    assert s == pytest.approx(r)
    # a request that clears after rst has fallen
    late = pm.reset_timing(100 * ps, 300 * ps, 150 * ps, 180 * ps, 220 * ps, 340 * ps)
    assert late["late_clear"] == pytest.approx(40 * ps)


def test_reset_timing_missing_or_out_of_order_fails():
    ps = 1e-12
    good = [100 * ps, 300 * ps, 150 * ps, 180 * ps, 220 * ps, 260 * ps]
    for k in range(6):
        for bad in (None, float("nan"), True):
            args = list(good)
            args[k] = bad
            with pytest.raises(pm.MeasureError):
                pm.reset_timing(*args)
    with pytest.raises(pm.MeasureError):
        pm.reset_timing(300 * ps, 100 * ps, 150 * ps, 180 * ps, 220 * ps, 260 * ps)    # falls before it rises
    with pytest.raises(pm.MeasureError):
        pm.reset_timing(100 * ps, 300 * ps, 150 * ps, 320 * ps, 220 * ps, 260 * ps)    # ad not cleared within rst
    with pytest.raises(pm.MeasureError):
        pm.reset_timing(100 * ps, 300 * ps, 150 * ps, 180 * ps, 90 * ps, 260 * ps)     # bu rose before the reset


# ngspice-45's own messages: a log with any one of them fails, each quoted in the error
FALLBACK_LINES = (
    "Warning: singular matrix:  check node xbias.net10",
    "Warning: singular matrix:  check nodes xcp.xn and xcp.pcs",
    "Error: LU Decomposition Failed - SINGULAR",
    "Note: Starting dynamic gmin stepping",
    "Note: Dynamic gmin stepping completed",
    "Warning: Dynamic gmin stepping failed",
    "Note: Starting true gmin stepping",
    "Trying gmin =   1.0000E-03 Note: One successful gmin step",
    "Warning: True gmin stepping failed",
    "Note: Starting spice3 gmin stepping",
    "Note: Starting source stepping",
    "Note: One successful source step",
    "Warning: source stepping failed",
    "Note: Source stepping completed",
    "Note: Transient op started",
    "Note: Transient op finished successfully",
    "Error: Transient op failed, timestep too small",
)
CLEAN_LOG = """
Note: No compatibility mode selected!

Circuit: * pump bench: static phase error, source offset 83.944 ps

Doing analysis at TEMP = 27.000000 and TNOM = 27.000000

Using SPARSE 1.3 as Direct Linear Solver

Initial Transient Solution
--------------------------
Node                                   Voltage
vdd                                        1.2
qnet                =  -1.234500e-14 from=  1.1e-08 to=  2.4e-08
ngspice-45 done
"""


def test_check_log_passes_a_clean_log(tmp_path):
    log = tmp_path / "clean.sp.log"
    log.write_text(CLEAN_LOG)
    pm.check_log(log, "clean.sp")


@pytest.mark.parametrize("line", FALLBACK_LINES)
def test_check_log_fails_on_each_fallback_naming_the_deck(tmp_path, line):
    log = tmp_path / "deck.sp.log"
    # the words anywhere in the log: after the end line too (ngspice's notes come on stderr, after stdout)
    for text in (CLEAN_LOG.replace("Initial Transient Solution", line + "\nInitial Transient Solution"),
                 CLEAN_LOG + line + "\n"):
        log.write_text(text)
        with pytest.raises(pm.MeasureError, match="pump_icp3_vtlo_dt"):
            pm.check_log(log, "pump_icp3_vtlo_dt+98501fs.sp")


def test_check_log_fails_on_ngspice_errors_and_an_unfinished_run(tmp_path):
    log = tmp_path / "deck.sp.log"
    for line in ("doAnalyses: TRAN:  Timestep too small; time = 1e-9", "tran2 : no such command available"):
        log.write_text(CLEAN_LOG + line + "\n")
        with pytest.raises(pm.MeasureError, match="deck.sp"):
            pm.check_log(log, "deck.sp")
    log.write_text(CLEAN_LOG.replace("ngspice-45 done", ""))
    with pytest.raises(pm.MeasureError, match="end line"):
        pm.check_log(log, "deck.sp")
    log.write_text("")
    with pytest.raises(pm.MeasureError):
        pm.check_log(log, "deck.sp")


def test_check_log_fails_on_a_missing_log(tmp_path):
    with pytest.raises(pm.MeasureError, match="no ngspice log"):
        pm.check_log(tmp_path / "never_written.sp.log", "never_written.sp")


def raw_text(names, points, title="op", kinds=None):
    """An ngspice ASCII raw file of NAMES (vectors) at POINTS (one list of values a point)."""
    kinds = kinds or ["voltage"] * len(names)
    lines = [f"Title: * {title}", "Date: today", "Plotname: Operating Point", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{name}\t{kind}" for k, (name, kind) in enumerate(zip(names, kinds))]
    lines.append("Values:")
    for index, values in enumerate(points):
        lines.append(f" {index}\t{values[0]:.15e}")
        lines += [f"\t{v:.15e}" for v in values[1:]]
    return "\n".join(lines) + "\n"


def test_raw_point_reads_voltages_of_the_point_asked_for():
    names = ["time", "v(vbp)", "v(xcp.a_3486_7128#)", "i(vdd)", "v(n.xbias.xmn1.nsg13_lv_nmos#gp)"]
    kinds = ["time", "voltage", "voltage", "current", "voltage"]
    text = raw_text(names, [[0.0, 0.1, 0.2, -1e-3, 0.3], [1e-9, 0.584, 1.2, -2e-3, 0.388]], kinds=kinds)
    last = pm.raw_point(text)
    # voltages by node name, currents and time left out
    assert last == {"vbp": 0.584, "xcp.a_3486_7128#": 1.2, "n.xbias.xmn1.nsg13_lv_nmos#gp": 0.388}
    assert pm.raw_point(text, 0)["vbp"] == 0.1
    assert pm.raw_point(text, -1) == pm.raw_point(text, 1)
    with pytest.raises(pm.MeasureError):
        pm.raw_point(text, 2)


def test_raw_point_garbled_or_short_fails():
    good = raw_text(["v(a)", "v(b)"], [[0.5, 0.7]])
    assert pm.raw_point(good) == {"a": 0.5, "b": 0.7}
    for bad in (good.replace("No. Points: 1", "No. Points: 2"),          # fewer values than the header says
                good.replace("No. Variables: 2", "No. Variables: 3"),    # more variables said than listed
                good.replace("No. Points: 1", "No. Points: one"),
                good.replace("7.000000000000000e-01", "nan"),
                good.replace("7.000000000000000e-01", "0.7x"),
                good.replace("Flags: real", "Flags: complex"),
                good.replace("Values:", "Binary:"),
                "\n".join(line for line in good.splitlines() if not line.startswith("No. Points")),
                raw_text(["i(vdd)"], [[1e-3]], kinds=["current"]),           # no node voltage at all
                ""):
        with pytest.raises(pm.MeasureError):
            pm.raw_point(bad)


# ---------------------------------------------------------------- the transfer table (loop model)

def test_transfer_table_keeps_a_falling_charge_through_zero():
    pts = [(-200e-12, 20e-15), (-10e-12, 1.5e-15), (0.0, 0.2e-15), (15e-12, -1.4e-15), (300e-12, -28e-15)]
    xs, qs = pm.transfer_table(pts)
    assert xs == [x for x, _ in pts] and qs == [q for _, q in pts]


@pytest.mark.parametrize("pts, words", [
    ([(-2e-11, 2e-15), (0.0, 2.5e-15), (2e-11, -2e-15)], "does not fall"),     # rises near zero: a fold
    ([(-2e-11, 2e-15), (0.0, 2e-15), (2e-11, -2e-15)], "does not fall"),       # flat: a dead zone
    ([(2e-11, -2e-15), (0.0, 0.0), (-2e-11, 2e-15)], "do not rise"),           # in the wrong order
    ([(-2e-11, 2e-15), (-2e-11, 1e-15), (2e-11, -2e-15)], "do not rise"),      # a repeated offset
    ([(1e-11, 2e-15), (2e-11, 1e-15), (3e-11, -2e-15)], "span zero"),
    ([(-2e-11, 2e-15), (0.0, float("nan")), (2e-11, -2e-15)], "not finite"),
    ([(-2e-11, 2e-15), (2e-11, -2e-15)], "at least three"),
    ([(-2e-11, 2e-15), (0.0, "x"), (2e-11, -2e-15)], "not a number"),
])
def test_transfer_table_refuses_a_garbled_table_printing_its_points(pts, words):
    with pytest.raises(pm.MeasureError, match=words) as err:
        pm.transfer_table(pts)
    if words in ("does not fall", "do not rise", "span zero"):
        assert "+20.000 ps -2.0000 fC" in str(err.value) or "+30.000 ps -2.0000 fC" in str(err.value)


def test_transfer_slope_near_and_far_with_a_known_bend():
    # 100 uA far out, 130 uA within 100 ps of zero (the charge a cycle against the pin offset)
    xs = [x * 1e-12 for x in (-1000, -700, -400, -300, -100, -50, -20, 0, 20, 50, 100, 300, 400, 700, 1000)]

    def q(x):
        near = max(-100e-12, min(100e-12, x))
        return -100e-6 * x - 30e-6 * near + 1e-16
    qs = [q(x) for x in xs]
    assert pm.transfer_slope(xs, qs, 0, 100e-12) == pytest.approx(-130e-6, rel=1e-9)
    for side in (-1, 1):
        assert pm.transfer_slope(xs, qs, 300e-12, 1000e-12, side) == pytest.approx(-100e-6, rel=1e-9)
    # one sided: an up side of 90 uA against a down side of 110 uA, in both orders
    for up, dn in ((90e-6, 110e-6), (110e-6, 90e-6)):
        qs = [(-up * x if x < 0 else -dn * x) for x in xs]
        assert pm.transfer_slope(xs, qs, 300e-12, 1000e-12, -1) == pytest.approx(-up, rel=1e-9)
        assert pm.transfer_slope(xs, qs, 300e-12, 1000e-12, +1) == pytest.approx(-dn, rel=1e-9)


def test_transfer_slope_fails_without_two_points_or_on_garbled_input():
    xs, qs = [-1e-10, 0.0, 1e-10], [1e-14, 0.0, -1e-14]
    with pytest.raises(pm.MeasureError):
        pm.transfer_slope(xs, qs, 300e-12, 1000e-12)
    with pytest.raises(pm.MeasureError):
        pm.transfer_slope(xs, qs[:2], 0, 1e-10)
    with pytest.raises(pm.MeasureError):
        pm.transfer_slope(xs, [1e-14, float("nan"), 0.0], 0, 1e-10)
    with pytest.raises(pm.MeasureError):
        pm.transfer_slope(xs, qs, 0, 1e-10, side=2)


def test_gate_drive_known_answer():
    # upb down to 0.0114 V and dn up to 1.1286 V at vdd 1.14 V: each 1% of vdd short of its rail
    up, dn = pm.gate_drive(0.0114, 1.1286, 1.14, 0.05)
    assert up == pytest.approx(0.01) and dn == pytest.approx(0.01)
    # unequal shortfalls, each reported on its own side
    up, dn = pm.gate_drive(0.0228, 1.14 - 0.0342, 1.14, 0.05)
    assert (up, dn) == (pytest.approx(0.02), pytest.approx(0.03))
    # an edge's overshoot past the rail counts as no shortfall
    assert pm.gate_drive(-0.02, 1.17, 1.14, 0.05) == (0.0, 0.0)


def test_gate_drive_runt_fails_on_either_side():
    # the runts of the detector whose later pulse did not reach the rail: upb to 0.29 V, dn to 1.02 V
    with pytest.raises(pm.MeasureError, match="up switch"):
        pm.gate_drive(0.29, 1.13, 1.14, 0.05)
    with pytest.raises(pm.MeasureError, match="down switch"):
        pm.gate_drive(0.01, 1.02, 1.14, 0.05)
    # the two levels swapped (dn's high level read as upb's low one) fails
    with pytest.raises(pm.MeasureError):
        pm.gate_drive(1.13, 0.01, 1.14, 0.05)


def test_gate_drive_missing_or_garbled_fails():
    for args in ((None, 1.13, 1.14, 0.05), (0.01, float("nan"), 1.14, 0.05), (0.01, 1.13, 0.0, 0.05),
                 (0.01, 1.13, 1.14, 0.6), (0.01, True, 1.14, 0.05), (-1.0, 1.13, 1.14, 0.05), (0.01, 2.0, 1.14, 0.05)):
        with pytest.raises(pm.MeasureError):
            pm.gate_drive(*args)
