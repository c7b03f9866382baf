"""The buf bench's operating points, read off the vco bench's tuning tables.

    python3 tools/buf_points.py CORNER:TEMP=PATH/vco_table.csv [...]

For each end of the specification's output range (3.51 and 3.69 GHz) and each table given, it picks
the coarse band whose tuning curve reaches that frequency nearest mid-rail (0.6 V) and the vtune at
which it does. Each band's curve is the parabola through its three points of the table's "bands"
deck (vtune 0.3, 0.6 and 0.9 V, fine at its middle code), solved for the frequency inside 0.3 to 0.9 V;
the deck's other points (the first and last bands at the range rows' 0.35 and 0.85 V) are not used.
It prints the ENDS table that benches/buf.py holds, as a Python literal, with the files it read.
A missing file, a line that does not parse, a band without its three points or an end that no band
reaches ends it with an error.
"""
import csv
import math
import sys
from pathlib import Path

TARGETS_GHZ = (3.51, 3.69)
VTUNES = (0.3, 0.6, 0.9)
MID = 0.6


class PointError(Exception):
    pass


def read_bands(path):
    """{band: {vtune: f_ghz}} from the "bands" deck of a vco_table.csv."""
    path = Path(path)
    if not path.is_file():
        raise PointError(f"no table {path}")
    bands = {}
    rows = [line for line in path.read_text().splitlines() if line.strip() and not line.startswith("#")]
    if not rows or not rows[0].startswith("deck,band,fine,vtune,f_ghz"):
        raise PointError(f"{path}: no header line")
    for row in csv.DictReader(rows):
        try:
            deck, band, vtune, f_ghz = row["deck"], int(row["band"]), float(row["vtune"]), float(row["f_ghz"])
        except (KeyError, TypeError, ValueError):
            raise PointError(f"{path}: line does not parse: {row}")
        if not math.isfinite(f_ghz) or f_ghz <= 0:
            raise PointError(f"{path}: band {band} at {vtune} V has no frequency")
        if deck == "bands":
            bands.setdefault(band, {})[round(vtune, 4)] = f_ghz
    if not bands:
        raise PointError(f"{path}: no bands deck")
    for band, points in bands.items():
        if not set(VTUNES) <= set(points):
            raise PointError(f"{path}: band {band} has vtune points {sorted(points)}, not all of {list(VTUNES)}")
    return {band: {v: points[v] for v in VTUNES} for band, points in bands.items()}


def reach(points, target):
    """The vtune in 0.3..0.9 V at which the parabola through the three points gives target, or None."""
    (x0, x1, x2), (y0, y1, y2) = VTUNES, (points[v] for v in VTUNES)
    # Newton's divided differences: f(v) = y0 + d1 (v - x0) + d2 (v - x0)(v - x1)
    d1 = (y1 - y0) / (x1 - x0)
    d2 = ((y2 - y1) / (x2 - x1) - d1) / (x2 - x0)
    # as a polynomial a v^2 + b v + c = target
    a, b, c = d2, d1 - d2 * (x0 + x1), y0 - d1 * x0 + d2 * x0 * x1 - target
    if abs(a) < 1e-12:
        roots = [-c / b] if b else []
    else:
        disc = b * b - 4 * a * c
        if disc < 0:
            return None
        roots = [(-b + s * math.sqrt(disc)) / (2 * a) for s in (1, -1)]
    inside = [v for v in roots if x0 - 1e-9 <= v <= x2 + 1e-9]
    if not inside:
        return None
    return min(inside, key=lambda v: abs(v - MID))


def pick(bands, target):
    """(band, vtune): the band that reaches target nearest mid-rail; ties go to the lower band."""
    found = [(abs(v - MID), band, v) for band, points in bands.items() if (v := reach(points, target)) is not None]
    if not found:
        raise PointError(f"no band reaches {target} GHz between {VTUNES[0]} and {VTUNES[-1]} V")
    _, band, vtune = min(found)
    return band, round(vtune, 3)


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    entries = []
    try:
        for arg in argv[1:]:
            key, _, path = arg.partition("=")
            corner, _, temp = key.partition(":")
            if not path or not corner or not temp:
                raise PointError(f"argument {arg!r} is not CORNER:TEMP=PATH")
            bands = read_bands(path)
            entries.append((corner, int(temp), tuple(pick(bands, t) for t in TARGETS_GHZ), path))
    except PointError as err:
        raise SystemExit(f"buf_points: {err}")
    print("# written by tools/buf_points.py from " + ", ".join(path for *_, path in entries))
    print("ENDS = {")
    for corner, temp, ends, _ in entries:
        print(f"    ({corner!r}, {temp}): {ends},")
    print("}")


if __name__ == "__main__":
    main(sys.argv)
