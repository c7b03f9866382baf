"""tools/plot_layout.py: a picture of a known GDS (Metal1 on the left, Metal2 on the right, a title
above); a missing or garbled GDS and an unknown cell fail with no picture."""
import os
import subprocess
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools/plot_layout.py"
# the Python with the klayout module; a machine without it fails these tests
PY = os.environ.get("PYTHON_EXE", "/opt/eda/bin/python3")

MAKE_GDS = """
import sys, klayout.db as db
ly = db.Layout(); ly.dbu = 0.001
top = ly.create_cell("blk")
top.shapes(ly.layer(8, 0)).insert(db.DBox(0, 0, 9, 10))      # Metal1, left half
top.shapes(ly.layer(10, 0)).insert(db.DBox(11, 0, 20, 10))   # Metal2, right half
ly.write(sys.argv[1])
"""


def make_gds(path):
    done = subprocess.run([PY, "-c", MAKE_GDS, str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr


def run(*args):
    return subprocess.run([PY, str(SCRIPT), *map(str, args)], capture_output=True, text=True)


def near(img, rgb, tol=0.12):
    return np.all(np.abs(img[:, :, :3] - np.array(rgb) / 255.0) < tol, axis=2)


def test_known_layout(tmp_path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    gds, png = tmp_path / "blk.gds", tmp_path / "blk.png"
    make_gds(gds)
    done = run(gds, png, "--width", "800")
    assert done.returncode == 0, done.stderr
    assert "20.0 x 10.0 um" in done.stdout
    img = plt.imread(png)
    h, w = img.shape[:2]
    assert w == 800
    m1 = near(img, (0x43, 0x63, 0xd8))
    m2 = near(img, (0xf5, 0x82, 0x31))
    left, right = slice(0, w // 2), slice(w // 2, w)
    # each layer on its own side, many pixels against none
    assert m1[:, left].sum() > 200 and m1[:, right].sum() < 5
    assert m2[:, right].sum() > 200 and m2[:, left].sum() < 5
    # the title: black pixels above the drawn metal only
    rows = np.where((m1 | m2).any(axis=1))[0]
    dark = np.all(img[:, :, :3] < 0.2, axis=2)
    assert dark[: rows.min()].sum() > 100
    assert dark[rows.min():].sum() < 5


def test_missing_gds_fails(tmp_path):
    done = run(tmp_path / "none.gds", tmp_path / "x.png")
    assert done.returncode != 0 and "no GDS" in done.stderr
    assert not (tmp_path / "x.png").exists()


def test_garbled_gds_fails(tmp_path):
    bad = tmp_path / "bad.gds"
    bad.write_bytes(b"not a gds stream\x00\x01\x02" * 40)
    done = run(bad, tmp_path / "x.png")
    assert done.returncode != 0 and "not a readable GDS" in done.stderr
    assert not (tmp_path / "x.png").exists()


def test_unknown_cell_fails(tmp_path):
    gds = tmp_path / "blk.gds"
    make_gds(gds)
    done = run(gds, tmp_path / "x.png", "--cell", "other")
    assert done.returncode != 0 and "has no cell other" in done.stderr
    assert not (tmp_path / "x.png").exists()
