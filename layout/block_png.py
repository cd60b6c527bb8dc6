#!/usr/bin/env python3
# pharam column picture

import os
import sys

import klayout.db as db
import klayout.lay as lay

WIDTH = 2400
HEIGHT = 150


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pharam_column.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/pharam_column.png"

    # Turn the column on its side, pins at the left, so the picture is wide
    layout = db.Layout()
    layout.read(gds)
    column = layout.cell("pharam_column")
    side = layout.create_cell("pharam_column_side")
    side.insert(db.CellInstArray(column.cell_index(), db.Trans(db.Trans.R270)))

    # Draw it with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.show_layout(layout, False)
    view.active_cellview().cell = side
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    view.save_image(png, WIDTH, HEIGHT)
    print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")


if __name__ == "__main__":
    main()
