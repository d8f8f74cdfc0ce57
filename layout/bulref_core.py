#!/usr/bin/env python3
"""Bulref core layout"""

import json
import os
import sys

import klayout.db as db

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "circuit"))
import gen_core  # noqa: E402

# device table
# w and l in um of each device, drawn as equal fingers
# circuit/gen_core.py writes one instance a finger, so that the schematic takes the same model
# bins and narrow-width terms as the extracted core. A change here must be made there too.
DEVICES = {
    "MP": (60, 20, 4),      # every device of the MP1 to MP3 stacks, two fingers in each of two units
    "MP4": (18, 20, 2),
    "MP5": (9, 20, 1),
    "MC": (10, 1.25, 2),    # MC1 to MC4
    "MC5": (5, 1.25, 1),
    "MN": (100, 24, 8),     # MN1 and MN2, four pairs each
    "MK": (10, 0.85, 2),     # MK1 and MK2
    "MF": (10, 2, 2),
    "MFS": (2, 20, 1),
    "MB": (4, 20, 1),
    "MSS": (8, 20, 1),
    "MSK": (16, 4, 2),
    "MSD": (1, 4, 1),
    "MSW": (0.42, 20, 4),   # four in series on one diffusion
    "CB": (45, 45, 1),      # cap_mim_m3_1
}

# resistor arrays
# every row but the last must hold an odd count of each chain, so each row ends on its lower heads
STRING_COLUMNS = 70
R1_PER_ROW = (6, 5, 5, 6)
CASCODE_COLUMNS = gen_core.CASCODE_UNITS  # one row, a dummy stripe at each end

PNP_GDS = os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/pymacros/cells/fixed_devices/bjt/pnp",
                       "sky130_fd_pr__pnp_05v5_W3p40L3p40.gds")
PNP_PITCH = 6.7

LAYERS = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "m1": (68, 20), "via1": (68, 44), "m2": (69, 20),
    "via2": (69, 44), "m3": (70, 20), "via3": (70, 44), "m4": (71, 20), "nsdm": (93, 44),
    "psdm": (94, 20), "npc": (95, 20), "hvi": (75, 20), "lvtn": (125, 44), "polyres": (66, 13),
    "rpm": (86, 20), "capm": (89, 44),
}
LABELS = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5)}

# metal stack: cut, size, space and enclosure on both metals
METALS = ["li", "m1", "m2", "m3", "m4"]
CUTS = [("mcon", 0.17, 0.19, 0.06), ("via1", 0.15, 0.17, 0.085), ("via2", 0.2, 0.2, 0.085),
        ("via3", 0.2, 0.2, 0.09)]
MIN_PAD = {"li": 0.17, "m1": 0.3, "m2": 0.3, "m3": 0.5, "m4": 0.5}

# mos geometry
SD = 0.6            # contacted diffusion between gates
GATE_GAP = 0.45     # diffusion to gate contact bar
BAR = 0.45          # gate contact bar height
TRACK = 0.7         # band track pitch
RING = 0.6          # tap ring width
ISLAND_GAP = 1.2
CHANNEL_PITCH = 0.8

# resistor geometry, from res_poly_child.py without its own guard ring
HEAD = 2.1
STRIPE_PITCH = 1.7
ROW_GAP = 2.6
FLIP = {"top": "bottom", "bottom": "top"}

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("bulref_core")
parts = []


def part(name, outline, side="right"):
    """Note the outline of a part for the labels of the layout picture; a repeated name widens the last."""
    x1, y1, x2, y2 = outline
    if parts and parts[-1]["name"] == name:
        px1, py1, px2, py2 = parts[-1]["box"]
        x1, y1, x2, y2 = min(x1, px1), min(y1, py1), max(x2, px2), max(y2, py2)
        parts.pop()
    parts.append({"name": name, "box": [round(value, 3) for value in (x1, y1, x2, y2)], "side": side})


def grid(value):
    return round(value / 0.005) * 0.005


def box(cell, layer, x1, y1, x2, y2):
    cell.shapes(layout.layer(*LAYERS[layer])).insert(
        db.DBox(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2))))


def label(cell, metal, text, x, y):
    cell.shapes(layout.layer(*LABELS[metal])).insert(db.DText(text, grid(x), grid(y)))


def cuts(cell, layer, x1, y1, x2, y2, size, space):
    """Fill a rectangle with a centred array of cuts."""
    nx = max(1, int((x2 - x1 + space) / (size + space) + 1e-6))
    ny = max(1, int((y2 - y1 + space) / (size + space) + 1e-6))
    sx = grid(x1 + (x2 - x1 - nx * size - (nx - 1) * space) / 2)
    sy = grid(y1 + (y2 - y1 - ny * size - (ny - 1) * space) / 2)
    for i in range(nx):
        for j in range(ny):
            x = sx + i * (size + space)
            y = sy + j * (size + space)
            box(cell, layer, x, y, x + size, y + size)


def stack(cell, x1, y1, x2, y2, low, high):
    """Draw vias from metal low up to metal high over a rectangle."""
    for level in range(METALS.index(low), METALS.index(high)):
        cut, size, space, enclosure = CUTS[level]
        need = size + 2 * enclosure
        cx, cy = (x1 + x2) / 2, (y1 + y2) / 2
        w, h = max(x2 - x1, need), max(y2 - y1, need)
        bx1, by1, bx2, by2 = cx - w / 2, cy - h / 2, cx + w / 2, cy + h / 2
        cuts(cell, cut, bx1 + enclosure, by1 + enclosure, bx2 - enclosure, by2 - enclosure, size, space)
        for metal in METALS[level:level + 2]:
            px, py = max(w, MIN_PAD[metal]), max(h, MIN_PAD[metal])
            box(cell, metal, cx - px / 2, cy - py / 2, cx + px / 2, cy + py / 2)


def via(cell, x, y, low, high):
    stack(cell, x, y, x, y, low, high)


def wire(cell, metal, points, width):
    """Draw a Manhattan path as rectangles."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        box(cell, metal, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


def ring(cell, x1, y1, x2, y2, kind):
    """Draw a tap ring of width RING inside the given outline, with li and m1."""
    implant = "psdm" if kind == "p" else "nsdm"
    sides = [(x1, y1, x2, y1 + RING), (x1, y2 - RING, x2, y2),
             (x1, y1, x1 + RING, y2), (x2 - RING, y1, x2, y2)]
    for sx1, sy1, sx2, sy2 in sides:
        box(cell, "tap", sx1, sy1, sx2, sy2)
        box(cell, implant, sx1 - 0.125, sy1 - 0.125, sx2 + 0.125, sy2 + 0.125)
        box(cell, "li", sx1, sy1, sx2, sy2)
        box(cell, "m1", sx1, sy1, sx2, sy2)
    for sx1, sy1, sx2, sy2 in sides[:2]:
        cuts(cell, "licon", sx1 + 0.4, sy1 + 0.12, sx2 - 0.4, sy2 - 0.12, 0.17, 0.17)
        cuts(cell, "mcon", sx1 + 0.4, sy1 + 0.12, sx2 - 0.4, sy2 - 0.12, 0.17, 0.19)
    for sx1, sy1, sx2, sy2 in sides[2:]:
        cuts(cell, "licon", sx1 + 0.12, sy1 + 0.4 + RING, sx2 - 0.12, sy2 - 0.4 - RING, 0.17, 0.17)
        cuts(cell, "mcon", sx1 + 0.12, sy1 + 0.4 + RING, sx2 - 0.12, sy2 - 0.4 - RING, 0.17, 0.19)


# mos finger row

def island(cell, x, y, kind, w, l, nets, gates):
    """Draw one diffusion with a gate between each pair of nets; return its columns and gate runs."""
    implant = "psdm" if kind == "p" else "nsdm"
    columns, xs = [], []
    cursor = x
    for index, net in enumerate(nets):
        columns.append((cursor + SD / 2, net))
        cursor += SD
        if index < len(gates):
            xs.append(cursor)
            cursor += l
    x2 = cursor
    box(cell, "diff", x, y, x2, y + w)
    box(cell, implant, x - 0.125, y - 0.125, x2 + 0.125, y + w + 0.125)
    if kind == "nvt":
        box(cell, "lvtn", x - 0.4, y - 0.4, x2 + 0.4, y + w + 0.4)

    # source and drain contacts
    for cx, _ in columns:
        box(cell, "li", cx - 0.085, y + 0.02, cx + 0.085, y + w - 0.02)
        cuts(cell, "licon", cx - 0.085, y + 0.1, cx + 0.085, y + w - 0.1, 0.17, 0.17)
        cuts(cell, "mcon", cx - 0.085, y + 0.1, cx + 0.085, y + w - 0.1, 0.17, 0.19)

    # gates in runs of one net
    bar = y + w + GATE_GAP
    runs = []
    for gx, net in zip(xs, gates):
        box(cell, "poly", gx, y - 0.2, gx + l, bar)
        if runs and runs[-1][2] == net and abs(runs[-1][1] + SD - gx) < 1e-6:
            runs[-1][1] = gx + l
        else:
            runs.append([gx, gx + l, net])
    for gx1, gx2, net in runs:
        box(cell, "poly", gx1, bar, gx2, bar + BAR)
        box(cell, "npc", gx1 - 0.1, bar - 0.1, gx2 + 0.1, bar + BAR + 0.1)
        box(cell, "li", gx1, bar + 0.06, gx2, bar + BAR - 0.06)
        box(cell, "m1", gx1, bar, gx2, bar + BAR)
        cuts(cell, "licon", gx1 + 0.1, bar + 0.14, gx2 - 0.1, bar + BAR - 0.14, 0.17, 0.17)
        cuts(cell, "mcon", gx1 + 0.1, bar + 0.14, gx2 - 0.1, bar + BAR - 0.14, 0.17, 0.19)
    return columns, [(gx1, gx2, bar + BAR, net) for gx1, gx2, net in runs], x2


def mos_row(cell, x, top_y, kind, islands, ring_net, shield=None):
    """Draw islands side by side below top_y, with source and drain tracks below them and gate tracks above.

    Each island is (w, l, nets, gates). A shield net runs as a gate track between the first gate net
    and the others. Returns the row's outline and its stubs (net, y, x_first, x_last).
    """
    sd_nets, gate_nets = [ring_net], []
    for _, _, nets, gates in islands:
        sd_nets += [n for n in dict.fromkeys(nets) if n not in sd_nets]
        gate_nets += [n for n in dict.fromkeys(gates) if n not in gate_nets]
    if shield:
        assert shield not in gate_nets
        gate_nets.insert(1, shield)
    tallest = max(w for w, _, _, _ in islands)
    height = (2 * RING + 0.6 + TRACK * len(sd_nets) + 0.6 + tallest + GATE_GAP + BAR + 0.6
              + TRACK * len(gate_nets) + 0.4)
    y, y2 = top_y - height, top_y
    low_band = y + RING + 0.6
    sd_track = {n: low_band + TRACK * k for k, n in enumerate(reversed(sd_nets))}
    diff_y = low_band + TRACK * len(sd_nets) + 0.6
    high_band = diff_y + tallest + GATE_GAP + BAR + 0.6
    gate_track = {n: high_band + TRACK * k for k, n in enumerate(gate_nets)}

    reach = {}

    def touch(key, px):
        low, high = reach.get(key, (px, px))
        reach[key] = (min(low, px), max(high, px))

    cursor = x + RING + 1.0
    for w, l, nets, gates in islands:
        columns, runs, cursor = island(cell, cursor, diff_y, kind, w, l, nets, gates)
        cursor += ISLAND_GAP
        for cx, net in columns:
            ty = sd_track[net]
            box(cell, "m1", cx - 0.145, ty, cx + 0.145, diff_y + w - 0.02)
            via(cell, cx, ty, "m1", "m2")
            touch(("sd", net), cx)
        for gx1, _, bar_top, net in runs:
            ty = gate_track[net]
            box(cell, "m1", gx1, bar_top - 0.1, gx1 + 0.3, ty)
            via(cell, gx1 + 0.15, ty, "m1", "m2")
            touch(("g", net), gx1 + 0.15)
    x2 = cursor - ISLAND_GAP + 1.0 + RING
    if shield:
        ends = [reach[("g", n)] for n in gate_nets if ("g", n) in reach]
        reach[("g", shield)] = (min(e[0] for e in ends), max(e[1] for e in ends))

    ring(cell, x, y, x2, y2, "n" if kind == "p" else "p")
    via(cell, x + RING / 2, sd_track[ring_net], "m1", "m2")
    touch(("sd", ring_net), x + RING / 2)
    if kind == "p":
        box(cell, "nwell", x - 0.4, y - 0.4, x2 + 0.4, y2 + 0.4)
    stubs = [(n, sd_track[n]) + reach[("sd", n)] for n in sd_nets]
    stubs += [(n, gate_track[n]) + reach[("g", n)] for n in gate_nets]
    return (x, y, x2, y2), stubs


# res_high_po arrays

def stripe(cell, x, y, implants, l):
    """Draw one res_high_po unit with its body from (x, y); implants collect psdm, npc and rpm."""
    w = gen_core.UNIT_W
    # the body marker has the netlist's l, because Magic extracts the marker's length
    box(cell, "polyres", x, y, x + w, y + l)
    box(cell, "poly", x, y - HEAD, x + w, y + l + HEAD)
    for name, over_l, over_w in (("psdm", 2.21, 0.11), ("npc", 2.195, 0.095), ("rpm", 2.3, 0.29)):
        implants[name].insert(db.DBox(x - over_w, y - over_l, x + w + over_w, y + l + over_l).to_itype(layout.dbu))
    for base, sign in ((y + l, 1), (y, -1)):
        for k in (-1, 1):
            cx = x + w / 2 + k * 0.355
            box(cell, "licon", cx - 0.095, base + sign * 0.02, cx + 0.095, base + sign * 2.02)
        box(cell, "li", x, base - sign * 0.06, x + w, base + sign * HEAD)
        box(cell, "m1", x + 0.05, base - sign * 0.035, x + w - 0.05, base + sign * 2.07)
        for i in range(3):
            for j in range(6):
                mx = x + w / 2 - 0.445 + i * 0.36
                my = base + sign * (0.035 + j * 0.36)
                box(cell, "mcon", mx, my, mx + 0.17, my + sign * 0.17)


def chain_sides(positions):
    """Give each unit of a chain its input side so that each row segment leaves on its lower heads."""
    segments = []
    for k, (row, _) in enumerate(positions):
        if segments and segments[-1][0] == row:
            segments[-1][1].append(k)
        else:
            segments.append((row, [k]))
    sides = {}
    for number, (_, units) in enumerate(segments):
        last = len(units) - 1
        for j, k in enumerate(units):
            if number < len(segments) - 1:
                sides[k] = "top" if (last - j) % 2 == 0 else "bottom"
            else:
                sides[k] = "top" if j % 2 == 0 else "bottom"
        if number > 0:
            assert sides[units[0]] == "top", "a row segment must start on its upper heads"
    return sides


def resistor_array(cell, x, y, rows, columns, chains, body, l=gen_core.UNIT_L):
    """Draw rows of stripes below y with a dummy at both ends of each row, and wire each chain.

    rows[r][c] is (chain, index) or None for a dummy; chains maps a name to its style and length.
    Returns the outline, the head and gap_track functions, and each chain's units and input sides.
    """
    w = gen_core.UNIT_W
    pitch_y = l + 2 * HEAD + ROW_GAP
    left = x + RING + 1.5

    def col_x(c):
        return left + (c + 1) * STRIPE_PITCH

    def body_y(r):
        return y - RING - ROW_GAP - HEAD - l - r * pitch_y

    implants = {name: db.Region() for name in ("psdm", "npc", "rpm")}

    positions = {name: [None] * count for name, (_, count) in chains.items()}
    dummies = []
    for r, row in enumerate(rows):
        for c in range(-1, columns + 1):
            stripe(cell, col_x(c), body_y(r), implants, l)
            slot = row[c] if 0 <= c < len(row) else None
            if slot is None:
                dummies.append((r, c))
            else:
                positions[slot[0]][slot[1]] = (r, c)
    for name, region in implants.items():
        merged = region.merged().sized(400).sized(-400)
        cell.shapes(layout.layer(*LAYERS[name])).insert(merged)

    def head(r, c, side, outer):
        hy = body_y(r) + l + (1.6 if outer else 0.5) if side == "top" else body_y(r) - (1.6 if outer else 0.5)
        return col_x(c) + w / 2, hy

    def gap_track(r, side, upper):
        """y of a track in the gap above (side top) or below row r."""
        edge = body_y(r) + l + HEAD + ROW_GAP if side == "top" else body_y(r) - HEAD
        return edge - (0.8 if upper else 1.8)

    def strap_m1(r, c1, c2, side):
        y1, y2 = (body_y(r) + l - 0.035, body_y(r) + l + 2.07) if side == "top" else \
            (body_y(r) - 2.07, body_y(r) + 0.035)
        box(cell, "m1", col_x(min(c1, c2)) + 0.05, y1, col_x(max(c1, c2)) + w - 0.05, y2)

    # chains
    placed = {}
    for name, (style, count) in chains.items():
        where = positions[name]
        sides = chain_sides(where)
        for k in range(count - 1):
            (ra, ca), (rb, cb) = where[k], where[k + 1]
            side = FLIP[sides[k]]
            if ra == rb and abs(ca - cb) == 1:
                strap_m1(ra, ca, cb, side)
            elif ra != rb and style != "m3":
                assert ca == cb and side == "bottom"
                box(cell, "m1", col_x(ca) + 0.05, body_y(ra) - 2.07, col_x(ca) + w - 0.05, body_y(rb) + l + 2.07)
            elif style == "m2":
                ya = head(ra, ca, side, False)
                yb = head(rb, cb, side, False)
                via(cell, ya[0], ya[1], "m1", "m2")
                via(cell, yb[0], yb[1], "m1", "m2")
                wire(cell, "m2", [ya, yb], 0.3)
            else:
                pa, pb = head(ra, ca, side, True), head(rb, cb, sides[k + 1], True)
                if ra == rb:
                    ty = gap_track(ra, side, side == "bottom")
                else:
                    ty = gap_track(ra, "bottom", True)
                via(cell, pa[0], pa[1], "m1", "m3")
                via(cell, pb[0], pb[1], "m1", "m3")
                wire(cell, "m3", [pa, (pa[0], ty), (pb[0], ty), pb], 0.4)
        placed[name] = (where, sides)

    # dummies tied together and to the ring
    for r, c in dummies:
        box(cell, "m1", col_x(c) + 0.05, body_y(r) - 2.07, col_x(c) + w - 0.05, body_y(r) + l + 2.07)
        if (r, c + 1) in dummies:
            strap_m1(r, c, c + 1, "top")
            strap_m1(r, c, c + 1, "bottom")
        if c == -1:
            box(cell, "m1", x, body_y(r) - 1.5, col_x(c) + 0.5, body_y(r) - 0.5)
        if c == columns:
            box(cell, "m1", col_x(c) + w - 0.5, body_y(r) - 1.5, col_x(c) + w + 1.5 + RING, body_y(r) - 0.5)

    x2 = col_x(columns) + w + 1.5 + RING
    y2 = body_y(len(rows) - 1) - HEAD - ROW_GAP - RING
    ring(cell, x, y2, x2, y, "p" if body == "VSSA" else "n")
    if body != "VSSA":
        box(cell, "nwell", x - 0.4, y2 - 0.4, x2 + 0.4, y + 0.4)
    return (x, y2, x2, y), head, gap_track, placed


# pnp arrays

def pnp_array(cell, x, y, roles):
    """Place the kit's PNP cell in a square array with a guard ring; roles[j][i] is a net or None.

    Returns the outline and the emitter centre of each unit.
    """
    pnp = layout.cell("sky130_fd_pr__pnp_05v5_W3p40L3p40")
    if pnp is None:
        layout.read(PNP_GDS)
        pnp = layout.cell("sky130_fd_pr__pnp_05v5_W3p40L3p40")
    n = len(roles)
    ax, ay = x + RING + 0.3, y + RING + 0.3
    span = n * PNP_PITCH
    centres = {}
    for j in range(n):
        for i in range(n):
            ox, oy = ax + i * PNP_PITCH, ay + j * PNP_PITCH
            cell.insert(db.DCellInstArray(pnp.cell_index(), db.DTrans(ox, oy)))
            # base to collector, and the emitter too on a dummy
            box(cell, "li", ox + 0.5, oy + 3.1, ox + 1.05, oy + 3.6)
            if roles[j][i] is None:
                box(cell, "li", ox + 1.2, oy + 3.1, ox + 1.7, oy + 3.6)
            centres[(i, j)] = (ox + PNP_PITCH / 2, oy + PNP_PITCH / 2)

    # collector taps joined across cell edges
    for k in range(1, n):
        box(cell, "tap", ax + k * PNP_PITCH - 0.2, ay + 0.13, ax + k * PNP_PITCH + 0.2, ay + span - 0.13)
        box(cell, "tap", ax + 0.13, ay + k * PNP_PITCH - 0.2, ax + span - 0.13, ay + k * PNP_PITCH + 0.2)
    x2, y2 = ax + span + 0.3 + RING, ay + span + 0.3 + RING
    ring(cell, x, y, x2, y2, "p")
    for bx1, by1, bx2, by2 in ((x, y, x2, ay), (x, ay + span, x2, y2), (x, y, ax, y2), (ax + span, y, x2, y2)):
        box(cell, "psdm", bx1, by1, bx2, by2)
    for k in range(n):
        middle = k * PNP_PITCH + PNP_PITCH / 2
        box(cell, "li", x + RING - 0.1, ay + middle - 0.3, ax + 0.3, ay + middle + 0.3)
        box(cell, "li", ax + span - 0.3, ay + middle - 0.3, x2 - RING + 0.1, ay + middle + 0.3)
        box(cell, "li", ax + middle - 0.3, y + RING - 0.1, ax + middle + 0.3, ay + 0.3)
        box(cell, "li", ax + middle - 0.3, ay + span - 0.3, ax + middle + 0.3, y2 - RING + 0.1)
    return (x, y, x2, y2), centres


def emitter_via(cell, centre, high):
    cx, cy = centre
    stack(cell, cx - 0.5, cy - 0.5, cx + 0.5, cy + 0.5, "m1", high)


# mim capacitor

def mim(cell, x, y, w, l):
    """Draw cap_mim_m3_1 with its m3 bottom plate from (x, y); return the outline."""
    cx1, cy1 = x + 1.0, y + 1.0
    cx2, cy2 = cx1 + w, cy1 + l
    box(cell, "capm", cx1, cy1, cx2, cy2)
    box(cell, "m3", x, y, cx2 + 1.0, cy2 + 1.0)
    box(cell, "m4", cx1 + 0.3, cy1 + 0.3, cx2 - 0.3, cy2 - 0.3)
    cuts(cell, "via3", cx1 + 0.6, cy1 + 0.6, cx2 - 0.6, cy2 - 0.6, 0.2, 1.0)
    return x, y, cx2 + 1.0, cy2 + 1.0


# routing channel

# tracks from the outer edge inwards
# The nets that follow VDDA (mirror gate, cascode gate, mirror drains) lie outermost over an n-well
# at VDDA, and the quiet nets of high impedance lie beside VSSA next to the parts. A follower's
# capacitance to the substrate or to a quiet net, and a quiet net's capacitance to VDDA, both
# unbalance the mirror at 10 kHz and cost supply rejection.
STACK_NODES = ["mp%ds%d" % (k, j) for k in (1, 2, 3) for j in (1, 2)]
FOLLOWING = ["pa", "pb", "pa1", "pa2", "pa3", "pa4", "pa5"] + STACK_NODES
CHANNEL_ORDER = FOLLOWING + ["VDDA", "sx", "vbn", "VSSA", "vg", "ibias", "d1", "d1n", "d2", "e1",
                             "r1top", "e2", "e3", "tap63"]


def channel(cell, x, stubs, ports):
    """Run one m3 track per net down the channel and join every stub to it on m2.

    A stub is (net, y, x_first, x_last); a net met in one stub only and not a port stays local.
    """
    count = {}
    for net, _, _, _ in stubs:
        count[net] = count.get(net, 0) + 1
    routed = {n for n in count if n in ports or count[n] > 1}
    assert routed <= set(CHANNEL_ORDER), "no channel track for %s" % sorted(routed - set(CHANNEL_ORDER))
    order = [n for n in CHANNEL_ORDER if n in routed]
    track_x = {net: x + 0.6 + CHANNEL_PITCH * k for k, net in enumerate(order)}
    spans = {}
    for net, y, x_first, x_last in stubs:
        if net not in track_x:
            wire(cell, "m2", [(x_first, y), (x_last, y)], 0.3)
            continue
        tx = track_x[net]
        wire(cell, "m2", [(tx, y), (x_last, y)], 0.3)
        stack(cell, tx - 0.25, y - 0.25, tx + 0.25, y + 0.25, "m2", "m3")
        low, high = spans.get(net, (y, y))
        spans[net] = (min(low, y), max(high, y))
    for net, (low, high) in spans.items():
        wire(cell, "m3", [(track_x[net], low), (track_x[net], high)], 0.4)

    # n-well under the following tracks, tied at every VDDA stub
    lows = [spans[n][0] for n in FOLLOWING + ["VDDA"] if n in spans]
    highs = [spans[n][1] for n in FOLLOWING + ["VDDA"] if n in spans]
    shield_x = x + 0.6 - CHANNEL_PITCH
    box(cell, "nwell", shield_x - 1.6, min(lows) - 1.5, track_x["VDDA"] + 0.6, max(highs) + 1.5)
    for net, y, _, _ in stubs:
        if net == "VDDA":
            well_tie(cell, track_x[net], y, "m2")
            well_tie(cell, shield_x, y, "m3")

    # shield track outside the outermost follower
    # The extraction gives the outer edge of the last track its fringe to the substrate even
    # over the n-well, so a VDDA track, tied through the well, takes that edge instead.
    wire(cell, "m3", [(shield_x, min(lows) - 0.5), (shield_x, max(highs) + 0.5)], 0.4)
    return track_x, spans


def well_tie(cell, x, y, high):
    """Draw an n-tap at (x, y) and stack it up to metal high."""
    box(cell, "tap", x - 0.3, y - 0.3, x + 0.3, y + 0.3)
    box(cell, "nsdm", x - 0.425, y - 0.425, x + 0.425, y + 0.425)
    box(cell, "li", x - 0.085, y - 0.2, x + 0.085, y + 0.2)
    cuts(cell, "licon", x - 0.085, y - 0.085, x + 0.085, y + 0.085, 0.17, 0.17)
    stack(cell, x, y, x, y, "li", high)


def channel_width(stubs, ports):
    nets = {net for net, _, _, _ in stubs}
    local = {net for net in nets if net not in ports and sum(1 for s in stubs if s[0] == net) == 1}
    return 0.6 + CHANNEL_PITCH * len(nets - local)


# placement

def stack_unit(drain, inner, dummy="VDDA", gate="pa"):
    """Return the nets and gates of one series stack folded about its drain between dummy fingers.

    inner lists the inner nodes from the drain up. Every device has one finger on each side of the
    drain, so the devices of the stack share the unit's centroid.
    """
    half = [dummy] + inner[::-1] + [drain]
    return [dummy] + half + half[-2::-1] + [dummy], [dummy] + [gate] * (2 * len(half) - 2) + [dummy]


def string_rows():
    """Lay the tap string and R1 out in serpentine order, R1 spread evenly through each row."""
    units = [("string", k) for k in range(gen_core.TAPS - 1 + gen_core.BASE_UNITS)]
    assert sum(R1_PER_ROW) == gen_core.R1_UNITS
    rows, r1 = [], 0
    for r, count in enumerate(R1_PER_ROW):
        active = STRING_COLUMNS if r < len(R1_PER_ROW) - 1 else len(units) + count
        assert active <= STRING_COLUMNS
        spots = {int((j + 0.5) * active / count) for j in range(count)}
        sequence = []
        for i in range(active):
            if i in spots:
                sequence.append(("r1", r1))
                r1 += 1
            else:
                sequence.append(units.pop(0))
        sequence += [None] * (STRING_COLUMNS - active)
        rows.append(sequence if r % 2 == 0 else sequence[::-1])
    assert not units
    return rows


def cascode_rows():
    units = [("cascode", k) for k in range(gen_core.CASCODE_UNITS)]
    rows = []
    for r in range(0, len(units), CASCODE_COLUMNS):
        sequence = units[r:r + CASCODE_COLUMNS]
        sequence += [None] * (CASCODE_COLUMNS - len(sequence))
        rows.append(sequence if len(rows) % 2 == 0 else sequence[::-1])
    return rows


def end_stub(cell, head, gap_track, where, side, upper, net, top_metal="m2"):
    """Bring a chain end from its head down or up to a gap track; return its stub."""
    (r, c) = where
    hx, hy = head(r, c, side, True)
    ty = gap_track(r, side, upper)
    stack(cell, hx - 0.25, hy - 0.25, hx + 0.25, hy + 0.25, "m1", top_metal)
    wire(cell, "m2", [(hx, hy), (hx, ty)], 0.3)
    return (net, ty, hx, hx)


def main():
    stubs = []
    ports = ["VSSA", "VDDA", "ibias", "tap63"]

    # tap string and R1, taps along the upper edge
    (sx1, sy1, sx2, sy2), head, gap_track, placed = resistor_array(
        top, 0.0, 0.0, string_rows(), STRING_COLUMNS,
        {"string": ("m2", gen_core.TAPS - 1 + gen_core.BASE_UNITS), "r1": ("m3", gen_core.R1_UNITS)}, "VSSA")
    string, string_sides = placed["string"]
    r1, r1_sides = placed["r1"]
    stubs.append(end_stub(top, head, gap_track, string[0], string_sides[0], True, "tap63"))
    stubs.append(end_stub(top, head, gap_track, r1[0], r1_sides[0], False, "r1top", "m3"))
    stubs.append(end_stub(top, head, gap_track, string[-1], FLIP[string_sides[len(string) - 1]], False, "e3"))
    stubs.append(end_stub(top, head, gap_track, r1[-1], FLIP[r1_sides[len(r1) - 1]], True, "e2", "m3"))
    ring_y = gap_track(1, "bottom", True)
    via(top, sx1 + RING / 2, ring_y, "m1", "m2")
    stubs.append(("VSSA", ring_y, sx1 + RING / 2, sx1 + RING / 2))

    # taps stacked to m4 and run to the upper edge in order
    for k in range(gen_core.TAPS):
        r, c = string[k]
        assert r == 0, "every tap must lie in the upper row"
        hx, hy = head(r, c, string_sides[k], True)
        stack(top, hx - 0.25, hy - 0.25, hx + 0.25, hy + 0.25, "m1", "m4")
        wire(top, "m4", [(hx, hy), (hx, sy2 + 0.5)], 0.4)
        label(top, "m4", "tap%d" % (gen_core.TAPS - 1 - k), hx, sy2 + 0.3)

    part("tap string and R1", (sx1, sy1, sx2, sy2))
    print("layout: string array, %d rows of %d stripes" % (len(string_rows()), STRING_COLUMNS + 2))

    # cascode bias resistor over its own n-well
    (cx1, cy1, cx2, cy2), head, gap_track, placed = resistor_array(
        top, 0.0, sy1 - 3.0, cascode_rows(), CASCODE_COLUMNS,
        {"cascode": ("m2", gen_core.CASCODE_UNITS)}, "VDDA", gen_core.CASCODE_L)
    units, sides = placed["cascode"]
    # an even count ends on the upper heads as well: pb, further from the channel, takes the outer
    # track so that its run to the channel passes beyond the end of pa's stub
    even = len(units) % 2 == 0
    stubs.append(end_stub(top, head, gap_track, units[0], sides[0], not even, "pa"))
    stubs.append(end_stub(top, head, gap_track, units[-1], FLIP[sides[len(units) - 1]], even, "pb"))
    ring_y = gap_track(len(cascode_rows()) - 1, "bottom", True)
    via(top, cx1 + RING / 2, ring_y, "m1", "m2")
    stubs.append(("VDDA", ring_y, cx1 + RING / 2, cx1 + RING / 2))

    part("cascode bias resistor", (cx1, cy1, cx2, cy2))
    print("layout: cascode bias resistor, %d rows of %d stripes" % (len(cascode_rows()), CASCODE_COLUMNS + 2))

    # pnp array, Q1 in the centre and the eight Q2 around it, dummies outside
    roles = [[None] * 5] + [[None, "e2", "e2", "e2", None] for _ in range(3)] + [[None] * 5]
    roles[2][2] = "e1"
    size = 5 * PNP_PITCH + 2 * RING + 0.6
    (px1, py1, px2, py2), centres = pnp_array(top, 0.0, cy1 - 3.0 - size, roles)
    q1 = centres[(2, 2)]
    around = [(1, 1), (2, 1), (3, 1), (3, 2), (3, 3), (2, 3), (1, 3), (1, 2)]
    for (ia, ja), (ib, jb) in zip(around, around[1:] + around[:1]):
        if roles[ja][ia] == roles[jb][ib] == "e2":
            wire(top, "m2", [centres[(ia, ja)], centres[(ib, jb)]], 0.6)
    for (i, j), centre in centres.items():
        if roles[j][i] == "e2":
            emitter_via(top, centre, "m2")
        elif roles[j][i] == "e1":
            emitter_via(top, centre, "m3")
            wire(top, "m3", [centre, q1], 0.6)
    drop(top, q1, px1 - 2.0, "m3", "e1", stubs)
    e2_stub = centres[(1, 3)]
    stubs.append(("e2", e2_stub[1], e2_stub[0], e2_stub[0]))
    via(top, px1 + RING / 2, centres[(1, 0)][1], "m1", "m2")
    stubs.append(("VSSA", centres[(1, 0)][1], px1 + RING / 2, px1 + RING / 2))

    # Q3 beside it with the same dummies and ring
    (qx1, qy1, qx2, qy2), q3_centres = pnp_array(top, px2 + 3.0, py1,
                                                  [[None] * 3, [None, "e3", None], [None] * 3])
    emitter_via(top, q3_centres[(1, 1)], "m4")
    drop(top, q3_centres[(1, 1)], px1 - 4.0, "m4", "e3", stubs)
    via(top, qx1 + RING / 2, py1 + RING + 1.0, "m1", "m2")
    stubs.append(("VSSA", py1 + RING + 1.0, qx1 + RING / 2, qx1 + RING / 2))

    # follower bridge capacitor beside Q3 and the cascode bias resistor, top plate d1 on m4
    # Both leads leave at the height of the pnp arrays, so that neither quiet net crosses the
    # resistor, whose nodes follow VDDA.
    w, l, _ = DEVICES["CB"]
    assert qx2 > cx2
    mx1, my1, mx2, my2 = mim(top, qx2 + 3.0, py1, w, l)
    drop(top, (mx1 + 3.0, py1 + 26.0), px1 - 6.0, "m4", "d1", stubs)
    drop(top, (mx1 + 0.5, py1 + 6.0), px1 - 8.0, "m3", "vg", stubs)

    part("PNP array, Q1 and Q2", (px1, py1, px2, py2))
    part("Q3", (qx1, qy1, qx2, qy2))
    part("bridge capacitor XCB", (mx1, my1, mx2, my2))
    print("layout: pnp arrays and bridge capacitor")

    # pmos mirror, stack units in rows MP1 MP2 MP3 over MP4 MP5 MP4 over MP3 MP2 MP1
    # Each stack has two units, one in each half, so the three branches share one centroid.
    drain = {"MP%d" % k: "pa%d" % k for k in range(1, 6)}
    w, l, f = DEVICES["MP"]
    inner = {"MP%d" % k: ["mp%ds1" % k, "mp%ds2" % k] for k in (1, 2, 3)}
    stacks = [[(w / f, l) + stack_unit(drain[name], inner[name])] for name in ("MP1", "MP2", "MP3")]

    # MP4 MP5 MP4 in three diffusions, every finger as wide as MP5
    # Keep these fingers at 9 um. The kit's models are binned by width, and fingers of 4.5 um fall
    # in another bin than 9 um, which raised core_startup at slow_cold from 0.75 to 0.95 %.
    w, l, f = DEVICES["MP5"]
    assert f == 1 and DEVICES["MP4"] == (2 * w, l, 2)
    middle = [(w, l, ["VDDA", "VDDA", "pa4"], ["VDDA", "pa"]), (w, l, ["VDDA", "pa5"], ["pa"]),
              (w, l, ["pa4", "VDDA", "VDDA"], ["pa", "VDDA"])]
    rows = [("p", "VDDA", islands) for islands in stacks + [middle] + stacks[::-1]]
    mirror_rows = len(rows)
    row_names = ["%s stack" % name for name in ("MP1", "MP2", "MP3")]
    row_names += ["MP4 MP5 MP4"] + row_names[::-1]

    # pmos cascodes and start-up pull-up
    w, l, f = DEVICES["MC"]
    cascodes = [(w / f, l, ["pa%d" % k, d, "pa%d" % k], ["pb", "pb"])
                for k, d in ((1, "d1"), (2, "pa"), (3, "tap63"), (4, "ibias"))]
    w, l, f = DEVICES["MC5"]
    cascodes.append((w / f, l, ["pa5", "vbn"], ["pb"]))
    w, l, f = DEVICES["MSW"]
    cascodes.append((w, l, ["VDDA", "sw1", "sw2", "sw3", "sx"], ["VSSA"] * f))
    rows.append(("p", "VDDA", cascodes))
    row_names.append("PMOS cascodes, pull-up")

    # native pair, AB over BA over BA over AB
    # Fingers of 25 um left the middle of the diffusion more than 15 um from the p-tap ring (LU.2).
    w, l, f = DEVICES["MN"]
    assert f == 8
    native = {"A": (w / f, l, ["e1", "d1n", "e1"], ["vg", "vg"]),
              "B": (w / f, l, ["r1top", "d2", "r1top"], ["vg", "vg"]),
              "-": (w / f, l, ["VSSA", "VSSA"], ["VSSA"])}
    for order in ("-AB-", "-BA-", "-BA-", "-AB-"):
        rows.append(("nvt", "VSSA", [native[k] for k in order]))
        row_names.append("native pair MN1, MN2")

    # start-up kick, nmos cascodes, follower and bias
    # MSK comes first, so the mirror gate's track in this row stays short over the substrate
    nmos = []
    for name, nets, gate in (("MSK", ["pa", "VSSA", "pa"], "sx"), ("MSD", ["sx", "VSSA"], "sx"),
                             ("MK", ["d1n", "d1", "d1n"], "d1"),
                             ("MK", ["d2", "pb", "d2"], "d1"), ("MF", ["vg", "VDDA", "vg"], "d1"),
                             ("MFS", ["vg", "VSSA"], "vbn"), ("MB", ["vbn", "VSSA"], "vbn"),
                             ("MSS", ["sx", "VSSA"], "vbn")):
        w, l, f = DEVICES[name]
        nmos.append((w / f, l, nets, [gate] * f))
    rows.append(("n", "VSSA", nmos))
    row_names.append("start-up, NMOS cascodes,\nfollower and bias")

    # rows top down under one thick-oxide marker, n-wells of neighbouring pmos rows merged
    rows_top = min(py1, my1) - 3.0
    y = rows_top
    above, right = None, 0.0
    spine = []
    for index, (kind, ring_net, islands) in enumerate(rows):
        # split the cascode gate track from the pull-up's VSSA gate track with a VDDA track
        shield = "VDDA" if islands is cascodes else None
        (rx1, ry1, rx2, ry2), row_stubs = mos_row(top, 0.0, y, kind, islands, ring_net, shield)
        if index < mirror_rows:
            spine += [stub for stub in row_stubs if stub[0] == "pa"]
            row_stubs = [stub for stub in row_stubs if stub[0] != "pa"]
        stubs += row_stubs
        if kind == "p" and above:
            box(top, "nwell", rx1 - 0.4, ry2, min(rx2, above[2]) + 0.4, above[1])
        above = (rx1, ry1, rx2, ry2) if kind == "p" else None
        part(row_names[index], (rx1, ry1, rx2, ry2))
        right = max(right, rx2)
        y = ry1 - 2.0
    box(top, "hvi", -0.9, ry1 - 0.9, right + 0.9, rows_top + 0.9)

    # join the mirror rows' gate tracks on a metal3 spine over their n-wells
    # Only the upper row's stub reaches the channel, because every stub of pa crosses the quiet
    # tracks over the substrate, and pa's capacitance to VSSA costs supply rejection.
    spine_x = RING + 1.0 + SD + DEVICES["MP"][1] / 2
    for _, ty, _, x_last in spine:
        wire(top, "m2", [(spine_x, ty), (x_last, ty)], 0.3)
        stack(top, spine_x - 0.25, ty - 0.25, spine_x + 0.25, ty + 0.25, "m2", "m3")
    wire(top, "m3", [(spine_x, min(s[1] for s in spine)), (spine_x, max(s[1] for s in spine))], 0.4)
    upper = max(spine, key=lambda stub: stub[1])
    stubs.append(("pa", upper[1], spine_x, spine_x))
    print("layout: %d mos rows" % len(rows))

    # channel on the left, ports labelled on it
    track_x, spans = channel(top, px1 - 9.0 - channel_width(stubs, ports), stubs, ports)
    for net in ("VDDA", "VSSA", "ibias"):
        label(top, "m3", net, track_x[net], spans[net][1])
    part("routing channel", (min(track_x.values()) - CHANNEL_PITCH, min(low for low, _ in spans.values()),
                             max(track_x.values()), max(high for _, high in spans.values())), "left")
    print("layout: channel of %d tracks for %d stubs" % (len(track_x), len(stubs)))

    out = os.path.join(HERE, "..", "build", "gds", "bulref_core.gds")
    os.makedirs(os.path.dirname(out), exist_ok=True)
    layout.write(out)
    box_um = top.dbbox()
    print("layout: wrote %s, %.1f x %.1f um" % (os.path.relpath(out), box_um.width(), box_um.height()))

    # outlines of the parts for the layout picture
    outlines = os.path.splitext(out)[0] + ".parts.json"
    with open(outlines, "w") as handle:
        json.dump(parts, handle, indent=1)
    print("layout: wrote %s, %d parts" % (os.path.relpath(outlines), len(parts)))


def drop(cell, start, x, metal, net, stubs):
    """Run a lead on metal from start to x, step down to m2 there and add its stub."""
    wire(cell, metal, [start, (x, start[1])], 0.6)
    stack(cell, x - 0.3, start[1] - 0.3, x + 0.3, start[1] + 0.3, "m2", metal)
    stubs.append((net, start[1], x, x))


if __name__ == "__main__":
    main()
