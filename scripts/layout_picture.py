#!/usr/bin/env python3
"""Renders a drawn block to a small PNG with the kit's layer colours."""

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

# wells, diffusion and poly, then the metals that carry the straps
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--pixels", type=int, default=640)
    args = parser.parse_args(argv)

    properties = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if not args.gds.is_file() or not properties.is_file():
        missing = args.gds if not args.gds.is_file() else properties
        print(f"layout_picture: {missing} is missing", file=sys.stderr)
        return 1

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(properties))
    view.max_hier()
    for layer in view.each_layer():
        layer.visible = (layer.source_layer, layer.source_datatype) in SHOWN
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = view.cellview(0).cell.dbbox()
    height = round(args.pixels * box.height() / box.width())
    args.png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(args.png), args.pixels, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
