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
        item = {"name": row["name"], "status": "pass" if k % 2 else "fail", "text": f"{k}.5 (limit), typical"}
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
