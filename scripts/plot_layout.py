"""Plot a GDS from build/layout/ as a PNG, with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# Layers drawn, bottom to top, as (layer, datatype); implants and markers stay off
SHOWN = [
    (64, 20),  # nwell
    (65, 20),  # diff
    (65, 44),  # tap
    (66, 20),  # poly
    (67, 20),  # li1
    (68, 20),  # met1
    (69, 20),  # met2
    (70, 20),  # met3
    (71, 20),  # met4
    (72, 20),  # met5
    (66, 44),  # licon
    (67, 44),  # mcon
    (68, 44),  # via
    (69, 44),  # via2
    (86, 20),  # p+ poly resistor implant
    (89, 44),  # mim cap
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="GDS file, for example build/layout/comparator.gds")
    parser.add_argument("png", help="PNG to write")
    parser.add_argument("--cell", help="cell to plot (default: the file's top cell)")
    parser.add_argument("--width", type=int, default=1400, help="image width in pixels")
    parser.add_argument("--layers", help="KLayout layer properties (default: the kit's sky130A.lyp)")
    args = parser.parse_args()

    layout = db.Layout()
    layout.read(args.gds)
    cell = layout.cell(args.cell) if args.cell else layout.top_cell()
    if cell is None:
        sys.exit(f"{args.gds} has no cell {args.cell}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.max_hier()
    view.active_cellview().cell = cell
    properties = args.layers or os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    if Path(properties).exists():
        view.load_layer_props(properties)
    else:
        view.add_missing_layers()

    # Keep only the drawing layers, with labels on
    wanted = set(SHOWN)
    for node in view.each_layer():
        source = node.source_layer, node.source_datatype
        node.visible = source in wanted or source[1] == 5
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "1")
    view.zoom_box(cell.dbbox().enlarged(1, 1))

    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image_with_options(args.png, args.width, height, 0, 0, 0, cell.dbbox().enlarged(1, 1), False)
    print(f"wrote {args.png}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
