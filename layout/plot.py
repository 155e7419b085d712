#!/usr/bin/env python3
# ---------------------------------------------------------------------------
# plot.py                  PNG picture of a drawn GDS
# ---------------------------------------------------------------------------

import argparse
import sys

import klayout.lay as lay

# layer, colour, fill pattern (0 solid, 1 hollow)
STYLE = [((69, 20), 0x3060ff, 5),
         ((70, 20), 0x20a040, 0),
         ((89, 44), 0xe0c020, 0),
         ((71, 20), 0xc03060, 9),
         ((69, 44), 0x000000, 0),
         ((70, 44), 0x606060, 0)]


def main():
    parser = argparse.ArgumentParser(description="Draw a GDS to a PNG file.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=900)
    options = parser.parse_args()

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.set_config("default-text-size", "2")
    view.load_layout(options.gds, False)
    view.clear_layers()
    for (number, datatype), colour, pattern in STYLE:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.fill_color = colour
        properties.frame_color = colour
        properties.dither_pattern = pattern
        view.insert_layer(view.end_layers(), properties)
    for number, datatype in [(69, 5), (70, 5), (71, 5)]:
        properties = lay.LayerPropertiesNode()
        properties.source = f"{number}/{datatype}@1"
        properties.frame_color = 0x000000
        view.insert_layer(view.end_layers(), properties)
    view.max_hier()

    box = view.active_cellview().cell.dbbox().enlarged(2, 2)
    height = round(options.width * box.height() / box.width())
    view.zoom_box(box)
    view.save_image(options.png, options.width, height)
    return 0


if __name__ == "__main__":
    sys.exit(main())
