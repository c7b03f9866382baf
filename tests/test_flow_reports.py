"""benches/flow.py's report parsers on excerpts of the flow's own reports (tests/cases/flow, cut down
from a run of the flow on uvula_ctrl, two slacks in slack.rpt made negative): known answers, a
negative slack that stays negative, the worst of two corners in both orders and of two clocks, and
a missing file, a missing section and a garbled line, each of which must fail."""
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import flow  # noqa: E402

CASES = ROOT / "tests/cases/flow"


def text(name):
    return (CASES / name).read_text()


def write(tmp_path, name, body):
    p = tmp_path / name
    p.write_text(body)
    return p


def sections(body):
    """The slack report split into its title and its '== corner' sections, in order."""
    parts = re.split(r"(?m)^(?=== corner )", body)
    return parts[0], parts[1:]


# ---- slack report

def test_slack_known_answers_and_negative_slack():
    rep = flow.slack_report(CASES / "slack.rpt")
    assert rep["slow"]["setup"]["clk_fb"] == (-0.117, "u_ratio.u_mash.dn[2]$_DFF_PN0_/D")
    assert rep["slow"]["setup"]["clk_ref"] == (0.908, "prdata[21]")
    assert rep["slow"]["setup"]["asynchronous"][0] == 2.857
    assert rep["slow"]["setup"]["path delay"][0] == 4.208
    assert rep["fast"]["hold"]["clk_fb"] == (-0.023, "u_ratio.q2$_DFF_PN0_/D")
    assert rep["fast"]["hold"]["clk_ref"] == (0.121, "lo2$_DFF_PN0_/D")
    assert flow.worst(rep, "setup") == (-0.117, "slow", "clk_fb", "u_ratio.u_mash.dn[2]$_DFF_PN0_/D")
    assert flow.worst(rep, "hold") == (-0.023, "fast", "clk_fb", "u_ratio.q2$_DFF_PN0_/D")


def test_slack_of_the_routed_run():
    rep = flow.slack_report(CASES / "slack_met.rpt")
    assert flow.worst(rep, "setup")[:3] == (0.883, "slow", "clk_fb")
    assert flow.worst(rep, "hold")[:3] == (0.114, "fast", "clk_fb")


def test_worst_corner_in_both_orders(tmp_path):
    title, secs = sections(text("slack.rpt"))
    # the fast corner's sections first: the same worst
    swapped = write(tmp_path, "swapped.rpt", title + "".join(secs[2:] + secs[:2]))
    rep = flow.slack_report(swapped)
    assert flow.worst(rep, "setup")[:2] == (-0.117, "slow")
    assert flow.worst(rep, "hold")[:2] == (-0.023, "fast")
    # the corners' names exchanged: the worst follows its figures to the other corner
    renamed = text("slack.rpt").replace("== corner slow", "== corner X").replace(
        "== corner fast", "== corner slow").replace("== corner X", "== corner fast")
    rep = flow.slack_report(write(tmp_path, "renamed.rpt", renamed))
    assert flow.worst(rep, "setup")[:2] == (-0.117, "fast")
    assert flow.worst(rep, "hold")[:2] == (-0.023, "slow")


def test_worst_of_two_clocks(tmp_path):
    # clk_ref's fast hold end point made the worst of all: it wins over clk_fb's -0.023
    body = text("slack.rpt").replace("lo2$_DFF_PN0_/D (sg13g2_dfrbpq_1)       0.226    0.347    0.121 (MET)",
                                     "lo2$_DFF_PN0_/D (sg13g2_dfrbpq_1)       0.226    0.186   -0.040 (VIOLATED)")
    rep = flow.slack_report(write(tmp_path, "clk_ref.rpt", body))
    assert flow.worst(rep, "hold") == (-0.040, "fast", "clk_ref", "lo2$_DFF_PN0_/D")
    assert flow.worst(rep, "setup")[:3] == (-0.117, "slow", "clk_fb")


def test_slack_missing_file_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.slack_report(tmp_path / "6_final_slack.rpt")


def test_slack_missing_section_fails(tmp_path):
    title, secs = sections(text("slack.rpt"))
    no_fast_hold = [s for s in secs if not s.startswith("== corner fast hold")]
    assert len(no_fast_hold) == 3
    with pytest.raises(flow.ReportError, match="corner fast hold"):
        flow.slack_report(write(tmp_path, "a.rpt", title + "".join(no_fast_hold)))


def test_slack_missing_clock_group_fails(tmp_path):
    body = text("slack.rpt")
    # drop the slow corner's clk_ref setup group (its header to the next blank line after its row)
    cut = re.sub(r"(?s)max_delay/setup group clk_ref\n.*?prdata\[21\] \(output\)\s+5\.334\s+4\.425\s+0\.908 \(MET\)\n",
                 "", body, count=1)
    assert cut != body
    with pytest.raises(flow.ReportError, match="slow setup has no group clk_ref"):
        flow.slack_report(write(tmp_path, "b.rpt", cut))


def test_slack_group_without_end_point_fails(tmp_path):
    body = text("slack.rpt").replace(
        "u_ratio.nint_fb[4]$_DFFE_PN1P_/D (sg13g2_dfrbpq_1)    4.765    0.557    4.208 (MET)", "No paths found.")
    with pytest.raises(flow.ReportError, match="does not parse|no end point"):
        flow.slack_report(write(tmp_path, "c.rpt", body))


def test_slack_garbled_line_fails(tmp_path):
    body = text("slack.rpt").replace("5.174    5.291   -0.117 (VIOLATED)", "5.174    5.291   -0.1l7 (VIOLATED)")
    with pytest.raises(flow.ReportError, match=r"slack.rpt:23|c?\.rpt:23|:23: end point line does not parse"):
        flow.slack_report(write(tmp_path, "slack.rpt", body))


def test_slack_sign_against_status_fails(tmp_path):
    # a negative slack reported as MET is a line that does not read right
    body = text("slack.rpt").replace("-0.117 (VIOLATED)", "-0.117 (MET)")
    with pytest.raises(flow.ReportError, match="contradicts"):
        flow.slack_report(write(tmp_path, "d.rpt", body))


# ---- routing and antennas

def test_route_violations_last_count():
    assert flow.route_violations(CASES / "route.log", CASES / "drc_empty.rpt") == 0


def test_route_violations_remaining_one(tmp_path):
    log = write(tmp_path, "r.log", text("route.log").replace("Number of violations = 0.", "Number of violations = 1."))
    assert flow.route_violations(log, CASES / "drc_one.rpt") == 1
    # the router's list and its log disagree: fail
    with pytest.raises(flow.ReportError, match="lists 1 violations"):
        flow.route_violations(CASES / "route.log", CASES / "drc_one.rpt")


def test_route_missing_and_garbled_fail(tmp_path):
    with pytest.raises(flow.ReportError, match="missing"):
        flow.route_violations(tmp_path / "5_2_route.log", CASES / "drc_empty.rpt")
    with pytest.raises(flow.ReportError, match="missing"):
        flow.route_violations(CASES / "route.log", tmp_path / "5_route_drc.rpt")
    no_count = write(tmp_path, "n.log", re.sub(r"(?m)^.*Number of violations.*\n", "", text("route.log")))
    with pytest.raises(flow.ReportError, match="no 'Number of violations'"):
        flow.route_violations(no_count, CASES / "drc_empty.rpt")
    garbled = write(tmp_path, "g.log", text("route.log").replace("Number of violations = 0.", "Number of violations = O."))
    with pytest.raises(flow.ReportError, match=r"g\.log:\d+: violation count does not parse"):
        flow.route_violations(garbled, CASES / "drc_empty.rpt")


def test_antenna_last_check_net_plus_pin(tmp_path):
    assert flow.antenna_violations(CASES / "route.log") == 0
    body = text("route.log")
    i = body.rindex("[INFO ANT-0002] Found 0 net violations.")
    body = body[:i] + body[i:].replace("Found 0 net violations.", "Found 2 net violations.", 1).replace(
        "Found 0 pin violations.", "Found 1 pin violations.", 1)
    # an earlier check with other counts is overridden by the last one
    body = body.replace("[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0002] Found 7 net violations.", 1)
    assert flow.antenna_violations(write(tmp_path, "a.log", body)) == 3


def test_antenna_missing_and_garbled_fail(tmp_path):
    no_ant = write(tmp_path, "n.log", re.sub(r"(?m)^.*ANT-000[12].*\n", "", text("route.log")))
    with pytest.raises(flow.ReportError, match="no antenna check result"):
        flow.antenna_violations(no_ant)
    garbled = write(tmp_path, "g.log", text("route.log").replace("Found 0 pin violations.", "Found no pin violations."))
    with pytest.raises(flow.ReportError, match="antenna count does not parse"):
        flow.antenna_violations(garbled)


# ---- area, cells, power

def test_area_and_cells():
    assert flow.design_area(CASES / "report.log") == (54187.0, 45.0)
    cells = flow.cell_usage(CASES / "report.log")
    assert cells["total"] - cells["fill cell"] == 2883
    assert cells["sequential cell"] == 479
    assert cells["timing repair buffer"] == 308


def test_area_and_cells_fail(tmp_path):
    with pytest.raises(flow.ReportError, match="no 'Design area'"):
        flow.design_area(write(tmp_path, "a.log", text("report.log").replace("Design area", "Design size")))
    with pytest.raises(flow.ReportError, match="design area does not parse"):
        flow.design_area(write(tmp_path, "b.log", text("report.log").replace("54187 um^2", "54,187 um^2")))
    with pytest.raises(flow.ReportError, match="cell usage line does not parse"):
        flow.cell_usage(write(tmp_path, "c.log", text("report.log").replace("479   23467.45", "479   23467.45 x")))
    with pytest.raises(flow.ReportError, match="no 'sequential cell' row"):
        flow.cell_usage(write(tmp_path, "d.log", re.sub(r"(?m)^  Sequential cell.*\n", "", text("report.log"))))
    with pytest.raises(flow.ReportError, match="no 'Cell type report:'"):
        flow.cell_usage(write(tmp_path, "e.log", text("report.log").replace("Cell type report:", "Cells:")))


def test_power_both_corners_and_paths_ignored():
    # 'Corner: fast' of a timing path before the power section is not a power section
    p = flow.power_by_corner(CASES / "finish.rpt")
    assert p == {"slow": pytest.approx(8.82e-3), "fast": pytest.approx(1.35e-2)}


def test_power_fail(tmp_path):
    body = text("finish.rpt")
    with pytest.raises(flow.ReportError, match="no report_power section"):
        flow.power_by_corner(write(tmp_path, "a.rpt", body.replace("finish report_power", "finish power")))
    i = body.index("Corner: fast\nGroup")
    with pytest.raises(flow.ReportError, match="no report_power section for corner fast"):
        flow.power_by_corner(write(tmp_path, "b.rpt", body[:i]))
    with pytest.raises(flow.ReportError, match="power Total line does not parse"):
        flow.power_by_corner(write(tmp_path, "c.rpt", body.replace("1.92e-06   1.35e-02", "1.92e-06   1.35e-O2")))
    with pytest.raises(flow.ReportError, match="missing"):
        flow.power_by_corner(tmp_path / "6_finish.rpt")


def test_figures_missing_report_fails(tmp_path):
    with pytest.raises(flow.ReportError, match="6_final_slack.rpt: missing"):
        flow.figures(tmp_path)
