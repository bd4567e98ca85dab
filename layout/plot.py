#!/usr/bin/env python3
"""A small PNG of the drawn core for the datasheet: the GDS with the kit's KLayout layer colours.

    $PYTHON_EXE layout/plot.py build/gds/rasqfe_csa.gds doc/csa_layout.png
"""
import os
import sys

import klayout.lay as lay


def main(gds, png, width=1000):
    view = lay.LayoutView()
    view.load_layout(gds, True)
    lyp = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    view.load_layer_props(lyp)
    view.max_hier()
    view.zoom_fit()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    box = view.box()
    height = int(width * box.height() / box.width())
    view.save_image(png, width, height)


if __name__ == "__main__":
    main(sys.argv[1], sys.argv[2])
