#!/usr/bin/env python3
# ==========================================================================
# plot_layout.py    Draws a GDS cell into a PNG
# ==========================================================================
"""Write a PNG of a drawn cell with the kit's layer colours."""

import argparse
import os
from pathlib import Path

import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("gds", type=Path)
    parser.add_argument("png", type=Path)
    parser.add_argument("--size", type=int, default=800, help="width and height in pixels")
    args = parser.parse_args()

    view = lay.LayoutView()
    view.load_layout(str(args.gds), True)
    view.load_layer_props(str(Path(os.environ["PDK_ROOT"]) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(args.png), args.size, args.size)


if __name__ == "__main__":
    main()
