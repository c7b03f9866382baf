"""tools/readme_table.py: the README's generated results table."""
import json
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools/readme_table.py"


def report(tmp_path, drop=None):
    limits = tomllib.loads((ROOT / "signoff/pll.limits.toml").read_text())
    items = []
    notes = []
    for k, row in enumerate(limits["spec"]):
        if row["name"] == drop:
            continue
        if row.get("stretch"):
            notes.append(f"stretch row {row['name']}, missed on the schematic: {k}.25 % (at least 15) at fast")
            continue
        item = {"name": row["name"], "status": "pass" if k % 2 else "fail", "text": f"{k}.5 (at most 99) at typical"}
        if k % 2 == 0:
            item["pending"] = f"reason number {k}"
        items.append(item)
    path = tmp_path / "report.json"
    path.write_text(json.dumps({"verdict": "OPEN", "checks": {"spec": {"items": items, "notes": notes}}}))
    return path, limits


def run(tmp_path, report_path):
    readme = tmp_path / "README.md"
    readme.write_text("# title\n<!-- results:begin -->\nOLDTABLE\n<!-- results:end -->\ntail\n")
    done = subprocess.run([sys.executable, str(SCRIPT), str(report_path), str(readme)], cwd=ROOT,
                          capture_output=True, text=True)
    return done, readme.read_text()


def test_every_row_with_its_status_and_source(tmp_path):
    path, limits = report(tmp_path)
    done, text = run(tmp_path, path)
    assert done.returncode == 0, done.stderr
    assert "OLDTABLE" not in text and text.startswith("# title") and text.rstrip().endswith("tail")
    rows = [line for line in text.splitlines() if line.startswith("| ") and not line.startswith("| row")]
    assert len(rows) == len(limits["spec"])
    names = [row["name"] for row in limits["spec"]]
    first = rows[0]           # the first locked row (k = 0): failed and pending
    assert first.startswith(f"| {names[0]} |") and "pending: reason number 0" in first and "transistors" in first
    second = rows[1]          # k = 1: passed
    assert second.startswith(f"| {names[1]} |") and "| met |" in second
    assert "Verdict: SIGNOFF OPEN" in text
    span = [line for line in rows if line.startswith("| coarse_span |")][0]
    k_span = names.index("coarse_span")
    assert "missed on the schematic (stretch row, gates nothing)" in span and f"| {k_span}.25 % " in span


def test_a_stretch_row_missing_from_the_notes_fails(tmp_path):
    path, _ = report(tmp_path, drop="coarse_span")
    done, text = run(tmp_path, path)
    assert done.returncode != 0 and "coarse_span" in (done.stderr + done.stdout)


def test_a_row_missing_from_the_report_fails(tmp_path):
    path, _ = report(tmp_path, drop="lock_typical")
    done, text = run(tmp_path, path)
    assert done.returncode != 0 and "lock_typical" in (done.stderr + done.stdout)
    assert "OLDTABLE" in text


def test_garbled_report_fails(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("{not json")
    done, text = run(tmp_path, path)
    assert done.returncode != 0
    assert "OLDTABLE" in text


def test_a_row_whose_bench_holds_a_drawn_cell_names_its_extraction():
    sys.path.insert(0, str(ROOT / "tools"))
    import readme_table as rt
    config = {"cell": [{"name": "cp", "layout": "build/layout/cp.gds"}, {"name": "lpf"}],
              "bench": [{"name": "loop", "cell": ["lpf", "cp", "vco_core"]}, {"name": "vco", "cell": "vco_core"}]}
    held = rt.drawn_cells(config)
    assert held == {"loop": ["cp"], "vco": []}
    assert rt.source("transistors: x", "loop.lock_tie_pp_ps", held) == "transistors (schematic; cp extracted)"
    assert rt.source("transistors: x", "vco.fmin_ghz", held) == "transistors (schematic)"
    assert rt.source("model: x", "loop.x", held) == "model"


def test_margin_of_a_max_a_min_and_a_two_sided_row():
    sys.path.insert(0, str(ROOT / "tools"))
    import readme_table as rt
    row_max = {"name": "lock", "max": 20, "unit": "ps"}
    assert rt.margin(row_max, "10.6054 ps (at most 20) at slow; 3 values from 2.176 to 10.605") == "+9.395 ps"
    assert rt.margin(row_max, "25 ps (at most 20) at slow") == "-5 ps"               # outside: negative
    row_min = {"name": "pm", "min": 50, "unit": "deg"}
    assert rt.margin(row_min, "67.7571 deg (at least 50) at slow") == "+17.76 deg"
    row_two = {"name": "spe", "min": -30, "max": 30, "unit": "ps"}
    assert rt.margin(row_two, "-18.929 ps (at least -30, at most 30) at slow") == "+11.07 ps"   # nearer the low bound
    assert rt.margin(row_two, "27.5 ps (at least -30, at most 30) at slow") == "+2.5 ps"        # nearer the high bound
    assert rt.margin({"name": "f", "max": -45, "unit": "dBc"}, "-45.3254 dBc (at most -45) at fast") == "+0.3254 dBc"
    assert rt.margin({"name": "n", "max": 0}, "0 (at most 0) at typical") == "+0"
    assert rt.margin(row_max, "1 of 1 runs gave no value: at slow, no line was printed") is None
    assert rt.margin(row_max, "there is no [[bench]] named flow yet") is None


def test_a_met_row_without_a_figure_stops_the_table():
    sys.path.insert(0, str(ROOT / "tools"))
    import readme_table as rt
    import pytest
    with pytest.raises(SystemExit):
        rt.margin_cell({"name": "lock", "max": 20}, "no figure here", unmet=False)
    assert rt.margin_cell({"name": "lock", "max": 20}, "no figure here", unmet=True) == "none (no figure)"
