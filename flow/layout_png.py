#!/usr/bin/env python3
# pharam self-test layout picture

import os
import sys

import klayout.lay as lay

SIZE = 800


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else "build/flow/results/ihp-sg13g2/pharam_bist/base/6_final.gds"
    png = sys.argv[2] if len(sys.argv) > 2 else "doc/pharam_bist_layout.png"
    if not os.path.exists(gds):
        print(f"{gds} missing, run make flow first", file=sys.stderr)
        return 1

    # draw the routed block with the kit's layer colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, False)
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    if os.path.exists(properties):
        view.load_layer_props(properties)
    view.max_hier()
    view.zoom_fit()

    view.save_image(png, SIZE, SIZE)
    print(f"wrote {png}, {os.path.getsize(png) // 1024} kB")
    return 0


if __name__ == "__main__":
    sys.exit(main())
