"""Writes a PNG of the op-amp's layout from its GDS with KLayout."""

import sys

import klayout.db as db
import klayout.lay as lay

# GDS layer, colour and fill pattern of each layer drawn; the rest is left out to keep the floorplan readable
LAYERS = [
    ((64, 20), 0x7FA2D9, 0, "nwell"),
    ((65, 20), 0x33AA33, 0, "diff"),
    ((65, 44), 0x888833, 0, "tap"),
    ((66, 20), 0xCC3333, 0, "poly"),
    ((68, 20), 0x3366FF, 1, "met1"),
    ((69, 20), 0xCC66CC, 1, "met2"),
    ((70, 20), 0x33CCCC, 1, "met3"),
    ((71, 20), 0xEEAA22, 1, "met4"),
    ((89, 44), 0x996633, 1, "capm"),
]


def main(argv):
    if len(argv) != 3:
        print("usage: picture.py LAYOUT.gds OUTPUT.png", file=sys.stderr)
        return 2
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(argv[1], True)
    view.clear_layers()
    for (layer, datatype), colour, pattern, name in LAYERS:
        props = lay.LayerPropertiesNode()
        props.source = f"{layer}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = pattern
        props.name = name
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(argv[2], 1200, 900)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
