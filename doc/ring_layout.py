#!/usr/bin/env python3
"""Draws the ring cell's GDS as a PNG, layers in colour and ports labelled.

Run with the Python that holds KLayout's module: $PYTHON_EXE doc/ring_layout.py GDS PNG
"""

import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

PIXELS_PER_UM = 20

# (layer, datatype), fill colour, stipple (0 solid, 1 hollow, others hatched)
LAYERS = [
    ((64, 20), 0xC8E6C9, 2),
    ((65, 20), 0x2E7D32, 0),
    ((65, 44), 0x1B5E20, 0),
    ((66, 20), 0xD32F2F, 0),
    ((67, 20), 0x8E24AA, 1),
    ((68, 20), 0x1E88E5, 1),
    ((69, 20), 0xEF6C00, 1),
    ((70, 20), 0x00ACC1, 1),
    ((89, 44), 0xFBC02D, 0),
    ((71, 20), 0x6D4C41, 1),
]
LABELS = [(68, 5), (69, 5), (70, 5), (71, 5)]


def ports(layout):
    top = layout.top_cell()
    names = []
    for layer, datatype in LABELS:
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        names += [shape.text.string for shape in top.shapes(index).each() if shape.is_text()]
    return names


def draw(gds, png):
    if not Path(gds).is_file():
        raise SystemExit(f"ring_layout.py: no GDS at {gds}")
    layout = db.Layout()
    try:
        layout.read(str(gds))
    except RuntimeError as error:
        raise SystemExit(f"ring_layout.py: {gds}: {error}")
    if layout.top_cell() is None:
        raise SystemExit(f"ring_layout.py: {gds} has no single top cell")
    if not ports(layout):
        raise SystemExit(f"ring_layout.py: {gds} has no port labels")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "0.6")
    view.set_config("text-color", "#000000")
    view.load_layout(str(gds), True)
    view.max_hier()
    view.clear_layers()
    for (layer, datatype), colour, stipple in LAYERS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = stipple
        view.insert_layer(view.end_layers(), properties)
    for layer, datatype in LABELS:
        properties = lay.LayerProperties()
        properties.source = f"{layer}/{datatype}@1"
        properties.frame_color = 0x000000
        view.insert_layer(view.end_layers(), properties)

    box = layout.top_cell().dbbox().enlarged(1.0, 1.0)
    view.zoom_box(box)
    width = round(box.width() * PIXELS_PER_UM)
    height = round(box.height() * PIXELS_PER_UM)
    view.save_image(str(png), width, height)
    if not Path(png).is_file():
        raise SystemExit(f"ring_layout.py: no image written to {png}")


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: ring_layout.py GDS PNG")
    draw(sys.argv[1], sys.argv[2])


if __name__ == "__main__":
    main()
