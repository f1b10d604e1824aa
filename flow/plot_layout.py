#!/usr/bin/env python3
"""Routed layout picture"""

import argparse
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

WIDTH = 900

# routing layers of the asap7 GDS, bottom first, with their colours
METALS = [(19, "M1", "#4a78c8"), (20, "M2", "#d04040"), (30, "M3", "#40a040"), (40, "M4", "#c08a20"),
          (50, "M5", "#8a40c0"), (60, "M6", "#20a0a0"), (70, "M7", "#606060")]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", help="the flow's 6_final.gds")
    parser.add_argument("png", help="picture to write")
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        print(f"no layout at {gds}", file=sys.stderr)
        return 1

    # Show the routing layers alone, because the cells' own layers hide the wiring at this size.
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    for number, name, colour in METALS:
        node = lay.LayerPropertiesNode()
        node.source = f"{number}/0@1"
        node.name = name
        node.fill_color = node.frame_color = int(colour[1:], 16)
        node.dither_pattern = 2
        view.insert_layer(view.end_layers(), node)
    view.max_hier()
    view.zoom_fit()

    # square die, so the picture is square too
    box = view.cellview(index).cell.dbbox()
    height = round(WIDTH * box.height() / box.width())
    print(f"# {view.cellview(index).cell.name}: {box.width():.2f} x {box.height():.2f} um")
    view.save_image(args.png, WIDTH, height)
    print(f"# wrote {args.png} ({Path(args.png).stat().st_size // 1024} kB)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
