"""Render a built cell's GDS to a small PNG with the klayout module ($PYTHON_EXE).

    $PYTHON_EXE tools/plot_layout.py build/layout/CELL.gds docs/layout_CELL.png [CELL] [WIDTH]

The top cell (CELL, default the GDS's top cell) is drawn flat with the kit's main layers; the
title, written into the picture above the cell, says that the picture is generated and from
which GDS. Exits non-zero when the GDS is missing, unreadable or has no such cell.
"""
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# (layer, datatype, colour, dither pattern) drawn bottom to top: the kit's GDS numbers
LAYERS = [
    (31, 0, 0x60a060, 1),    # NWell
    (1, 0, 0x00c000, 5),     # Activ
    (128, 0, 0xa05000, 5),   # PolyRes
    (5, 0, 0xd00000, 5),     # GatPoly
    (8, 0, 0x2040ff, 9),     # Metal1
    (10, 0, 0xc0c0c0, 13),   # Metal2
    (30, 0, 0xff60ff, 13),   # Metal3
    (50, 0, 0x00c0c0, 13),   # Metal4
    (67, 0, 0xffa000, 14),   # Metal5
    (36, 0, 0x808000, 2),    # MIM
    (126, 0, 0xe0e000, 15),  # TopMetal1
]
TITLE = (255, 0)


def render(gds, png, cell=None, width=1200):
    gds = Path(gds)
    if not gds.is_file() or gds.stat().st_size == 0:
        raise SystemExit(f"plot_layout: no GDS {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as err:
        raise SystemExit(f"plot_layout: cannot read {gds}: {err}")
    top = layout.cell(cell) if cell else layout.top_cell()
    if top is None:
        raise SystemExit(f"plot_layout: {gds} has no cell {cell}")
    box = top.dbbox()
    # the title, as polygons on a layer of its own, above the cell (the cell's own labels are not drawn)
    title = f"{top.name}: generated from {gds} by tools/plot_layout.py"
    size = box.width() / 60.0
    glyphs = db.TextGenerator.default_generator().text(title, layout.dbu, size)
    glyphs.move(int(box.left / layout.dbu), int((box.top + size) / layout.dbu))
    top.shapes(layout.layer(*TITLE)).insert(glyphs)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.show_layout(layout, False)
    view.active_cellview().cell = top
    view.max_hier()
    for number, datatype, colour, dither in LAYERS + [TITLE + (0x000000, 0)]:
        props = lay.LayerPropertiesNode()
        props.source = f"{number}/{datatype}@{index + 1}"
        props.fill_color = props.frame_color = colour
        props.dither_pattern = dither
        view.insert_layer(view.end_layers(), props)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02 + size * 2))
    height = int(width * (box.height() + size * 4) / box.width())
    view.save_image(str(png), width, max(height, 200))
    return title


def main(argv):
    if len(argv) < 2:
        raise SystemExit(__doc__)
    cell = argv[2] if len(argv) > 2 else None
    width = int(argv[3]) if len(argv) > 3 else 1200
    print(render(argv[0], argv[1], cell, width))
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
