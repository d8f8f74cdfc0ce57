#!/usr/bin/env python3
"""Core layout picture"""

import sys

import klayout.lay as lay

# layers shown, lowest first, with their colours
SHOWN = [
    ((64, 20), 0x2060ff, "nwell"), ((65, 20), 0x00c000, "diff"), ((65, 44), 0x80ff80, "tap"),
    ((66, 20), 0xff2020, "poly"), ((86, 20), 0xffa0a0, "rpm"), ((67, 20), 0xd0a0ff, "li1"),
    ((68, 20), 0x3080ff, "met1"), ((69, 20), 0xff40ff, "met2"), ((70, 20), 0x40e0e0, "met3"),
    ((89, 44), 0xffffff, "capm"), ((71, 20), 0xffe040, "met4"),
]


def render(gds, png, shown, hatched, width, height):
    """Write a picture of gds with the layers shown, the hatched ones dithered."""
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()
    for (layer, datatype), colour, name in shown:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (layer, datatype, index + 1)
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in hatched else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


def main():
    gds, png = sys.argv[1], sys.argv[2]
    render(gds, png, SHOWN, (64, 86), 700, 940)
    print("layout-png: wrote %s" % png)


if __name__ == "__main__":
    main()
