#!/usr/bin/env python3
# ============================================================================
# layout_png.py  Generates doc/logic_layout.png from the routed GDS
# ============================================================================
# Run with the flow's Python, which has the klayout module:
#   $PYTHON_EXE flow/layout_png.py [GDS] [PNG]

import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
GDS = ROOT / "build" / "flow" / "results" / "asap7" / "cedrin_ctrl" / "base" / "6_final.gds"
PNG = ROOT / "doc" / "logic_layout.png"
SIZE_PX = 640
LIMIT_BYTES = 150_000

# Routing metal only, as GDS layer and datatype (M2 to M7 drawing). M1, fins,
# gates and diffusion would fill the picture at this size.
SHOWN = {(20, 0), (30, 0), (40, 0), (50, 0), (60, 0), (70, 0)}


def main():
    gds = Path(sys.argv[1]) if len(sys.argv) > 1 else GDS
    png = Path(sys.argv[2]) if len(sys.argv) > 2 else PNG
    properties = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "asap7" / "KLayout" / "asap7.lyp"
    for path in (gds, properties):
        if not path.exists():
            sys.exit(f"layout_png: missing {path}")

    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(str(gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()

    layers = view.begin_layers()
    while not layers.at_end():
        node = layers.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        layers.next()

    view.zoom_fit()
    view.save_image(str(png), SIZE_PX, SIZE_PX)
    size = png.stat().st_size
    if size > LIMIT_BYTES:
        sys.exit(f"layout_png: {png} is {size} bytes, over {LIMIT_BYTES}")
    print(f"wrote {png} ({size} bytes)")


if __name__ == "__main__":
    main()
