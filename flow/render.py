#!/usr/bin/env python3
"""Trim register layout picture"""

import sys

import klayout.lay as lay

# layers shown, lowest first, with their colours
SHOWN = [
    ((64, 20), 0x2060ff, "nwell"), ((65, 20), 0x00c000, "diff"), ((66, 20), 0xff2020, "poly"),
    ((67, 20), 0xd0a0ff, "li1"), ((68, 20), 0x3080ff, "met1"), ((69, 20), 0xff40ff, "met2"),
    ((70, 20), 0x40e0e0, "met3"), ((71, 20), 0xffe040, "met4"), ((72, 20), 0xffffff, "met5"),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    view = lay.LayoutView()
    view.set_config("background-color", "#000000")
    view.set_config("text-visible", "false")
    view.set_config("grid-visible", "false")
    index = view.load_layout(gds, False)
    view.clear_layers()

    # draw the routing over the cells
    for (layer, datatype), colour, name in SHOWN:
        props = lay.LayerPropertiesNode()
        props.source = "%d/%d@%d" % (layer, datatype, index + 1)
        props.name = name
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 5 if layer in (64, 72) else 1
        props.transparent = True
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, 480, 480)
    print("flow-png: wrote %s" % png)


if __name__ == "__main__":
    main()
