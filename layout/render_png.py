#!/usr/bin/env python3
"""Picture of the OTA core layout"""

import os
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: render_png.py LAYOUT.gds OUT.png")
    source, target = sys.argv[1:]
    if not os.path.isfile(source):
        sys.exit(f"render_png: no such layout: {source}")
    view = lay.LayoutView()
    view.load_layout(source, 0)
    if os.path.isfile(LAYER_PROPERTIES):
        view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.zoom_fit()

    # Keep the picture's aspect that of the layout
    box = view.cellview(0).layout().top_cell().dbbox()
    height = 1200
    width = max(200, int(height * box.width() / box.height()))
    view.save_image(target, width, height)
    print(f"render_png: {target} written, {width} x {height}")


if __name__ == "__main__":
    main()
