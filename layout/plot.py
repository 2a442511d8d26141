#!/usr/bin/env python3
# ============================================================================
# plot.py    PNG views of the wb_core and wb_analog layouts
# ============================================================================
# Run with KLayout's Python ($PYTHON_EXE), which has klayout.lay.

import argparse
import os
import sys
from pathlib import Path

import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent
LAYERS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"

# Layers drawn, bottom first; the rest are hidden to keep the picture
# legible. The macro adds its met3 tracks and met4 risers and rings.
VIEWS = {
    "wb_core":   {"width": 720, "shown": ["64/20", "65/20", "65/44", "66/20", "68/20", "69/20", "89/44"]},
    "wb_analog": {"width": 520, "shown": ["64/20", "65/20", "66/20", "68/20", "69/20", "70/20", "71/20",
                                          "89/44"]},
}


def render(gds, out, width, shown):
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    view.load_layer_props(str(LAYERS))
    layer = view.begin_layers()
    while not layer.at_end():
        props = layer.current()
        source = props.source.split("@")[0]
        props.visible = source in shown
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
    height = int(width * box.height() / box.width())
    view.save_image(str(out), width, height)
    print(f"plot: wrote {out} ({Path(out).stat().st_size // 1024} kB)")


def main(argv=None):
    parser = argparse.ArgumentParser(description="Renders the drawn layouts into PNG files.")
    parser.add_argument("cells", nargs="*", help=f"any of {', '.join(VIEWS)} (default: all)")
    parser.add_argument("--gds", help="layout to render, with a single cell (default build/gds/CELL.gds)")
    parser.add_argument("--out", help="picture to write, with a single cell (default doc/CELL_layout.png)")
    parser.add_argument("--width", type=int, help="width in pixels")
    args = parser.parse_args(argv)
    cells = args.cells or list(VIEWS)
    if set(cells) - set(VIEWS):
        parser.error(f"no view of {', '.join(sorted(set(cells) - set(VIEWS)))}")
    if len(cells) > 1 and (args.gds or args.out):
        parser.error("--gds and --out need a single cell")

    for cell in cells:
        view = VIEWS[cell]
        gds = args.gds or ROOT / "build" / "gds" / f"{cell}.gds"
        out = args.out or ROOT / "doc" / f"{cell}_layout.png"
        render(gds, out, args.width or view["width"], view["shown"])


if __name__ == "__main__":
    sys.exit(main())
