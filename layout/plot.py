#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot.py                  picture of the drawn core for the docs
# ------------------------------------------------------------------------------
import os
import sys
from pathlib import Path

import klayout.lay

ROOT = Path(__file__).resolve().parent.parent
LAYOUT = ROOT / "build" / "gds" / "pc_core.gds"
PICTURE = ROOT / "doc" / "pc_core_layout.png"
COLOURS = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"

WIDTH  = 1600    # pixels
HEIGHT = 420
HIDDEN = {"TEXT", "HeatTrans", "HeatRes", "Substrate"}   # markers that only clutter


def main():
    if not LAYOUT.exists():
        sys.exit(f"{LAYOUT.relative_to(ROOT)} is missing: run layout/pc_core.py first")
    view = klayout.lay.LayoutView()
    view.load_layout(str(LAYOUT), True)
    view.load_layer_props(COLOURS)
    for layer in view.each_layer():
        if layer.name.split(".")[0] in HIDDEN:
            layer.visible = False
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(PICTURE), WIDTH, HEIGHT)
    print(f"{PICTURE.relative_to(ROOT)}: {PICTURE.stat().st_size // 1024} kB")


if __name__ == "__main__":
    main()
