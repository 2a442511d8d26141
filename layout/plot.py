#!/usr/bin/env python3
# ============================================================================
# plot.py    PNG view of the wb_core layout
# ============================================================================
# Run with KLayout's Python ($PYTHON_EXE), which has klayout.lay.

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# layers drawn, bottom first; the rest are hidden to keep the picture legible
SHOWN = ["64/20", "65/20", "65/44", "66/20", "68/20", "69/20", "89/44"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="Renders wb_core.gds into a PNG file.")
    parser.add_argument("--gds", default=str(ROOT / "build" / "gds" / "wb_core.gds"))
    parser.add_argument("--out", default=str(ROOT / "doc" / "wb_core_layout.png"))
    parser.add_argument("--width", type=int, default=720)
    args = parser.parse_args(argv)

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(str(LAYERS))
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        source = props.source.split("@")[0]
        props.visible = source in SHOWN
        if source == "89/44":
            props.dither_pattern = 1
            props.frame_color = 0x000000
            props.width = 2
        view.set_layer_properties(layer, props)
        layer.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()

    box = view.active_cellview().cell.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.out, args.width, height)
    print(f"plot: wrote {args.out} ({Path(args.out).stat().st_size // 1024} kB)")


if __name__ == "__main__":
    sys.exit(main())
