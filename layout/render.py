#!/usr/bin/env python3
"""Layout pictures"""

import argparse
import json

import klayout.db as db
import klayout.lay as lay

# layers shown, lowest first, with their colours
SHOWN = [
    ((64, 20), 0x2060ff, "nwell"), ((65, 20), 0x00c000, "diff"), ((65, 44), 0x80ff80, "tap"),
    ((66, 20), 0xff2020, "poly"), ((86, 20), 0xffa0a0, "rpm"), ((67, 20), 0xd0a0ff, "li1"),
    ((68, 20), 0x3080ff, "met1"), ((69, 20), 0xff40ff, "met2"), ((70, 20), 0x40e0e0, "met3"),
    ((89, 44), 0xffffff, "capm"), ((71, 20), 0xffe040, "met4"),
]

# labels and scale bar, drawn on layers that no kit uses and never written to a file
TEXT_LAYER = (1000, 0)
LEADER_LAYER = (1000, 1)
TEXT_UM = 7.0 / 0.7         # magnification of the stroke font for capitals 7 um high
LINE_UM = 7.0 * 1.8         # pitch of label lines
GAP_UM = 6.0


def text(string, x, y, dbu, vertical=False):
    """Return a string in the stroke font from x, centred on y (on x when vertical), in database units."""
    generator = db.TextGenerator.default_generator()
    region = db.Region()
    for number, line in enumerate(string.split("\n")):
        region += generator.text(line, dbu, TEXT_UM).moved(0, -round(number * LINE_UM / dbu))
    if vertical:
        region.transform(db.Trans(db.Trans.R90))
        bounds = region.bbox()
        return region.moved(round(x / dbu) - bounds.center().x, round(y / dbu) - bounds.center().y)
    bounds = region.bbox()
    first_line = generator.text(string.split("\n")[0], dbu, TEXT_UM).bbox()
    return region.moved(round(x / dbu) - bounds.left, round(y / dbu) - first_line.center().y)


def crossings(parts, own, y):
    """Count the parts that a leader from the right edge of own at height y passes over."""
    x1, _, x2, _ = own["box"]
    count = 0
    for other in parts:
        ox1, oy1, ox2, oy2 = other["box"]
        if other is not own and ox2 > x2 and oy1 < y < oy2:
            count += 1
    return count


def place_labels(parts, column_x, bottom, top):
    """Give each right-hand label a height near its part, at least one line apart, and its anchor."""
    placed = []
    for part in parts:
        if part["side"] != "right":
            continue
        x1, y1, x2, y2 = part["box"]

        # anchor on the right edge, where the leader passes over the fewest other parts
        heights = [y1 + (y2 - y1) * k / 10 for k in range(2, 9)]
        anchor_y = min(heights, key=lambda y: (crossings(parts, part, y), abs(y - (y1 + y2) / 2)))
        lines = part["name"].count("\n") + 1
        placed.append({"name": part["name"], "anchor": (x2, anchor_y), "y": anchor_y, "lines": lines})

    # spread the labels top down, then pull them back up from the bottom
    placed.sort(key=lambda label: -label["y"])
    for above, label in zip(placed, placed[1:]):
        room = LINE_UM * (above["lines"] + label["lines"]) / 2
        label["y"] = min(label["y"], above["y"] - room)
    placed[-1]["y"] = max(placed[-1]["y"], bottom + LINE_UM * placed[-1]["lines"] / 2)
    for below, label in zip(placed[::-1], placed[-2::-1]):
        room = LINE_UM * (below["lines"] + label["lines"]) / 2
        label["y"] = max(label["y"], below["y"] + room)
    if placed[0]["y"] > top:
        raise SystemExit("render: the labels do not fit beside the layout")
    for label in placed:
        label["text_y"] = label["y"] + LINE_UM * (label["lines"] - 1) / 2
    return placed


def annotate(layout, cell, parts, scale_um):
    """Draw the part labels with their leaders and a scale bar; return the box to show."""
    dbu = layout.dbu
    bounds = cell.dbbox()
    labels = layout.layer(*TEXT_LAYER)
    leaders = layout.layer(*LEADER_LAYER)
    column_x = bounds.right + 2 * GAP_UM
    scale_y = bounds.bottom + 4.0
    shown = db.DBox(bounds)

    for label in place_labels(parts, column_x, scale_y + 3 * LINE_UM / 2, bounds.top):
        region = text(label["name"], column_x, label["text_y"], dbu)
        cell.shapes(labels).insert(region)
        shown += region.bbox().to_dtype(dbu)
        ax, ay = label["anchor"]
        path = db.DPath([db.DPoint(ax + 0.8, ay), db.DPoint(column_x - 1.5, label["y"])], 0.6)
        cell.shapes(leaders).insert(path)
        cell.shapes(leaders).insert(db.DBox(ax - 1.2, ay - 1.2, ax + 1.2, ay + 1.2))

    for part in parts:
        if part["side"] == "left":
            x1, y1, _, y2 = part["box"]
            region = text(part["name"], x1 - GAP_UM - 4.0, (y1 + y2) / 2, dbu, vertical=True)
            cell.shapes(labels).insert(region)
            shown += region.bbox().to_dtype(dbu)

    # scale bar with end ticks at the lower right
    if scale_um:
        bar = db.DBox(column_x, scale_y, column_x + scale_um, scale_y + 1.2)
        cell.shapes(labels).insert(bar)
        for x in (column_x, column_x + scale_um - 1.0):
            cell.shapes(labels).insert(db.DBox(x, scale_y, x + 1.0, scale_y + 4.0))
        region = text("%g um" % scale_um, column_x + scale_um + GAP_UM, scale_y + 2.0, dbu)
        cell.shapes(labels).insert(region)
        shown += region.bbox().to_dtype(dbu)
    return shown.enlarged(GAP_UM, GAP_UM)


def render(gds, png, shown, hatched, width, height, parts=None, scale_um=None):
    """Write a picture of gds with the layers shown, the hatched ones dithered, and any labels."""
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

    # labels over the layers, in the loaded copy only
    target = None
    if parts or scale_um:
        cellview = view.cellview(index)
        target = annotate(cellview.layout(), cellview.cell, parts or [], scale_um)
        for (layer, datatype), colour in ((LEADER_LAYER, 0xb0b0b0), (TEXT_LAYER, 0xffffff)):
            props = lay.LayerPropertiesNode()
            props.source = "%d/%d@%d" % (layer, datatype, index + 1)
            props.fill_color = colour
            props.frame_color = colour
            props.dither_pattern = 0
            view.insert_layer(view.end_layers(), props)

    # a labelled picture keeps the height and takes the width of the labelled box
    view.max_hier()
    if target:
        width = round(height * target.width() / target.height())
        view.save_image_with_options(png, width, height, 0, 2, 0, target, False)
    else:
        view.zoom_fit()
        view.save_image(png, width, height)


def main():
    parser = argparse.ArgumentParser(description="Write a picture of a layout.")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--parts", help="outlines of the parts to label, as written by the layout script")
    parser.add_argument("--scale", type=float, help="length of the scale bar in um")
    args = parser.parse_args()
    parts = None
    if args.parts:
        with open(args.parts) as handle:
            parts = json.load(handle)
        print("layout-png: labelling %d parts from %s" % (len(parts), args.parts))
    render(args.gds, args.png, SHOWN, (64, 86), 720, 940, parts, args.scale)
    print("layout-png: wrote %s" % args.png)


if __name__ == "__main__":
    main()
