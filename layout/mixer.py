#!/usr/bin/env python3
# ==============================================================================
# mixer.py : klayout.db drawing of the analog level
# ==============================================================================

import argparse
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mixer_core  # noqa: E402
from mixer_core import (LEVEL_FIRST, SWITCH_L, Canvas, Row, cuts, fingers, join, label, lanes_for,  # noqa: E402
                        mim, mos_row, picture, ptap, resistor, snap, stack, start, stop, via, width_of, wire)

# ------------------------------------------------------------------------------
# Shared parts
# ------------------------------------------------------------------------------

UNIT_W      = 1.41    # divider and bias units
UNIT_PITCH  = 2.65    # rpm spacing between units
GUARD_W     = 0.41
GUARD_GAP   = 1.43    # guard ring to poly
STRAP_W     = 2.0
GATE_SPACE  = 2.4     # between logic islands
CHANNEL     = 2.4     # nfet gate pads to pfet gate pads


def resistor_row(canvas, x0, yc, lengths, width=UNIT_W, pitch=UNIT_PITCH):
    """Straight units side by side from x0. Returns (xc, bottom head, top head) of each."""
    units = []
    for n, length in enumerate(lengths):
        xc = snap(x0 + n * pitch)
        units.append((xc, *resistor(canvas, xc, yc, width, length)))
    return units


def named_row(canvas, yc, order, lengths):
    """A resistor row whose end units are dummies and the others named by order.
    Returns every unit, the named ones, and their bottom and top heads by name."""
    units = resistor_row(canvas, 3.05, yc, lengths)
    unit = dict(zip(order[1:-1], units[1:-1]))
    low = {name: heads[1] for name, heads in unit.items()}
    top = {name: heads[2] for name, heads in unit.items()}
    return units, unit, low, top


def bridge(canvas, heads, y1, y2):
    """A met2 strap across heads at one height, with via1 down onto the first and last."""
    canvas.box("m2", heads[0][0], y1, heads[-1][2], y2)
    for head in (heads[0], heads[-1]):
        cuts(canvas, "via1", head[0], y1, head[2], y2, 0.15, 0.17, 0.085)


def lengthen(canvas, head, y):
    """A head's met1 stretched up or down to y. Returns the stretched box."""
    box = (head[0], min(head[1], y), head[2], max(head[3], y))
    canvas.box("m1", *box)
    return box


def guard_ring(canvas, x1, y1, x2, y2, bottom=GUARD_W):
    """A substrate tap ring, strips abutting at the corners."""
    ptap(canvas, x1, y1, x2, y1 + bottom)
    ptap(canvas, x1, y2 - GUARD_W, x2, y2)
    for x in (x1, x2 - GUARD_W):
        ptap(canvas, x, y1 + bottom, x + GUARD_W, y2 - GUARD_W)


def pad_end(row, net, side):
    """The outer end of a local row's gate pad for net, on the left (-1) or right (1)."""
    pad = row.pads[net][0 if side < 0 else -1]
    return pad[0] if side < 0 else pad[2]


# ------------------------------------------------------------------------------
# Reference divider
# ------------------------------------------------------------------------------
# XR1 and XR2 meet at tap in the middle of the row, and XR3 to XR6 stand in
# mirrored pairs around them. The string turns at every unit, so joints
# alternate between the top and bottom heads: met1 where units touch, met2
# where a joint spans other units. The switch and the calibration gates sit
# right of the row under the vdd strap, Ck below them.
#
# XR1's top head and Ck's bottom plate are kept off the block's vdd strap.
# They meet on Ck's met3 riser, and the level brings R_rep's supply head to
# that plate, so the tap is referenced where the replica is.

DIVIDER_ORDER = ["dummy", "XR6", "XR4", "XR1", "XR2", "XR3", "XR5", "dummy"]
DIVIDER_L     = 85.6
DIVIDER_L1    = 88.0    # XR1, half an LSB longer
DIVIDER_YC    = 49.0
DIVIDER_W     = 62.0
CK_SIDE       = 31.6
DIVIDER_SW_W  = 5.0     # XMen, two fingers


def draw_reference_divider(layout):
    canvas = Canvas(layout, "reference_divider")
    block = Row()
    yc = DIVIDER_YC
    lengths = [DIVIDER_L1 if name == "XR1" else DIVIDER_L for name in DIVIDER_ORDER]
    units, _, low, top = named_row(canvas, yc, DIVIDER_ORDER, lengths)

    # guard ring, its bottom strip under the vss strap
    ring = (0.5, 0.5, 24.15, yc + 47.91)
    guard_ring(canvas, *ring, bottom=1.0)
    stack(canvas, ring[0], ring[1], ring[2], ring[1] + 1.0, "m1", "m4")
    for _, bottom, head in (units[0], units[-1]):
        lengthen(canvas, bottom, ring[1] + 1.0)
        lengthen(canvas, head, ring[3] - GUARD_W)

    # joints of the string
    canvas.box("m1", top["XR2"][0], top["XR2"][1], top["XR3"][2], top["XR2"][3])
    bridge(canvas, [top["XR4"], top["XR5"]], yc + 43.0, yc + 43.6)
    canvas.box("m1", low["XR1"][0], low["XR2"][1], low["XR2"][2], low["XR1"][3])
    bridge(canvas, [low["XR4"], low["XR3"]], yc - 43.6, yc - 43.0)
    bridge(canvas, [lengthen(canvas, low["XR6"], yc - 46.9), lengthen(canvas, low["XR5"], yc - 46.9)],
           yc - 46.9, yc - 46.3)

    # supplies
    top_y = ring[3] + 0.59 + STRAP_W
    canvas.box("m4", 0.0, 0.0, DIVIDER_W, STRAP_W)
    canvas.box("m4", 0.0, top_y - STRAP_W, DIVIDER_W, top_y)

    # Ck, its bottom plate and XR1's top head on the sensed supply through a met3 riser
    ck_top, ck_bottom = mim(canvas, 28.0, 3.0, CK_SIDE, CK_SIDE)
    head = top["XR1"]
    line = (head[0], yc + 44.25, ck_bottom[0] + 0.2, yc + 45.95)
    block.sense = {"head": stack(canvas, head[0], line[1], head[2], line[3], "m1", "m4")}
    canvas.box("m4", *line)
    riser = (25.3, ck_bottom[1], ck_bottom[0] + 0.2, line[3])
    canvas.box("m3", *riser)
    block.sense["via3"] = cuts(canvas, "via3", riser[0], line[1], riser[2], line[3], 0.2, 0.2, 0.09)
    block.sense["line"] = line
    block.sense["riser"] = riser

    # tap from XR1's bottom head to Ck's top plate and out at the right edge
    head = low["XR1"]
    vias = stack(canvas, head[0], yc - 45.95, head[2], yc - 44.25, "m1", "m4")
    canvas.box("m4", head[0], yc - 45.95, ck_top[0] + 0.5, yc - 44.25)
    tap_y = (ck_top[1] + ck_top[3]) / 2
    canvas.box("m4", ck_top[2] - 0.5, tap_y - 0.5, DIVIDER_W, tap_y + 0.5)
    block.tap_path = [("XR1's bottom head stack", cut, count) for cut, count in vias.items()]
    across = ck_top[2] - ck_top[0] + abs(tap_y - (yc - 45.1))
    block.tap_path += [
        ("met4, head to Ck", "m4", (ck_top[0] + 0.5 - (head[0] + head[2]) / 2) / 1.7),
        ("Ck's top plate, across", "m4", across / (ck_top[3] - ck_top[1])),
        ("met4 out to the block's edge", "m4", (DIVIDER_W - ck_top[2] + 0.5) / 1.0)]

    # enable switch
    y0 = yc + 41.0
    switch = mos_row(canvas, 29.5, y0, "n", DIVIDER_SW_W, SWITCH_L, [fingers(2, "cal_on", "bottom", "vref")],
                     local=True, pads=("bottom",), reach=(0.0, 1.0), taps=("bottom",),
                     up={"bottom"}, down={"vref"}, buses_down=[("vref", 0.6)],
                     bus_span={"vref": (29.245, DIVIDER_W)})
    canvas.box("m1", ring[2], switch.tap_bottom - 0.25, switch.x1, switch.tap_bottom + 0.25)

    # mos_row's li stops short of the top mcon on a 5 um finger, so the stripes get full-height li.
    for xs, _, _ in switch.regions:
        canvas.box("li", xs - 0.085, y0, xs + 0.085, y0 + DIVIDER_SW_W)
    drain = switch.regions[1][0]
    head = lengthen(canvas, top["XR6"], yc + 47.0)
    canvas.box("m2", head[0], yc + 46.4, drain + 0.13, yc + 47.0)
    cuts(canvas, "via1", head[0], yc + 46.4, head[2], yc + 47.0, 0.15, 0.17, 0.085)

    # calibration gates: inverter, then the NAND's two legs
    columns = [
        (fingers(1, "cal_on_b", "vdd", "cal_on"), fingers(1, "cal_on_b", "vss", "cal_on"), 0.5),
        (fingers(1, "cal_en", "vdd", "cal_on_b"), fingers(1, "cal_en", "nand_mid", "cal_on_b"), 1.0),
        (fingers(1, "en", "vdd", "cal_on_b"), fingers(1, "en", "vss", "nand_mid"), 1.0),
    ]
    x0 = 32.0
    nrow = mos_row(canvas, x0, y0, "n", 1.0, SWITCH_L, [column[1] for column in columns],
                   widths=[column[2] for column in columns], local=True, pads=("top",), reach=(1.0, 1.0),
                   taps=("bottom",), island_space=GATE_SPACE, down={"vss"})
    n_pad = nrow.rails["top", "local"]
    p_pad = n_pad + CHANNEL
    prow = mos_row(canvas, x0, p_pad + LEVEL_FIRST, "p", 1.0, SWITCH_L, [column[0] for column in columns],
                   local=True, pads=("bottom",), reach=(1.0, 1.0), taps=("top",), island_space=GATE_SPACE,
                   up={"vdd"})
    canvas.box("m1", switch.x2, nrow.tap_bottom - 0.25, nrow.x1, nrow.tap_bottom + 0.25)
    for fx, _ in nrow.fingers:
        canvas.box("m1", fx + SWITCH_L / 2 - 0.13, n_pad, fx + SWITCH_L / 2 + 0.13, p_pad)
    stripes = [[region[0] for region in nrow.regions if left <= region[0] <= right] for left, right, _ in nrow.islands]
    p_top = p_pad + LEVEL_FIRST
    for xs in (stripes[0][0], stripes[1][0]):
        canvas.box("m2", xs - 0.13, y0, xs + 0.13, p_top)

    # cal_on down to the switch gate, cal_on_b across to the inverter
    xs = stripes[0][0]
    gate_y = switch.rails["bottom", "local"]
    xv = pad_end(switch, "cal_on", 1) - 0.2
    canvas.box("m2", xs - 0.13, gate_y - 0.13, xs + 0.13, y0)
    canvas.box("m2", xv - 0.16, gate_y - 0.13, xs + 0.13, gate_y + 0.13)
    canvas.box("via1", xv - 0.075, gate_y - 0.075, xv + 0.075, gate_y + 0.075)
    xv = pad_end(prow, "cal_on_b", 1) - 0.2
    canvas.box("m2", xv - 0.16, p_pad - 0.13, stripes[1][0] + 0.13, p_pad + 0.13)
    canvas.box("via1", xv - 0.075, p_pad - 0.075, xv + 0.075, p_pad + 0.075)
    middle = (n_pad + p_pad) / 2
    canvas.box("m2", stripes[1][0] - 0.13, middle - 0.13, stripes[2][0] + 0.13, middle + 0.13)
    canvas.box("m2", stripes[2][0] - 0.13, middle - 0.13, stripes[2][0] + 0.13, p_top)
    canvas.box("m1", stripes[1][1] - 0.13, y0 + 0.3, stripes[2][0] + 0.13, y0 + 0.7)

    # inputs and supplies of the gates
    pins = {}
    xv = pad_end(nrow, "cal_en", -1) + 0.25
    via(canvas, xv, n_pad, "m1", "m3", 0.5, 0.5)
    canvas.box("m3", xv - 0.25, n_pad - 0.25, DIVIDER_W, n_pad + 0.25)
    pins["cal_en"] = ("m3", (DIVIDER_W - 0.6, n_pad - 0.25, DIVIDER_W, n_pad + 0.25))
    xv = pad_end(prow, "en", 1) - 0.25
    via(canvas, xv, p_pad, "m1", "m3", 0.5, 0.5)
    canvas.box("m3", xv - 0.25, p_pad - 0.25, DIVIDER_W, p_pad + 0.25)
    pins["en"] = ("m3", (DIVIDER_W - 0.6, p_pad - 0.25, DIVIDER_W, p_pad + 0.25))
    xv = (stripes[1][1] + stripes[2][0]) / 2
    via(canvas, xv, prow.tap_top, "m1", "m4", 1.0, 0.5)
    canvas.box("m4", xv - 0.5, prow.tap_top - 0.25, xv + 0.5, top_y - 1.0)

    vref = switch.buses["vref"]
    pins["vref"] = ("m3", (DIVIDER_W - 0.6, vref[1], DIVIDER_W, vref[3]))
    pins["tap"] = ("m4", (DIVIDER_W - 0.6, tap_y - 0.5, DIVIDER_W, tap_y + 0.5))
    pins["vdd"] = ("m4", (0.0, top_y - STRAP_W, DIVIDER_W, top_y))
    pins["vss"] = ("m4", (0.0, 0.0, DIVIDER_W, STRAP_W))
    pins["sense"] = ("m3", ck_bottom)
    sense = block.sense
    head = top["XR1"]
    block.sense_path = [
        ("met3 riser, Ck to XR1's line", "m3", ((sense["line"][1] + sense["line"][3]) / 2 - ck_bottom[3])
         / (sense["riser"][2] - sense["riser"][0])),
        ("onto the met4 line", "via3", sense["via3"]),
        ("met4 line to XR1's head", "m4", ((sense["riser"][0] + sense["riser"][2]) / 2 - (head[0] + head[2]) / 2)
         / (sense["line"][3] - sense["line"][1]))]
    block.sense_path += [("XR1's top head stack", cut, count) for cut, count in sense["head"].items()]
    block.pins = pins
    block.x1, block.y1, block.x2, block.y2 = 0.0, 0.0, DIVIDER_W, top_y
    block.canvas = canvas
    return block


# ------------------------------------------------------------------------------
# LO bias
# ------------------------------------------------------------------------------
# XRtop stands second of the four, as near the centroid of the three units
# below it as four places allow. The pfet switch stands right above XRtop's
# head, and the inverter beside it drives its gate. Cdec sits right of the
# row with its bottom plate on vss.

BIAS_ORDER = ["dummy", "XRbot3", "XRtop", "XRbot1", "XRbot2", "dummy"]
BIAS_L     = 18.35
BIAS_YC    = 14.2
BIAS_W     = 44.6
CDEC_SIDE  = 22.4
BIAS_SW_W  = 2.0     # XMen, two fingers


def draw_lo_bias(layout):
    canvas = Canvas(layout, "lo_bias")
    block = Row()
    yc = BIAS_YC
    units, unit, low, top = named_row(canvas, yc, BIAS_ORDER, [BIAS_L] * len(BIAS_ORDER))

    # guard ring
    ring = (0.5, 0.5, snap(units[-1][0] + UNIT_W / 2 + GUARD_GAP + GUARD_W),
            snap(yc + BIAS_L / 2 + 2.08 + GUARD_GAP + GUARD_W))
    guard_ring(canvas, *ring, bottom=1.0)
    stack(canvas, ring[0], ring[1], ring[2], ring[1] + 1.0, "m1", "m4")
    for _, bottom, head in (units[0], units[-1]):
        lengthen(canvas, bottom, ring[1] + 1.0)
        lengthen(canvas, head, ring[3] - GUARD_W)
    lengthen(canvas, top["XRbot3"], ring[3] - GUARD_W)

    # joints of the string
    canvas.box("m1", top["XRbot1"][0], top["XRbot1"][1], top["XRbot2"][2], top["XRbot1"][3])
    canvas.box("m1", low["XRtop"][0], low["XRtop"][1], low["XRbot1"][2], low["XRtop"][3])
    bridge(canvas, [low["XRbot3"], low["XRbot2"]], low["XRtop"][3] - 0.65, low["XRtop"][3] - 0.05)

    # Cdec, its bottom plate down to the vss strap
    x_cap = ring[2] + 1.65
    cap_top, cap_bottom = mim(canvas, x_cap, 3.0, CDEC_SIDE, CDEC_SIDE)
    canvas.box("m3", cap_bottom[0], 0.2, cap_bottom[2], cap_bottom[1])
    cuts(canvas, "via3", cap_bottom[0], 0.2, cap_bottom[2], 1.8, 0.2, 0.2, 0.09)

    # lo_bias from the joint to Cdec's top plate and out at the right edge
    head = low["XRtop"]
    stack(canvas, head[0], head[1] + 0.05, low["XRbot1"][2], head[1] + 1.15, "m1", "m4")
    canvas.box("m4", head[0], head[1] + 0.05, cap_top[0] + 0.5, head[1] + 1.15)
    bias_y = (cap_top[1] + cap_top[3]) / 2
    canvas.box("m4", cap_top[2] - 0.5, bias_y - 0.5, BIAS_W, bias_y + 0.5)

    # inverter on the ring's top strip, switch and inverter pfets above it
    xd = unit["XRtop"][0]
    x_switch = snap(xd - 0.585)
    x_inverter = x_switch + 1.17 + GATE_SPACE
    tap_y = ring[3] - GUARD_W / 2
    y0 = tap_y + LEVEL_FIRST + 0.6
    nrow = mos_row(canvas, x_inverter, y0, "n", 0.5, SWITCH_L, [fingers(1, "en", "vss", "en_b")],
                   local=True, pads=("top",), reach=(1.0, 1.0), taps=(), down={"vss"})
    n_pad = nrow.rails["top", "local"]
    p_pad = n_pad + CHANNEL
    prow = mos_row(canvas, x_switch, p_pad + LEVEL_FIRST, "p", BIAS_SW_W, SWITCH_L,
                   [fingers(2, "en_b", "top", "vdd"), fingers(1, "en", "vdd", "en_b")], widths=[BIAS_SW_W, 1.0],
                   local=True, pads=("bottom",), reach=(1.0, 1.0), taps=("top",), island_space=GATE_SPACE,
                   up={"vdd"})
    p_top = p_pad + LEVEL_FIRST
    fx = nrow.fingers[0][0] + SWITCH_L / 2
    canvas.box("m1", fx - 0.13, n_pad, fx + 0.13, p_pad)
    xs = nrow.regions[0][0]
    canvas.box("m2", xs - 0.13, y0, xs + 0.13, p_top)
    xv = pad_end(prow, "en_b", 1) - 0.2
    canvas.box("m2", xv - 0.16, p_pad - 0.13, xs + 0.13, p_pad + 0.13)
    canvas.box("via1", xv - 0.075, p_pad - 0.075, xv + 0.075, p_pad + 0.075)

    # switch drain straight down into XRtop's head
    head = top["XRtop"]
    canvas.box("m2", xd - 0.13, head[1] + 0.3, xd + 0.13, p_top)
    cuts(canvas, "via1", xd - 0.075, head[1] + 0.385, xd + 0.075, head[3] - 0.185, 0.15, 0.17)

    # input and supplies
    pins = {}
    top_y = prow.tap_top + 0.85 + STRAP_W
    canvas.box("m4", 0.0, 0.0, BIAS_W, STRAP_W)
    canvas.box("m4", 0.0, top_y - STRAP_W, BIAS_W, top_y)
    xv = pad_end(nrow, "en", 1) - 0.25
    via(canvas, xv, n_pad, "m1", "m3", 0.5, 0.5)
    canvas.box("m3", xv - 0.25, n_pad - 0.25, BIAS_W, n_pad + 0.25)
    xv = (prow.regions[2][0] + xs) / 2
    via(canvas, xv, prow.tap_top, "m1", "m4", 1.0, 0.5)
    canvas.box("m4", xv - 0.5, prow.tap_top - 0.25, xv + 0.5, top_y - 1.0)

    pins["en"] = ("m3", (BIAS_W - 0.6, n_pad - 0.25, BIAS_W, n_pad + 0.25))
    pins["lo_bias"] = ("m4", (BIAS_W - 0.6, bias_y - 0.5, BIAS_W, bias_y + 0.5))
    pins["vdd"] = ("m4", (0.0, top_y - STRAP_W, BIAS_W, top_y))
    pins["vss"] = ("m4", (0.0, 0.0, BIAS_W, STRAP_W))
    block.pins = pins
    block.x1, block.y1, block.x2, block.y2 = 0.0, 0.0, BIAS_W, top_y
    block.canvas = canvas
    return block


# ------------------------------------------------------------------------------
# Port termination
# ------------------------------------------------------------------------------
# Four Rc units in parallel between an rf strap along the top edge and a vss
# strap along the bottom, at the load array's pitch, with a vss dummy at each
# end. The rf strap spans only the live units.

TERM_W, TERM_L = 5.73, 2.25
TERM_PITCH     = 7.23
TERM_UNITS     = 6       # dummies at both ends
RF_STRAP       = 4.0


def draw_port_termination(layout):
    canvas = Canvas(layout, "port_termination")
    block = Row()
    edge = TERM_W / 2 + 1.4
    yc = 4.86
    units = resistor_row(canvas, 0.3 + edge, yc, [TERM_L] * TERM_UNITS, TERM_W, TERM_PITCH)
    x2 = units[-1][0] + edge + 0.3

    # substrate tap under the row and beside both ends
    tap_y = units[0][1][1] - 1.0
    ptap(canvas, 0.3, tap_y - GUARD_W, x2 - 0.3, tap_y)
    for x in (0.3, x2 - 0.3 - GUARD_W):
        ptap(canvas, x, tap_y, x + GUARD_W, units[0][2][3])

    # dummies' heads tied down their outer side
    for (xc, _, head), side in ((units[0], -1), (units[-1], 1)):
        outer = xc + side * (TERM_W / 2 - 0.02)
        canvas.box("m1", outer, tap_y - GUARD_W, outer - side * 1.0, head[3])

    # straps
    bottom_y = units[0][1][3]
    canvas.box("m4", 0.0, 0.0, x2, bottom_y)
    for _, head, _ in units:
        stack(canvas, *head, "m1", "m4")
    rf = (units[1][2][0], units[1][2][1], units[-2][2][2], units[1][2][1] + RF_STRAP)
    canvas.box("m4", *rf)
    for _, _, head in units[1:-1]:
        stack(canvas, *head, "m1", "m4")

    block.pins = {"rf": ("m4", rf), "vss": ("m4", (0.0, 0.0, x2, bottom_y))}
    block.x1, block.y1, block.x2, block.y2 = 0.0, 0.0, x2, rf[3]
    block.canvas = canvas
    return block


# ------------------------------------------------------------------------------
# StrongARM comparator
# ------------------------------------------------------------------------------
# The input pair is one diffusion, A B B A in two-finger units with off
# dummies at both ends, and the latch and reset rows stand over it, each
# p-side device with its n-side image across x = 0. The sampling capacitors
# are a row of half units, dummy A B B A dummy, on one vss bottom plate under
# the pair. The clock gate, delay chain, hold logic and SR latch are one
# strip of gates at the top, and their lanes run between it and the core.
# vss runs down the left edge and vdd down the right, on met4.

SA_PAIR_W, SA_PAIR_L = 4.0, 1.0
SA_CAP = 6.91        # half of 200 fF, perimeter included
SA_CAP_GAP = 1.2
SA_CORE_X = -4.16    # puts XM3's drain_p riser midway between two of the pair's stripes
SA_FIRE_X = 1.24     # fire risers, one a side, from the reset gates to the tail switch
SA_HOLD_X = 27.0     # hold riser from the strip down to the sampling switches
SA_EXITS = {"fire": 0.0, "lat_p": -5.85, "lat_n": 5.85, "hold": SA_HOLD_X}   # clear of the strip's own risers
SA_REACH = {"fire": 6.5}   # fire's lane runs on past lat_n's riser, as it passes lat_p's
SA_STRAP = 2.0
SA_GAP = 1.4         # between gate columns
SA_CHANNEL = 1.3     # nfet gate pads to pfet gate pads

# One column a gate input: pfet over nfet with a shared gate, each as
# (gate, left stripe, right stripe, w, l). Every pin rises on met4 to a lane
# below the strip. A right-hand stripe's via steps to the right, so that its
# riser clears the left-hand one by the met4 spacing.


def sa_inverter(name_in, name_out, wp, lp, wn, ln):
    return (name_in, name_out, "vdd", wp, lp), (name_in, name_out, "vss", wn, ln)


SA_LOGIC = [
    (("cal_en", "enable_b", "vdd", 0.42, 0.25), ("cal_en", "enable_b", "stack", 0.42, 0.15)),
    (("en", "vdd", "enable_b", 0.42, 0.25), ("en", "stack", "vss", 0.42, 0.15)),
    (("enable_b", "vdd", "nor_mid", 1.0, 0.25), ("enable_b", "clk_int", "vss", 0.42, 0.15)),
    (("clk", "clk_int", "nor_mid", 1.0, 0.25), ("clk", "clk_int", "vss", 0.42, 0.15)),
    sa_inverter("clk_int", "phase1", 0.84, 0.5, 0.42, 0.5),
    sa_inverter("phase1", "phase2", 0.84, 0.5, 0.42, 0.5),
    sa_inverter("phase2", "phase3", 2.0, 0.25, 1.0, 0.15),
    sa_inverter("phase3", "fire", 4.0, 0.25, 2.0, 0.15),
    (("clk_int", "vdd", "hold_mid", 0.42, 2.0), ("clk_int", "hold_b", "vss", 0.42, 0.15)),
    (("fire", "hold_b", "hold_mid", 0.42, 2.0), ("fire", "hold_b", "vss", 0.42, 0.15)),
    sa_inverter("hold_b", "hold", 0.84, 0.25, 0.42, 0.15),
    sa_inverter("set_b", "set_n", 0.84, 0.25, 0.42, 0.15),
    sa_inverter("lat_p", "set_b", 0.42, 0.25, 0.42, 0.15),
    sa_inverter("lat_n", "reset_b", 0.42, 0.25, 0.42, 0.15),
    sa_inverter("reset_b", "reset_n", 0.84, 0.25, 0.42, 0.15),
    (("set_n", "cmp", "vdd", 1.0, 0.25), ("set_n", "cmp", "sr_p", 1.0, 0.15)),
    (("cmp_b", "vdd", "cmp", 1.0, 0.25), ("cmp_b", "sr_p", "vss", 1.0, 0.15)),
    (("reset_n", "cmp_b", "vdd", 1.0, 0.25), ("reset_n", "cmp_b", "sr_n", 1.0, 0.15)),
    (("cmp", "vdd", "cmp_b", 1.0, 0.25), ("cmp", "sr_n", "vss", 1.0, 0.15)),
]


def sa_device(canvas, x, y, kind, spec, pads, reach=(1.0, 0.0)):
    """One finger of a gate column; y is the diffusion bottom."""
    gate, left, right, width, length = spec
    return mos_row(canvas, x, y, kind, width, length, [fingers(1, gate, right, left, first=left)],
                   local=True, pads=pads, reach=reach, taps=())


def sa_cover(canvas, row, y0):
    """li over every stripe, which mos_row leaves short of its end mcon at w = 4."""
    for xc, _, width in row.regions:
        canvas.box("li", xc - 0.085, y0 + 0.06, xc + 0.085, y0 + width - 0.06)


def sa_tie(canvas, xs, y_from, y_tap):
    """A supply stripe to its tap strip on met2."""
    canvas.box("m2", xs - 0.13, min(y_from, y_tap - 0.16), xs + 0.13, max(y_from, y_tap + 0.16))
    canvas.box("via1", xs - 0.075, y_tap - 0.075, xs + 0.075, y_tap + 0.075)


def sa_logic(canvas, x0, n_pad, exits, ports=(), top=0.0, reach=None):
    """The gate strip, its lanes below it. exits: {net: x} where a net leaves a lane
    for the core, reach: {net: x} to which a lane runs on. Nets in ports also rise
    on met4 to y = top."""
    strip = Row()
    p_pad = n_pad + SA_CHANNEL
    n_top, p_bottom = n_pad - 0.33, p_pad + 0.33
    n_tap = n_top - max(n[3] for _, n in SA_LOGIC) - 0.6
    p_tap = p_bottom + max(p[3] for p, _ in SA_LOGIC) + 0.6
    y_channel = n_pad + 0.55
    y_low = n_tap - 0.75
    pins, x = [], x0
    strip.columns = []
    for p, n in SA_LOGIC:
        prow = sa_device(canvas, x, p_bottom, "p", p, ("bottom",))
        sa_cover(canvas, prow, p_bottom)
        nrow = sa_device(canvas, x, n_top - n[3], "n", n, ("top",), (0.0, 0.0))
        strip.columns.append(x)

        # shared gate and supplies
        xc = x + 0.29 + n[4] / 2
        canvas.box("m1", xc - 0.13, n_pad, xc + 0.13, p_pad)
        (pl, _, _), (pr, _, _) = prow.regions[0], prow.regions[-1]
        (nl, _, _), (nr, _, _) = nrow.regions[0], nrow.regions[-1]
        for xs, net in ((pl, p[1]), (pr, p[2])):
            if net == "vdd":
                sa_tie(canvas, xs, p_bottom + p[3], p_tap)
        for xs, net in ((nl, n[1]), (nr, n[2])):
            if net == "vss":
                sa_tie(canvas, xs, n_top - n[3], n_tap)

        # pins, each rising on met4 from a via
        pins.append((p[0], x - 0.7, p_pad))
        via(canvas, x - 0.7, p_pad, "m1", "m4", 0.5, 0.5)
        for xs, net, jog in ((pl, p[1], 0.0), (pr, p[2], 0.16)):
            if net != "vdd":
                canvas.box("m2", xs - 0.13, y_channel - 0.3, xs + 0.13, p_bottom)
                via(canvas, xs + jog, y_channel, "m2", "m4", 0.4, 0.6)
                pins.append((net, xs + jog, y_channel))
        if n[1] == p[1]:
            canvas.box("m2", nl - 0.13, n_top, nl + 0.13, p_bottom)
        for xs, net, jog in ((nl, n[1], 0.0), (nr, n[2], 0.26)):
            if net != "vss" and not (xs == nl and net == p[1]):
                canvas.box("m2", xs - 0.13, y_low, xs + 0.13, n_top - n[3])
                via(canvas, xs + jog, y_low, "m2", "m4", 0.4, 0.6)
                pins.append((net, xs + jog, y_low))
        x = max(prow.islands[0][1], nrow.islands[0][1]) + SA_GAP + 0.7

    # taps and well
    strip.x1, strip.x2 = x0 - 1.4, x - SA_GAP - 0.7 + 0.6
    ptap(canvas, strip.x1, n_tap - 0.205, strip.x2, n_tap + 0.205)
    ptap(canvas, strip.x1, p_tap - 0.205, strip.x2, p_tap + 0.205, "n")
    canvas.box("nwell", strip.x1 - 0.4, p_bottom - 0.4, strip.x2 + 0.4, p_tap + 0.6)
    strip.n_tap, strip.p_tap = n_tap, p_tap

    # lanes below the strip
    spans = {}
    for net, xp, _ in pins:
        a, b = spans.get(net, (xp, xp))
        spans[net] = (min(a, xp, exits.get(net, xp)), max(b, xp, exits.get(net, xp)))
    spans = {net: span for net, span in spans.items()
             if net in exits or sum(1 for name, _, _ in pins if name == net) > 1}
    for net, x in (reach or {}).items():
        spans[net] = (min(spans[net][0], x), max(spans[net][1], x))
    index = lanes_for(spans)
    base = y_low - 1.0
    strip.lanes = {}
    for net, (a, b) in spans.items():
        yc = base - index[net] * 0.8
        a, b = min(a, b - 0.5), max(b, a + 0.5)
        canvas.box("m3", a - 0.3, yc - 0.2, b + 0.3, yc + 0.2)
        strip.lanes[net] = yc
        for name, xp, yp in pins:
            if name == net:
                canvas.box("m4", xp - 0.2, yc - 0.2, xp + 0.2, yp)
                canvas.box("via3", xp - 0.1, yc - 0.1, xp + 0.1, yc + 0.1)
        if net in exits:
            canvas.box("via3", exits[net] - 0.1, yc - 0.1, exits[net] + 0.1, yc + 0.1)
    strip.y1 = min(strip.lanes.values()) - 0.2
    strip.pins = pins

    # ports out of the top
    strip.ports = {}
    for net in ports:
        xp, yp = next((xp, yp) for name, xp, yp in pins if name == net and yp == p_pad)
        canvas.box("m4", xp - 0.3, yp, xp + 0.3, top)
        strip.ports[net] = ("m4", (xp - 0.3, top - 0.6, xp + 0.3, top))
    return strip


def draw_strongarm(layout):
    canvas = Canvas(layout, "strongarm")
    block = Row()
    ports = {}
    u, g = SA_CAP, SA_CAP_GAP

    # --------------------------------------------------------------------------
    # Sampling switches
    # --------------------------------------------------------------------------
    y_vss, y_in, y_hold = 1.6, 2.4, 3.2
    y_switch = y_hold + 0.33
    # Mirror images beside the inputs. Each drain steps 5.4 um along under
    # the capacitor row to a unit of its own net, held_p outward to an A unit
    # and held_n across the axis to a B unit.
    s1 = sa_device(canvas, -4.23, y_switch, "p", ("hold", "held_p", "inp", 0.42, 0.15), ("bottom",), (0.0, 1.0))
    s2 = sa_device(canvas, 3.5, y_switch, "p", ("hold", "inn", "held_n", 0.42, 0.15), ("bottom",))
    switch_tap = y_switch + 0.42 + 0.6
    ptap(canvas, -6.0, switch_tap - 0.205, SA_HOLD_X + 3.0, switch_tap + 0.205, "n")
    canvas.box("nwell", -6.4, y_switch - 0.6, SA_HOLD_X + 3.4, switch_tap + 0.6)
    y_held = switch_tap + 0.75
    lines = []
    for row, source, drain, x_pin, x_gate in ((s1, "inp", "held_p", -1.2, -2.8), (s2, "inn", "held_n", 1.2, 2.8)):
        stripes = {net: xc for xc, net, _ in row.regions}
        x_in, x_held = stripes[source], stripes[drain]
        via(canvas, x_gate, y_hold, "m1", "m3", 0.5, 0.5)
        canvas.box("m2", x_in - 0.13, y_in, x_in + 0.13, y_switch)
        via(canvas, x_in, y_in, "m2", "m3", 0.4, 0.4)
        canvas.box("m3", min(x_in, x_pin) - 0.3, y_in - 0.2, max(x_in, x_pin) + 0.3, y_in + 0.2)
        canvas.box("m4", x_pin - 0.3, 0.0, x_pin + 0.3, y_in + 0.2)
        canvas.box("via3", x_pin - 0.1, y_in - 0.1, x_pin + 0.1, y_in + 0.1)
        canvas.box("m2", x_held - 0.13, y_switch + 0.42, x_held + 0.13, y_held)
        via(canvas, x_held, y_held, "m2", "m4", 0.4, 0.6)
        lines.append((x_held, x_held - 5.415))
    ports["inp"] = ("m4", (-1.5, 0.0, -0.9, 0.6))
    ports["inn"] = ("m4", (0.9, 0.0, 1.5, 0.6))
    canvas.box("m3", -3.05, y_hold - 0.25, SA_HOLD_X + 0.3, y_hold + 0.25)

    # --------------------------------------------------------------------------
    # Sampling capacitors
    # --------------------------------------------------------------------------
    y_cap = y_held + 1.8
    order = ["dummy", "held_p", "held_n", "held_n", "held_p", "dummy"]
    plates = []
    for n, net in enumerate(order):
        x1 = snap((n - 3) * (u + g) + g / 2)
        plates.append((net, *mim(canvas, x1, y_cap, u, u)))
    outer = 3 * (u + g) + 1.6
    canvas.box("m3", -outer, y_cap - 0.2, outer, y_cap + u + 0.2)
    for side, (_, top, _) in ((-1, plates[0]), (1, plates[-1])):
        edge = top[0] if side < 0 else top[2]
        canvas.box("m4", edge, top[1], edge + side * 1.3, top[3])
        cuts(canvas, "via3", edge + side * 0.7, top[1], edge + side * 1.3, top[3], 0.2, 0.2, 0.09)

    # vss strip between the held_n units, so each unit has vss on one side
    # and the other net on the other, as the held_p units have beside the dummies
    canvas.box("m4", -0.2, y_cap + 0.195, 0.2, y_cap + u - 0.195)
    cuts(canvas, "via3", -0.2, y_cap + 0.195, 0.2, y_cap + u - 0.195, 0.2, 0.2)
    for x_held, x_plate in lines:
        wire(canvas, "m4", [(x_held, y_held), (x_plate, y_held), (x_plate, y_cap + 1.0)], 0.4)

    # --------------------------------------------------------------------------
    # Input pair
    # --------------------------------------------------------------------------
    unit_p = fingers(2, "held_p", "drain_p", "tail")
    unit_n = fingers(2, "held_n", "drain_n", "tail")
    island = join(start("tail"), unit_p, unit_n, unit_n, unit_p, stop("tail"))
    x0 = snap(-width_of([island], SA_PAIR_L) / 2)
    y_pair = y_cap + u + 4.6
    pair = mos_row(canvas, x0, y_pair, "n", SA_PAIR_W, SA_PAIR_L, [island],
                   top=["held_n", "held_p", "vss"], bottom=["held_p", "held_n", "vss"], up={"drain_p", "drain_n", "tail"},
                   down={"vss"}, buses_up=[("drain_n", 0.6), ("tail", 0.6), ("drain_p", 0.6)],
                   bus_span={net: (-5.6, 5.6) for net in ("drain_n", "drain_p", "tail")})
    sa_cover(canvas, pair, y_pair)

    # gates down to the plates, both nets by the same shape of route
    y_drop = pair.tap_bottom - 0.8
    y_jog = y_cap + u + 0.8
    for side in (-1, 1):
        for net, xc in (("held_n", side * 0.6), ("held_p", side * 5.8)):
            rail = pair.rails["bottom", net]
            canvas.box("m2", xc - 0.15, y_drop, xc + 0.15, rail + 0.16)
            canvas.box("via1", xc - 0.075, rail - 0.075, xc + 0.075, rail + 0.075)
            via(canvas, xc, y_drop, "m2", "m4", 0.4, 0.6)
            xp = xc + side * 3.7
            wire(canvas, "m4", [(xc, y_drop), (xc, y_jog), (xp, y_jog), (xp, y_cap + u - 1.0)], 0.6)

    # --------------------------------------------------------------------------
    # Latch and reset rows
    # --------------------------------------------------------------------------
    xl, xr = SA_CORE_X, -SA_CORE_X - 1.08
    y_latch = pair.buses["drain_p"][3] + 1.6
    lower = {}
    for name, x, spec, reach, pads in (("XM3", xl, ("lat_n", "lat_p", "drain_p", 4.0, 0.5), (1.0, 0.0), "top"),
                                       ("XM7", -0.79, ("fire", "tail", "vss", 0.5, 0.5), (1.0, 1.5), "bottom"),
                                       ("XM4", xr, ("lat_p", "drain_n", "lat_n", 4.0, 0.5), (0.0, 1.0), "top")):
        gate, left, right, width, length = spec
        lower[name] = mos_row(canvas, x, y_latch, "n", 4.0, length, [fingers(1, gate, right, left, first=left)],
                              local=True, pads=(pads,), reach=reach, taps=(), widths=[width])
        sa_cover(canvas, lower[name], y_latch)
    latch_tap = y_latch - 0.93
    ptap(canvas, -5.6, latch_tap - 0.205, 5.6, latch_tap + 0.205)
    for name, net in (("XM3", "drain_p"), ("XM4", "drain_n"), ("XM7", "tail"), ("XM7", "vss")):
        xs = next(xc for xc, region, _ in lower[name].regions if region == net)
        if net == "vss":
            sa_tie(canvas, xs, y_latch, latch_tap)
            continue
        bus = pair.buses[net]
        canvas.box("m2", xs - 0.185, bus[1], xs + 0.185, y_latch)
        cuts(canvas, "via2", xs - 0.185, bus[1], xs + 0.185, bus[3], 0.2, 0.2, 0.085)

    y_mid = y_latch + 4.0 + 0.33 + 0.8
    y_upper = y_mid + 0.8 + 0.33
    upper = {}
    for name, x, spec, reach in (("XM5", xl, ("lat_n", "lat_p", "vdd", 2.0, 0.5), (1.0, 0.0)),
                                 ("XM6", xr, ("lat_p", "vdd", "lat_n", 2.0, 0.5), (0.0, 1.0))):
        upper[name] = sa_device(canvas, x, y_upper, "p", spec, ("bottom",), reach)
    upper_tap = y_upper + 2.0 + 0.6
    y_reset = upper_tap + 0.6
    plan = [(xl, [join(fingers(1, "fire", "vdd", "lat_p", first="lat_p"), fingers(1, "fire", "drain_p", "vdd"))]),
            (-0.685, [fingers(2, "fire", "tail", "vdd")]),
            (-xl - 1.37, [join(fingers(1, "fire", "vdd", "drain_n", first="drain_n"), fingers(1, "fire", "lat_n", "vdd"))])]
    resets = []
    for x, islands in plan:
        width = 0.42 if x != -0.685 else 0.5
        resets.append(mos_row(canvas, x, y_reset, "p", 0.5, 0.25, islands, local=True, pads=("top",),
                              taps=(), widths=[width]))
    ptap(canvas, -5.6, upper_tap - 0.205, 5.6, upper_tap + 0.205, "n")
    canvas.box("nwell", -6.0, y_upper - 0.6, 6.0, y_reset + 0.5 + 0.33 + 0.6)
    y_fire = y_reset + 0.5 + 0.33
    canvas.box("m1", xl, y_fire - 0.15, -xl, y_fire + 0.15)

    # cross-coupled gates on the strap between the rows, lat_p above lat_n
    lat_lines = {"lat_p": xl + 0.145, "lat_n": -xl - 0.145}
    for name, net, xg, y_lane in (("XM3", "lat_n", xl - 0.7, y_latch + 4.33), ("XM4", "lat_p", -xl + 0.7, y_upper - 0.33)):
        xc = lower[name].fingers[0][0] + 0.25
        canvas.box("m1", xc - 0.13, y_latch + 4.33, xc + 0.13, y_upper - 0.33)
        via(canvas, xg, y_lane, "m1", "m3", 0.5, 0.5)
        xs = lat_lines[net]
        canvas.box("m3", min(xg, xs) - 0.25, y_lane - 0.25, max(xg, xs) + 0.25, y_lane + 0.25)
        canvas.box("m2", xs - 0.13, y_latch + 4.0, xs + 0.13, y_fire + 1.2)
        via(canvas, xs, y_lane, "m2", "m3", 0.4, 0.4)
        via(canvas, xs, y_fire + 1.0, "m2", "m3", 0.4, 0.6)
    ties = []
    for row in resets + list(upper.values()):
        for xs, net, width in row.regions:
            if net == "vdd":
                y_from = y_reset if row in resets else y_upper + 2.0
                canvas.box("m2", xs - 0.13, min(y_from, upper_tap), xs + 0.13, max(y_from, upper_tap))
                ties.append(xs)
    for xs in ties:
        near = [other for other in ties if abs(other - xs) < 0.5]
        canvas.box("m2", min(near) - 0.13, upper_tap - 0.16, max(near) + 0.13, upper_tap + 0.16)
        if xs == max(near):
            canvas.box("via1", xs - 0.075, upper_tap - 0.075, xs + 0.075, upper_tap + 0.075)

    # reset drains and tail down to the buses, fire down to the tail switch
    for xs, net in ((xl + 1.225, "drain_p"), (0.0, "tail"), (-xl - 1.225, "drain_n")):
        via(canvas, xs, y_reset + 0.21, "m2", "m4", 0.4, 0.6)
        bus = pair.buses[net]
        canvas.box("m4", xs - 0.2, bus[1], xs + 0.2, y_reset + 0.21)
        cuts(canvas, "via3", xs - 0.2, bus[1], xs + 0.2, bus[3], 0.2, 0.2, 0.09)
    for x in (-SA_FIRE_X, SA_FIRE_X):
        via(canvas, x, y_latch - 0.33, "m1", "m4", 0.5, 0.5)
        via(canvas, x, y_fire, "m1", "m4", 0.5, 0.5)
        canvas.box("m4", x - 0.2, y_latch - 0.33, x + 0.2, y_fire)

    # --------------------------------------------------------------------------
    # Gate strip
    # --------------------------------------------------------------------------
    # lat_p's and lat_n's inverters either side of the axis
    exits = SA_EXITS
    trial = sa_logic(Canvas(db.Layout(), "trial"), 0.0, 0.0, {})
    centre = (trial.columns[12] + trial.columns[13]) / 2
    trial = sa_logic(Canvas(db.Layout(), "trial"), -centre, 0.0, exits, reach=SA_REACH)
    n_pad = y_fire + 3.0 - trial.y1
    y_top = n_pad + trial.p_tap + 1.5
    strip = sa_logic(canvas, -centre, n_pad, exits, ["clk", "cal_en", "en", "cmp"], y_top, SA_REACH)
    for net, x in exits.items():
        bottom = {"fire": y_fire + 0.8, "hold": y_hold, "lat_p": y_fire + 1.0, "lat_n": y_fire + 1.0}[net]
        canvas.box("m4", x - 0.2, bottom - 0.25, x + 0.2, strip.lanes[net] + 0.2)
    canvas.box("via3", SA_HOLD_X - 0.1, y_hold - 0.1, SA_HOLD_X + 0.1, y_hold + 0.1)
    x_fire = exits["fire"]
    canvas.box("m1", x_fire - 0.15, y_fire, x_fire + 0.15, y_fire + 0.8)
    via(canvas, x_fire, y_fire + 0.8, "m1", "m4", 0.5, 0.5)
    for net, xs in lat_lines.items():
        x = exits[net]
        canvas.box("m3", min(x, xs) - 0.2, y_fire + 0.8, max(x, xs) + 0.2, y_fire + 1.2)
        canvas.box("via3", x - 0.1, y_fire + 0.9, x + 0.1, y_fire + 1.1)
    ports.update(strip.ports)

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------
    x1 = min(strip.x1, -outer) - 1.0 - SA_STRAP
    x2 = max(strip.x2, SA_HOLD_X + 3.0) + 1.0 + SA_STRAP
    y2 = y_top
    canvas.box("m4", x1, 0.0, x1 + SA_STRAP, y2)
    canvas.box("m4", x2 - SA_STRAP, 0.0, x2, y2)
    ports["vss"] = ("m4", (x1, 0.0, x1 + SA_STRAP, y2))
    ports["vdd"] = ("m4", (x2 - SA_STRAP, 0.0, x2, y2))

    def strap(y, x_from, net, metal="m1"):
        x_to = x1 + SA_STRAP / 2 if net == "vss" else x2 - SA_STRAP / 2
        canvas.box(metal, min(x_from, x_to), y - 0.2, max(x_from, x_to), y + 0.2)
        via(canvas, x_to, y, metal, "m4", SA_STRAP, 0.4)

    for y in (pair.tap_bottom, pair.tap_top, latch_tap, strip.n_tap):
        strap(y, 0.0, "vss")
    for y in (switch_tap, upper_tap, strip.p_tap):
        strap(y, 0.0, "vdd")
    strap(y_cap + u / 2, -outer, "vss", "m3")

    # shield strips beside the inputs, on a vss line under the input lines
    canvas.box("m3", x1 + 1.0, y_vss - 0.2, 3.5, y_vss + 0.2)
    via(canvas, x1 + 1.0, y_vss, "m3", "m4", SA_STRAP, 0.4)
    for xc in (-3.0, 3.0):
        canvas.box("m4", xc - 0.5, 0.0, xc + 0.5, y_vss + 0.2)
        canvas.box("via3", xc - 0.1, y_vss - 0.1, xc + 0.1, y_vss + 0.1)

    # origin at the lower-left corner
    canvas.cell.transform(db.Trans(db.Point(round(-x1 * 1000), 0)))
    block.canvas = canvas
    block.pins = {net: (metal, (box[0] - x1, box[1], box[2] - x1, box[3])) for net, (metal, box) in ports.items()}
    block.x1, block.y1, block.x2, block.y2 = 0.0, 0.0, x2 - x1, y2
    return block


# ------------------------------------------------------------------------------
# Level assembly
# ------------------------------------------------------------------------------
# The core keeps its own outline, rings and ports. The divider and the
# comparator sit above it, the divider's tap facing the comparator's inputs
# across a shielded channel. The termination stands at the rf pin on the
# right, the LO bias below the core's right half. Digital inputs enter on the
# left, where two met4 trunks carry en and cal_en up to the top blocks and
# en down to the LO bias. Supplies cross the core's rings on met5.

X_LEFT, X_RIGHT = -78.0, 82.0
Y_BOTTOM, Y_TOP = -86.0, 216.0
DIVIDER_AT      = (-70.0, 110.0)
COMPARATOR_AT   = (0.0, 138.0)
BIAS_AT         = (24.0, -81.36)
TERMINATION_AT  = (71.0, 33.74)    # turned by 270 degrees, vss strap towards the core
EN_TRUNK, CAL_EN_TRUNK = -72.0, -74.0
EN_TOP, CAL_EN_TOP     = 213.7, 212.5
BOTTOM_CHANNEL  = -84.0
LOWER_Y, UPPER_Y = 126.3, 128.8    # the upper track is at the divider's tap pin
M5_W            = 1.6
VDD_PIN         = (-62.0, -48.0)
SUPPLY_X        = (-66.0, -46.0)   # met5 strap from the pin, over the divider's resistor row
BAND_Y          = (82.0, 97.5)     # met5 band across the core's vdd straps, clear of the rep riser

# Points of the core's drawing that the level reaches. Its rings sit at fixed
# offsets (layout/mixer_core.py, LO_BIAS_X and RING_W); its ports are read
# from its own labels.
CORE_VSS_RIGHT  = (66.5, 68.0)
CK_PLATE_X      = -5.0             # on the top plate of the replica's Ck
IF_PLATE_X      = 45.8             # on the IF filters' top plates
IBIAS_SHIFT     = 0.555            # the via's pad clears the gate line's riser on the left


def core_points(core):
    """Port labels, ring sides and plate centres of the drawn core, in um."""
    layout = core.layout
    points = {}
    for metal, (layer, datatype) in mixer_core.TEXT.items():
        index = layout.find_layer(layer, datatype)
        if index is None:
            continue
        for shape in core.cell.shapes(index).each():
            if shape.is_text():
                points[shape.text.string] = (shape.text.x * layout.dbu, shape.text.y * layout.dbu)
    box = core.cell.dbbox()
    ring = mixer_core.RING_W
    points["vss_top"] = (box.top - ring, box.top)
    points["vdd_top"] = (box.top - 2 * ring - 1.0, box.top - ring - 1.0)
    points["vss_bottom"] = (box.bottom, box.bottom + ring)
    points["vdd_bottom"] = (box.bottom + ring + 1.0, box.bottom + 2 * ring + 1.0)
    points["left"], points["right"] = box.left, box.right
    return points


def placed(block, at, rotation=0):
    """Where a block's pins and outline land once placed at a point, turned by a multiple of 90 degrees."""
    trans = db.DCplxTrans(1.0, rotation, False, *at)
    pins = {}
    for net, (metal, box) in block.pins.items():
        moved = trans * db.DBox(*box)
        pins[net] = (metal, (moved.left, moved.bottom, moved.right, moved.top))
    return trans, pins


def via4(canvas, xc, yc):
    """A met4 pad and met5 pad joined by one via4."""
    canvas.box("m4", xc - 0.6, yc - 0.6, xc + 0.6, yc + 0.6)
    canvas.box("m5", xc - M5_W / 2, yc - M5_W / 2, xc + M5_W / 2, yc + M5_W / 2)
    canvas.box("via4", xc - 0.4, yc - 0.4, xc + 0.4, yc + 0.4)


def via3(canvas, xc, yc):
    """One via3 with its met3 and met4 pads."""
    canvas.box("m3", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
    canvas.box("m4", xc - 0.2, yc - 0.2, xc + 0.2, yc + 0.2)
    canvas.box("via3", xc - 0.1, yc - 0.1, xc + 0.1, yc + 0.1)


def m5_wire(canvas, points):
    for (xa, ya), (xb, yb) in zip(points, points[1:]):
        canvas.box("m5", min(xa, xb) - M5_W / 2, min(ya, yb) - M5_W / 2, max(xa, xb) + M5_W / 2,
                   max(ya, yb) + M5_W / 2)


def centre(box):
    return (box[0] + box[2]) / 2, (box[1] + box[3]) / 2


def build(layout, comparator_draw):
    level = Canvas(layout, "mixer")
    core = mixer_core.build(layout)
    level.place(core)
    points = core_points(core)
    labels = {}

    blocks = {}
    for name, draw, at, rotation in (("divider", draw_reference_divider, DIVIDER_AT, 0),
                                     ("comparator", comparator_draw, COMPARATOR_AT, 0),
                                     ("bias", draw_lo_bias, BIAS_AT, 0),
                                     ("termination", draw_port_termination, TERMINATION_AT, 270)):
        block = draw(layout)
        trans, pins = placed(block, at, rotation)
        level.cell.insert(db.DCellInstArray(block.canvas.cell.cell_index(), trans))
        blocks[name] = pins
        if name == "divider":
            divider_block = block
    divider, comparator, bias, termination = (blocks[name] for name in ("divider", "comparator", "bias",
                                                                          "termination"))

    # --------------------------------------------------------------------------
    # Core ports out to the edges
    # --------------------------------------------------------------------------
    for net in ("lo_p", "en", "cal_en", "code4", "code3", "code2", "code1", "code0"):
        y, half = points[net][1], 0.5 if net == "lo_p" else 0.2
        level.box("m3", X_LEFT, y - half, points[net][0], y + half)
        labels[net] = ("m3", (X_LEFT, y - half, X_LEFT + 0.6, y + half))
    y = points["lo_n"][1]
    level.box("m3", points["lo_n"][0], y - 0.5, X_RIGHT, y + 0.5)
    labels["lo_n"] = ("m3", (X_RIGHT - 0.6, y - 0.5, X_RIGHT, y + 0.5))

    # IF outputs from the filters' top plates, on met5 over the rings; the
    # filters stand one coupler and a 2.6 um gap above the LO couplers
    plate_y = points["lo_p"][1] + mixer_core.CAP_SIDE + 2.6
    for net, side in (("if_p", -1), ("if_n", 1)):
        x = side * IF_PLATE_X
        via4(level, x, plate_y)
        edge = X_LEFT if side < 0 else X_RIGHT
        m5_wire(level, [(x, plate_y), (edge + side * (-M5_W / 2), plate_y)])
        labels[net] = ("m5", (edge - (0 if side < 0 else 1.0), plate_y - 0.8, edge + (1.0 if side < 0 else 0),
                              plate_y + 0.8))

    # IBIAS from the DAC's gate line
    point = (points["ibias"][0] + IBIAS_SHIFT, points["ibias"][1])
    via4(level, *point)
    m5_wire(level, [point, (X_LEFT + M5_W / 2, point[1])])
    labels["ibias"] = ("m5", (X_LEFT, point[1] - 0.8, X_LEFT + 1.0, point[1] + 0.8))
    x, y = points["gate"]
    labels["gate"] = ("m4", (x - 0.2, y - 0.2, x + 0.2, y + 0.2))

    # --------------------------------------------------------------------------
    # RF termination at the rf pin
    # --------------------------------------------------------------------------
    rf_y = points["rf"][1]
    right = points["right"]
    strap = termination["vss"][1]
    for y1, y2 in ((strap[1], rf_y - 1.6), (rf_y + 1.6, strap[3])):
        level.box("m4", CORE_VSS_RIGHT[0] + 0.2, y1, strap[0] + 0.1, y2)
    level.box("m3", right - 0.5, rf_y - 0.5, right + 1.3, rf_y + 0.5)
    pad_x = right + 0.8
    via3(level, pad_x, rf_y)
    via4(level, pad_x + 0.0, rf_y)
    plate = termination["rf"][1]
    m5_wire(level, [(pad_x, rf_y), (centre(plate)[0], rf_y)])
    via4(level, centre(plate)[0], rf_y)
    level.box("m4", plate[2] - 0.1, rf_y - 0.5, X_RIGHT, rf_y + 0.5)
    labels["rf"] = ("m4", (X_RIGHT - 0.6, rf_y - 0.5, X_RIGHT, rf_y + 0.5))

    # --------------------------------------------------------------------------
    # LO bias below the core
    # --------------------------------------------------------------------------
    pin = bias["lo_bias"][1]
    yc = centre(pin)[1]
    x_riser = 71.5
    level.box("m4", pin[2] - 0.1, yc - 0.5, x_riser + 0.3, yc + 0.5)
    y = points["lo_bias"][1]
    level.box("m4", x_riser - 0.3, yc, x_riser + 0.3, y + 0.2)
    level.box("m3", right - 0.3, y - 0.2, x_riser + 0.2, y + 0.2)
    via3(level, x_riser, y)

    # en from the bottom channel
    pin = bias["en"][1]
    yc = centre(pin)[1]
    x_riser = 74.0
    level.box("m3", pin[2] - 0.1, yc - 0.2, x_riser + 0.2, yc + 0.2)
    via3(level, x_riser, yc)
    level.box("m4", x_riser - 0.3, BOTTOM_CHANNEL, x_riser + 0.3, yc)
    via3(level, x_riser, BOTTOM_CHANNEL)
    level.box("m3", EN_TRUNK - 0.2, BOTTOM_CHANNEL - 0.2, x_riser + 0.2, BOTTOM_CHANNEL + 0.2)
    via3(level, EN_TRUNK, BOTTOM_CHANNEL)

    # supplies: vdd up to the core's ring on met5, vss on a met4 bar that is also the level's vss pin
    strap = bias["vdd"][1]
    x = 40.0
    via4(level, x, centre(strap)[1])
    via4(level, x, sum(points["vdd_bottom"]) / 2)
    m5_wire(level, [(x, centre(strap)[1]), (x, sum(points["vdd_bottom"]) / 2)])
    strap = bias["vss"][1]
    level.box("m4", 21.5, strap[1], strap[0] + 0.1, strap[3])
    level.box("m4", 21.5, Y_BOTTOM, 23.5, points["vss_bottom"][1])
    labels["vss"] = ("m4", (21.5, Y_BOTTOM, 23.5, Y_BOTTOM + 0.6))

    # --------------------------------------------------------------------------
    # Enable trunks
    # --------------------------------------------------------------------------
    level.box("m4", EN_TRUNK - 0.3, BOTTOM_CHANNEL - 0.2, EN_TRUNK + 0.3, EN_TOP + 0.2)
    level.box("m4", CAL_EN_TRUNK - 0.3, points["cal_en"][1] - 0.2, CAL_EN_TRUNK + 0.3, CAL_EN_TOP + 0.2)
    via3(level, EN_TRUNK, points["en"][1])
    via3(level, CAL_EN_TRUNK, points["cal_en"][1])
    targets = {"en": (EN_TOP, divider["en"][1], comparator["en"][1], EN_TRUNK),
               "cal_en": (CAL_EN_TOP, divider["cal_en"][1], comparator["cal_en"][1], CAL_EN_TRUNK)}
    drops = {"cal_en": -6.0, "en": -4.5}
    for net, (y, at_divider, at_comparator, trunk) in targets.items():
        xc = centre(at_comparator)[0]
        level.box("m3", trunk - 0.2, y - 0.2, xc + 0.2, y + 0.2)
        via3(level, trunk, y)
        via3(level, xc, y)
        level.box("m4", at_comparator[0], at_comparator[3] - 0.1, at_comparator[2], y + 0.2)
        xd, yd = drops[net], centre(at_divider)[1]
        via3(level, xd, y)
        level.box("m4", xd - 0.3, yd, xd + 0.3, y)
        via3(level, xd, yd)
        level.box("m3", at_divider[2] - 0.1, yd - 0.2, xd + 0.2, yd + 0.2)

    # --------------------------------------------------------------------------
    # Top edge: vref, cal_clk, cmp and vdd
    # --------------------------------------------------------------------------
    pin = divider["vref"][1]
    xv, yv = -2.5, centre(pin)[1]
    level.box("m4", xv - 0.3, yv, xv + 0.3, Y_TOP)
    via3(level, xv, yv)
    level.box("m3", pin[2] - 0.1, yv - 0.2, xv + 0.2, yv + 0.2)
    labels["vref"] = ("m4", (xv - 0.3, Y_TOP - 0.6, xv + 0.3, Y_TOP))
    for net, port in (("clk", "cal_clk"), ("cmp", "cmp")):
        pin = comparator[net][1]
        level.box("m4", pin[0], pin[3] - 0.1, pin[2], Y_TOP)
        labels[port] = ("m4", (pin[0], Y_TOP - 0.6, pin[2], Y_TOP))
    strap = divider["vdd"][1]
    pin = (VDD_PIN[0], strap[1], VDD_PIN[1], Y_TOP)
    level.box("m4", *pin)
    labels["vdd"] = ("m4", (VDD_PIN[0], Y_TOP - 0.6, VDD_PIN[1], Y_TOP))

    # --------------------------------------------------------------------------
    # Supplies
    # --------------------------------------------------------------------------
    # vdd: a met5 strap from the pin down over the divider's resistor row, and a
    # band across the top of the core, onto the core's two vdd straps with via4
    # arrays; the comparator's strap on met5 to the pin. vss: the divider's
    # strap onto the ring, the comparator's strap down on met5.
    y_vdd = centre(strap)[1]
    supply = (SUPPLY_X[0], BAND_Y[0], SUPPLY_X[1], Y_TOP)
    ring = mixer_core.LO_BIAS_X + 1.5    # the core's vdd ring, inner edge
    band = (SUPPLY_X[0], BAND_Y[0], ring, BAND_Y[1])
    level.box("m5", *supply)
    level.box("m5", *band)
    # The band's left array starts 0.8 um past the corner's, so that their cuts keep the via4 spacing.
    strap_x = mixer_core.STRAP_X
    feeds = {"pin": pin,
             "left corner": (-ring, BAND_Y[0], SUPPLY_X[1], points["vdd_top"][0]),
             "left band": (SUPPLY_X[1] + 0.8, BAND_Y[0], -strap_x, BAND_Y[1]),
             "right band": (strap_x, BAND_Y[0], ring, BAND_Y[1])}
    vias = {name: cuts(level, "via4", *box, 0.8, 0.8, 0.31) for name, box in feeds.items()}
    cmp_vdd = comparator["vdd"][1]
    x_cmp = centre(cmp_vdd)[0]
    via4(level, x_cmp, cmp_vdd[3] - 2.0)
    m5_wire(level, [(x_cmp, cmp_vdd[3] - 2.0), (x_cmp, y_vdd), (SUPPLY_X[1] - M5_W / 2, y_vdd)])
    strap = divider["vss"][1]
    level.box("m4", -60.0, points["vss_top"][0], -20.0, strap[1] + 0.2)
    cmp_vss = comparator["vss"][1]
    x_vss = centre(cmp_vss)[0]
    via4(level, x_vss, cmp_vss[1] + 4.0)
    via4(level, x_vss, sum(points["vss_top"]) / 2)
    m5_wire(level, [(x_vss, cmp_vss[1] + 4.0), (x_vss, sum(points["vss_top"]) / 2)])

    # sense line, met3 from the core's top edge to the divider's Ck plate
    plate = divider["sense"][1]
    x = mixer_core.SENSE_X
    sense = (x - 0.4, points["vss_top"][1], x + 0.4, plate[1] + 0.5)
    level.box("m3", *sense)

    # --------------------------------------------------------------------------
    # Tap and replica node, a shielded pair into the comparator
    # --------------------------------------------------------------------------
    # Two tracks run side by side, each between vss lines, over a vss plate on
    # met3, and turn up into inp and inn between vss lines too.
    x_inp, x_inn = centre(comparator["inp"][1])[0], centre(comparator["inn"][1])[0]
    y_in = comparator["inp"][1][1]
    level.box("m4", x_inp - 0.3, UPPER_Y, x_inp + 0.3, y_in + 0.3)
    level.box("m4", x_inn - 0.3, LOWER_Y, x_inn + 0.3, y_in + 0.3)

    # tap straight from the divider along the upper track
    pin = divider["tap"][1]
    level.box("m4", pin[2] - 0.1, UPPER_Y - 0.5, x_inp + 0.3, UPPER_Y + 0.5)
    labels["tap"] = ("m4", (19.8, UPPER_Y - 0.3, 20.2, UPPER_Y + 0.3))

    # rep up from Ck's top plate on met5 to the lower track
    # The rep label stands 3 um above the plate's lower edge.
    plate = (CK_PLATE_X, points["rep"][1] - 3.0 + mixer_core.CAP_BIG - 2.0)
    via4(level, *plate)
    via4(level, plate[0], LOWER_Y)
    m5_wire(level, [plate, (plate[0], LOWER_Y)])
    level.box("m4", plate[0], LOWER_Y - 0.5, x_inn + 0.3, LOWER_Y + 0.5)
    labels["rep"] = ("m4", (19.8, LOWER_Y - 0.3, 20.2, LOWER_Y + 0.3))

    low, middle, high = LOWER_Y - 1.5, (LOWER_Y + UPPER_Y) / 2, UPPER_Y + 2.5
    x_left, x_mid, x_right = x_inp - 1.6, (x_inp + x_inn) / 2, x_inn + 1.8
    top_end = y_in - 0.6
    shields = [
        (-7.0, high - 0.3, x_left + 0.3, high + 0.3),           # above tap
        (x_left - 0.3, high - 0.3, x_left + 0.3, top_end),        # left of tap's riser
        (-3.6, middle - 0.3, x_mid + 0.3, middle + 0.3),          # between them
        (x_mid - 0.3, middle - 0.3, x_mid + 0.3, top_end),        # between the risers
        (-6.0, low - 0.3, x_right + 0.3, low + 0.3),              # below rep
        (x_right - 0.3, low - 0.3, x_right + 0.3, top_end),       # right of rep's riser
    ]
    for box in shields:
        level.box("m4", *box)
    level.box("m3", -3.2, low - 0.3, x_right + 0.3, high + 0.3)
    for x in (0.0, 20.0, 38.0):
        for y in (low, middle, high):
            via3(level, x, y)
    for y in (low, middle):
        via3(level, x_right, y + 0.6)
    via3(level, x_left, high)
    level.box("m4", 20.0 - 1.0, points["vss_top"][0], 20.0 + 1.0, low + 0.3)

    # --------------------------------------------------------------------------
    # Paths of the resistance reading
    # --------------------------------------------------------------------------
    level.paths = {name: list(path) for name, path in core.paths.items()}
    corner = feeds["left corner"]
    level.paths["vdd"] = [
        ("pin onto the met5 strap", "via4", vias["pin"]),
        ("met5 strap, pin to the core", "m5", ((pin[1] + pin[3]) / 2 - (corner[1] + corner[3]) / 2)
         / (SUPPLY_X[1] - SUPPLY_X[0])),
        ("onto the core's left strap", "via4", vias["left corner"])] + level.paths["vdd"]
    ck_bottom = divider["sense"][1]
    riser_x = DIVIDER_AT[0] + divider_block.sense["riser"][2]
    level.paths["sense"] += [
        ("met3 up to the divider's Ck", "m3", (sense[3] - sense[1]) / (sense[2] - sense[0])),
        ("Ck's bottom plate, across", "m3", (mixer_core.SENSE_X - riser_x) / (ck_bottom[3] - ck_bottom[1]))]
    level.paths["sense"] += divider_block.sense_path
    entry_x, entry_y = core.rep_entry
    ck_plate = core.ck_top
    level.paths["rep"] += [
        ("Ck's top plate, to the level's via", "m4", (abs(entry_x - CK_PLATE_X) + abs(entry_y - plate[1]))
         / (ck_plate[2] - ck_plate[0])),
        ("plate onto met5", "via4", 1),
        ("met5 riser", "m5", (LOWER_Y - plate[1]) / M5_W),
        ("down to the lower track", "via4", 1),
        ("met4 lower track", "m4", (x_inn - plate[0]) / 1.0),
        ("met4 riser into inn", "m4", (y_in - LOWER_Y) / 0.6)]
    level.paths["tap"] = divider_block.tap_path + [
        ("met4 upper track", "m4", (x_inp - divider["tap"][1][2]) / 1.0),
        ("met4 riser into inp", "m4", (y_in - UPPER_Y) / 0.6)]

    # --------------------------------------------------------------------------
    # Port labels
    # --------------------------------------------------------------------------
    for net, (metal, box) in labels.items():
        label(level, metal, net, box)
    return level


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

# Currents of the reading: the core's whole supply current during
# calibration in every shared vdd segment, although the load bus carries only
# the loads' share, the replica's current in Rrep1's own supply column, and
# the divider's current in the sense line. rep and tap carry no DC current.
CORE_CURRENT    = 2.5e-3
REPLICA_CURRENT = 250e-6
DIVIDER_CURRENT = 10e-6
DIVIDER_UNITS   = 6
UNIT_OHMS       = 399.9


def ohms(path):
    """Resistance of segments given in squares of a metal or in parallel cuts of a via."""
    total = 0.0
    for segment, layer, amount in path:
        if not amount > 0:
            raise ValueError(f"{segment}: {amount} squares or cuts")
        if layer in mixer_core.SHEET:
            total += mixer_core.SHEET[layer] * amount
        elif layer in mixer_core.CUT:
            total += mixer_core.CUT[layer] / amount
        else:
            raise ValueError(f"{segment}: no sheet or cut value for {layer}")
    return total


def resistance_reading():
    """Squares and cuts of the vdd, sense, rep and tap paths and of the
    replica's joint, counted from the drawn coordinates, with the resulting
    error at the comparator."""
    layout = db.Layout()
    layout.dbu = 0.001
    paths = build(layout, draw_strongarm).paths
    lines = []
    for name in ("vdd", "head", "sense", "rep", "tap", "joint", "stub Rcp"):
        lines.append(f"{name}")
        for segment, layer, amount in paths[name]:
            unit = "sq" if layer in mixer_core.SHEET else "cuts"
            value = ohms([(segment, layer, amount)])
            lines.append(f"  {segment:40s} {layer:5s} {amount:8.2f} {unit:4s} {value:7.3f} ohm")
        lines.append(f"  {'total':40s} {'':5s} {'':8s} {'':4s} {ohms(paths[name]):7.3f} ohm")

    supply = ohms(paths["vdd"]) * CORE_CURRENT + ohms(paths["head"]) * REPLICA_CURRENT
    sense = ohms(paths["sense"]) * DIVIDER_CURRENT
    stub = ohms(paths["stub Rcp"]) / 2
    joint = ohms(paths["joint"])
    figures = [
        (f"vdd at {CORE_CURRENT * 1e3:.1f} mA and head at {REPLICA_CURRENT * 1e3:.2f} mA, pin to R_rep's head",
         supply * 1e3, "mV"),
        (f"the sixth of it that reaches the tap", supply / DIVIDER_UNITS * 1e3, "mV"),
        (f"sense line at {DIVIDER_CURRENT * 1e6:.0f} uA", sense * 1e3, "mV"),
        ("tap's supply point against R_rep's", (supply / DIVIDER_UNITS + sense) * 1e3, "mV"),
        ("R_rep's joint against its two units", joint / (2 * UNIT_OHMS) * 100, "%"),
        ("one side's two stubs against its two units in parallel", stub / (UNIT_OHMS / 2) * 100, "%")]
    lines.append("")
    lines += [f"{name:60s} {value:7.3f} {unit}" for name, value, unit in figures]
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser(description="Draw the analog level and write its GDS.")
    parser.add_argument("gds", nargs="?", default="build/layout/mixer.gds")
    parser.add_argument("--png", help="also write a picture of the layout here")
    parser.add_argument("--resistance", action="store_true",
                        help="print the resistance reading of the supply, sense, rep and tap paths, and draw nothing")
    options = parser.parse_args()
    if options.resistance:
        print(resistance_reading())
        return
    layout = db.Layout()
    layout.dbu = 0.001
    build(layout, draw_strongarm)
    Path(options.gds).parent.mkdir(parents=True, exist_ok=True)
    layout.write(options.gds)
    if options.png:
        picture(options.gds, options.png)


if __name__ == "__main__":
    main()
