#!/usr/bin/env python3
"""Layout pictures of the core

Renders the built GDS of rx_stage2 and rx_preamp (build/layout/CELL.gds, from
make layout) into doc/layout_CELL.png with the kit's KLayout layer colours.
"""

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
CELLS = ["rx_stage2", "rx_preamp"]
LAYERS = Path(os.environ.get("PDK_ROOT", "")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# longer side of the picture in pixels
SIZE = 900


def render(cell):
    gds = ROOT / "build" / "layout" / f"{cell}.gds"
    png = ROOT / "doc" / f"layout_{cell}.png"
    if not gds.is_file():
        sys.exit(f"plot_layout: {gds} is missing, run make layout first")
    if not os.environ.get("PDK_ROOT"):
        sys.exit("plot_layout: PDK_ROOT is not set")
    if not LAYERS.is_file():
        sys.exit(f"plot_layout: the kit's layer colours {LAYERS} are missing")

    # load the layout with every level of the hierarchy shown
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    view.max_hier()
    view.zoom_fit()

    # keep the cell's aspect
    box = view.active_cellview().layout().top_cell().dbbox()
    scale = SIZE / max(box.width(), box.height())
    width = int(box.width() * scale)
    height = int(box.height() * scale)
    view.save_image(str(png), width, height)
    print(f"plot_layout: wrote {png.relative_to(ROOT)} ({width} x {height} pixels, "
          f"{box.width():.1f} um x {box.height():.1f} um)")


if __name__ == "__main__":
    for name in sys.argv[1:] or CELLS:
        render(name)
