#!/usr/bin/env python3
"""PNG of a drawn cell with the kit's layer colours: layout/plot.py GDS PNG [--width PIXELS]."""

import argparse
import os

import klayout.lay as lay

# diffusion, poly, local interconnect and the metals; implants, wells and markers are left out so
# that the wiring reads
SHOWN = {(64, 20), (65, 20), (65, 44), (66, 20), (66, 13), (67, 20), (68, 20), (69, 20), (70, 20),
         (71, 20), (89, 44)}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    args = parser.parse_args()
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SystemExit("PDK_ROOT is not set: the kit's layer colours are read from it")
    layers = os.path.join(pdk, "sky130A", "libs.tech", "klayout", "tech", "sky130A.lyp")
    if not os.path.isfile(layers):
        raise SystemExit(f"no layer properties at {layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in SHOWN
        it.next()
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    box = view.active_cellview().cell.dbbox()
    height = round(args.width * box.height() / box.width())
    view.resize(args.width, height)
    view.zoom_box(box.enlarged(0.02 * box.width(), 0.02 * box.width()))
    view.save_image(args.png, args.width, height)
    print(f"{args.png}: {args.width} x {height} pixels")


if __name__ == "__main__":
    main()
