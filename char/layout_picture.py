import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

# The kit's layer colours, read where the kit keeps them
PROPERTIES = Path("sky130A/libs.tech/klayout/tech/sky130A.lyp")

# Markers and implants that cover the devices in the picture: thick oxide,
# the n-tip implant, both source-drain implants and npc
HIDDEN = {(75, 20), (125, 20), (93, 44), (94, 20), (95, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description="A PNG of a cell's GDS in the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("--cell", required=True)
    parser.add_argument("--pdk-root", required=True)
    parser.add_argument("--output", required=True)
    parser.add_argument("--width", type=int, default=1200)
    args = parser.parse_args(argv)

    gds = Path(args.gds)
    properties = Path(args.pdk_root) / PROPERTIES
    for path, what in ((gds, "GDS"), (properties, "layer properties")):
        if not path.is_file():
            print(f"layout_picture: no {what} file {path}", file=sys.stderr)
            return 1

    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    layout = view.cellview(0).layout()
    cell = layout.cell(args.cell)
    if cell is None:
        print(f"layout_picture: {gds} has no cell {args.cell}", file=sys.stderr)
        return 1
    view.select_cell(cell.cell_index(), 0)
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in HIDDEN:
            layer.visible = False
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = cell.dbbox()
    height = max(1, round(args.width * box.height() / box.width()))
    view.save_image(args.output, args.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
