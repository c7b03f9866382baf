"""tools/gds_extblock.py: EXTBlock over a known rppd body, nothing elsewhere; a missing or garbled GDS fails.

The tool and the checks run in $PYTHON_EXE (the python with the klayout module), as the Makefile runs it.
"""
import json
import os
import subprocess
from pathlib import Path

SCRIPT = Path(__file__).resolve().parents[1] / "tools/gds_extblock.py"
PYTHON = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

# a resistor cell (PolyRes body 14 x 4 um, GatPoly heads 0.43 um above and below, as Magic writes an
# rppd), a MOS gate beside it that touches no PolyRes, and a top cell placing the resistor twice
MAKE = """
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
r = ly.create_cell("res"); top = ly.create_cell("top")
pr, gp = ly.layer(128, 0), ly.layer(5, 0)
r.shapes(pr).insert(db.DBox(0, 0, 14, 4))
r.shapes(gp).insert(db.DBox(0, 4, 14, 4.43))
r.shapes(gp).insert(db.DBox(0, -0.43, 14, 0))
top.shapes(gp).insert(db.DBox(40, 0, 40.13, 1))
for x in (0, 20):
    top.insert(db.DCellInstArray(r.cell_index(), db.DTrans(x, 0)))
ly.write(sys.argv[1])
"""
PLAIN = """
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
c = ly.create_cell("mos")
c.shapes(ly.layer(5, 0)).insert(db.DBox(0, 0, 0.13, 1))
ly.write(sys.argv[1])
"""
# EXTBlock of each cell: [cell, [boxes in um]]
READ = """
import sys, json, klayout.db as db
ly = db.Layout(); ly.read(sys.argv[1])
li = ly.find_layer(111, 0)
out = {}
for c in ly.each_cell():
    shapes = [] if li is None else [s.dbbox() for s in c.shapes(li).each()]
    out[c.name] = [[round(v, 4) for v in (b.left, b.bottom, b.right, b.top)] for b in shapes]
print(json.dumps(out))
"""


def py(code, *args):
    return subprocess.run([PYTHON, "-c", code, *map(str, args)], capture_output=True, text=True)


def tool(*args):
    return subprocess.run([PYTHON, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def extblock(path):
    done = py(READ, path)
    assert done.returncode == 0, done.stderr
    return json.loads(done.stdout)


def test_known_body(tmp_path):
    gds = tmp_path / "r.gds"
    assert py(MAKE, gds).returncode == 0
    done = tool(gds, tmp_path / "out.gds")
    assert done.returncode == 0, done.stderr
    assert "EXTBlock over 1 rppd bodies" in done.stdout
    ext = extblock(tmp_path / "out.gds")
    # body and heads, 14 x 4.86 um, grown by 0.2 um; the MOS gate in the top cell gets none
    assert ext["res"] == [[-0.2, -0.63, 14.2, 4.63]]
    assert ext["top"] == []
    # a second run adds nothing
    assert tool(tmp_path / "out.gds").returncode == 0
    assert extblock(tmp_path / "out.gds")["res"] == [[-0.2, -0.63, 14.2, 4.63]]


def test_no_resistor_is_a_no_op(tmp_path):
    gds = tmp_path / "m.gds"
    assert py(PLAIN, gds).returncode == 0
    done = tool(gds)
    assert done.returncode == 0, done.stderr
    assert "EXTBlock over 0 rppd bodies" in done.stdout
    assert extblock(gds) == {"mos": []}


def test_missing_gds_fails(tmp_path):
    done = tool(tmp_path / "none.gds")
    assert done.returncode != 0 and "no GDS" in done.stderr


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"\x00\x06\x00\x02\x00\x07not a gds stream at all" * 3)
    done = tool(bad)
    assert done.returncode != 0 and "cannot read" in done.stderr
