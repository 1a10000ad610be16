#!/usr/bin/env python3
"""Write a PNG plot of the comparator row's GDS, with its wells, diffusion, poly, li1 and met1 to met4.

Usage: plot_row.py GDS PNG, with a Python that has the klayout module.
"""
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

# SKY130 GDS layers, drawn bottom up
LAYERS = [
    ("nwell", 64, 20, 0x9a9a9a),
    ("diff", 65, 20, 0x2ca02c),
    ("tap", 65, 44, 0x98df8a),
    ("poly", 66, 20, 0xd62728),
    ("li1", 67, 20, 0x9467bd),
    ("met1", 68, 20, 0x1f77b4),
    ("met2", 69, 20, 0xff7f0e),
    ("met3", 70, 20, 0x17becf),
    ("met4", 71, 20, 0xbcbd22),
]
WIDTH = 900
HEIGHT = 900


def plot(gds, png):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.clear_layers()
    for name, layer, datatype, color in LAYERS:
        properties = lay.LayerPropertiesNode()
        properties.name = name
        properties.source = f"{layer}/{datatype}@{index + 1}"
        properties.fill_color = color
        properties.frame_color = color
        properties.dither_pattern = 5
        properties.transparent = True
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()
    view.zoom_fit()

    # Keep the aspect ratio of the cell, so that a tall row is not squeezed.
    box = view.cellview(index).cell.dbbox()
    if box.empty():
        raise SystemExit(f"{gds}: the top cell is empty")
    width, height = WIDTH, HEIGHT
    if box.width() > box.height():
        height = max(200, round(WIDTH * box.height() / box.width()))
    else:
        width = max(200, round(HEIGHT * box.width() / box.height()))
    view.save_image_with_options(str(png), width, height, 0, 0, 0, db.DBox(), False)


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_row.py GDS PNG")
    gds, png = (pathlib.Path(argument) for argument in sys.argv[1:])
    if not gds.is_file():
        raise SystemExit(f"{gds}: no such file")
    png.parent.mkdir(parents=True, exist_ok=True)
    plot(gds, png)


if __name__ == "__main__":
    main()
