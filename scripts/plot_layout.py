#!/usr/bin/env python3
"""Comparator layout plot"""

import argparse
import pathlib

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour and fill pattern, drawn from the bottom up
LAYERS = [
    ("NWell", 31, 0xd8d8d8, 1),
    ("Activ", 1, 0x20a020, 5),
    ("GatPoly", 5, 0xd02020, 0),
    ("Metal1", 8, 0x2040ff, 9),
    ("Metal2", 10, 0xe0a000, 9),
    ("Metal3", 30, 0xa020c0, 9),
    ("Metal5", 67, 0x00a0a0, 13),
    ("MIM", 36, 0xff40ff, 13),
    ("TopMetal1", 126, 0x804000, 13),
]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/comparator.gds")
    parser.add_argument("png", nargs="?", default="doc/comparator_layout.png")
    parser.add_argument("--width", type=int, default=520, help="image width in pixels")
    args = parser.parse_args()

    # load the layout with its hierarchy flattened for display
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(args.gds, True)
    view.max_hier()

    # show the layers that tell the floorplan apart
    for name, layer, colour, pattern in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/0"
        properties.name = name
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)

    # fit the cell with a small margin and keep its aspect ratio
    layout = view.cellview(0).layout()
    box = layout.top_cell().dbbox().enlarged(0.5, 0.5)
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    pathlib.Path(args.png).parent.mkdir(parents=True, exist_ok=True)
    view.save_image(args.png, args.width, height)
    size = pathlib.Path(args.png).stat().st_size
    print(f"plot_layout: wrote {args.png}, {args.width} x {height} pixels, {size // 1024} kB")


if __name__ == "__main__":
    main()
