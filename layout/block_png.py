#!/usr/bin/env python3
# pharam block picture

import argparse
import os

import klayout.db as db
import klayout.lay as lay


def kit_view(layout, top):
    """A view of one cell on a white ground, in the kit's layer colours, with no text."""
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = top
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    return view


def main():
    parser = argparse.ArgumentParser(description="Draw one block of a GDS into a PNG")
    parser.add_argument("gds")
    parser.add_argument("cell")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=800)
    parser.add_argument("--height", type=int, default=600)
    parser.add_argument("--side", action="store_true", help="turn the block by 270 degrees")
    args = parser.parse_args()

    # place the block, turned on its side if asked
    layout = db.Layout()
    layout.read(args.gds)
    block = layout.cell(args.cell)
    if block is None:
        raise SystemExit(f"no cell {args.cell} in {args.gds}")
    top = layout.create_cell(f"{args.cell}_picture")
    rotation = db.Trans.R270 if args.side else db.Trans.R0
    top.insert(db.CellInstArray(block.cell_index(), db.Trans(rotation)))

    # draw it with the kit's layer colours
    view = kit_view(layout, top)
    view.max_hier()
    view.zoom_fit()

    view.save_image(args.png, args.width, args.height)
    print(f"wrote {args.png}, {os.path.getsize(args.png) // 1024} kB")


if __name__ == "__main__":
    main()
