"""Render a drawn block's GDS to a small PNG with KLayout's Python module."""

import argparse
import sys

import klayout.db as db
import klayout.lay as lay

# layer, colour, dither pattern (KLayout's own index)
LAYERS = [
    ((64, 20), "#3c8c3c", 1, "nwell"),
    ((65, 20), "#2f6f2f", 5, "diff"),
    ((66, 20), "#c03030", 5, "poly"),
    ((67, 20), "#8050c0", 5, "li1"),
    ((68, 20), "#3070d0", 2, "met1"),
    ((69, 20), "#d060b0", 3, "met2"),
    ((70, 20), "#40b0b0", 9, "met3"),
    ((89, 44), "#e0a020", 1, "capm"),
    ((71, 20), "#705020", 2, "met4"),
]


def render(gds, png, width):
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    index = view.load_layout(gds, True)
    view.max_hier()
    layout = view.cellview(index).layout()
    for (layer, datatype), colour, dither, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.name = name
        props.fill_color = int(colour[1:], 16)
        props.frame_color = int(colour[1:], 16)
        props.dither_pattern = dither
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.remove_unused_layers()
    view.zoom_fit()
    box = layout.top_cell().dbbox()
    height = max(1, round(width * box.height() / box.width()))
    view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds", nargs="?", default="build/layout/mr_core.gds")
    parser.add_argument("png", nargs="?", default="doc/mr_core_layout.png")
    parser.add_argument("--width", type=int, default=1400)
    arguments = parser.parse_args()
    render(arguments.gds, arguments.png, arguments.width)
    return 0


if __name__ == "__main__":
    sys.exit(main())
