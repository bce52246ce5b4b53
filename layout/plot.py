# GDS to PNG

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# the kit's colours where $PDK_ROOT is set, else KLayout's own
PROPERTIES = Path(os.environ.get("PDK_ROOT", "/nonexistent"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
# Implants, markers and pin shapes would cover the devices in a small picture
HIDDEN = {(235, 4), (93, 44), (94, 20), (95, 20), (86, 20), (81, 4), (66, 13)}
LIMIT = 300_000


def plot(gds, png, cell=None, width=800, height=600, box=None):
    """Render a cell of a GDS, or a box of it in um, to a PNG with the kit's layer colours.

    Returns the file's size in bytes.
    """
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(str(gds), True)
    if PROPERTIES.exists():
        view.load_layer_props(str(PROPERTIES))
    view.add_missing_layers()
    layout = view.cellview(index).layout()
    if cell:
        view.cellview(index).cell = layout.cell(cell)
    present = drawn_layers(layout)
    for node in view.each_layer():
        key = (node.source_layer, node.source_datatype)
        node.visible = key in present and key not in HIDDEN and node.source_datatype != 16
    view.max_hier()
    view.zoom_fit()
    target = db.DBox(*box) if box else view.box()
    view.save_image_with_options(str(png), width, height, 0, 0, 0, target, False)
    return Path(png).stat().st_size


def drawn_layers(layout):
    return {(layout.get_info(index).layer, layout.get_info(index).datatype) for index in layout.layer_indexes()}


def main():
    parser = argparse.ArgumentParser(description="Render a GDS cell to a small PNG.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="cell to show (default: the top cell)")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    parser.add_argument("--box", type=lambda text: [float(value) for value in text.split(",")],
                        help="region to show in um: left,bottom,right,top")
    args = parser.parse_args()
    size = plot(args.gds, args.png, args.cell, args.width, args.height, args.box)
    print(f"wrote {args.png}, {size / 1000:.0f} kB")
    if size > LIMIT:
        print(f"{args.png} is over {LIMIT // 1000} kB: make it smaller with --width and --height", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
