# ============================================================================
# layout_png.py  small PNG of a drawn cell from its GDS
# ============================================================================
"""Draw the top cell of a GDS into a PNG with KLayout's layout view.

    $PYTHON_EXE doc/layout_png.py build/gds/kerint_core.gds doc/kerint_core_layout.png

Only the layers that show the floorplan are drawn, each in a fixed colour.
"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# ----------------------------------------------------------------------------
# Layers shown
# ----------------------------------------------------------------------------
# (GDS layer, datatype, name, fill colour)
LAYERS = [
    (31, 0, "NWell", 0x40a040),
    (1, 0, "Activ", 0x00c000),
    (5, 0, "GatPoly", 0xd02020),
    (8, 0, "Metal1", 0x3060ff),
    (10, 0, "Metal2", 0xc040c0),
    (30, 0, "Metal3", 0x20b0b0),
    (50, 0, "Metal4", 0xb08020),
    (67, 0, "Metal5", 0x808080),
    (36, 0, "MIM", 0xffa000),
    (126, 0, "TopMetal1", 0xe0c000),
]


def draw(gds, png, width):
    """Write png, width pixels wide, of the top cell of gds."""
    if not Path(gds).is_file():
        raise FileNotFoundError(f"{gds} does not exist; run make layout first")
    layout = db.Layout()
    layout.read(str(gds))
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds} has {len(tops)} top cells, not one")
    box = tops[0].dbbox()
    height = max(1, round(width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), True)
    view.max_hier()
    for layer, datatype, name, colour in LAYERS:
        node = lay.LayerProperties()
        node.source = f"{layer}/{datatype}@{index + 1}"
        node.name = name
        node.fill_color = colour
        node.frame_color = colour
        node.dither_pattern = 1
        view.insert_layer(view.end_layers(), node)
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(str(png), width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900, help="pixels (default 900)")
    args = parser.parse_args(argv)
    draw(args.gds, args.png, args.width)
    print(f"wrote {args.png}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
