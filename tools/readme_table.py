"""Write the table of results of the last whole sign-off run into README.md (a generated part).

    python3 tools/readme_table.py build/signoff/pll/report.json README.md

It reads the run's report.json (verdict, and for each [[spec]] row its status, text and any pending
reason) and the locked limits (signoff/pll.limits.toml: each row's limit, unit and the source word
that opens its 'about'), and replaces what stands between the two marker lines
'<!-- results:begin -->' and '<!-- results:end -->' in README.md. The run is named by the date of
report.json and the commit that was checked out. Each figure is marked by its source: transistors
(schematic, with junction areas and estimated wire loads; where the row's bench holds a drawn cell,
one with a [[cell]] layout in signoff/pll.toml, that cell's extracted layout, named), model, logic or
flow. The margin column is the worst figure's distance inside its limit, in the row's unit (negative
when outside; for a row with both bounds, the distance to the nearer one), read from the number that
opens signoff's text for the row; a row that has a status of its own but whose text does not open with
a number stops the script. Nothing here judges a figure: the status is signoff's.
"""
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

BEGIN, END = "<!-- results:begin -->", "<!-- results:end -->"


def drawn_cells(config):
    """{bench: [drawn cells it holds]} from signoff/pll.toml: a drawn cell has a [[cell]] layout."""
    drawn = {c["name"] for c in config.get("cell", []) if c.get("layout")}
    held = {}
    for bench in config.get("bench", []):
        cells = bench.get("cell", [])
        cells = [cells] if isinstance(cells, str) else cells
        held[bench["name"]] = [c for c in cells if c in drawn]
    return held


def source(about, figure="", held=None):
    word = about.split(":", 1)[0].strip()
    if word.startswith("transistors"):
        cells = (held or {}).get(figure.split(".", 1)[0], [])
        if cells:
            return f"transistors (schematic; {' and '.join(cells)} extracted)"
        return "transistors (schematic)"
    if word == "model" and "estimate" in about:
        return "model (an estimate from .noise and simulated sensitivities)"
    return {"model": "model", "logic": "logic", "flow": "flow"}.get(word, word)


# signoff's text for a row with a figure: "VALUE [UNIT] (at least A, at most B) at CORNER; ..."
NUMBER = re.compile(r"^(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?: [^ (]+)? \(at (?:least|most) ")


def margin(row, text):
    """The worst figure's margin to the row's limit, from the number that opens signoff's text: a string
    in the row's unit, or None where the text gives no figure (a row with no value yet)."""
    m = NUMBER.match(text.strip())
    if m is None:
        return None
    value = float(m.group(1))
    gaps = []
    if "min" in row:
        gaps.append(value - row["min"])
    if "max" in row:
        gaps.append(row["max"] - value)
    if not gaps:
        raise SystemExit(f"row {row['name']} has neither min nor max")
    unit = (" " + row["unit"]) if row.get("unit") else ""
    return f"{min(gaps):+.4g}{unit}"


def margin_cell(row, text, unmet):
    """The margin, or 'none (no figure)' for a row that is not met and gives no number; a met row
    whose text gives none stops the script."""
    found = margin(row, text)
    if found is not None:
        return found
    if unmet:
        return "none (no figure)"
    raise SystemExit(f"row {row['name']}: signoff's text does not open with a figure: {text!r}")


def limit(row):
    unit = (" " + row["unit"]) if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "max" in row:
        return f"at most {row['max']:g}{unit}"
    return f"at least {row['min']:g}{unit}"


def stretch_notes(spec):
    """{row: (status, text)} from the notes that signoff writes for stretch rows:
    'stretch row NAME, STATUS: TEXT'."""
    found = {}
    for note in spec.get("notes", []):
        if note.startswith("stretch row ") and ", " in note and ": " in note:
            head, text = note[len("stretch row "):].split(": ", 1)
            name, status = head.split(", ", 1)
            found[name] = (status, text)
    return found


def table(report, limits, run_name, held=None):
    spec = report["checks"]["spec"]
    items = {item["name"]: item for item in spec["items"]}
    stretch = stretch_notes(spec)
    lines = [f"Run: {run_name}. Verdict: SIGNOFF {report['verdict']}.", "",
             "| row | figure | limit | result | margin | status | source |", "|---|---|---|---|---|---|---|"]
    for row in limits["spec"]:
        if row.get("stretch"):
            if row["name"] not in stretch:
                raise SystemExit(f"report.json has no note for stretch row {row['name']}")
            status, text = stretch[row["name"]]
            text = text.replace("|", "/")
            lines.append(f"| {row['name']} | {row['figure']} | {limit(row)} | {text} | {margin_cell(row, text, status != 'met on the schematic' and not status.startswith('met'))} | "
                         f"{status} (stretch row, gates nothing) | {source(row['about'], row['figure'], held)} |")
            continue
        item = items.get(row["name"])
        if item is None:
            raise SystemExit(f"report.json has no item for row {row['name']}")
        status = {"pass": "met"}.get(item["status"], item["status"])
        if item.get("pending"):
            status = f"pending: {item['pending']}"
        text = item.get("text", "").replace("|", "/")
        lines.append(f"| {row['name']} | {row['figure']} | {limit(row)} | {text} | "
                     f"{margin_cell(row, text, item['status'] != 'pass' or bool(item.get('pending')))} | {status} | {source(row['about'], row['figure'], held)} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    report_path, readme = Path(argv[1]), Path(argv[2])
    report = json.loads(report_path.read_text())
    limits = tomllib.loads(Path("signoff/pll.limits.toml").read_text())
    held = drawn_cells(tomllib.loads(Path("signoff/pll.toml").read_text()))
    when = datetime.datetime.fromtimestamp(report_path.stat().st_mtime, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip() or "uncommitted"
    name = f"`signoff run signoff/pll.toml` of {when} on commit {commit} (build/signoff/pll/report.json)"
    text = readme.read_text()
    if BEGIN not in text or END not in text:
        raise SystemExit(f"{readme} has no {BEGIN} ... {END} markers")
    head, rest = text.split(BEGIN, 1)
    _, tail = rest.split(END, 1)
    note = "<!-- generated by tools/readme_table.py from the run's report.json; do not edit by hand -->"
    readme.write_text(f"{head}{BEGIN}\n{note}\n{table(report, limits, name, held)}\n{END}{tail}")


if __name__ == "__main__":
    main(sys.argv)
