#!/usr/bin/env python3
"""Picture of a drawn cell from its GDS, in the kit's layer colours, for the datasheet."""

import argparse
import os
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

LAYERS = "sky130A/libs.tech/klayout/tech/sky130A.lyp"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--cell", help="top cell (default: the GDS's only top cell)")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set, so the kit's layer colours cannot be found")

    layout = db.Layout()
    layout.read(args.gds)
    tops = [cell for cell in layout.top_cells() if args.cell in (None, cell.name)]
    if len(tops) != 1:
        raise RuntimeError(f"{args.gds} has {len(tops)} top cells named {args.cell or 'anything'}")
    box = tops[0].dbbox()
    height = max(1, round(args.width * box.height() / box.width()))

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds)
    view.load_layer_props(str(Path(root, LAYERS)))
    view.select_cell(tops[0].cell_index(), 0)
    view.max_hier()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    view.save_image(args.png, args.width, height)
    print(f"{tops[0].name}: {box.width():.2f} x {box.height():.2f} um, {box.width() * box.height():.1f} um^2")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (RuntimeError, OSError) as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        sys.exit(1)
