#!/usr/bin/env python3
# lna_die layout
import argparse
import math
import os
import sys

import gdstk

LAYER = {
    "nwell": (64, 20), "diff": (65, 20), "tap": (65, 44), "poly": (66, 20), "licon": (66, 44),
    "li": (67, 20), "mcon": (67, 44), "met1": (68, 20), "via": (68, 44), "met2": (69, 20),
    "via2": (69, 44), "met3": (70, 20), "via3": (70, 44), "met4": (71, 20), "via4": (71, 44),
    "met5": (72, 20), "nsdm": (93, 44), "psdm": (94, 20), "npc": (95, 20), "lvtn": (125, 44),
    "rpm": (86, 20), "polyres": (66, 13), "capm": (89, 44), "diode": (81, 23), "boundary": (235, 4),
}
TEXT = {"li": (67, 5), "met1": (68, 5), "met2": (69, 5), "met3": (70, 5), "met4": (71, 5), "met5": (72, 5)}

# cut size, cut space, enclosure below, enclosure above
CUT = {
    "licon": (0.17, 0.17, 0.06, 0.08),
    "mcon": (0.17, 0.19, 0.0, 0.06),
    "via": (0.15, 0.17, 0.085, 0.085),
    "via2": (0.20, 0.20, 0.085, 0.085),
    "via3": (0.20, 0.20, 0.09, 0.09),
    "via4": (0.80, 0.80, 0.19, 0.31),
}
STACK = ["li", "met1", "met2", "met3", "met4", "met5"]
CUT_ABOVE = {"li": "mcon", "met1": "via", "met2": "via2", "met3": "via3", "met4": "via4"}
WIDTH = {"li": 0.17, "met1": 0.14, "met2": 0.14, "met3": 0.3, "met4": 0.3, "met5": 1.6}
GRID = 0.005


def snap(value):
    return round(value / GRID) * GRID


def box(cell, layer, x0, y0, x1, y1):
    """Rectangle on a named layer, snapped to the manufacturing grid."""
    if x1 < x0:
        x0, x1 = x1, x0
    if y1 < y0:
        y0, y1 = y1, y0
    rect = gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)), *LAYER[layer])
    cell.add(rect)
    return (snap(x0), snap(y0), snap(x1), snap(y1))


def cuts(cell, kind, x0, y0, x1, y1, margin=0.0):
    """Fill a region with as many cuts of one kind as fit, centred."""
    size, space, _, _ = CUT[kind]
    pitch = size + space
    nx = max(1, int((x1 - x0 - 2 * margin - size) / pitch + 1e-6) + 1)
    ny = max(1, int((y1 - y0 - 2 * margin - size) / pitch + 1e-6) + 1)
    cx = (x0 + x1) / 2 - (nx - 1) * pitch / 2
    cy = (y0 + y1) / 2 - (ny - 1) * pitch / 2
    for i in range(nx):
        for j in range(ny):
            x = snap(cx + i * pitch - size / 2)
            y = snap(cy + j * pitch - size / 2)
            box(cell, kind, x, y, x + size, y + size)
    return nx * ny


def label(cell, text, layer, x, y):
    """Port label on metal, for extraction and LVS."""
    layer_number, texttype = TEXT[layer]
    cell.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer_number, texttype=texttype))


def via_stack(cell, x0, y0, x1, y1, bottom, top):
    """Cuts and plates that join two routing layers over one rectangle."""
    low, high = STACK.index(bottom), STACK.index(top)
    for level in range(low, high + 1):
        box(cell, STACK[level], x0, y0, x1, y1)
    for level in range(low, high):
        kind = CUT_ABOVE[STACK[level]]
        enclosure = max(CUT[kind][2], CUT[kind][3])
        cuts(cell, kind, x0, y0, x1, y1, margin=enclosure)


def contact_strip(cell, x0, y0, x1, y1, base_enclosure=0.06):
    """Licons over diffusion, tap or poly, under li."""
    cuts(cell, "licon", x0, y0, x1, y1, margin=base_enclosure)


# Devices


def mos(cell, x0, y0, w, l, nf, kind="n", gates="top", gate_layer="met1"):
    """Multi-finger transistor with its lower-left diffusion corner at (x0, y0).

    Source and drain columns alternate: even columns are strapped on met2 below the device and odd
    columns above it. The gate fingers join a poly bar (top, bottom or both) contacted up to met1.
    Returns the rectangles of the straps and gate bars, and the column centres.
    """
    sd = 0.33
    pitch = l + sd
    column = [x0 + 0.145 + k * pitch for k in range(nf + 1)]
    x1 = column[-1] + 0.145
    box(cell, "diff", x0, y0, x1, y0 + w)
    implant = "nsdm" if kind == "n" else "psdm"
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    if kind == "plvt":
        box(cell, "lvtn", x0 - 0.18, y0 - 0.18, x1 + 0.18, y0 + w + 0.18)

    # source and drain columns
    for cx in column:
        cuts(cell, "licon", cx - 0.085, y0, cx + 0.085, y0 + w, margin=0.06)
        box(cell, "li", cx - 0.085, y0 + 0.06 - 0.08 + 0.0, cx + 0.085, y0 + w - 0.06 + 0.08 - 0.0)
        cuts(cell, "mcon", cx - 0.085, y0 + 0.06, cx + 0.085, y0 + w - 0.06, margin=0.0)
        box(cell, "met1", cx - 0.13, y0 + 0.0, cx + 0.13, y0 + w)

    # gate fingers and bars
    top = y0 + w
    bars = {}
    sides = {"top": ["top"], "bottom": ["bottom"], "both": ["top", "bottom"]}[gates]
    finger_y0 = y0 - 0.2 if "bottom" in sides else y0 - 0.13
    finger_y1 = top + 0.2 if "top" in sides else top + 0.13
    for k in range(nf):
        gx = column[k] + 0.165
        box(cell, "poly", gx, finger_y0, gx + l, finger_y1)
    for side in sides:
        b0 = top + 0.2 if side == "top" else y0 - 0.55
        box(cell, "poly", x0, b0, x1, b0 + 0.35)
        box(cell, "npc", x0 - 0.1, b0 - 0.01, x1 + 0.1, b0 + 0.36)
        cuts(cell, "licon", x0, b0, x1, b0 + 0.35, margin=0.09)
        box(cell, "li", x0 + 0.01, b0 + 0.09, x1 - 0.01, b0 + 0.26)
        cuts(cell, "mcon", x0 + 0.01, b0 + 0.09, x1 - 0.01, b0 + 0.26, margin=0.06)
        bars[side] = box(cell, "met1", x0 - 0.05, b0 + 0.06, x1 + 0.05, b0 + 0.29)

    # straps of even (below) and odd (above) columns on met2
    low_y = y0 - 0.55 - 0.3 if "bottom" in sides else y0 - 0.3
    high_y = top + 0.55 + 0.3 if "top" in sides else top + 0.3
    straps = {}
    for parity, (y_strap, sign) in enumerate([(low_y, -1), (high_y, 1)]):
        cols = column[parity::2]
        if not cols:
            continue
        for cx in cols:
            box(cell, "met2", cx - 0.13, min(y0 + 0.1, y_strap), cx + 0.13, max(top - 0.1, y_strap))
            cuts(cell, "via", cx - 0.13, y0 + 0.1, cx + 0.13, top - 0.1, margin=0.085)
        ys = (y_strap - 0.4, y_strap) if sign < 0 else (y_strap, y_strap + 0.4)
        straps["low" if sign < 0 else "high"] = box(cell, "met2", cols[0] - 0.13, ys[0], cols[-1] + 0.13, ys[1])
    return {"columns": column, "gate": bars, "straps": straps, "x1": x1, "y1": top}


def ring(cell, x0, y0, x1, y1, kind="p", width=0.34, met1=False):
    """Tap ring whose inside edge is (x0, y0, x1, y1); n rings sit in their own n-well."""
    implant = "psdm" if kind == "p" else "nsdm"
    outer = (x0 - width, y0 - width, x1 + width, y1 + width)
    for rx0, ry0, rx1, ry1 in [
        (outer[0], outer[1], outer[2], y0), (outer[0], y1, outer[2], outer[3]),
        (outer[0], y0, x0, y1), (x1, y0, outer[2], y1),
    ]:
        box(cell, "tap", rx0, ry0, rx1, ry1)
        box(cell, implant, rx0 - 0.125, ry0 - 0.125, rx1 + 0.125, ry1 + 0.125)
        along = (0.04, 0) if rx1 - rx0 > ry1 - ry0 else (0, 0.04)
        cuts(cell, "licon", rx0 + along[0], ry0 + along[1], rx1 - along[0], ry1 - along[1], margin=0.085)
        box(cell, "li", rx0, ry0, rx1, ry1)
        if met1:
            cuts(cell, "mcon", rx0, ry0, rx1, ry1, margin=0.085)
            box(cell, "met1", rx0, ry0, rx1, ry1)
    if kind == "n":
        box(cell, "nwell", outer[0] - 0.18, outer[1] - 0.18, outer[2] + 0.18, outer[3] + 0.18)
    return outer


def tap(cell, x0, y0, x1, y1, kind="p", met1=True):
    """Plain tap strip contacted to li and met1."""
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, "tap", x0, y0, x1, y1)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    cuts(cell, "licon", x0, y0, x1, y1, margin=0.085)
    box(cell, "li", x0, y0, x1, y1)
    if met1:
        cuts(cell, "mcon", x0, y0, x1, y1, margin=0.085)
        box(cell, "met1", x0, y0, x1, y1)


def res_high_po(cell, x0, y0, w, l):
    """Straight res_high_po body of w by l from (x0, y0) upward, with a contact head at each end.

    Returns the met1 head rectangles (bottom, top).
    """
    head = 2.08
    poly = box(cell, "poly", x0, y0 - head, x0 + w, y0 + l + head)
    box(cell, "polyres", x0, y0, x0 + w, y0 + l)
    box(cell, "rpm", min(x0 - 0.2, x0 + w / 2 - 0.635), y0 - head - 0.2,
        max(x0 + w + 0.2, x0 + w / 2 + 0.635), y0 + l + head + 0.2)
    box(cell, "psdm", x0 - 0.2, y0 - head - 0.2, x0 + w + 0.2, y0 + l + head + 0.2)
    box(cell, "npc", x0 - 0.095, y0 - head - 0.095, x0 + w + 0.095, y0 + l + head + 0.095)
    columns = max(1, int((w - 0.16 + 0.35) / (0.19 + 0.35)))
    pitch = 0.19 + 0.35
    start = x0 + w / 2 - (columns - 1) * pitch / 2 - 0.095
    heads = []
    for hy0, hy1 in [(y0 - head + 0.08, y0), (y0 + l, y0 + l + head - 0.08)]:
        cy0, cy1 = (hy1 - 2.0, hy1) if hy1 <= y0 else (hy0, hy0 + 2.0)
        for k in range(columns):
            box(cell, "licon", start + k * pitch, cy0, start + k * pitch + 0.19, cy1)
        box(cell, "li", x0, cy0 - 0.08, x0 + w, cy1 + 0.08)
        cuts(cell, "mcon", x0, cy0, x0 + w, cy1, margin=0.0)
        heads.append(box(cell, "met1", x0 + min(0.0, w / 2 - 0.145), cy0 - 0.05,
                         x0 + max(w, w / 2 + 0.145), cy1 + 0.05))
    return heads


def mim(cell, x0, y0, w, l):
    """cap_mim_m3_1 of w by l: met3 bottom plate, met4 top plate over the capm."""
    box(cell, "met3", x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2)
    box(cell, "capm", x0, y0, x0 + w, y0 + l)
    cuts(cell, "via3", x0, y0, x0 + w, y0 + l, margin=0.2)
    top = box(cell, "met4", x0 + 0.1, y0 + 0.1, x0 + w - 0.1, y0 + l - 0.1)
    return {"bottom": (x0 - 0.2, y0 - 0.2, x0 + w + 0.2, y0 + l + 0.2), "top": top}


def diode(cell, x0, y0, w, l, kind="p"):
    """Junction diode of w by l: P+ in an n-well (pd2nw) or N+ in the substrate (pw2nd).

    The caller adds the n-well's tap, or the substrate tap, for the other terminal.
    """
    implant = "psdm" if kind == "p" else "nsdm"
    box(cell, "diff", x0, y0, x0 + w, y0 + l)
    box(cell, "diode", x0, y0, x0 + w, y0 + l)
    box(cell, implant, x0 - 0.125, y0 - 0.125, x0 + w + 0.125, y0 + l + 0.125)
    cuts(cell, "licon", x0, y0, x0 + w, y0 + l, margin=0.1)
    box(cell, "li", x0, y0, x0 + w, y0 + l)
    cuts(cell, "mcon", x0, y0, x0 + w, y0 + l, margin=0.03)
    return box(cell, "met1", x0, y0, x0 + w, y0 + l)


# Bias and enable block

BIAS_WIDTH = 64.0
BIAS_HEIGHT = 84.0


def draw_lna_bias(lib):
    cell = lib.new_cell("lna_bias")
    box(cell, "boundary", 0, 0, BIAS_WIDTH, BIAS_HEIGHT)

    # supply strips
    box(cell, "met3", 0, 0, BIAS_WIDTH, 4)
    label(cell, "vss", "met3", 1, 1)
    box(cell, "met3", 0, BIAS_HEIGHT - 4, BIAS_WIDTH, BIAS_HEIGHT)
    label(cell, "vdd", "met3", 1, BIAS_HEIGHT - 1)

    # rf bypass, bottom plates on vss
    ccas = mim(cell, 4, 8, 32, 32)
    cbias = mim(cell, 4, 46, 32, 32)
    box(cell, "met3", 3.8, 0, 36.2, 8)
    box(cell, "met3", 3.8, 40, 36.2, 46)

    # bypass top plates out to the pins on the left edge
    for net, plate, y in [("vcas", ccas, 22), ("vbias", cbias, 60)]:
        box(cell, "met4", 0, y, plate["top"][0] + 1, y + 3)
        via_stack(cell, 0, y, 2, y + 3, "met3", "met4")
        label(cell, net, "met3", 1, y + 1.5)

    # bypass top plates out to the devices on the right
    box(cell, "met4", 35, 22, 41, 25)
    via_stack(cell, 38.5, 22, 41, 25, "met2", "met4")
    box(cell, "met4", 35, 46.5, 41, 48.5)
    via_stack(cell, 39.5, 46.5, 41, 48.5, "met3", "met4")

    # cascode divider, top heads joined on vcas
    rbot = res_high_po(cell, 43, 9, 0.69, 67)
    rtop = res_high_po(cell, 46, 48, 0.69, 28)
    box(cell, "met1", rbot[1][0], rbot[1][1], rtop[1][2], rbot[1][1] + 0.6)
    via_stack(cell, 43.0, rbot[1][1], 44.4, rbot[1][1] + 0.6, "met1", "met2")
    box(cell, "met2", 38.5, 22, 42.3, 25)
    box(cell, "met2", 41.5, 22, 42.3, rbot[1][1] + 0.6)
    box(cell, "met2", 41.5, rbot[1][1], 44.4, rbot[1][1] + 0.6)

    # nfets: cascode switch, inverter pull-down, bias pull-down
    mcas = mos(cell, 50.0, 12.0, 2.0, 0.15, 1)
    minvn = mos(cell, 53.0, 12.0, 1.0, 0.15, 1)
    moff = mos(cell, 56.0, 12.0, 2.0, 0.15, 1)
    ring(cell, 48.6, 10.2, 58.4, 16.2, kind="p")

    # pfets: inverter pull-up in a vdd well, enable switch in its own well on iref
    minvp = mos(cell, 50.5, 24.0, 2.0, 0.15, 1, kind="p")
    ring(cell, 49.1, 22.2, 52.6, 28.2, kind="n")
    men = mos(cell, 50.0, 36.0, 5.0, 0.35, 4, kind="plvt")
    ring(cell, 48.6, 34.2, 54.4, 43.2, kind="n")

    # vss: nfet sources and ring to the bottom strip
    box(cell, "met2", 50.0, 11.3, 56.3, 11.7)
    box(cell, "met2", 50.0, 1.0, 51.0, 11.7)
    via_stack(cell, 50.0, 1.0, 51.0, 3.0, "met2", "met3")
    via_stack(cell, 50.0, 9.86, 51.0, 10.2, "li", "met2")

    # vmid: cascode switch drain to the divider foot
    box(cell, "met2", 43.0, 14.85, 50.755, 15.25)
    box(cell, "met2", 43.0, rbot[0][1], 43.69, 15.25)
    via_stack(cell, 43.0, rbot[0][1], 43.69, rbot[0][3], "met1", "met2")

    # en: both nfet gates, the pfet gate and the pin
    box(cell, "met1", 50.82, 14.26, 52.75, 14.49)
    box(cell, "met1", 52.45, 13.26, 52.95, 13.49)
    box(cell, "met1", 52.45, 13.26, 52.75, 26.49)
    box(cell, "met1", 51.32, 26.26, 52.75, 26.49)
    box(cell, "met1", 52.45, 19.0, 64.0, 20.0)
    via_stack(cell, 62.0, 18.5, 64.0, 20.5, "met1", "met3")
    label(cell, "en", "met3", 63.0, 19.5)

    # enb: inverter drains to the bias pull-down and enable switch gates
    box(cell, "met2", 53.45, 13.85, 53.8, 31.0)
    box(cell, "met2", 50.95, 30.5, 53.8, 31.0)
    box(cell, "met2", 50.95, 26.85, 51.3, 31.0)
    via_stack(cell, 53.45, 30.5, 53.8, 31.0, "met1", "met2")
    box(cell, "met1", 53.45, 30.5, 53.8, 41.49)
    box(cell, "met1", 53.06, 41.26, 53.8, 41.49)
    via_stack(cell, 53.45, 15.5, 53.8, 15.85, "met1", "met2")
    box(cell, "met1", 53.45, 15.5, 56.3, 15.85)
    box(cell, "met1", 56.0, 14.26, 56.3, 15.85)

    # vbias: pull-down drain, switch drain and bypass
    box(cell, "met2", moff["columns"][1] - 0.13, 14.85, 57.8, 15.25)
    via_stack(cell, 57.2, 14.85, 57.8, 15.25, "met2", "met3")
    box(cell, "met3", 57.2, 14.85, 57.8, 44.7)
    box(cell, "met3", 39.5, 44.0, 57.8, 44.7)
    box(cell, "met3", 39.5, 44.0, 41.0, 48.5)
    box(cell, "met2", 50.6, 41.85, 51.3, 44.7)
    via_stack(cell, 50.6, 44.0, 51.3, 44.7, "met2", "met3")

    # iref: switch source, its well and the pin
    box(cell, "met2", 50.0, 35.3, 64.0, 35.7)
    via_stack(cell, 54.4, 35.3, 54.74, 35.7, "li", "met2")
    via_stack(cell, 62.0, 34.5, 64.0, 36.5, "met2", "met3")
    label(cell, "iref", "met3", 63.0, 35.5)

    # vdd: pull-up source, its well and the divider top
    box(cell, "met2", 45.9, 23.3, 50.775, 23.7)
    via_stack(cell, 48.76, 23.3, 49.1, 23.7, "li", "met2")
    box(cell, "met2", 45.9, 23.3, 46.79, BIAS_HEIGHT - 2)
    via_stack(cell, 45.9, rtop[0][1], 46.79, rtop[0][3], "met1", "met2")
    via_stack(cell, 45.5, BIAS_HEIGHT - 3.5, 47.2, BIAS_HEIGHT - 0.5, "met2", "met3")
    return cell


# Scratch cell of one device of each kind, for settling recognition and naming


def draw_scratch(lib):
    cell = lib.new_cell("scratch")

    # nfet, two fingers, in a p ring
    n = mos(cell, 0, 0, 2.0, 0.15, 2, kind="n", gates="top")
    ring(cell, -0.6, -1.1, n["x1"] + 0.6, n["y1"] + 1.8, kind="p", met1=False)
    label(cell, "nd", "met2", *n["straps"]["high"][:2])
    label(cell, "ns", "met2", *n["straps"]["low"][:2])
    label(cell, "ng", "met1", *n["gate"]["top"][:2])

    # pfet in an n ring
    p = mos(cell, 6, 0, 2.0, 0.15, 1, kind="p", gates="top")
    outer = ring(cell, 5.4, -1.1, p["x1"] + 0.6, p["y1"] + 1.8, kind="n", met1=False)
    label(cell, "nwp", "li", outer[0] + 0.1, outer[1] + 0.1)
    label(cell, "pd", "met2", *p["straps"]["high"][:2])
    label(cell, "ps", "met2", *p["straps"]["low"][:2])
    label(cell, "pg", "met1", *p["gate"]["top"][:2])

    # low-Vt pfet in its own n ring
    q = mos(cell, 12, 0, 2.0, 0.35, 1, kind="plvt", gates="top")
    outer = ring(cell, 11.4, -1.1, q["x1"] + 0.6, q["y1"] + 1.8, kind="n", met1=False)
    label(cell, "nwq", "li", outer[0] + 0.1, outer[1] + 0.1)
    label(cell, "qd", "met2", *q["straps"]["high"][:2])
    label(cell, "qs", "met2", *q["straps"]["low"][:2])
    label(cell, "qg", "met1", *q["gate"]["top"][:2])

    # resistors
    r1 = res_high_po(cell, 0, 8, 0.35, 5)
    r2 = res_high_po(cell, 3, 8, 0.69, 5)
    label(cell, "ra", "met1", *r1[0][:2])
    label(cell, "rb", "met1", *r1[1][:2])
    label(cell, "rc", "met1", *r2[0][:2])
    label(cell, "rd", "met1", *r2[1][:2])

    # mim
    c = mim(cell, 8, 6, 5, 5)
    label(cell, "ct", "met4", c["top"][0] + 0.5, c["top"][1] + 0.5)
    label(cell, "cb", "met3", c["bottom"][0] + 0.1, c["bottom"][1] + 0.1)

    # p+ diode in an n-well with its tap
    d = diode(cell, 18, 8, 2, 2, kind="p")
    tap(cell, 21.0, 8, 21.5, 10, kind="n")
    box(cell, "nwell", 17.5, 7.5, 22.0, 10.5)
    label(cell, "da", "met1", d[0] + 0.2, d[1] + 0.2)
    label(cell, "dk", "met1", 21.1, 8.1)

    # n+ diode in the substrate
    e = diode(cell, 18, 13, 2, 2, kind="n")
    label(cell, "ek", "met1", e[0] + 0.2, e[1] + 0.2)

    # substrate tap for everything
    tap(cell, -2.0, 17, 24, 17.5, kind="p")
    label(cell, "vss", "met1", 0, 17.2)
    return cell


def main():
    parser = argparse.ArgumentParser(description="draw the lna_die layout")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--cell", default="lna_die")
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    lib = gdstk.Library(unit=1e-6, precision=1e-9)
    drawers = {"scratch": draw_scratch, "lna_bias": draw_lna_bias}
    if args.cell not in drawers:
        sys.exit(f"error: no drawing for cell {args.cell}")
    top = drawers[args.cell](lib)
    path = os.path.join(args.out, f"{args.cell}.gds")
    lib.write_gds(path)
    print(f"wrote {path} ({top.name})")


if __name__ == "__main__":
    main()
