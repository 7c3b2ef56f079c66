#!/usr/bin/env python3
"""Makes the PNG of the pump_branch layout for the documentation (doc/pump_branch_layout.png).

Run with the Python that has the klayout module, from the project's root, after
layout/pump_branch.tcl has written build/layout/pump_branch.gds:
    $PYTHON_EXE layout/pump_branch_png.py [gds] [png]
"""

import sys

import klayout.db as db
import klayout.lay as lay

GDS = sys.argv[1] if len(sys.argv) > 1 else "build/layout/pump_branch.gds"
PNG = sys.argv[2] if len(sys.argv) > 2 else "doc/pump_branch_layout.png"

# layer/datatype, colour, dither pattern index; drawn in this order
LAYERS = [
    ((64, 20), 0x8080FF, 1, "nwell"),
    ((65, 20), 0x00CC66, 0, "diff"),
    ((65, 44), 0x00CC66, 2, "tap"),
    ((66, 20), 0xFF0000, 0, "poly"),
    ((67, 20), 0xCC99FF, 2, "li1"),
    ((68, 20), 0x3366FF, 3, "met1"),
    ((69, 20), 0xFF66CC, 4, "met2"),
    ((70, 20), 0x00CCCC, 5, "met3"),
    ((89, 44), 0x996633, 1, "capm"),
    ((71, 20), 0xFFCC00, 6, "met4"),
]


def main():
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    index = view.load_layout(GDS, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    view.clear_layers()
    for (layer, datatype), colour, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@{index + 1}"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = dither
        props.transparent = True
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    width = 1200
    height = max(200, int(width * box.height() / box.width()) + 40)
    view.save_image(PNG, width, height)
    print(f"{PNG}: {width} x {height} pixels, cell {box.width():.1f} x {box.height():.1f} um")


if __name__ == "__main__":
    main()
