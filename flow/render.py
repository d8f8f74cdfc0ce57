#!/usr/bin/env python3
"""Trim register layout picture"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "layout"))
from render import render  # noqa: E402

# layers shown, lowest first, with their colours
# The routing is drawn over the cells, and met5 is dithered so that the cells show through it.
SHOWN = [
    ((64, 20), 0x2060ff, "nwell"), ((65, 20), 0x00c000, "diff"), ((66, 20), 0xff2020, "poly"),
    ((67, 20), 0xd0a0ff, "li1"), ((68, 20), 0x3080ff, "met1"), ((69, 20), 0xff40ff, "met2"),
    ((70, 20), 0x40e0e0, "met3"), ((71, 20), 0xffe040, "met4"), ((72, 20), 0xffffff, "met5"),
]


def main():
    gds, png = sys.argv[1], sys.argv[2]
    render(gds, png, SHOWN, (64, 72), 480, 480)
    print("flow-png: wrote %s" % png)


if __name__ == "__main__":
    main()
