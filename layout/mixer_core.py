#!/usr/bin/env python3
# ==============================================================================
# mixer_core.py : klayout.db drawing of the mixer core
# ==============================================================================

import argparse
import os
from pathlib import Path

import klayout.db as db

# ------------------------------------------------------------------------------
# Layers
# ------------------------------------------------------------------------------

LAYERS = {
    "nwell": (64, 20), "diff":  (65, 20), "tap":   (65, 44), "poly":  (66, 20),
    "licon": (66, 44), "li":    (67, 20), "mcon":  (67, 44), "m1":    (68, 20),
    "via1":  (68, 44), "m2":    (69, 20), "via2":  (69, 44), "m3":    (70, 20),
    "via3":  (70, 44), "m4":    (71, 20), "via4":  (71, 44), "m5":    (72, 20),
    "nsdm":  (93, 44), "psdm":  (94, 20),
    "npc":   (95, 20), "rpm":   (86, 20), "polyres": (66, 13), "capm": (89, 44),
}
TEXT = {"li": (67, 5), "m1": (68, 5), "m2": (69, 5), "m3": (70, 5), "m4": (71, 5), "m5": (72, 5)}
METALS = ["li", "m1", "m2", "m3", "m4", "m5"]

# cut, size, space, margin inside both metals
CUTS = {
    "li": ("mcon", 0.17, 0.19, 0.06),
    "m1": ("via1", 0.15, 0.17, 0.085),
    "m2": ("via2", 0.20, 0.20, 0.085),
    "m3": ("via3", 0.20, 0.20, 0.09),
    "m4": ("via4", 0.80, 0.80, 0.31),
}

GRID = 0.005

# Sheet resistance (ohm a square) and resistance of one cut (ohm), typical,
# from the kit's Magic technology file (sky130A.tech, extract style ngspice)
SHEET = {"li": 12.8, "m1": 0.125, "m2": 0.125, "m3": 0.047, "m4": 0.047, "m5": 0.029}
CUT   = {"mcon": 9.3, "via1": 4.5, "via2": 3.41, "via3": 3.41, "via4": 0.38}


def snap(value):
    return round(value / GRID) * GRID


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------

class Canvas:
    """One cell, drawn in um."""

    def __init__(self, layout, name):
        self.layout = layout
        self.cell = layout.create_cell(name)

    def box(self, layer, x1, y1, x2, y2):
        x1, x2 = sorted((x1, x2))
        y1, y2 = sorted((y1, y2))
        self.cell.shapes(self.layout.layer(*LAYERS[layer])).insert(
            db.Box(*(5 * round(value * 200) for value in (x1, y1, x2, y2))))

    def text(self, metal, name, x, y):
        self.cell.shapes(self.layout.layer(*TEXT[metal])).insert(db.Text(name, 5 * round(x * 200), 5 * round(y * 200)))

    def place(self, other):
        self.cell.insert(db.CellInstArray(other.cell.cell_index(), db.Trans()))


def cuts(canvas, layer, x1, y1, x2, y2, size, space, margin=0.0):
    """An array of square cuts centred in a box. Returns how many."""
    x1, x2 = sorted((x1, x2))
    y1, y2 = sorted((y1, y2))
    columns = max(1, int((x2 - x1 - 2 * margin + space + 1e-6) // (size + space)))
    rows = max(1, int((y2 - y1 - 2 * margin + space + 1e-6) // (size + space)))
    left = snap((x1 + x2 - columns * size - (columns - 1) * space) / 2)
    bottom = snap((y1 + y2 - rows * size - (rows - 1) * space) / 2)
    for i in range(columns):
        for j in range(rows):
            x = left + i * (size + space)
            y = bottom + j * (size + space)
            canvas.box(layer, x, y, x + size, y + size)
    return columns * rows


def stack(canvas, x1, y1, x2, y2, bottom, top):
    """Metal on every level from bottom to top over one box, with the cuts between.
    Returns the number of cuts of each layer."""
    first, last = METALS.index(bottom), METALS.index(top)
    for metal in METALS[first:last + 1]:
        canvas.box(metal, x1, y1, x2, y2)
    counts = {}
    for metal in METALS[first:last]:
        cut, size, space, margin = CUTS[metal]
        counts[cut] = cuts(canvas, cut, x1, y1, x2, y2, size, space, margin)
    return counts


def wire(canvas, metal, points, width):
    """A Manhattan path of boxes, square-ended, through the given points."""
    half = width / 2
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        canvas.box(metal, min(xa, xb) - half, min(ya, yb) - half, max(xa, xb) + half, max(ya, yb) + half)


# ------------------------------------------------------------------------------
# Transistor rows
# ------------------------------------------------------------------------------
# Fingers stand vertically in one or more diffusion islands. Every finger is
# contacted at both ends on a row of gate contacts (poly, li and a met1 rail),
# one row for each gate net, and the rails of a net are joined by met2 links
# at both ends of the row. Source and drain stripes leave on met2, up or down
# across the rails, to met3 buses beyond the substrate or well taps.

SD           = 0.29   # source/drain stripe between gates
ISLAND_SPACE = 0.35
LEVEL_FIRST  = 0.33   # first gate contact row, 0.235 um of licon clear of p+ diffusion
LEVEL_PITCH  = 0.50
TAP_OFFSET   = 0.60   # tap centre beyond the last gate contact row
BUS_GAP      = 0.45
LINK_PITCH   = 0.60


class Row:
    """Where a drawn part put the shapes that routing needs."""


def fingers(count, gate, drain, source, first=None):
    """Gate and stripe nets of one island of alternating source and drain."""
    first = first or source
    other = drain if first == source else source
    return [gate] * count, [first if n % 2 == 0 else other for n in range(count + 1)]


def join(*islands):
    """Islands as one, sharing the stripe where they meet."""
    gates, regions = [], []
    for part_gates, part_regions in islands:
        if regions:
            if regions[-1] != part_regions[0]:
                raise ValueError(f"islands meet on {regions[-1]} and {part_regions[0]}")
            part_regions = part_regions[1:]
        gates += part_gates
        regions += part_regions
    return gates, regions


def spread(total, size, space, margin):
    """Centres of cuts spread over a length."""
    count = max(1, int((total - 2 * margin - size + 1e-6) // (size + space)) + 1)
    start = snap((total - count * size - (count - 1) * space) / 2)
    return [start + n * (size + space) + size / 2 for n in range(count)]


def mos_row(canvas, x0, y0, kind, width, length, islands, top=(), bottom=(), up=(), down=(),
            buses_up=(), buses_down=(), bus_span=None, plates=None, joined=(), local=False, widths=None,
            pads=("top", "bottom"), reach=(0.0, 0.0), taps=("top", "bottom"), island_space=ISLAND_SPACE):
    """A row of fingers. In a local row each island has its own gate pads and no rails.

    A bus in plates gets a met2 plate over the given spans (all of it for None), and
    its stripes end in the plate. A bus in joined takes its stripes into a plate that
    another row draws. A local row draws gate pads on the sides in pads, reaching
    out beyond the left and right ends of each island by reach.
    """
    row, bus_span, plates = Row(), bus_span or {}, plates or {}
    tap_net = "vss" if kind == "n" else "vdd"
    widths = widths or [width] * len(islands)
    pitch = length + SD

    # islands and stripes
    row.regions, row.fingers, row.islands, x = [], [], [], x0
    for (gates, regions), island_width in zip(islands, widths):
        left, first = x, len(row.fingers)
        for n, net in enumerate(regions):
            row.regions.append((x + SD / 2, net, island_width))
            x += SD
            if n < len(gates):
                row.fingers.append((x, gates[n]))
                x += length
        canvas.box("diff", left, y0, x, y0 + island_width)
        row.islands.append((left, x, row.fingers[first:]))
        x += island_space
    right = x - island_space
    gate_nets = [net for net in top if net in bottom and net != tap_net]
    row.links = {net: (x0 - 0.45 - n * LINK_PITCH, right + 0.45 + n * LINK_PITCH)
                 for n, net in enumerate(gate_nets)}
    row.x1 = x0 - 0.45 - len(gate_nets) * LINK_PITCH - 0.1
    row.x2 = right + 0.45 + len(gate_nets) * LINK_PITCH + 0.1
    if local:
        row.x1, row.x2 = x0 - 0.3, right + 0.3
        top = bottom = ["local"]

    # gate contact rows
    level = {}
    for side, nets in (("top", top), ("bottom", bottom)):
        for n, net in enumerate(nets):
            offset = LEVEL_FIRST + n * LEVEL_PITCH
            level[side, net] = y0 + width + offset if side == "top" else y0 - offset
    row.rails = level
    row.tap_top = y0 + width + LEVEL_FIRST + (len(top) - 1) * LEVEL_PITCH + TAP_OFFSET
    row.tap_bottom = y0 - LEVEL_FIRST - (len(bottom) - 1) * LEVEL_PITCH - TAP_OFFSET

    def at(side, net):
        if local and side not in pads:
            return None
        return level.get((side, "local" if local else net))

    for fx, net in row.fingers:
        low = at("bottom", net)
        high = at("top", net)
        low = low - 0.165 if low is not None else y0 - 0.13
        high = high + 0.165 if high is not None else y0 + width + 0.13
        canvas.box("poly", fx, low, fx + length, high)
    extend = max(0.0, (0.27 - length) / 2)
    row.pads = {}
    for side in ("top", "bottom"):
        groups, last = [], None
        for fx, net in row.fingers:
            if groups and groups[-1][0] == net and abs(fx - last - pitch) < 1e-6:
                groups[-1][1].append(fx)
            else:
                groups.append((net, [fx]))
            last = fx
        for net, xs in groups:
            yc = at(side, net)
            if yc is None:
                continue
            canvas.box("poly", xs[0] - extend, yc - 0.165, xs[-1] + length + extend, yc + 0.165)
            centres = [fx + length / 2 for fx in xs]
            for xc in centres:
                canvas.box("licon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
                canvas.box("mcon", xc - 0.085, yc - 0.085, xc + 0.085, yc + 0.085)
            canvas.box("li", centres[0] - 0.165, yc - 0.085, centres[-1] + 0.165, yc + 0.085)
            if local:
                starts = any(abs(xs[0] - fingers_[0][0]) < 1e-6 for _, _, fingers_ in row.islands if fingers_)
                ends = any(abs(xs[-1] - fingers_[-1][0]) < 1e-6 for _, _, fingers_ in row.islands if fingers_)
                pad = (min(centres[0] - 0.145, xs[0]) - reach[0] * starts, yc - 0.15,
                       max(centres[-1] + 0.145, xs[-1] + length) + reach[1] * ends, yc + 0.15)
                canvas.box("m1", *pad)
                row.pads.setdefault(net, []).append(pad)
        nets = top if side == "top" else bottom
        for net in nets if not local else []:
            yc = level[side, net]
            canvas.box("m1", row.x1, yc - 0.15, row.x2, yc + 0.15)
        ys = [level[side, net] for net in nets]
        if not local or side in pads:
            canvas.box("npc", x0 - 0.1, min(ys) - 0.185, right + 0.1, max(ys) + 0.185)

    # links between the rails of each gate net
    for net, xs in row.links.items():
        for xc in xs:
            y_low, y_high = level["bottom", net], level["top", net]
            canvas.box("m2", xc - 0.15, y_low - 0.16, xc + 0.15, y_high + 0.16)
            for yc in (y_low, y_high):
                canvas.box("via1", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)

    # taps, with the dummy rails joined to them
    for yc, side, nets in ((row.tap_top, "top", top), (row.tap_bottom, "bottom", bottom)):
        if side not in taps:
            continue
        canvas.box("tap", row.x1, yc - 0.205, row.x2, yc + 0.205)
        canvas.box("psdm" if kind == "n" else "nsdm", row.x1 - 0.125, yc - 0.33, row.x2 + 0.125, yc + 0.33)
        for xc in spread(row.x2 - row.x1, 0.17, 0.17, 0.12):
            canvas.box("licon", row.x1 + xc - 0.085, yc - 0.085, row.x1 + xc + 0.085, yc + 0.085)
        canvas.box("li", row.x1, yc - 0.085, row.x2, yc + 0.085)
        for xc in spread(row.x2 - row.x1, 0.17, 0.19, 0.06):
            canvas.box("mcon", row.x1 + xc - 0.085, yc - 0.085, row.x1 + xc + 0.085, yc + 0.085)
        canvas.box("m1", row.x1, yc - 0.25, row.x2, yc + 0.25)
        if nets[-1] == tap_net:
            canvas.box("m1", row.x1, level[side, tap_net], row.x2, yc)

    # implant and well
    canvas.box("nsdm" if kind == "n" else "psdm", x0 - 0.125, y0 - 0.125, right + 0.125, y0 + width + 0.125)
    if kind == "p":
        low = row.tap_bottom - 0.4 if "bottom" in taps else y0 - 0.2
        high = row.tap_top + 0.4 if "top" in taps else y0 + width + 0.2
        canvas.box("nwell", row.x1 - 0.2, low, row.x2 + 0.2, high)

    # buses
    row.buses = {}
    for side, buses in (("up", buses_up), ("down", buses_down)):
        edge = row.tap_top + 0.25 + BUS_GAP if side == "up" else row.tap_bottom - 0.25 - BUS_GAP
        for net, thickness in buses:
            y1, y2 = (edge, edge + thickness) if side == "up" else (edge - thickness, edge)
            xs = [xc for xc, name, _ in row.regions if name == net]
            span = bus_span.get(net, (min(xs) - 0.4, max(xs) + 0.4))
            canvas.box("m3", span[0], y1, span[1], y2)
            if net in plates:
                for x1, x2 in plates[net] or [span]:
                    canvas.box("m2", x1, y1, x2, y2)
                    cuts(canvas, "via2", x1, y1, x2, y2, 0.2, 0.2, 0.085)
            row.buses[net] = (span[0], y1, span[1], y2)
            edge = edge + thickness + BUS_GAP if side == "up" else edge - thickness - BUS_GAP

    # stripes
    for xc, net, island_width in row.regions:
        diff_licons = spread(island_width, 0.17, 0.17, 0.06)
        for yc in diff_licons:
            canvas.box("licon", xc - 0.085, y0 + yc - 0.085, xc + 0.085, y0 + yc + 0.085)
        canvas.box("li", xc - 0.085, y0 + diff_licons[0] - 0.165, xc + 0.085, y0 + diff_licons[-1] + 0.165)
        for yc in spread(island_width, 0.17, 0.19, 0.06):
            canvas.box("mcon", xc - 0.085, y0 + yc - 0.085, xc + 0.085, y0 + yc + 0.085)
        canvas.box("m1", xc - 0.13, y0, xc + 0.13, y0 + island_width)
        for yc in spread(island_width, 0.15, 0.17, 0.085):
            canvas.box("via1", xc - 0.075, y0 + yc - 0.075, xc + 0.075, y0 + yc + 0.075)
        going_up, going_down = net in up, net in down
        low, high = y0, y0 + island_width
        if going_up or going_down:
            if net in row.buses:
                _, y1, _, y2 = row.buses[net]
                end = (y1 + y2) / 2
                if net not in plates and net not in joined:
                    canvas.box("m2", xc - 0.185, y1, xc + 0.185, y2)
                    cuts(canvas, "via2", xc - 0.185, y1, xc + 0.185, y2, 0.2, 0.2, 0.085)
            elif net != tap_net and ("top" if going_up else "bottom", net) in level:
                rail = level["top" if going_up else "bottom", net]
                end = rail + 0.16 if going_up else rail - 0.16
            else:
                end = row.tap_top + 0.16 if going_up else row.tap_bottom - 0.16
            low, high = (y0, end) if going_up else (end, y0 + island_width)
            crossed = [(yc, name) for (side, name), yc in level.items()
                       if (side == "top") == going_up and name == net]
            crossed += [(row.tap_top if going_up else row.tap_bottom, tap_net)] if net == tap_net else []
            for yc, _ in crossed:
                canvas.box("via1", xc - 0.075, yc - 0.075, xc + 0.075, yc + 0.075)
        canvas.box("m2", xc - 0.13, low, xc + 0.13, high)

    row.y1 = min([row.tap_bottom - 0.33] + [box[1] for box in row.buses.values()])
    row.y2 = max([row.tap_top + 0.33] + [box[3] for box in row.buses.values()])
    return row


# ------------------------------------------------------------------------------
# Passive devices
# ------------------------------------------------------------------------------

def resistor(canvas, xc, yc, width, length):
    """A straight res_high_po, current along y. Returns its two met1 heads."""
    half, head = width / 2, length / 2
    canvas.box("poly", xc - half, yc - head - 2.08, xc + half, yc + head + 2.08)
    canvas.box("polyres", xc - half, yc - head, xc + half, yc + head)
    canvas.box("rpm", xc - half - 0.2, yc - head - 2.28, xc + half + 0.2, yc + head + 2.28)
    canvas.box("psdm", xc - half - 0.11, yc - head - 2.19, xc + half + 0.11, yc + head + 2.19)
    canvas.box("npc", xc - half - 0.095, yc - head - 2.175, xc + half + 0.095, yc + head + 2.175)
    slots = int((width - 0.5 + 0.52 + 1e-6) // 0.71)
    heads = []
    for sign in (-1, 1):
        inner, outer = yc + sign * head, yc + sign * (head + 2.0)
        for n in range(slots):
            xs = snap(xc + (n - (slots - 1) / 2) * 0.71)
            canvas.box("licon", xs - 0.095, inner, xs + 0.095, outer)
        canvas.box("li", xc - half, inner - sign * 0.08, xc + half, outer + sign * 0.08)
        box = (xc - half + 0.02, min(inner - sign * 0.025, outer + sign * 0.02),
               xc + half - 0.02, max(inner - sign * 0.025, outer + sign * 0.02))
        canvas.box("m1", *box)
        cuts(canvas, "mcon", *box, 0.17, 0.19, 0.06)
        heads.append(box)
    return heads


def mim(canvas, x1, y1, width, length):
    """A cap_mim_m3_1 from its lower-left capm corner. Returns (top plate, bottom plate) boxes."""
    x2, y2 = x1 + width, y1 + length
    canvas.box("capm", x1, y1, x2, y2)
    canvas.box("m3", x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)
    canvas.box("m4", x1 + 0.195, y1 + 0.195, x2 - 0.195, y2 - 0.195)
    cuts(canvas, "via3", x1 + 0.3, y1 + 0.3, x2 - 0.3, y2 - 0.3, 0.2, 0.2)
    return (x1 + 0.195, y1 + 0.195, x2 - 0.195, y2 - 0.195), (x1 - 0.2, y1 - 0.2, x2 + 0.2, y2 + 0.2)


# ------------------------------------------------------------------------------
# Transconductor and switch rows
# ------------------------------------------------------------------------------
# Each row is one continuous diffusion with the replica at its centre, so M1r
# and M_ref see nearly the same diffusion edges as M1, and M2r the same as the
# pair. M2r sits directly above M1r. The band between the rows holds the
# xrep_tail bus and, above it, the tail bus.
#
# Wherever a signal net's stripe ends a stretch of fingers, an off finger
# (gate and far side on vss) follows it. A dummy with both sides on one
# signal net extracts in Magic with that net's whole diffusion as its
# junction, so only vss dummies are shorted.

M1_FINGERS, M1R_FINGERS, FINGER_W, FINGER_L = 56, 7, 2.08, 0.25
PAIR_UNITS, SWITCH_W, SWITCH_L = 20, 2.0, 0.15   # two-finger units per switch
M2R_FINGERS = 10
DUMMIES = 4


def width_of(islands, length, space=ISLAND_SPACE):
    count = sum(len(gates) for gates, _ in islands)
    regions = sum(len(regions) for _, regions in islands)
    return count * length + regions * SD + (len(islands) - 1) * space


def stop(net):
    """An off dummy after a stripe of net."""
    return fingers(1, "vss", net, "vss", first=net)


def start(net):
    """An off dummy before a stripe of net."""
    return fingers(1, "vss", net, "vss")


def gm_row(layout, y0):
    canvas = Canvas(layout, "gm_row")
    ends = fingers(DUMMIES, "vss", "vss", "vss")
    main = fingers(M1_FINGERS // 2, "gate", "tail", "vss")

    # M1r's middle finger on the row's centre, M_ref's three beside it
    left = join(fingers(1, "vss", "vss", "vss"), fingers(2, "mirror", "mirror", "vss"))
    right = join(stop("xrep_tail"), fingers(1, "mirror", "mirror", "vss"), stop("mirror"))
    island = join(ends, main, left, fingers(M1R_FINGERS, "mirror", "xrep_tail", "vss"), right, main, ends)

    x0 = snap(-width_of([island], FINGER_L) / 2)
    row = mos_row(canvas, x0, y0, "n", FINGER_W, FINGER_L, [island],
                  top=["gate", "mirror", "vss"], bottom=["mirror", "gate", "vss"],
                  up={"tail", "xrep_tail"}, down={"vss", "mirror"},
                  buses_up=[("xrep_tail", 0.6), ("tail", 2.0)], buses_down=[("vss", 2.0)],
                  plates={"vss": None}, joined={"xrep_tail", "tail"})
    row.canvas = canvas
    return row


def switch_row(layout, y0):
    canvas = Canvas(layout, "switch_row")
    unit_p = fingers(2, "gate_p", "if_p", "tail")
    unit_n = fingers(2, "gate_n", "if_n", "tail")
    end = fingers(1, "vss", "vss", "vss")
    pair = [start("tail"), *[unit_p, unit_n, unit_n, unit_p] * (PAIR_UNITS // 4), stop("tail")]
    replica = fingers(M2R_FINGERS, "xrep_gate", "rep", "xrep_tail")
    island = join(end, *pair, start("xrep_tail"), replica, stop("xrep_tail"), *pair, end)
    x0 = snap(-width_of([island], SWITCH_L) / 2)
    outer = -x0 + 0.4
    span = snap(width_of([replica], SWITCH_L) / 2 + 0.25)

    # The tail plate stops at the vss stripe beside the replica switch, whose
    # sources pass under it.
    inner = snap(x0 + len(join(end, *pair)[0]) * (SWITCH_L + SD) + SD / 2 + 0.13)
    row = mos_row(canvas, x0, y0, "n", SWITCH_W, SWITCH_L, [island],
                  top=["gate_p", "gate_n", "xrep_gate"], bottom=["gate_n", "gate_p", "xrep_gate", "vss"],
                  up={"if_p", "if_n", "rep"}, down={"tail", "xrep_tail", "vss"},
                  buses_up=[("if_p", 1.0), ("if_n", 1.0), ("rep", 0.6)],
                  buses_down=[("tail", 2.0), ("xrep_tail", 0.6)],
                  bus_span={"tail": (-outer, outer), "xrep_tail": (-span, span)},
                  plates={"rep": None, "xrep_tail": None, "tail": [(-outer, inner), (-inner, outer)]})
    row.canvas = canvas
    return row


def via(canvas, xc, yc, bottom, top, width=0.6, height=0.6):
    """A via stack centred on a point."""
    stack(canvas, xc - width / 2, yc - height / 2, xc + width / 2, yc + height / 2, bottom, top)


def ptap(canvas, x1, y1, x2, y2, kind="p"):
    """A substrate (p) or well (n) tap strip with li and met1."""
    canvas.box("tap", x1, y1, x2, y2)
    canvas.box("psdm" if kind == "p" else "nsdm", x1 - 0.125, y1 - 0.125, x2 + 0.125, y2 + 0.125)
    cuts(canvas, "licon", x1, y1, x2, y2, 0.17, 0.17, 0.12)
    canvas.box("li", x1, y1, x2, y2)
    cuts(canvas, "mcon", x1, y1, x2, y2, 0.17, 0.19, 0.06)
    canvas.box("m1", x1, y1, x2, y2)


# ------------------------------------------------------------------------------
# Load array
# ------------------------------------------------------------------------------
# One row of equal 400 ohm units with a dummy at each end. R_rep is two units
# in series in the middle, so that its joint is a short met1 bridge between
# neighbouring heads, and Rcp and Rcn are two parallel units each, placed
# A B B A around it. All three groups share the row's centre and R_rep
# stays exactly 4 Rc.
#
# The reference divider's top is sensed at Rrep1's supply head by an m2 line
# in the gap between the heads and the vdd bus. It joins vdd nowhere else,
# so it carries only the divider's current.

RC_W, RC_L = 2.85, 2.25
RC_PITCH = 7.23
RC_ORDER = ["dummy", "Rcp", "Rcn", "Rrep1", "Rrep2", "Rcn", "Rcp", "dummy"]
HEAD_GAP = 1.6    # supply heads' top to the vdd bus
SENSE_X  = -17.8  # sense riser, 1.6 um clear of Ck's capm and 0.8 um of the left supply strap


def load_array(layout, yc):
    canvas = Canvas(layout, "load_array")
    array = Row()
    array.heads = {}
    for n, name in enumerate(RC_ORDER):
        xc = snap((n - (len(RC_ORDER) - 1) / 2) * RC_PITCH)
        bottom, top = resistor(canvas, xc, yc, RC_W, RC_L)
        array.heads[n] = (xc, bottom, top)
    xs = [xc for xc, _, _ in array.heads.values()]
    edge = RC_PITCH / 2 + 0.65
    array.x1, array.x2 = xs[0] - edge, xs[-1] + edge

    # substrate tap under the array and beside both ends
    bottom_head = array.heads[0][1]
    tap_y = bottom_head[1] - 1.0
    ptap(canvas, array.x1, tap_y - 0.41, array.x2, tap_y)
    for x in (array.x1, array.x2 - 0.41):
        ptap(canvas, x, tap_y, x + 0.41, array.heads[0][2][3])
    array.tap = (array.x1, tap_y - 0.41, array.x2, tap_y)

    # dummies on vss
    for n, side in ((0, -1), (len(RC_ORDER) - 1, 1)):
        xc, bottom, top = array.heads[n]
        outer = xc + side * (RC_W / 2 - 0.02)
        canvas.box("m1", outer, tap_y - 0.41, outer - side * 1.0, top[3])

    # R_rep's joint, met1 across the gap between its two bottom heads
    ends = [array.heads[n][1] for n, name in enumerate(RC_ORDER) if name.startswith("Rrep")]
    array.joint = (ends[0][2], ends[0][1], ends[-1][0], ends[0][3])
    canvas.box("m1", *array.joint)

    # supply heads reach up to the vdd bus
    array.vdd_y = array.heads[0][2][3] + HEAD_GAP
    array.supply_vias = {}
    for n, name in enumerate(RC_ORDER):
        if name in ("Rcp", "Rcn", "Rrep1"):
            head = array.heads[n][2]
            canvas.box("m1", head[0], head[1], head[2], array.vdd_y + 1.0)
            array.supply_vias[name] = stack(canvas, head[0], array.vdd_y, head[2], array.vdd_y + 1.0, "m1", "m3")

    # sense line from Rrep1's supply column to the riser beside Ck
    head = array.heads[RC_ORDER.index("Rrep1")][2]
    yc = array.heads[0][2][3] + HEAD_GAP / 2
    array.sense_line = (SENSE_X - 0.4, yc - 0.3, head[2], yc + 0.3)
    canvas.box("m2", *array.sense_line)
    array.sense_vias = {"via1": cuts(canvas, "via1", head[0], yc - 0.3, head[2], yc + 0.3, 0.15, 0.17, 0.085)}
    array.sense_vias.update(stack(canvas, SENSE_X - 0.4, yc - 0.3, SENSE_X + 0.4, yc + 0.3, "m2", "m4"))
    array.sense_foot = (SENSE_X, yc)
    array.y1, array.y2 = tap_y - 0.41, array.vdd_y + 1.0
    array.canvas = canvas
    return array


# ------------------------------------------------------------------------------
# Replica switch gate divider
# ------------------------------------------------------------------------------
# One row of equal 6 kohm units with a dummy at each end. The chain runs up
# the first unit and zigzags on, so the enable pfet feeds the first unit's
# bottom head and the tap is the joint above it. The chain ends on a top head,
# and the foot units run down from it in parallel to vss.

DIVIDER_W, DIVIDER_L = 1.41, 24.85
DIVIDER_CHAIN = 7
DIVIDER_FOOT  = 2
DIVIDER_UNITS = DIVIDER_CHAIN + DIVIDER_FOOT
DIVIDER_PITCH = 1.8


def divider_array(layout, x0, yc):
    canvas = Canvas(layout, "gate_divider")
    array = Row()
    array.heads = []
    for n in range(DIVIDER_UNITS + 2):
        xc = snap(x0 + n * DIVIDER_PITCH)
        bottom, top = resistor(canvas, xc, yc, DIVIDER_W, DIVIDER_L)
        array.heads.append((xc, bottom, top))
    edge = 1.75   # side taps 0.43 um clear of the rpm
    array.x1, array.x2 = array.heads[0][0] - edge, array.heads[-1][0] + edge

    # rpm, psdm and npc drawn once over the row
    # The units stand closer than those layers' spacing, so the gaps between
    # them are filled rather than left as slivers.
    x1, x2 = array.heads[0][0] - DIVIDER_W / 2, array.heads[-1][0] + DIVIDER_W / 2
    y1, y2 = yc - DIVIDER_L / 2, yc + DIVIDER_L / 2
    for layer, side, end in (("rpm", 0.2, 2.28), ("psdm", 0.11, 2.19), ("npc", 0.095, 2.175)):
        canvas.box(layer, x1 - side, y1 - end, x2 + side, y2 + end)

    # substrate tap under the row and beside both ends
    first_bottom, first_top = array.heads[0][1], array.heads[0][2]
    tap_y = first_bottom[1] - 1.0
    ptap(canvas, array.x1, tap_y - 0.41, array.x2, tap_y)
    for x in (array.x1, array.x2 - 0.41):
        ptap(canvas, x, tap_y, x + 0.41, first_top[3])
    array.tap = (array.x1, tap_y - 0.41, array.x2, tap_y)

    # chain joints, on the top heads after odd units and the bottom heads after even ones
    if DIVIDER_CHAIN % 2 == 0:
        raise ValueError("the divider's chain must end on a top head")
    for n in range(1, DIVIDER_CHAIN):
        side = 2 if n % 2 else 1
        left, right = array.heads[n][side], array.heads[n + 1][side]
        canvas.box("m1", left[0], left[1], right[2], left[3])

    # foot units from the chain's end, dummies on vss
    left, right = array.heads[DIVIDER_CHAIN][2], array.heads[DIVIDER_UNITS][2]
    canvas.box("m1", left[0], left[1], right[2], left[3])
    for n in range(DIVIDER_CHAIN + 1, DIVIDER_UNITS + 1):
        _, bottom, _ = array.heads[n]
        canvas.box("m1", bottom[0], tap_y - 0.41, bottom[2], bottom[3])
    for n, side in ((0, -1), (DIVIDER_UNITS + 1, 1)):
        xc, bottom, top = array.heads[n]
        outer = xc + side * (DIVIDER_W / 2 - 0.02)
        canvas.box("m1", outer, tap_y - 0.41, outer - side * 1.0, top[3])

    array.feed = array.heads[1][1]
    array.tap_head = array.heads[1][2]
    array.canvas = canvas
    return array


# ------------------------------------------------------------------------------
# Bias DAC
# ------------------------------------------------------------------------------
# Four rows of pfet units, with the code switches below them. Each unit's
# mirror image through the array's centre belongs to the same group, so every
# group shares the array's centroid. Units in one island share their source.
# Each row carries its own met3 track for every group that it holds, and the
# tracks meet met4 trunks on both sides of the array.

DAC_UNIT_W, DAC_UNIT_L = 2.5, 1.0
DAC_GROUPS = {"source_diode": 2, "source_base": 12, "source4": 16, "source3": 8,
              "source2": 4, "source1": 2, "source0": 1}
DAC_ROWS, DAC_COLUMNS = 4, 12
SWITCH_FINGER_W = 1.0
DAC_SWITCHES = [  # drain, gate, source, fingers
    ("source_diode", "vss",     "ibias",  2),
    ("source_base",  "en_b",    "mirror", 12),
    ("source4",      "code4_b", "mirror", 16),
    ("source3",      "code3_b", "mirror", 8),
    ("source2",      "code2_b", "mirror", 4),
    ("source1",      "code1_b", "mirror", 2),
    ("source0",      "code0_b", "mirror", 1),
]
TRACK_PITCH, TRACK_H = 0.75, 0.4
TRUNK_PITCH, TRUNK_W = 0.8, 0.4


def dac_plan():
    """The group of every unit position, rows from the top; vdd marks a dummy."""
    slots = DAC_ROWS * DAC_COLUMNS // 2
    pairs = {net: count // 2 for net, count in DAC_GROUPS.items()}
    singles = [net for net, count in DAC_GROUPS.items() if count % 2]
    singles += ["vdd"] * (2 * (slots - sum(pairs.values())) - len(singles))
    special = list(zip(singles[0::2], singles[1::2]))
    grid = [[None] * DAC_COLUMNS for _ in range(DAC_ROWS)]
    upper = [(r, c) for r in range(DAC_ROWS // 2) for c in range(DAC_COLUMNS)]

    # odd units and dummies take the places nearest the centre
    centre = ((DAC_ROWS - 1) / 2, (DAC_COLUMNS - 1) / 2)
    nearest = sorted(upper, key=lambda rc: (abs(rc[0] - centre[0]) * 2 + abs(rc[1] - centre[1]), rc[1]))
    for (r, c), (first, second) in zip(nearest, special):
        grid[r][c], grid[DAC_ROWS - 1 - r][DAC_COLUMNS - 1 - c] = first, second

    # the rest interleaved by the largest shortfall
    free = [rc for rc in upper if grid[rc[0]][rc[1]] is None]
    given = dict.fromkeys(pairs, 0)
    for k, (r, c) in enumerate(free):
        net = max(pairs, key=lambda name: (pairs[name] * (k + 1) / len(free) - given[name], pairs[name]))
        given[net] += 1
        grid[r][c] = grid[DAC_ROWS - 1 - r][DAC_COLUMNS - 1 - c] = net
    return grid


def group_track(canvas, trunks, y1, risers):
    """A group's met3 track between its two trunks, met2 risers (x, y1, y2)
    from the drains up or down to it."""
    yc = y1 + TRACK_H / 2
    left, right = trunks
    canvas.box("m3", left - 0.3, y1, right + 0.3, y1 + TRACK_H)
    for xt in (left, right):
        canvas.box("via3", xt - 0.1, yc - 0.1, xt + 0.1, yc + 0.1)
    for xs, bottom, top in risers:
        canvas.box("m2", xs - 0.13, min(bottom, yc), xs + 0.13, max(top, yc))
        canvas.box("m2", xs - 0.185, y1, xs + 0.185, y1 + TRACK_H)
        canvas.box("via2", xs - 0.1, yc - 0.1, xs + 0.1, yc + 0.1)


def dac_block(layout, xc, y_top):
    canvas = Canvas(layout, "bias_dac")
    block = Row()
    grid = dac_plan()
    nets = list(DAC_GROUPS)
    dummy = (["vdd"] * 2, ["vdd"] * 3)
    reach = LEVEL_FIRST + LEVEL_PITCH + TAP_OFFSET
    tops = [y_top - 0.4 - r * (DAC_UNIT_W + 2 * reach + 0.4) for r in range(DAC_ROWS)]
    rows = []
    for r, tap_top in enumerate(tops):
        islands = [dummy]
        for j in range(DAC_COLUMNS // 2):
            left, right = grid[r][2 * j], grid[r][2 * j + 1]
            gates = ["ibias" if net != "vdd" else "vdd" for net in (left, right)]
            islands.append((gates, [left, "vdd", right]))
        islands.append(dummy)
        x0 = snap(xc - width_of(islands, DAC_UNIT_L) / 2)
        y0 = tap_top - reach - DAC_UNIT_W
        row = mos_row(canvas, x0, y0, "p", DAC_UNIT_W, DAC_UNIT_L, islands,
                      top=["ibias", "vdd"], bottom=["ibias", "vdd"], down={"vdd"})
        rows.append(row)
    block.rows = rows
    x1, x2 = rows[0].x1, rows[0].x2

    # trunks, one a group on each side
    block.trunks = {}
    for k, net in enumerate(nets):
        left = x1 - 1.2 - k * TRUNK_PITCH
        right = x2 + 1.2 + k * TRUNK_PITCH
        block.trunks[net] = (left, right)
    outer = (x1 - 1.2 - len(nets) * TRUNK_PITCH, x2 + 1.2 + len(nets) * TRUNK_PITCH)

    # tracks in every row, with the drains brought to them
    for row in rows:
        present = [net for net in nets if any(name == net for _, name, _ in row.regions)]
        y0 = row.rails["top", "ibias"] - LEVEL_FIRST - DAC_UNIT_W
        for k, net in enumerate(present):
            risers = [(xs, y0, y0 + DAC_UNIT_W) for xs, name, _ in row.regions if name == net]
            group_track(canvas, block.trunks[net], row.tap_bottom + 0.2 + k * TRACK_PITCH, risers)

    # gate line: the rows' links joined on met2 down each side
    top_rail = rows[0].rails["top", "ibias"]
    bottom_rail = rows[-1].rails["bottom", "ibias"]
    block.ibias = []
    for xl in rows[0].links["ibias"]:
        canvas.box("m2", xl - 0.15, bottom_rail - 0.16, xl + 0.15, top_rail + 0.16)
        block.ibias.append(xl)

    # well taps joined by met1 straps outside the rails
    for outer_x, inner_x in ((x1 - 0.65, x1), (x2 + 0.65, x2)):
        canvas.box("m1", outer_x - 0.15, rows[-1].tap_bottom - 0.25, outer_x + 0.15, rows[0].tap_top + 0.25)
        for row in rows:
            for yt in (row.tap_top, row.tap_bottom):
                canvas.box("m1", outer_x, yt - 0.25, inner_x, yt + 0.25)
    block.vdd_straps = (x1 - 0.65, x2 + 0.65)

    # switches below the array
    islands = [fingers(count, gate, drain, source, first=drain) for drain, gate, source, count in DAC_SWITCHES]
    x0 = snap(xc - width_of(islands, SWITCH_L, 1.2) / 2)
    y_switch = rows[-1].tap_bottom - 0.9 - 0.3 - len(nets) * TRACK_PITCH - 0.9 - 0.4
    switch = mos_row(canvas, x0, y_switch, "p", SWITCH_FINGER_W, SWITCH_L, islands,
                     local=True, pads=("bottom",), reach=(1.0, 0.0), island_space=1.2,
                     up=set(nets), down={"mirror", "ibias"},
                     buses_down=[("mirror", 0.8), ("ibias", 0.4)])
    block.switch = switch
    y0 = switch.rails["top", "local"] - LEVEL_FIRST
    for k, net in enumerate(nets):
        risers = [(xs, y0, y0) for xs, name, _ in switch.regions if name == net]
        group_track(canvas, block.trunks[net], switch.tap_top + 0.6 + k * TRACK_PITCH, risers)
    top_trunk = rows[0].tap_top
    bottom_trunk = switch.tap_top + 0.6
    for left, right in block.trunks.values():
        for xt in (left, right):
            canvas.box("m4", xt - TRUNK_W / 2, bottom_trunk, xt + TRUNK_W / 2, top_trunk)

    # supplies of the switch row from the array's straps
    for outer_x in block.vdd_straps:
        canvas.box("m1", outer_x - 0.15, switch.tap_top - 0.25, outer_x + 0.15, rows[-1].tap_bottom)

    # gate line, switch XMsd's source and the pull-up meet above the array
    xl, yl = block.ibias[0], y_top + 1.0
    canvas.box("m2", xl - 0.15, top_rail, xl + 0.15, yl)
    via(canvas, xl, yl, "m2", "m4", 0.6, 0.6)
    bus = switch.buses["ibias"]
    xi = bus[0] + 0.2
    wire(canvas, "m4", [(xl, yl), (xi, yl), (xi, (bus[1] + bus[3]) / 2)], 0.4)
    canvas.box("via3", xi - 0.1, (bus[1] + bus[3]) / 2 - 0.1, xi + 0.1, (bus[1] + bus[3]) / 2 + 0.1)
    block.ibias_point = (xl, yl)

    # switches' common source up to the array's middle, on met4 down the middle
    # of the widest switch, clear of the gate risers at the islands' left ends
    left, right, _ = max(switch.islands, key=lambda island: island[1] - island[0])
    xd = snap((left + right) / 2)
    ym = (rows[DAC_ROWS // 2 - 1].tap_bottom + rows[DAC_ROWS // 2].tap_top) / 2
    bus = switch.buses["mirror"]
    wire(canvas, "m4", [(xd, ym), (xd, bus[1] + 0.3)], 0.6)
    cuts(canvas, "via3", xd - 0.3, bus[1], xd + 0.3, bus[3], 0.2, 0.2, 0.09)
    block.mirror_bus = bus
    block.mirror_point = (xd, ym)

    block.x1, block.x2 = outer[0] - 1.0, outer[1] + 0.5
    block.y2 = y_top + 1.3
    block.canvas = canvas
    return block


# ------------------------------------------------------------------------------
# Enable and code logic
# ------------------------------------------------------------------------------
# Static gates of minimum devices, a pfet row over an nfet row with their
# gate pads facing each other across a channel. Every pin rises on met4 to a
# met3 lane above or below the rows. A column is one gate: pfet island, nfet
# island and nfet width, whether the two share their gates, the stripes
# joined across the channel, and the pins as (net, place, lane side).

LOGIC_SPACE = 2.4
LOGIC_P_W = 1.0
DIVIDER_SWITCH_FINGERS = 8   # the divider's enable pfet, 8/0.15


def inverter(name_in, name_out, width=0.5, side="down"):
    return (([name_in], [name_out, "vdd"]), ([name_in], [name_out, "vss"]), width, True, [0],
            [(name_in, "p_pad", side), (name_out, "p_strip0", "up")])


LOGIC = [
    inverter("code4", "code4_b"), inverter("code3", "code3_b"), inverter("code2", "code2_b"),
    inverter("code1", "code1_b"), inverter("code0", "code0_b"), inverter("en", "en_b"),
    inverter("en", "xgm_en_b"),
    ((["en"], ["ibias", "vdd"]), (["xgm_en_b"], ["mirror", "vss"]), 2.0, False, [],
     [("en", "p_pad", "down"), ("xgm_en_b", "n_pad", "up"), ("ibias", "p_strip0", "up"), ("mirror", "n_strip0", "down")]),
    ((["cal_en"], ["cal_on_b", "vdd"]), (["cal_en"], ["cal_on_b", "nand_mid"]), 1.0, True, [0],
     [("cal_en", "p_pad", "down"), ("cal_on_b", "p_strip0", "up"), ("nand_mid", "n_strip1", "down")]),
    ((["en"], ["cal_on_b", "vdd"]), (["en"], ["nand_mid", "vss"]), 1.0, True, [],
     [("en", "p_pad", "down"), ("cal_on_b", "p_strip0", "up"), ("nand_mid", "n_strip0", "down")]),
    (fingers(DIVIDER_SWITCH_FINGERS, "cal_on_b", "xrep_divider", "vdd"), (["cal_on_b"], ["xrep_gate", "vss"]), 0.5,
     True, [], [("cal_on_b", "p_pad", "up"), ("xrep_gate", "n_strip0", "down")]
     + [("xrep_divider", f"p_strip{index}", "up") for index in range(1, DIVIDER_SWITCH_FINGERS, 2)]),
]


def lanes_for(spans):
    """Lowest free lane for each net's span: {net: lane index}."""
    taken, lanes = [], {}
    for net, (x1, x2) in sorted(spans.items(), key=lambda item: item[1][0]):
        lane = 0
        while any(n == lane and not (x2 + 1.0 < a or x1 - 1.0 > b) for n, a, b in taken):
            lane += 1
        taken.append((lane, x1, x2))
        lanes[net] = lane
    return lanes


def logic_block(layout, x0, y0, exits, crossings=None):
    """exits: {net: x} where a net leaves its lane for the outside.
    crossings: {net: (x1, x2, lane side)} for a net that takes a lane across
    the block without a pin in it."""
    canvas = Canvas(layout, "logic")
    block = Row()
    n_islands = [column[1] for column in LOGIC]
    n_widths = [column[2] for column in LOGIC]
    nrow = mos_row(canvas, x0, y0, "n", max(n_widths), SWITCH_L, n_islands, local=True, pads=("top",),
                   reach=(1.0, 1.0), taps=("bottom",), island_space=LOGIC_SPACE, widths=n_widths, down={"vss"})
    p_pad = nrow.rails["top", "local"] + 2.4
    p_islands = [column[0] for column in LOGIC if column[0]]
    prow = mos_row(canvas, x0, p_pad + LEVEL_FIRST, "p", LOGIC_P_W, SWITCH_L, p_islands, local=True,
                   pads=("bottom",), reach=(1.0, 1.0), taps=("top",), island_space=LOGIC_SPACE, up={"vdd"})
    n_pad = nrow.rails["top", "local"]
    riser_up, riser_down = prow.tap_top + 0.8, nrow.tap_bottom - 0.8
    pins = []

    def strip(row, n, index):
        island = [region for region in row.regions if row.islands[n][0] <= region[0] <= row.islands[n][1]]
        return island[index][0]

    for n, (p_island, n_island, n_width, shared, joined, column_pins) in enumerate(LOGIC):
        left, right = nrow.islands[n][0], nrow.islands[n][1]

        # shared gates and stripes joined across the channel
        if shared:
            for fx, _ in nrow.islands[n][2]:
                canvas.box("m1", fx + SWITCH_L / 2 - 0.13, n_pad, fx + SWITCH_L / 2 + 0.13, p_pad)
        for index in joined:
            xs = strip(nrow, n, index)
            canvas.box("m2", xs - 0.13, y0, xs + 0.13, p_pad + LEVEL_FIRST)

        # pins
        for net, place, side in column_pins:
            if place == "p_pad":
                x, y = left - 0.7, p_pad
                via(canvas, x, y, "m1", "m4", 0.5, 0.5)
            elif place == "n_pad":
                x, y = right + 0.7, n_pad
                via(canvas, x, y, "m1", "m4", 0.5, 0.5)
            elif place.startswith("p_strip"):
                x, y = strip(prow, n, int(place[-1])), riser_up
                canvas.box("m2", x - 0.13, prow.rails["bottom", "local"] + LEVEL_FIRST, x + 0.13, y + 0.2)
                via(canvas, x, y, "m2", "m4", 0.5, 0.5)
            else:
                x, y = strip(nrow, n, int(place[-1])), riser_down
                canvas.box("m2", x - 0.13, y - 0.2, x + 0.13, y0 + n_width)
                via(canvas, x, y, "m2", "m4", 0.5, 0.5)
            pins.append((net, x, y, side))

    # lanes
    block.lanes = {}
    for side in ("up", "down"):
        spans = {}
        for net, x, _, pin_side in pins:
            if pin_side == side:
                a, b = spans.get(net, (x, x))
                spans[net] = (min(a, x, exits.get(net, x)), max(b, x, exits.get(net, x)))
        for net, (x1, x2, crossing_side) in (crossings or {}).items():
            if crossing_side == side:
                spans[net] = (x1, x2)
        index = lanes_for(spans)
        base = prow.tap_top + 1.6 if side == "up" else nrow.tap_bottom - 1.6
        for net, (x1, x2) in spans.items():
            yc = base + index[net] * 0.8 if side == "up" else base - index[net] * 0.8
            x1, x2 = min(x1, x2 - 0.5), max(x2, x1 + 0.5)
            canvas.box("m3", x1 - 0.3, yc - 0.2, x2 + 0.3, yc + 0.2)
            block.lanes[net] = (x1 - 0.3, yc - 0.2, x2 + 0.3, yc + 0.2)
            for name, x, y, pin_side in pins:
                if name == net and pin_side == side:
                    canvas.box("m4", x - 0.2, min(y, yc) - 0.2, x + 0.2, max(y, yc) + 0.2)
                    canvas.box("via3", x - 0.1, yc - 0.1, x + 0.1, yc + 0.1)
        if side == "up":
            block.y2 = max([base] + [box[3] for net, box in block.lanes.items() if box[1] > base - 0.5])
        else:
            block.y1 = min([base] + [box[1] for net, box in block.lanes.items() if box[3] < base + 0.5])
    block.prow, block.nrow, block.pins = prow, nrow, pins
    block.x1, block.x2 = nrow.x1, nrow.x2
    block.canvas = canvas
    return block


# ------------------------------------------------------------------------------
# Core assembly
# ------------------------------------------------------------------------------
# The signal path runs up the middle: M1's row, the pair, the loads and Ck.
# The LO couplers and IF filters stand in two columns, lo_p and gate_p on the
# left and their mirror images on the right. Cc and the DAC sit below M1,
# far from the LO side, and vss and vdd ring the core on met4.

M1_Y       = 40.0    # M1's diffusion, bottom edge
CAP_SIDE   = 22.4    # Clop, Clon, Cfp and Cfn
CAP_BIG    = 31.6    # Cc and Ck
COLUMN_X   = 34.6    # inner capm edge of the side columns
RG_W, RG_L = 1.41, 24.85
RB_W, RB_L = 1.41, 11.82
RB_X       = -1.0
GATE_X     = 20.305  # gate port, kept where the level's script expects it whatever M1's width
RG_X       = 60.5
LO_BIAS_X  = 62.5
SPINE_X    = 24.8    # vss spine beside the rows
CORRIDOR_Y = 29.5    # vss corridor under the columns
DAC_TOP    = 26.5
LOGIC_X    = -12.0   # logic right of the switch row, so no riser of one crosses the other
DIVIDER_X  = 37.8    # gate divider's first dummy, right of the replica gate riser
DIVIDER_Y  = 10.0    # and its units' centre, between the logic lanes and the corridor
RING_W     = 1.5
STRAP_X    = 19.0    # inner edge of the vdd straps
STRAP_W    = 11.7    # their feet over the load bus's ends, 0.8 um clear of the IF risers
PORTS = ["vdd", "vss", "rf", "gate", "lo_p", "lo_n", "lo_bias", "if_p", "if_n", "rep", "ibias", "en", "cal_en",
         "code4", "code3", "code2", "code1", "code0"]


def label(canvas, metal, name, box):
    canvas.text(metal, name, (box[0] + box[2]) / 2, (box[1] + box[3]) / 2)


def build(layout):
    core = Canvas(layout, "mixer_core")
    labels = {}

    # --------------------------------------------------------------------------
    # Signal rows and loads
    # --------------------------------------------------------------------------
    gm = gm_row(layout, M1_Y)
    sw = switch_row(layout, gm.buses["tail"][3] + 3.1)
    loads = load_array(layout, sw.buses["rep"][3] + 1.5 + 3.145)
    for part in (gm, sw, loads):
        core.place(part.canvas)

    # Rc's output stubs down to the IF buses
    core.paths = {}
    for n, name in enumerate(RC_ORDER):
        if name in ("Rcp", "Rcn"):
            xc, bottom, _ = loads.heads[n]
            _, y1, _, y2 = sw.buses["if_p" if name == "Rcp" else "if_n"]
            vias = stack(core, *bottom, "m1", "m4")
            core.box("m4", xc - 1.2, y1, xc + 1.2, bottom[3])
            at_bus = cuts(core, "via3", xc - 1.2, y1, xc + 1.2, y2, 0.2, 0.2, 0.09)
            core.paths.setdefault("stub " + name, [
                ("head stack", "via1", vias["via1"]), ("head stack", "via2", vias["via2"]),
                ("head stack", "via3", vias["via3"]),
                ("met4 stub, head to bus", "m4", ((bottom[1] + bottom[3]) / 2 - (y1 + y2) / 2) / 2.4),
                ("onto the bus", "via3", at_bus)])
    joint = loads.joint
    core.paths["joint"] = [("met1 bridge, head centre to head centre", "m1", RC_PITCH / (joint[3] - joint[1]))]

    vdd_y = loads.vdd_y
    core.box("m3", loads.x1, vdd_y, loads.x2, vdd_y + 2.0)
    ck_top, _ = mim(core, -CAP_BIG / 2, vdd_y + 2.2, CAP_BIG, CAP_BIG)

    # replica node: M2r's bus, the top of R_rep and Ck's top plate
    rep_x = loads.heads[RC_ORDER.index("Rrep2")][0]
    _, y1, _, y2 = sw.buses["rep"]
    core.box("m3", rep_x - 0.5, y1, sw.buses["rep"][0], y2)
    via(core, rep_x, (y1 + y2) / 2, "m3", "m4", 1.0, 0.6)
    head = loads.heads[RC_ORDER.index("Rrep2")][2]
    vias = stack(core, *head, "m1", "m4")
    wire(core, "m4", [(rep_x, (y1 + y2) / 2), (rep_x, ck_top[1] + 3.0), (ck_top[0] + 1.0, ck_top[1] + 3.0)], 1.0)
    labels["rep"] = ("m4", (rep_x - 0.5, ck_top[1] + 2.5, rep_x + 0.5, ck_top[1] + 3.5))
    core.paths["rep"] = [("Rrep2's head stack", cut, count) for cut, count in vias.items()]
    core.paths["rep"].append(("met4 riser, head to Ck", "m4", (ck_top[1] + 3.0 - (head[1] + head[3]) / 2) / 1.0))
    core.rep_entry = (rep_x, ck_top[1] + 3.0)
    core.ck_top = ck_top

    # --------------------------------------------------------------------------
    # Side columns and gate bias resistors
    # --------------------------------------------------------------------------
    lo_y = sw.rails["top", "gate_p"] - CAP_SIDE + 2.0
    if_y = lo_y + CAP_SIDE + 2.6
    caps, bias_heads = {}, {}
    for side, lo, gate, out in ((-1, "lo_p", "gate_p", "if_p"), (1, "lo_n", "gate_n", "if_n")):
        x1 = -COLUMN_X - CAP_SIDE if side < 0 else COLUMN_X
        caps[lo] = mim(core, x1, lo_y, CAP_SIDE, CAP_SIDE)
        caps[out] = mim(core, x1, if_y, CAP_SIDE, CAP_SIDE)
        inner = side * (COLUMN_X - 2.6)

        # IF bus out to the filter's top plate
        _, y1, _, y2 = sw.buses[out]
        edge = sw.buses[out][0] if side < 0 else sw.buses[out][2]
        core.box("m3", inner - side * 0.5, y1, edge, y2)
        via(core, inner, (y1 + y2) / 2, "m3", "m4", 1.0, 1.0)
        plate = caps[out][0]
        wire(core, "m4", [(inner, (y1 + y2) / 2), (inner, plate[1] + 2.0),
                          (plate[2] if side < 0 else plate[0], plate[1] + 2.0)], 1.0)
        labels[out] = ("m4", (inner - 0.5, (y1 + y2) / 2 - 0.5, inner + 0.5, (y1 + y2) / 2 + 0.5))

        # switch gate from its outer link to the coupling cap's top plate
        xl = sw.links[gate][0 if side < 0 else 1]
        yl = sw.rails["top", gate] - 1.0
        via(core, xl, yl, "m2", "m3", 0.4, 0.6)
        core.box("m3", xl, yl - 0.3, inner, yl + 0.3)
        via(core, inner, yl, "m3", "m4", 0.8, 0.8)
        plate = caps[lo][0]
        core.box("m4", inner - side * 0.4, yl - 0.4, plate[2] if side < 0 else plate[0], yl + 0.4)

        # LO port from the bottom plate's outer edge
        bottom = caps[lo][1]
        yo = (bottom[1] + bottom[3]) / 2
        edge = bottom[0] if side < 0 else bottom[2]
        port = side * (LO_BIAS_X + 2 * RING_W + 3.0)
        core.box("m3", min(edge, port), yo - 0.5, max(edge, port), yo + 0.5)
        labels[lo] = ("m3", (port - 0.5, yo - 0.5, port + 0.5, yo + 0.5))

        # R_g from lo_bias to the switch gate, bottom head on the gate side
        xr = side * RG_X
        yr = caps[lo][0][1] + 2.08 + RG_L / 2 + 0.5
        heads = resistor(core, xr, yr, RG_W, RG_L)
        stack(core, *heads[0], "m1", "m4")
        plate = caps[lo][0]
        core.box("m4", min(xr, plate[0] + 1.0), heads[0][1], max(xr, plate[2] - 1.0), heads[0][3])
        stack(core, *heads[1], "m1", "m4")
        core.box("m4", min(xr, side * LO_BIAS_X), heads[1][1], max(xr, side * LO_BIAS_X), heads[1][3])
        bias_heads[side] = heads[1]

    # --------------------------------------------------------------------------
    # Cc, R_b and the gate
    # --------------------------------------------------------------------------
    cc_top, cc_bottom = mim(core, 3.0, CORRIDOR_Y - 2.6 - CAP_BIG, CAP_BIG, CAP_BIG)
    xg = gm.links["gate"][1]
    via(core, xg, M1_Y + 1.0, "m2", "m4", 0.4, 0.8)
    core.box("m4", min(xg, GATE_X) - 0.5, cc_top[3] - 1.0, max(xg, GATE_X) + 0.5, M1_Y + 1.4)
    labels["gate"] = ("m4", (GATE_X - 0.5, cc_top[3] + 0.5, GATE_X + 0.5, cc_top[3] + 1.5))
    port = LO_BIAS_X + 2 * RING_W + 3.0
    yo = (cc_bottom[1] + cc_bottom[3]) / 2
    core.box("m3", cc_bottom[2], yo - 0.5, port, yo + 0.5)
    labels["rf"] = ("m3", (port - 0.5, yo - 0.5, port + 0.5, yo + 0.5))

    # --------------------------------------------------------------------------
    # DAC and the logic below it
    # --------------------------------------------------------------------------
    dac = dac_block(layout, -30.0, DAC_TOP)
    core.place(dac.canvas)
    switch = dac.switch
    stacks = {}
    for (left, _, _), (_, gate, _, _) in zip(switch.islands, DAC_SWITCHES):
        stacks[gate] = (left - 0.55, switch.rails["bottom", "local"])
    ports_x = -(LO_BIAS_X + 2 * RING_W + 3.0)
    exits = {gate: x for gate, (x, _) in stacks.items() if gate != "vss"}
    exits.update({net: ports_x for net in ("en", "cal_en", "code4", "code3", "code2", "code1", "code0")})
    exits.update({"ibias": switch.buses["ibias"][0] + 0.2, "mirror": switch.x2 + 0.4,
                  "xrep_gate": COLUMN_X + 2.4, "xrep_divider": DIVIDER_X + DIVIDER_PITCH})
    # lo_bias keeps a lane of its own across the logic, though nothing there connects to it
    crossings = {"lo_bias": (-LO_BIAS_X, LO_BIAS_X, "down")}
    trial = logic_block(db.Layout(), LOGIC_X, 0.0, exits, crossings)
    logic = logic_block(layout, LOGIC_X, switch.y1 - 1.2 - trial.y2, exits, crossings)
    core.place(logic.canvas)

    # switch gates from the logic's upper lanes
    ties = []
    for gate, (x, y) in stacks.items():
        via(core, x, y, "m1", "m4" if gate != "vss" else "m3", 0.65, 0.4)
        if gate == "vss":
            ties.append(("vss", x, y, 0.4))
            continue
        lane = logic.lanes[gate]
        core.box("m4", x - 0.2, (lane[1] + lane[3]) / 2 - 0.2, x + 0.2, y)
        core.box("via3", x - 0.1, (lane[1] + lane[3]) / 2 - 0.1, x + 0.1, (lane[1] + lane[3]) / 2 + 0.1)

    # pull-up drain to the DAC's gate line
    lane = logic.lanes["ibias"]
    xi = exits["ibias"]
    bus = switch.buses["ibias"]
    core.box("m4", xi - 0.2, (lane[1] + lane[3]) / 2 - 0.2, xi + 0.2, (bus[1] + bus[3]) / 2 + 0.2)
    core.box("via3", xi - 0.1, (lane[1] + lane[3]) / 2 - 0.1, xi + 0.1, (lane[1] + lane[3]) / 2 + 0.1)
    xb, yb = dac.ibias_point
    labels["ibias"] = ("m4", (xb - 0.3, yb - 0.3, xb + 0.3, yb + 0.3))

    # mirror: the DAC's bus, the gm row's rails, R_b and the enable pull-down
    bus = dac.mirror_bus
    core.box("m3", bus[2], bus[1], RB_X + 0.7, bus[3])
    lane = logic.lanes["mirror"]
    xm = exits["mirror"]
    core.box("m4", xm - 0.2, (lane[1] + lane[3]) / 2 - 0.2, xm + 0.2, (bus[1] + bus[3]) / 2 + 0.2)
    for yc in ((lane[1] + lane[3]) / 2, (bus[1] + bus[3]) / 2):
        core.box("via3", xm - 0.1, yc - 0.1, xm + 0.1, yc + 0.1)
    rb = resistor(core, RB_X, bus[3] + 0.8 + 2.08 + RB_L / 2, RB_W, RB_L)
    stack(core, *rb[0], "m1", "m3")
    core.box("m3", rb[0][0], bus[1], rb[0][2], rb[0][3])
    stack(core, *rb[1], "m1", "m4")
    core.box("m4", rb[1][0], rb[1][1], cc_top[0] + 1.0, rb[1][3])
    xl = gm.links["mirror"][0]
    via(core, xl, M1_Y + 1.0, "m2", "m4", 0.4, 0.8)
    xm, ym = dac.mirror_point
    wire(core, "m4", [(xl, M1_Y + 1.0), (xl, ym), (xm, ym)], 0.6)

    # replica switch gate, from the pull-down up the right side to the pair's rails
    lane = logic.lanes["xrep_gate"]
    xr = exits["xrep_gate"]
    xp = sw.links["xrep_gate"][1]
    yp = sw.rails["bottom", "xrep_gate"]
    via(core, xp, yp, "m2", "m4", 0.4, 0.6)
    crossing = CORRIDOR_Y + 1.8
    wire(core, "m4", [(xr, (lane[1] + lane[3]) / 2), (xr, crossing), (xp, crossing), (xp, yp)], 0.4)
    core.box("via3", xr - 0.1, (lane[1] + lane[3]) / 2 - 0.1, xr + 0.1, (lane[1] + lane[3]) / 2 + 0.1)

    # gate divider, fed from its enable pfet, tap on the replica gate riser
    divider = divider_array(layout, DIVIDER_X, DIVIDER_Y)
    core.place(divider.canvas)
    lane = logic.lanes["xrep_divider"]
    xd = exits["xrep_divider"]
    feed = divider.feed
    stack(core, *feed, "m1", "m4")
    core.box("m4", xd - 0.2, (lane[1] + lane[3]) / 2 - 0.2, xd + 0.2, feed[1] + 0.4)
    core.box("via3", xd - 0.1, (lane[1] + lane[3]) / 2 - 0.1, xd + 0.1, (lane[1] + lane[3]) / 2 + 0.1)
    head = divider.tap_head
    stack(core, *head, "m1", "m4")
    core.box("m4", xr - 0.2, head[1], head[2], head[3])

    # lo_bias across the logic's lanes to both R_g
    lane = logic.lanes["lo_bias"]
    yc = (lane[1] + lane[3]) / 2
    core.box("m3", lane[2], lane[1], LO_BIAS_X + 2 * RING_W + 3.0, lane[3])
    for side in (-1, 1):
        x = side * LO_BIAS_X
        core.box("m4", x - 0.3, yc - 0.3, x + 0.3, bias_heads[side][3])
        via(core, x, yc, "m3", "m4", 0.6, 0.4)
    labels["lo_bias"] = ("m3", (LO_BIAS_X + 2 * RING_W + 2.4, lane[1], LO_BIAS_X + 2 * RING_W + 3.0, lane[3]))

    # logic inputs at the left edge
    for net in ("en", "cal_en", "code4", "code3", "code2", "code1", "code0"):
        box = logic.lanes[net]
        labels[net] = ("m3", (box[0], box[1], box[0] + 0.6, box[3]))

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------
    top = ck_top[3] + 0.6 + 1.5
    bottom = logic.y1 - 1.5
    inner = inner_ring = LO_BIAS_X + 1.5
    rings = {"vdd": inner, "vss": inner + RING_W + 1.0}
    for net, offset in rings.items():
        grow = offset - inner
        x1, x2, y1, y2 = -offset, offset, bottom - grow, top + grow
        for box in ((x1 - RING_W, y1 - RING_W, x2 + RING_W, y1), (x1 - RING_W, y2, x2 + RING_W, y2 + RING_W),
                    (x1 - RING_W, y1 - RING_W, x1, y2 + RING_W), (x2, y1 - RING_W, x2 + RING_W, y2 + RING_W)):
            core.box("m4", *box)
        labels[net] = ("m4", (x1 - RING_W, y1 - RING_W, x1, y1))
    ring = {net: (-offset - RING_W / 2, offset + RING_W / 2) for net, offset in rings.items()}
    ring_y = {net: (bottom - (offset - inner) - RING_W / 2, top + (offset - inner) + RING_W / 2) for net, offset in rings.items()}

    def tie(net, x, y, height=1.0, side=-1):
        """A met3 stub from (x, y) to a ring's side, with via3 there."""
        xr = ring[net][0 if side < 0 else 1]
        core.box("m3", min(x, xr) - 0.75, y - height / 2, max(x, xr) + 0.75, y + height / 2)
        cuts(core, "via3", xr - 0.75, y - height / 2, xr + 0.75, y + height / 2, 0.2, 0.2, 0.09)

    # vdd: a strap from each of the ring's top corners onto its end of the
    # load bus, over the IF filters; the DAC and the logic on the left
    straps = {}
    for side in (-1, 1):
        plate = caps["if_p" if side < 0 else "if_n"]
        above = plate[1][3] + 0.6
        near, far = side * STRAP_X, side * (STRAP_X + STRAP_W)
        foot = (min(near, far), vdd_y, max(near, far), above)
        core.box("m3", *foot)
        vias = cuts(core, "via3", *foot, 0.2, 0.2, 0.09)
        core.box("m4", *foot)
        upper = (min(near, side * inner_ring), above, max(near, side * inner_ring), top)
        core.box("m4", *upper)
        straps[side] = {"foot": foot, "upper": upper, "via3": vias}

    # sense riser beside Ck, under the rings to the top edge
    x, y = loads.sense_foot
    edge = top + 2 * RING_W + 1.0
    core.box("m4", x - 0.4, y - 0.3, x + 0.4, top - 0.3)
    crossing = (x - 0.4, top - 4.0, x + 0.4, edge)
    core.box("m3", *crossing)
    sense_via3 = cuts(core, "via3", x - 0.4, top - 4.0, x + 0.4, top - 0.3, 0.2, 0.2, 0.09)

    # the left feed and the sense line, as the resistance reading counts them
    foot, upper = straps[-1]["foot"], straps[-1]["upper"]
    column = loads.heads[RC_ORDER.index("Rrep1")]
    xr = column[0]
    line = loads.sense_line
    crossing_y = (top - 4.0 + top - 0.3) / 2
    core.paths["vdd"] = [
        ("met4 strap, along the corner", "m4", ((foot[0] + foot[2]) / 2 - upper[0]) / (upper[3] - upper[1])),
        ("met4 strap, down to the foot", "m4", ((upper[1] + upper[3]) / 2 - (foot[1] + foot[3]) / 2) / (foot[2] - foot[0])),
        ("foot onto the load bus", "via3", straps[-1]["via3"]),
        ("met3 bus, foot to Rrep1", "m3", (xr - foot[2]) / 2.0)]
    core.paths["head"] = [
        ("Rrep1's supply stack", "via2", loads.supply_vias["Rrep1"]["via2"]),
        ("Rrep1's supply stack", "via1", loads.supply_vias["Rrep1"]["via1"]),
        ("met1 column, stack to the sense tap", "m1", (vdd_y + 0.5 - (line[1] + line[3]) / 2) / (column[2][2] - column[2][0]))]
    core.paths["sense"] = [
        ("onto Rrep1's column", "via1", loads.sense_vias["via1"]),
        ("met2 line in the gap", "m2", (xr - x) / (line[3] - line[1])),
        ("up to met4", "via2", loads.sense_vias["via2"]),
        ("up to met4", "via3", loads.sense_vias["via3"]),
        ("met4 riser beside Ck", "m4", (crossing_y - y) / 0.8),
        ("down to met3", "via3", sense_via3),
        ("met3 under the rings", "m3", (edge - crossing_y) / 0.8)]
    strap = dac.vdd_straps[0]
    core.box("m1", strap - 0.15, dac.rows[0].tap_top, strap + 0.15, DAC_TOP + 0.3)
    via(core, strap, DAC_TOP, "m1", "m3", 0.6, 0.6)
    tie("vdd", strap, DAC_TOP, 0.6)
    prow = logic.prow
    core.box("m1", prow.x1 - 1.2, prow.tap_top - 0.25, prow.x1, prow.tap_top + 0.25)
    via(core, prow.x1 - 0.8, prow.tap_top, "m1", "m3", 0.6, 0.5)
    tie("vdd", prow.x1 - 0.8, prow.tap_top, 0.5)

    # vss: the rows through the spines and corridors, the columns, the logic and the gate divider
    for side in (-1, 1):
        xs = side * SPINE_X
        tops = [gm.tap_bottom, gm.tap_top, sw.tap_bottom, sw.tap_top, loads.tap[1] + 0.2]
        core.box("m1", xs - 0.25, CORRIDOR_Y, xs + 0.25, max(tops) + 0.2)
        for yt, edge in ((gm.tap_bottom, gm.x2), (gm.tap_top, gm.x2), (sw.tap_bottom, sw.x2), (sw.tap_top, sw.x2)):
            core.box("m1", min(xs, side * edge), yt - 0.25, max(xs, side * edge), yt + 0.25)
        via(core, xs, CORRIDOR_Y, "m1", "m3", 0.6, 1.0)
        drop = -16.0 if side < 0 else 9.0
        core.box("m3", drop - 1.0, CORRIDOR_Y - 1.0, drop + 1.0, gm.buses["vss"][1] + 0.5)
        tie("vss", drop, CORRIDOR_Y, 2.0, side)
        plate = caps["if_p" if side < 0 else "if_n"][1]
        tie("vss", plate[0] if side < 0 else plate[2], (plate[1] + plate[3]) / 2, 1.0, side)
    nrow = logic.nrow
    core.box("m1", nrow.x1 - 1.2, nrow.tap_bottom - 0.25, nrow.x1, nrow.tap_bottom + 0.25)
    via(core, nrow.x1 - 0.8, nrow.tap_bottom, "m1", "m3", 0.6, 0.5)
    tie("vss", nrow.x1 - 0.8, nrow.tap_bottom, 0.5)
    for tied in ties:
        tie(*tied)
    xv, yv = divider.x2 - 1.0, (divider.tap[1] + divider.tap[3]) / 2
    via(core, xv, yv, "m1", "m3", 0.8, 0.5)
    tie("vss", xv, yv, 0.5, 1)

    # --------------------------------------------------------------------------
    # Port labels
    # --------------------------------------------------------------------------
    for net in PORTS:
        metal, box = labels[net]
        label(core, metal, net, box)
    return core


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def picture(gds, png):
    """A small PNG of the drawn core, in the kit's layer colours where they are found."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(str(gds), True)
    colours = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/klayout/tech/sky130A.lyp"
    if colours.exists():
        view.load_layer_props(str(colours))
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), 900, 1000)


def load_centroids():
    """Each group of the load row with its units' places and its centroid's
    offset from the row's centre, in um, from the drawn unit positions."""
    layout = db.Layout()
    layout.dbu = 0.001
    array = load_array(layout, 0.0)
    middle = (array.heads[0][0] + array.heads[len(RC_ORDER) - 1][0]) / 2
    groups = {}
    for n, name in enumerate(RC_ORDER):
        group = "R_rep" if name.startswith("Rrep") else name
        groups.setdefault(group, []).append((n + 1, array.heads[n][0]))
    return {group: ([place for place, _ in units], sum(x for _, x in units) / len(units) - middle)
            for group, units in groups.items()}


def main():
    parser = argparse.ArgumentParser(description="Draw the mixer core and write its GDS.")
    parser.add_argument("gds", nargs="?", default="build/layout/mixer_core.gds")
    parser.add_argument("--png", help="also write a picture of the layout here")
    parser.add_argument("--centroids", action="store_true",
                        help="print the load row's groups and their centroid offsets, and draw nothing")
    options = parser.parse_args()
    if options.centroids:
        for group, (places, offset) in load_centroids().items():
            print(f"{group:7s} places {', '.join(map(str, places)):8s} centroid {offset:+.3f} um")
        return
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout)
    Path(options.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(options.gds)
    if options.png:
        picture(options.gds, options.png)


if __name__ == "__main__":
    main()
