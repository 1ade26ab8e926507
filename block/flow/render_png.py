"""Draws a block's merged GDS into a small PNG with the kit's layer colours."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay


def render(gds, design, layers, output, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if not layout.has_cell(design):
        raise SystemExit(f"render_png: {gds} has no cell {design}")
    view.select_cell(layout.cell(design).cell_index(), index)
    view.load_layer_props(layers)
    view.max_hier()
    view.zoom_fit()

    box = layout.cell(design).dbbox()
    height = round(width * box.height() / box.width())
    view.save_image_with_options(output, width, height, 0, 1, 0, db.DBox(), False)
    print(f"render_png: {output}, {width} x {height} px")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("--design", required=True)
    parser.add_argument("--layers", required=True, help="the kit's KLayout layer properties")
    parser.add_argument("--width", type=int, default=480)
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    render(args.gds, args.design, args.layers, args.output, args.width)


if __name__ == "__main__":
    sys.exit(main())
