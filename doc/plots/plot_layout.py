#!/usr/bin/env python3
"""Layout of the drawn line from its GDS (doc/plots/line_layout.png).

Usage, after `make layout`: $PYTHON_EXE doc/plots/plot_layout.py [build/layout/line.gds]
"""
import os
import sys

import klayout.lay as lay

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
LYP = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A", "libs.tech", "klayout", "tech",
                   "sky130A.lyp")


def main():
    gds = sys.argv[1] if len(sys.argv) > 1 else os.path.join(ROOT, "build", "layout", "line.gds")
    out = os.path.join(ROOT, "doc", "plots", "line_layout.png")
    if not os.path.exists(gds):
        sys.exit(f"no layout at {gds}: run make layout first")

    # load the GDS with the kit's layer colours
    view = lay.LayoutView()
    view.load_layout(gds, True)
    if os.path.exists(LYP):
        view.load_layer_props(LYP)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")

    # write a wide, short image, as the block is a single row
    box = view.cellview(0).layout().top_cell().dbbox().enlarged(1.0, 1.0)
    width = 2400
    height = int(width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(out, width, height)
    print(f"wrote {out} ({width} x {height} px) from {gds}")


if __name__ == "__main__":
    main()
