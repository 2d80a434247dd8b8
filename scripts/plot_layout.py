#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_layout.py  picture of a drawn block from its GDS
# ------------------------------------------------------------------------------
"""Draws the top cell of a GDS into a PNG with the kit's layer colours."""

import argparse
import os
import pathlib
import sys

import klayout.db as db
import klayout.lay as lay

LAYER_PROPERTIES = "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp"


class PlotError(Exception):
    pass


def render(gds, png, width, title=None):
    """Writes png and returns the top cell's size in um."""
    gds, png = pathlib.Path(gds), pathlib.Path(png)
    if not gds.is_file():
        raise PlotError(f"{gds}: no such GDS")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not pathlib.Path(pdk, LAYER_PROPERTIES).is_file():
        raise PlotError("PDK_ROOT does not hold the kit's layer properties")

    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise PlotError(f"{gds}: {error}") from error
    tops = layout.top_cells()
    if len(tops) != 1:
        raise PlotError(f"{gds}: expected one top cell, found {len(tops)}")
    box = tops[0].dbbox()
    if box.empty():
        raise PlotError(f"{gds}: the top cell is empty")

    # Labels and the pin purpose are hidden, because at this scale they cover
    # the drawing.
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(str(gds), False)
    view.load_layer_props(str(pathlib.Path(pdk, LAYER_PROPERTIES)))
    view.max_hier()
    properties = view.begin_layers()
    while not properties.at_end():
        node = properties.current()
        if node.source_datatype in (2, 25):
            node.visible = False
        properties.next()
    view.zoom_box(box.enlarged(box.width() * 0.02, box.height() * 0.02))
    height = max(1, round(width * box.height() / box.width()))
    png.parent.mkdir(parents=True, exist_ok=True)
    view.save_image(str(png), width, height)
    del index
    return box.width(), box.height()


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=640, help="picture width in pixels")
    args = parser.parse_args(argv)
    try:
        width, height = render(args.gds, args.png, args.width)
    except PlotError as error:
        print(f"plot_layout: {error}", file=sys.stderr)
        return 1
    print(f"{pathlib.Path(args.gds).stem}: {width:.2f} x {height:.2f} um")
    return 0


if __name__ == "__main__":
    sys.exit(main())
