#!/usr/bin/env python3
"""Picture of rx_logic's routed layout from a flow run, drawn with KLayout's own renderer.

usage: $PYTHON_EXE flow/plot_layout.py WORK OUT.png   (WORK is flow/run's folder)
Generator of doc/plots/rx_logic_layout.png.
"""

import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIXELS = 900


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    work, out = Path(sys.argv[1]), Path(sys.argv[2])
    gds = work / "results" / "asap7" / "rx_logic" / "base" / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"{gds} is missing; run flow/run first")
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))
    view.max_hier()
    view.zoom_fit()

    # the layout is square, as its floorplan
    box = view.active_cellview().cell.dbbox()
    height = round(PIXELS * box.height() / box.width())
    view.save_image_with_options(str(out), PIXELS, height, 0, 0, 0, db.DBox(), False)
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
