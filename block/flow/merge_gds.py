"""Writes a block's GDS from its routed DEF, with the cells' own GDS in place of their LEF abstracts."""

import argparse
import os
import sys

import klayout.db as db


def merge(definition, design, lefs, layer_map, cell_gds, output):
    options = db.LoadLayoutOptions()
    options.lefdef_config.map_file = layer_map
    # KLayout reads a relative LEF path from the DEF's folder
    options.lefdef_config.lef_files = [os.path.abspath(path) for path in lefs]
    options.lefdef_config.read_lef_with_def = False

    layout = db.Layout()
    layout.read(definition, options)
    if not layout.has_cell(design):
        raise SystemExit(f"merge_gds: {definition} has no design {design}")
    top = layout.cell(design)

    # Clear the abstracts of every master, so that only the cells' GDS fills them. KLayout names the vias of the DEF VIA_*.
    masters = {layout.cell(index).name for index in top.called_cells()}
    for name in masters:
        if not name.startswith("VIA_"):
            layout.cell(name).clear()
    for path in cell_gds:
        layout.read(path)

    merged = db.Layout()
    merged.dbu = layout.dbu
    merged.create_cell(design).copy_tree(top)

    errors = []
    for cell in merged.each_cell():
        if cell.name != design and cell.is_empty():
            errors.append(f"cell {cell.name} has no GDS")
        if cell.name != design and cell.parent_cells() == 0:
            errors.append(f"cell {cell.name} is placed nowhere")
    if errors:
        raise SystemExit("merge_gds: " + "; ".join(errors))

    merged.write(output)
    print(f"merge_gds: {output} holds {design} with {len(masters)} cells and vias")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--def", dest="definition", required=True)
    parser.add_argument("--design", required=True)
    parser.add_argument("--lef", nargs="+", required=True, help="technology LEF first, then the site and cells")
    parser.add_argument("--map", required=True, help="the kit's layer map")
    parser.add_argument("--gds", nargs="+", required=True, help="the cells' GDS")
    parser.add_argument("-o", "--output", required=True)
    args = parser.parse_args()
    merge(args.definition, args.design, args.lef, args.map, args.gds, args.output)


if __name__ == "__main__":
    sys.exit(main())
