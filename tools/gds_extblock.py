"""Add the EXTBlock layer (111/0) over each rppd body in a GDS that Magic wrote.

    $PYTHON_EXE tools/gds_extblock.py IN.gds [OUT.gds]      (OUT defaults to IN, rewritten)

Magic's IHP SG13G2 rppd leaves out EXTBlock, which the kit's PCell draws over the resistor
(body and contact heads) and without which the kit's LVS deck sees no resistor. In each cell
that holds PolyRes (128/0), the resistor is the PolyRes there with the GatPoly (5/0) that
touches it (the heads); EXTBlock is that, merged and grown by 0.2 um, as the kit's PCell draws
it (its pSD overlap, Rppd.b). Existing EXTBlock shapes are kept (a second run adds nothing).
A GDS without PolyRes is written back unchanged in content. Prints the number of resistor
bodies covered; exits non-zero on a missing or unreadable input.
"""
import sys
from pathlib import Path

import klayout.db as db

POLYRES = (128, 0)
GATPOLY = (5, 0)
EXTBLOCK = (111, 0)
GROW_UM = 0.2


def add_extblock(layout):
    """Add EXTBlock in place; return the number of resistor bodies covered."""
    grow = int(round(GROW_UM / layout.dbu))
    polyres = layout.find_layer(*POLYRES)
    if polyres is None:
        return 0
    gatpoly = layout.find_layer(*GATPOLY)
    ext = layout.layer(*EXTBLOCK)
    bodies = 0
    for cell in layout.each_cell():
        res = db.Region(cell.shapes(polyres))
        if res.is_empty():
            continue
        heads = db.Region(cell.shapes(gatpoly)).interacting(res) if gatpoly is not None else db.Region()
        body = (res + heads).merged()
        bodies += body.count()
        grown = body.sized(grow)
        merged = (db.Region(cell.shapes(ext)) + grown).merged()
        cell.shapes(ext).clear()
        cell.shapes(ext).insert(merged)
    return bodies


def main(argv):
    if not argv or len(argv) > 2:
        raise SystemExit(__doc__)
    src = Path(argv[0])
    dst = Path(argv[1]) if len(argv) > 1 else src
    if not src.is_file() or src.stat().st_size == 0:
        raise SystemExit(f"gds_extblock: no GDS {src}")
    layout = db.Layout()
    try:
        layout.read(str(src))
    except RuntimeError as err:
        raise SystemExit(f"gds_extblock: cannot read {src}: {err}")
    if layout.cells() == 0:
        raise SystemExit(f"gds_extblock: {src} holds no cell")
    bodies = add_extblock(layout)
    layout.write(str(dst))
    print(f"gds_extblock: EXTBlock over {bodies} rppd bodies (each cell counted once) in {dst}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
