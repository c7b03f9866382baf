"""The flow bench: uvula_ctrl through the kit's stock OpenROAD flow, and the routed block's figures.

    python3 benches/flow.py [--reports-only]

Removes build/flow, runs `make -s flow` (flow/flow.sh: OpenROAD-flow-scripts, platform ihp-sg13g2,
flow/config.mk and flow/constraint.sdc, one thread) to the finished block (6_final), then reads the
flow's own report files under build/flow (R = reports/ihp-sg13g2/uvula_ctrl/base,
L = logs/ihp-sg13g2/uvula_ctrl/base) and prints "name = number" lines:

  setup_slack_ns, hold_slack_ns  R/6_final_slack.rpt (written by flow/final_slack.tcl at the end of
        the final report, on 6_final.spef): OpenSTA's report_checks -format end, one end point per
        path group (clk_ref, clk_fb, asynchronous, path delay) for setup and for hold at each corner;
        the worst over both corners and every group. Both corners must be there with setup and
        hold, and each with the groups clk_ref and clk_fb.
  route_violations  L/5_2_route.log: the detailed router's last "Number of violations = N";
        R/5_route_drc.rpt (the router's violation list) must hold the same number of violations.
  antenna_violations  L/5_2_route.log: check_antennas' "Found N net violations" and "Found N pin
        violations" after the last routing pass (the antenna checker on the routed block), their
        sum.
  area_um2  L/6_report.log: report_design_area's "Design area A um^2 U% utilization." (the
        standard cells' area; the utilisation is printed too).
  cell_count, flop_count  L/6_report.log: report_cell_usage's "Cell type report:": the total
        less the fill cells (every standard-cell instance with a function: logic, flops, tie cells,
        timing-repair and clock buffers), and the sequential cells.
  power_mw  R/6_finish.rpt: report_power's Total at each corner (slow: the 1.08 V, 125 C Liberty;
        fast: 1.32 V, -40 C), the larger of the two; the clocks at their constrained rates (clk_ref
        150 MHz, clk_fb 200 MHz) and OpenSTA's default activity for the rest (the flow reads no
        activity file and sets none), wiring from 6_final.spef. power_slow_mw and power_fast_mw
        are printed too.

A missing report, an absent section or a line that does not parse stops the bench with the file and
line (exit 2); a flow that stops does so too. --reports-only reads an existing build/flow.
"""
import argparse
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/flow"
SUB = "ihp-sg13g2/uvula_ctrl/base"
CORNERS = ("slow", "fast")
CLOCKS = ("clk_ref", "clk_fb")


class ReportError(Exception):
    """A report that is missing, lacks a section, or holds a line that does not parse."""


def _read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text(errors="replace").splitlines()


NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
GROUP_RE = re.compile(r"^(max|min)_delay/(setup|hold) group (.+)$")
END_RE = re.compile(rf"^(\S+) \(([^)]*)\)\s+({NUM})\s+({NUM})\s+({NUM}) \((MET|VIOLATED)\)$")


def slack_report(path):
    """{corner: {"setup"|"hold": {group: (slack_ns, endpoint)}}} from 6_final_slack.rpt."""
    lines = _read(path)
    out, corner, check, group, group_line = {}, None, None, None, 0
    for n, raw in enumerate(lines, 1):
        line = raw.strip()
        m = re.match(r"^== corner (\S+) (setup|hold)$", line)
        if m:
            if group is not None:
                raise ReportError(f"{path}:{group_line}: group {group} has no end point line")
            corner, check = m.groups()
            out.setdefault(corner, {})
            if check in out[corner]:
                raise ReportError(f"{path}:{n}: section corner {corner} {check} twice")
            out[corner][check] = {}
            continue
        m = GROUP_RE.match(line)
        if m:
            if corner is None:
                raise ReportError(f"{path}:{n}: path group before any '== corner' section")
            if group is not None:
                raise ReportError(f"{path}:{group_line}: group {group} has no end point line")
            kind = m.group(2)
            if kind != check:
                raise ReportError(f"{path}:{n}: a {kind} group in the {check} section")
            group, group_line = m.group(3), n
            continue
        if group is None:
            continue        # the title, blank lines, "No paths found." outside a group
        if not line or line.startswith(("Required", "Endpoint", "---")) or re.match(r"^Delay\s+Delay", line):
            continue
        m = END_RE.match(line)
        if not m:
            raise ReportError(f"{path}:{n}: end point line does not parse: {raw!r}")
        endpoint, _cell, req, act, slack, status = m.groups()
        slack = float(slack)
        if (slack < 0) != (status == "VIOLATED"):
            raise ReportError(f"{path}:{n}: slack {slack} contradicts ({status})")
        out[corner][check][group] = (slack, endpoint)
        group = None
    if group is not None:
        raise ReportError(f"{path}:{group_line}: group {group} has no end point line")
    for c in CORNERS:
        for chk in ("setup", "hold"):
            sec = out.get(c, {}).get(chk)
            if sec is None:
                raise ReportError(f"{path}: no section '== corner {c} {chk}'")
            for clk in CLOCKS:
                if clk not in sec:
                    raise ReportError(f"{path}: section corner {c} {chk} has no group {clk}")
    return out


def worst(report, check):
    """(slack_ns, corner, group, endpoint) of the smallest slack of CHECK over corners and groups."""
    best = None
    for corner, checks in report.items():
        for group, (slack, endpoint) in checks[check].items():
            if best is None or slack < best[0]:
                best = (slack, corner, group, endpoint)
    return best


def route_violations(log, drc_rpt):
    """The detailed router's last 'Number of violations = N', checked against its violation list."""
    lines = _read(log)
    last = None
    for n, line in enumerate(lines, 1):
        if "Number of violations" in line:
            m = re.search(r"Number of violations = (\d+)\.?\s*$", line)
            if not m:
                raise ReportError(f"{log}:{n}: violation count does not parse: {line!r}")
            last = int(m.group(1))
    if last is None:
        raise ReportError(f"{log}: no 'Number of violations' line (detailed routing did not report)")
    listed = sum(1 for line in _read(drc_rpt) if line.startswith("violation type:"))
    if listed != last:
        raise ReportError(f"{drc_rpt}: lists {listed} violations, the router's log says {last}")
    return last


def antenna_violations(log):
    """Net plus pin violations of the last check_antennas in the routing log."""
    lines = _read(log)
    net = pin = None
    for n, line in enumerate(lines, 1):
        if "ANT-0002" in line or "ANT-0001" in line:
            m = re.search(r"Found (\d+) (net|pin) violations\.?\s*$", line)
            if not m:
                raise ReportError(f"{log}:{n}: antenna count does not parse: {line!r}")
            if m.group(2) == "net":
                net = int(m.group(1))
            else:
                pin = int(m.group(1))
    if net is None or pin is None:
        raise ReportError(f"{log}: no antenna check result (ANT-0002 net and ANT-0001 pin counts)")
    return net + pin


def design_area(log):
    """(area_um2, utilisation_pct) of the last 'Design area' line."""
    found = None
    for n, line in enumerate(_read(log), 1):
        if line.startswith("Design area"):
            m = re.match(rf"^Design area ({NUM}) um\^2 ({NUM})% utilization\.$", line.strip())
            if not m:
                raise ReportError(f"{log}:{n}: design area does not parse: {line!r}")
            found = (float(m.group(1)), float(m.group(2)))
    if found is None:
        raise ReportError(f"{log}: no 'Design area' line")
    return found


def cell_usage(log):
    """{kind: count} from the last report_cell_usage table ('Cell type report:'; kinds in lower case)."""
    lines = _read(log)
    starts = [i for i, line in enumerate(lines) if line.startswith("Cell type report:")]
    if not starts:
        raise ReportError(f"{log}: no 'Cell type report:' (report_cell_usage)")
    head = starts[-1]
    if not re.match(r"^Cell type report:\s+Count\s+Area\s*$", lines[head]):
        raise ReportError(f"{log}:{head + 1}: cell usage header does not parse: {lines[head]!r}")
    counts = {}
    for i in range(head + 1, len(lines)):
        line = lines[i]
        if not line.startswith("  "):
            break           # the table's rows are indented; the next line of the log is not
        m = re.match(rf"^  ([A-Za-z][A-Za-z \-]*?)\s+(\d+)\s+({NUM})\s*$", line)
        if not m:
            raise ReportError(f"{log}:{i + 1}: cell usage line does not parse: {line!r}")
        counts[m.group(1).lower()] = int(m.group(2))
    for key in ("total", "sequential cell"):
        if key not in counts:
            raise ReportError(f"{log}:{head + 1}: cell type report has no '{key}' row")
    return counts


def power_by_corner(rpt):
    """{corner: total_W} from the final report's report_power section: 'Corner: NAME', then its table's
    'Total' row (the fourth number, in W)."""
    lines = _read(rpt)
    heads = [i for i, line in enumerate(lines) if re.match(r"^\S+ report_power\s*$", line)]
    if not heads:
        raise ReportError(f"{rpt}: no report_power section")
    first = heads[-1] + 1
    last = next((i for i in range(first + 1, len(lines)) if lines[i].startswith("=====")), len(lines))
    out, corner, corner_line = {}, None, 0
    for n, line in enumerate(lines[first:last], first + 1):
        m = re.match(r"^Corner: (\S+)\s*$", line)
        if m:
            if corner is not None:
                raise ReportError(f"{rpt}:{corner_line}: corner {corner} has no power Total line")
            corner, corner_line = m.group(1), n
            continue
        if corner is not None and line.startswith("Total"):
            m = re.match(rf"^Total\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})\s+({NUM})%$", line.strip())
            if not m:
                raise ReportError(f"{rpt}:{n}: power Total line does not parse: {line!r}")
            out[corner] = float(m.group(4))
            corner = None
    if corner is not None:
        raise ReportError(f"{rpt}:{corner_line}: corner {corner} has no power Total line")
    for c in CORNERS:
        if c not in out:
            raise ReportError(f"{rpt}: no report_power section for corner {c}")
    return out


def figures(work):
    """Every figure of the bench from the reports under WORK, as (name, value) pairs, and notes."""
    rep, logs = Path(work) / "reports" / SUB, Path(work) / "logs" / SUB
    slack = slack_report(rep / "6_final_slack.rpt")
    notes = []
    for c in CORNERS:
        for chk in ("setup", "hold"):
            s, _c, g, e = worst({c: slack[c]}, chk)
            notes.append(f"{c} {chk}: worst slack {s:+.3f} ns ({g}, at {e})")
    setup = worst(slack, "setup")
    hold = worst(slack, "hold")
    route = route_violations(logs / "5_2_route.log", rep / "5_route_drc.rpt")
    ant = antenna_violations(logs / "5_2_route.log")
    area, util = design_area(logs / "6_report.log")
    cells = cell_usage(logs / "6_report.log")
    power = power_by_corner(rep / "6_finish.rpt")
    notes.append(f"utilisation {util:g}%")
    notes.append(f"power (report_power, clocks at 150 and 200 MHz, OpenSTA's default activity): "
                 f"slow {1e3 * power['slow']:.2f} mW, fast {1e3 * power['fast']:.2f} mW")
    vals = [
        ("setup_slack_ns", setup[0]), ("hold_slack_ns", hold[0]),
        ("route_violations", route), ("antenna_violations", ant),
        ("area_um2", area), ("cell_count", cells["total"] - cells.get("fill cell", 0)),
        ("flop_count", cells["sequential cell"]),
        ("power_mw", 1e3 * max(power.values())),
        ("power_slow_mw", 1e3 * power["slow"]), ("power_fast_mw", 1e3 * power["fast"]),
    ]
    return vals, notes


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("--reports-only", action="store_true", help="read an existing build/flow")
    args = ap.parse_args()
    if not args.reports_only:
        shutil.rmtree(WORK, ignore_errors=True)
        t0 = time.time()
        done = subprocess.run(["make", "-s", "flow"], cwd=ROOT, capture_output=True, text=True)
        print(done.stdout.rstrip())
        if done.returncode != 0:
            print(done.stderr.rstrip()[-3000:])
            print(f"flow bench could not run: make -s flow exited {done.returncode}")
            sys.exit(2)
        print(f"flow wall time {time.time() - t0:.0f} s")
    try:
        vals, notes = figures(WORK)
    except ReportError as e:
        print(f"flow bench could not read the flow's reports: {e}")
        sys.exit(2)
    for n in notes:
        print(n)
    for name, v in vals:
        print(f"{name} = {v:.4f}" if isinstance(v, float) else f"{name} = {v}")


if __name__ == "__main__":
    main()
