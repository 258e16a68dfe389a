#!/usr/bin/env python3
# one PNG a drawn cell, from its GDS (make layout first):
#   python3 scripts/plot_layout.py build/layout/ec_blh_gm.gds doc/ec_blh_gm.png
#   python3 scripts/plot_layout.py build/layout/ec_blh_buffer.gds doc/ec_blh_buffer.png --width 1400
# (make pictures runs both)
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# drawn layers of the kit, back to front
LAYERS = [
    ((64, 20), "#b0d0ff", "nwell"),
    ((65, 20), "#40b040", "diffusion"),
    ((66, 20), "#d04040", "poly"),
    ((67, 20), "#a060c0", "local interconnect"),
    ((68, 20), "#4060e0", "metal 1"),
    ((69, 20), "#e080c0", "metal 2"),
    ((70, 20), "#40c0c0", "metal 3"),
    ((89, 44), "#c0a000", "mim"),
    ((71, 20), "#806020", "metal 4"),
]


def plot(gds, png, width=900):
    if not os.path.isfile(gds):
        raise FileNotFoundError(gds)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(gds, True)
    layout = view.cellview(index).layout()
    if layout.top_cell() is None:
        raise ValueError(f"{gds}: no top cell")
    view.clear_layers()
    for (layer, datatype), colour, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = 5
        view.insert_layer(view.end_layers(), props)
    # labels
    props = lay.LayerPropertiesNode()
    props.source = "70/16@1"
    props.frame_color = 0x000000
    view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, int(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args(argv)
    plot(args.gds, args.png, args.width)


if __name__ == "__main__":
    sys.exit(main())
