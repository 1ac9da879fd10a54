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

PIXELS = 600

# routing metals M2 to M7 (drawing datatype) in colours of their own; M1 and the cells'
# own layers would hide them
ROUTING_COLOURS = {20: 0x3b7dd8, 30: 0x3fae49, 40: 0xd8433b, 50: 0xe0c030, 60: 0xb04fc8, 70: 0x40c8c8}


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    work, out = Path(sys.argv[1]), Path(sys.argv[2])
    gds = work / "results" / "asap7" / "rx_logic" / "base" / "6_final.gds"
    if not gds.is_file():
        sys.exit(f"{gds} is missing; run flow/run first")
    layers = Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(layers))

    # the top cell's wires over the cells' outlines
    node = view.begin_layers()
    while not node.at_end():
        props = node.current()
        colour = ROUTING_COLOURS.get(props.source_layer)
        props.visible = colour is not None and props.source_datatype == 0
        if props.visible:
            props.fill_color = props.frame_color = colour
            props.dither_pattern = 0
        view.set_layer_properties(node, props)
        node.next()
    view.min_hier_levels = 0
    view.max_hier_levels = 1
    view.zoom_fit()

    # the layout is square, as its floorplan
    box = view.active_cellview().cell.dbbox()
    height = round(PIXELS * box.height() / box.width())
    view.save_image_with_options(str(out), PIXELS, height, 0, 0, 0, db.DBox(), False)
    print(f"{out}: {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
