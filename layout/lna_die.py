#!/usr/bin/env python3
# lna_die layout
import argparse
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


# Devices


def mos(cell, x0, y0, w, l, nf, kind="n", gates="top"):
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
        box(cell, "li", cx - 0.085, y0 - 0.02, cx + 0.085, y0 + w + 0.02)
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


# Amplifier transistors and reference pair

PITCH = 0.48
FINGER_W = 5.3
FINGER_L = 0.15


def dummy(cell, x0, y0, w, l):
    """One-finger nfet with gate, source and drain joined on li, gate bar below."""
    columns = [x0 + 0.145, x0 + 0.145 + l + 0.33]
    x1 = columns[-1] + 0.145
    box(cell, "diff", x0, y0, x1, y0 + w)
    box(cell, "nsdm", x0 - 0.125, y0 - 0.125, x1 + 0.125, y0 + w + 0.125)
    b0 = y0 - 0.55
    for cx in columns:
        cuts(cell, "licon", cx - 0.085, y0, cx + 0.085, y0 + w, margin=0.06)
        box(cell, "li", cx - 0.085, b0 + 0.09, cx + 0.085, y0 + w + 0.02)
    gx = columns[0] + 0.165
    box(cell, "poly", gx, y0 - 0.2, gx + l, y0 + w + 0.13)
    box(cell, "poly", x0, b0, x1, b0 + 0.35)
    box(cell, "npc", x0 - 0.1, b0 - 0.01, x1 + 0.1, b0 + 0.36)
    cuts(cell, "licon", x0, b0, x1, b0 + 0.35, margin=0.09)
    box(cell, "li", x0 + 0.01, b0 + 0.09, x1 - 0.01, b0 + 0.26)
    return {"columns": columns, "x1": x1}


def draw_lna_core(lib):
    cell = lib.new_cell("lna_core")
    x_start = 1.6
    row1 = 8.5
    row2 = row1 + FINGER_W + 1.55
    top1 = row1 + FINGER_W
    top2 = row2 + FINGER_W

    def col(k):
        return x_start + 0.145 + k * PITCH

    def origin(k):
        return col(k) - 0.145

    # Give each group its own diffusion on the common pitch, because a shared end column would
    # join the reference finger or a dummy to the nets of M1 and M2.
    left_dummy, left_main, reference, right_main, right_dummy = 0, 6, 31, 35, 63

    # draw the input row
    m1a = mos(cell, origin(left_main), row1, FINGER_W, FINGER_L, 22, gates="both")
    mos(cell, origin(reference), row1, FINGER_W, FINGER_L, 1, gates="bottom")
    m1b = mos(cell, origin(right_main), row1, FINGER_W, FINGER_L, 23, gates="both")

    # draw the cascode row
    m2a = mos(cell, origin(left_main), row2, FINGER_W, FINGER_L, 22, gates="top")
    mos(cell, origin(reference), row2, FINGER_W, FINGER_L, 1, gates="top")
    m2b = mos(cell, origin(right_main), row2, FINGER_W, FINGER_L, 23, gates="top")

    # add dummies at the row ends
    dummies = []
    for y0 in (row1, row2):
        dummies.append(dummy(cell, origin(left_dummy), y0, FINGER_W, FINGER_L))
        dummies.append(dummy(cell, origin(right_dummy), y0, FINGER_W, FINGER_L))

    # ring the rows with substrate tap
    ring_x0, ring_x1 = 0.5, dummies[1]["x1"] + 1.1
    ring_top = top2 + 1.8
    tap(cell, ring_x0, 0.6, ring_x1, 3.4, kind="p", met1=True)
    tap(cell, ring_x0, 3.4, ring_x0 + 0.5, ring_top, kind="p", met1=False)
    tap(cell, ring_x1 - 0.5, 3.4, ring_x1, ring_top, kind="p", met1=False)
    tap(cell, ring_x0, ring_top, ring_x1, ring_top + 0.5, kind="p", met1=False)
    for y0 in (row1, row2):
        box(cell, "li", ring_x0 + 0.5, y0 + 2.0, col(left_dummy), y0 + 2.5)
        box(cell, "li", col(right_dummy + 1), y0 + 2.0, ring_x1 - 0.5, y0 + 2.5)

    # mark the block outline
    s_bus_x0 = ring_x1 + 0.6
    s_bus_x1 = s_bus_x0 + 2.5
    width = s_bus_x1 + 2.6
    height = top2 + 4.5
    box(cell, "boundary", 0, 0, width, height)

    # join the vss rail to the bottom tap
    box(cell, "met3", 0, 0, width, 4.0)
    via_stack(cell, ring_x0, 0.6, ring_x1, 3.4, "met1", "met3")
    label(cell, "vss", "met3", 1.0, 2.0)

    # drop the reference source to the vss rail
    box(cell, "met2", col(reference) - 0.13, 2.0, col(reference) + 0.13, row1 - 0.85)

    # link the input gate bars in the end gaps and over the reference finger
    link_left = (col(left_dummy + 1) + col(left_main)) / 2
    link_right = (col(right_main + 23) + col(right_dummy)) / 2
    for device, link in ((m1a, link_left), (m1b, link_right)):
        box(cell, "met1", link - 0.3, row1 - 0.49, link + 0.3, top1 + 0.49)
        for side in ("top", "bottom"):
            bar = device["gate"][side]
            box(cell, "met1", min(link, bar[0]), bar[1], max(link, bar[2]), bar[3])
    top_a, top_b = m1a["gate"]["top"], m1b["gate"]["top"]
    box(cell, "met1", top_a[2], top_a[1], top_b[0], top_a[3])

    # run the gate up the left gap
    via_stack(cell, link_left - 0.3, row1 - 0.49, link_left + 0.3, top1 + 0.49, "met1", "met3")
    box(cell, "met3", link_left - 0.75, row1 - 0.49, link_left + 0.75, height)
    label(cell, "g", "met3", link_left, height - 1.0)

    # widen the source straps and run them to the right side
    s_bottom = row1 - 2.45
    for device in (m1a, m1b):
        strap = device["straps"]["low"]
        via_stack(cell, strap[0], s_bottom, strap[2], row1 - 1.0, "met2", "met3")
        box(cell, "met2", strap[0], s_bottom, strap[2], strap[3])
    box(cell, "met3", m1a["straps"]["low"][0], s_bottom, s_bus_x1, row1 - 1.0)
    box(cell, "met3", s_bus_x0, s_bottom, s_bus_x1, height)
    label(cell, "s", "met3", (s_bus_x0 + s_bus_x1) / 2, height - 1.0)

    # join both halves of the cascode node
    x_left = m2a["straps"]["low"][2]
    x_right = m2b["straps"]["low"][0]
    via_stack(cell, x_left - 1.7, top1 + 0.85, x_left, top1 + 1.25, "met1", "met2")
    via_stack(cell, x_right, top1 + 0.85, x_right + 1.7, top1 + 1.25, "met1", "met2")
    box(cell, "met1", x_left - 1.7, top1 + 0.7, x_right + 1.7, top1 + 1.3)

    # join the reference drain to the replica source
    box(cell, "met2", col(reference) - 0.13, top1 + 0.3, col(reference + 1) + 0.13, top1 + 1.25)

    # run vbias from the reference gate to the replica drain and out on the right
    x_ref = col(reference + 1)
    via_stack(cell, x_ref - 0.2, row1 - 0.64, x_ref + 0.2, row1 - 0.26, "met1", "met3")
    via_stack(cell, x_ref - 0.2, top2 + 0.85, x_ref + 0.2, top2 + 1.25, "met2", "met3")
    vbias_y0, vbias_y1 = top2 + 2.2, top2 + 2.7
    box(cell, "met3", x_ref - 0.2, row1 - 0.64, x_ref + 0.2, vbias_y1)
    box(cell, "met3", x_ref - 0.2, vbias_y0, s_bus_x0 - 0.6, vbias_y1)
    via_stack(cell, s_bus_x0 - 1.2, vbias_y0, s_bus_x0 - 0.6, vbias_y1, "met2", "met3")
    box(cell, "met2", s_bus_x0 - 1.2, vbias_y0, width, vbias_y1)
    via_stack(cell, width - 2.0, top2 + 2.0, width, top2 + 4.0, "met2", "met3")
    label(cell, "vbias", "met3", width - 1.0, top2 + 3.0)

    # extend the vcas bar to the right edge
    bar = m2a["gate"]["top"]
    box(cell, "met1", bar[0], bar[1], width, bar[3])
    vcas_y = (bar[1] + bar[3]) / 2
    via_stack(cell, width - 2.0, vcas_y - 1.0, width, vcas_y + 1.0, "met1", "met3")
    label(cell, "vcas", "met3", width - 1.0, vcas_y)

    # widen the drain straps and bridge them over the replica
    d_top = top2 + 1.65
    for device in (m2a, m2b):
        strap = device["straps"]["high"]
        box(cell, "met2", strap[0], strap[1], strap[2], d_top)
    left_end = m2a["straps"]["high"][2]
    right_start = m2b["straps"]["high"][0]
    via_stack(cell, left_end - 1.7, top2 + 0.85, left_end, d_top, "met1", "met2")
    via_stack(cell, right_start, top2 + 0.85, right_start + 1.7, d_top, "met1", "met2")
    box(cell, "met1", left_end - 1.7, top2 + 0.85, right_start + 1.7, d_top)

    # bring the drain up to the top edge
    d_x0 = col(left_main + 3) - 0.13
    via_stack(cell, d_x0, top2 + 0.85, left_end, d_top, "met2", "met3")
    d_mid = (col(left_main + 8) + col(left_main + 13)) / 2
    box(cell, "met3", d_mid - 1.5, top2 + 0.85, d_mid + 1.5, height)
    label(cell, "d", "met3", d_mid, height - 1.0)
    return cell


# Pad clamp

FINGER = 42.0
ANODE = 3.2
CATHODE = 0.4
NTAP = 0.5
PTAP = 1.0
TRIGGER = (30.0, 4.0)
PLATE = 30.0
SCR_RAIL = 4.0
SCR_PAD = 8.0
# anode to n-tap, held well above the 0.27 um rule to keep pad-to-nw coupling down
SCR_GAP = 0.6
SCR_INSET = 0.4


def well_finger(cell, x0, y0, length, width):
    """P+ diode in its own n-well with an n-tap on the side away from y0 (pd2nw); returns the parts."""
    anode = diode(cell, x0, y0, length, width, kind="p")
    tap_y = y0 + width + 0.3
    tap(cell, x0, tap_y, x0 + length, tap_y + NTAP, kind="n")
    well = box(cell, "nwell", x0 - 0.2, y0 - 0.2, x0 + length + 0.2, tap_y + NTAP + 0.2)
    return {"anode": anode, "tap": (x0, tap_y, x0 + length, tap_y + NTAP), "well": well}


def scr_anode(cell, x0, y0, length, width):
    """SCR anode finger as a pd2nw diode, with its metal held SCR_INSET inside the P+ edge.

    The inset moves the metal's fringe field onto the anode itself, which took about 12 fF off the
    extracted pad load that the shunt coil is tuned against.
    """
    box(cell, "diff", x0, y0, x0 + length, y0 + width)
    box(cell, "diode", x0, y0, x0 + length, y0 + width)
    box(cell, "psdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + width + 0.125)
    cuts(cell, "licon", x0, y0, x0 + length, y0 + width, margin=0.1)
    box(cell, "li", x0, y0, x0 + length, y0 + width)
    cuts(cell, "mcon", x0, y0 + SCR_INSET, x0 + length, y0 + width - SCR_INSET, margin=0.06)
    box(cell, "met1", x0, y0 + SCR_INSET, x0 + length, y0 + width - SCR_INSET)
    return (x0, y0, x0 + length, y0 + width)


def scr_emitter(cell, x0, y0, length, width):
    """SCR cathode, an N+ strip in the substrate on vss beside the P-tap.

    Without it the only N+ outside the wells is the nw strip, which leaves a diode-triggered PNP with no
    NPN emitter, so the structure could not latch. It carries no diode marker and extracts as wiring.
    """
    box(cell, "diff", x0, y0, x0 + length, y0 + width)
    box(cell, "nsdm", x0 - 0.125, y0 - 0.125, x0 + length + 0.125, y0 + width + 0.125)
    cuts(cell, "licon", x0, y0, x0 + length, y0 + width, margin=0.1)
    box(cell, "li", x0, y0, x0 + length, y0 + width)
    cuts(cell, "mcon", x0, y0, x0 + length, y0 + width, margin=0.03)
    return box(cell, "met1", x0, y0, x0 + length, y0 + width)


def ptap_ring(cell, x0, y0, x1, y1, width=PTAP):
    """Substrate tap ring with li and met1 whose inside edge is (x0, y0, x1, y1)."""
    for rx0, ry0, rx1, ry1 in [(x0 - width, y0 - width, x1 + width, y0), (x0 - width, y1, x1 + width, y1 + width),
                               (x0 - width, y0, x0, y1), (x1, y0, x1 + width, y1)]:
        tap(cell, rx0, ry0, rx1, ry1, kind="p")


def draw_esd_scr(lib):
    cell = lib.new_cell("esd_scr")

    # draw the SCR fingers from the bottom up
    # The cathode strip sits 0.45 um outside each well, because inside it would be a plain tap and
    # extract as no junction.
    ring_x0, ring_y0 = SCR_PAD + 0.6 + PTAP, SCR_RAIL - 0.5
    x0 = ring_x0 + 0.7
    x1 = x0 + FINGER
    spine_x0, spine_x1 = x1 + 0.6, x1 + 2.8
    ring_x1 = spine_x1 + 0.8
    ring_right = ring_x1 + 2 * PTAP
    well_y = ring_y0 + 0.5
    anodes, nw_strips, ptaps, emitters = [], [], [], []
    for k in range(4):
        low_tap = well_y + 0.2
        tap(cell, x0, low_tap, x1, low_tap + NTAP, kind="n")
        anode_y = low_tap + NTAP + SCR_GAP
        anodes.append(scr_anode(cell, x0, anode_y, FINGER, ANODE))
        high_tap = anode_y + ANODE + SCR_GAP
        tap(cell, x0, high_tap, x1, high_tap + NTAP, kind="n")
        well_top = high_tap + NTAP + 0.2
        box(cell, "nwell", x0 - 0.2, well_y, x1 + 0.2, well_top)
        cathode_y = well_top + 0.45
        diode(cell, x0, cathode_y, FINGER, CATHODE, kind="n")
        nw_strips += [(low_tap, low_tap + NTAP), (high_tap, high_tap + NTAP), (cathode_y, cathode_y + CATHODE)]
        emitter_y = cathode_y + CATHODE + 0.3
        emitters.append(scr_emitter(cell, x0, emitter_y, FINGER, CATHODE))
        box(cell, "nsdm", x0 - 0.125, cathode_y, x1 + 0.125, emitter_y + CATHODE)
        ptap_y = emitter_y + CATHODE + 0.3
        ptaps.append((ptap_y, ptap_y + PTAP))
        well_y = ptap_y + PTAP + 0.5
    ring_y1 = ptaps.pop()[0]
    rail_top = ring_y1 + PTAP

    # tap the substrate around the SCR, keeping li and met1 out from under the pad bars
    for side in [(ring_x0 - PTAP, ring_y0 - PTAP, ring_right, ring_y0), (ring_x0 - PTAP, ring_y1, ring_right, rail_top),
                 (ring_x1, ring_y0, ring_right, ring_y1)]:
        tap(cell, *side, kind="p")
    box(cell, "tap", ring_x0 - PTAP, ring_y0, ring_x0, ring_y1)
    box(cell, "psdm", ring_x0 - PTAP - 0.125, ring_y0, ring_x0 + 0.125, ring_y1)
    edges = [ring_y0] + [y for a in anodes for y in (a[1] - 0.4, a[3] + 0.4)] + [ring_y1]
    for low, high in zip(edges[::2], edges[1::2]):
        tap(cell, ring_x0 - PTAP, low, ring_x0, high, kind="p")
    for low, high in ptaps:
        tap(cell, ring_x0, low, ring_x1, high, kind="p")
        via_stack(cell, ring_x0, low, spine_x0 - 0.3, high, "met1", "met2")
    for emitter in emitters:
        box(cell, "met1", emitter[0], emitter[1], emitter[2], emitter[3] + 0.3)

    # take the anodes up to met3 and out to the pad pin
    for a in anodes:
        via_stack(cell, a[0], a[1] + SCR_INSET, a[2], a[3] - SCR_INSET, "met1", "met3")
        box(cell, "met3", 0, a[1] + SCR_INSET, a[2], a[3] - SCR_INSET)
    pad = box(cell, "met3", 0, anodes[0][1], SCR_PAD, anodes[-1][3])
    label(cell, "pad", "met3", 0.5, (pad[1] + pad[3]) / 2)

    # join the n-taps and cathode strips on the nw spine
    top = max(rail_top + 0.4, SCR_RAIL + 0.2 + PLATE + 0.2 + 0.5) + 2.2
    for low, high in nw_strips:
        box(cell, "met1", x1, low, spine_x1, high)
        cuts(cell, "via", spine_x0, low, spine_x1, high, margin=0.085)
    box(cell, "met2", spine_x0, nw_strips[0][0], spine_x1, top)
    pin = box(cell, "met3", spine_x0, rail_top + 0.4, spine_x1, top)
    cuts(cell, "via2", *pin, margin=0.085)
    label(cell, "nw", "met3", (pin[0] + pin[2]) / 2, top - 0.5)

    # tie the ring to the vss rail and spine
    via_stack(cell, ring_x0 - PTAP, ring_y0 - PTAP, ring_right, ring_y0, "met1", "met3")
    via_stack(cell, ring_x1, ring_y0, ring_right, rail_top, "met1", "met3")
    plate_x = ring_right + 2.0
    width = plate_x + 3 * PLATE + 2 * 1.0 + 1.0
    box(cell, "met3", ring_x1, 0, plate_x, rail_top)
    box(cell, "met3", 0, 0, width, SCR_RAIL)
    label(cell, "vss", "met3", width / 2, SCR_RAIL / 2)

    # stack the trigger wells under the well capacitor
    tx = plate_x + 2.3
    ty = ring_y0 + 0.5 + 0.2
    length, height = TRIGGER
    triggers = []
    for k in range(3):
        triggers.append(well_finger(cell, tx, ty, length, height))
        well = triggers[-1]["well"]
        if k < 2:
            tap(cell, tx - 0.7, well[3] + 0.5, tx + length + 0.7, well[3] + 0.5 + PTAP, kind="p")
        ty = well[3] + 1.0 + PTAP + 0.2
    ring_top = triggers[-1]["well"][3] + 0.5
    ptap_ring(cell, tx - 0.7, ring_y0, tx + length + 0.7, ring_top)
    via_stack(cell, tx - 0.7 - PTAP, ring_y0 - PTAP, tx + length + 0.7 + PTAP, ring_y0, "met1", "met3")

    # chain nw through the three triggers to vss
    first = triggers[0]["anode"]
    drop = plate_x - 1.6
    box(cell, "met2", spine_x0, rail_top + 0.4, drop + 1.0, rail_top + 1.4)
    box(cell, "met2", drop, first[1] + 0.3, drop + 1.0, rail_top + 1.4)
    box(cell, "met2", drop, first[1] + 0.3, first[0] + 5.0, first[3] - 0.3)
    cuts(cell, "via", first[0], first[1] + 0.3, first[0] + 5.0, first[3] - 0.3, margin=0.085)
    for k, side in [(0, length - 5.0), (1, 0.0)]:
        ntap, anode = triggers[k]["tap"], triggers[k + 1]["anode"]
        box(cell, "met2", tx + side, ntap[1], tx + side + 5.0, anode[3])
        cuts(cell, "via", tx + side, ntap[1], tx + side + 5.0, ntap[3], margin=0.085)
        cuts(cell, "via", tx + side, anode[1], tx + side + 5.0, anode[3], margin=0.085)
    last = triggers[2]["tap"]
    box(cell, "met1", tx + 10.0, last[1], tx + 20.0, ring_top + PTAP)

    # place the well capacitor on the vss rail and join its top plates to nw on met4
    for k in range(3):
        mx = plate_x + 0.2 + k * (PLATE + 1.0)
        c = mim(cell, mx, SCR_RAIL + 0.2, PLATE, PLATE)
        box(cell, "met4", c["top"][0], c["top"][3], c["top"][2], top)
        if k:
            box(cell, "met3", mx - 1.0, SCR_RAIL, mx, c["bottom"][3])
    box(cell, "met4", pin[0], top - 2.0, width - 1.0, top)
    cuts(cell, "via3", pin[0], top - 2.0, pin[2], top, margin=0.09)

    box(cell, "boundary", 0, 0, width, top)
    return cell


# Supply clamp

CLAMP_WIDTH = 56.0
CLAMP_HEIGHT = 98.0
CLAMP_RAIL = 6.0


def tap_contacts(cell, x0, y0, x1, y1):
    """Mcons, met1 and via1 over one side of an li tap ring, up to met2."""
    cuts(cell, "mcon", x0, y0, x1, y1, margin=0.085)
    box(cell, "met1", x0, y0, x1, y1)
    cuts(cell, "via", x0, y0, x1, y1, margin=0.085)


def inverter(cell, x0, n_bottom, p_top, n_size, p_size):
    """Nfet below a pfet, sizes (w, l, nf); output riser on met2 at the left, input on met1 at the right.

    Both sources strap away from the gap (nfet even columns below, pfet odd columns above),
    so the drains face each other.
    """
    wn, ln, nfn = n_size
    wp, lp, nfp = p_size
    n = mos(cell, x0, n_bottom, wn, ln, nfn, kind="n", gates="top")
    p = mos(cell, x0, p_top - wp, wp, lp, nfp, kind="p", gates="bottom")
    right = max(n["x1"], p["x1"])

    # join the drains on met2
    out = (x0 - 0.8, x0 - 0.4)
    n_strap, p_strap = n["straps"]["high"], p["straps"]["low"]
    box(cell, "met2", out[0], n_strap[1], n_strap[2], n_strap[3])
    box(cell, "met2", out[0], p_strap[1], p_strap[2], p_strap[3])
    box(cell, "met2", out[0], n_strap[1], out[1], p_strap[3])

    # join the gates on met1
    gate = (right + 0.3, right + 0.8)
    n_bar, p_bar = n["gate"]["top"], p["gate"]["bottom"]
    box(cell, "met1", n_bar[2], n_bar[1], gate[1], n_bar[3])
    box(cell, "met1", p_bar[2], p_bar[1], gate[1], p_bar[3])
    box(cell, "met1", gate[0], n_bar[1], gate[1], p_bar[3])
    return {"n": n, "p": p, "out": out, "gate": gate, "right": right}


def draw_rail_clamp(lib):
    cell = lib.new_cell("rail_clamp")

    # draw the clamp fingers in a p guard ring
    clamp_x, clamp_y = 2.94, 8.0
    clamp = mos(cell, clamp_x, clamp_y, 25.0, 0.18, 96, kind="n", gates="top")
    clamp_x1, clamp_top = clamp["x1"], clamp["y1"]
    guard = ring(cell, clamp_x - 0.6, clamp_y - 0.6, clamp_x1 + 0.6, clamp_top + 0.9, kind="p", width=0.6)
    tap_contacts(cell, guard[0], guard[1], guard[2], clamp_y - 0.6)

    # strap the sources to the vss rail
    box(cell, "met2", 0, 0, CLAMP_WIDTH, clamp_y - 0.3)
    box(cell, "met3", 0, 0, CLAMP_WIDTH, CLAMP_RAIL)
    cuts(cell, "via2", 0, 0, CLAMP_WIDTH, CLAMP_RAIL, margin=0.2)
    label(cell, "vss", "met3", CLAMP_WIDTH / 2, CLAMP_RAIL / 2)

    # strap the drains to the vdd rail through a riser on the left
    # The drain met3 stops 0.5 um short of its met2, so the MIM plates above clear it by the
    # 1.34 um that capm.11 asks of unrelated met3.
    drain_top = clamp_top + 5.5
    box(cell, "met2", 0, clamp_top + 0.85, clamp_x1, drain_top)
    box(cell, "met3", 0, clamp_top + 1.5, clamp_x1, drain_top - 0.5)
    cuts(cell, "via2", 0, clamp_top + 1.5, clamp_x1, drain_top - 0.5, margin=0.2)
    box(cell, "met3", 0, clamp_top + 1.5, 5.5, CLAMP_HEIGHT)
    box(cell, "met3", 0, CLAMP_HEIGHT - CLAMP_RAIL, CLAMP_WIDTH, CLAMP_HEIGHT)
    label(cell, "vdd", "met3", CLAMP_WIDTH / 2, CLAMP_HEIGHT - CLAMP_RAIL / 2)

    # chain the trigger resistors
    res_y = clamp_top + 4.8
    heads = [res_high_po(cell, x, res_y, 0.35, 50.0) for x in (6.5, 9.0, 11.5)]
    cuts(cell, "via", *heads[0][0], margin=0.085)
    box(cell, "met1", heads[0][1][0], heads[0][1][3] - 0.55, heads[1][1][2], heads[0][1][3])
    box(cell, "met1", heads[1][0][0], heads[1][0][1], heads[2][0][2], heads[1][0][1] + 0.55)
    sense_head = heads[2][1]
    via_stack(cell, sense_head[0] - 0.25, sense_head[1], sense_head[2] + 0.25, sense_head[3], "met1", "met4")

    # add the logic vss strip and its tap row
    logic_y = 41.2
    box(cell, "met2", 14.0, 39.0, CLAMP_WIDTH, 40.6)
    box(cell, "met2", 54.0, 0, CLAMP_WIDTH - 0.2, CLAMP_HEIGHT - CLAMP_RAIL)
    tap(cell, 15.5, 39.2, 25.5, 39.9, kind="p")
    cuts(cell, "via", 15.5, 39.2, 25.5, 39.9, margin=0.085)

    # place the inverters, driver on the left
    p_top = 88.5
    driver = inverter(cell, 15.5, logic_y, p_top, (10.0, 0.15, 2), (20.0, 0.18, 4))
    second = inverter(cell, driver["right"] + 2.5, logic_y, p_top, (8.0, 0.15, 1), (8.0, 0.15, 1))
    first = inverter(cell, second["right"] + 2.5, logic_y, p_top, (4.0, 0.15, 1), (1.0, 0.5, 1))

    # link the stages on met1
    for source, target in [(first, second), (second, driver)]:
        box(cell, "met1", target["gate"][0], 59.8, source["out"][1], 60.2)
        cuts(cell, "via", source["out"][0], 59.8, source["out"][1], 60.2)

    # drop the driver output to the clamp gate bar
    out = driver["out"]
    strap = driver["n"]["straps"]["high"]
    box(cell, "met1", out[0], clamp["gate"]["top"][1], out[1], strap[3])
    cuts(cell, "via", out[0], strap[1], out[1], strap[3])

    # tie the pfet n-well ring to vdd
    well = ring(cell, driver["out"][0] - 0.5, p_top - 20.0 - 0.9, first["gate"][1] + 1.0, p_top + 1.0,
                kind="n", width=0.6)
    tap_contacts(cell, well[0], p_top + 1.0, well[2], well[3])
    box(cell, "met2", well[0], p_top + 0.3, well[2], CLAMP_HEIGHT - CLAMP_RAIL + 1.8)
    cuts(cell, "via2", well[0], CLAMP_HEIGHT - CLAMP_RAIL, well[2], CLAMP_HEIGHT - CLAMP_RAIL + 1.8, margin=0.2)

    # stack the trigger capacitors, bottom plates on vss
    caps = [mim(cell, 27.8, 39.5, 25.0, 25.0), mim(cell, 27.8, 65.5, 25.0, 25.0)]
    box(cell, "met3", 27.6, caps[0]["bottom"][3], 53.0, caps[1]["bottom"][1])
    box(cell, "met4", 28.0, caps[0]["top"][3] - 0.5, 52.6, caps[1]["top"][1] + 0.5)
    box(cell, "met3", 52.9, caps[0]["bottom"][1], CLAMP_WIDTH - 0.2, caps[1]["bottom"][3])
    cuts(cell, "via2", 54.0, caps[0]["bottom"][1], CLAMP_WIDTH - 0.2, caps[1]["bottom"][3], margin=0.2)

    # route sense on met4 to the plates and the first inverter
    box(cell, "met4", sense_head[0] - 0.25, sense_head[1], 28.5, sense_head[3])
    gate = first["gate"]
    via_stack(cell, gate[0], 62.0, gate[0] + 1.0, 63.0, "met1", "met4")
    box(cell, "met4", gate[0], 62.0, 28.5, 63.0)

    # mark the outline
    box(cell, "boundary", 0, 0, CLAMP_WIDTH, CLAMP_HEIGHT)
    return cell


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


# Assembled core


def pin(cell, name):
    """Rectangle of the met3 shape under a block's port label."""
    for text in cell.labels:
        if text.text == name and (text.layer, text.texttype) == TEXT["met3"]:
            for polygon in cell.polygons:
                if (polygon.layer, polygon.datatype) == LAYER["met3"] and polygon.contain(text.origin):
                    (x0, y0), (x1, y1) = polygon.bounding_box()
                    return x0, y0, x1, y1
    raise ValueError(f"{cell.name} has no met3 pin {name}")


def draw_lna_die(lib):
    cell = lib.new_cell("lna_die")
    scr, core, bias, clamp = draw_esd_scr(lib), draw_lna_core(lib), draw_lna_bias(lib), draw_rail_clamp(lib)

    # row of blocks, bottoms aligned on the vss strips
    core_x = scr.bounding_box()[1][0] + 3.1
    core_right = core_x + core.bounding_box()[1][0]
    bias_x = core_right + 3.6
    clamp_x = bias_x + BIAS_WIDTH + 4.0
    right = clamp_x + CLAMP_WIDTH
    for block, x in [(scr, 0.0), (core, core_x), (bias, bias_x), (clamp, clamp_x)]:
        cell.add(gdstk.Reference(block, (x, 0)))

    # vss rail under the row, joining every block's bottom strip
    box(cell, "met3", 0.0, -16.0, right, 4.0)

    # vdd rail over the bias block and the supply clamp
    box(cell, "met3", bias_x, CLAMP_HEIGHT, right, CLAMP_HEIGHT + 10.0)
    box(cell, "met3", bias_x, BIAS_HEIGHT, bias_x + BIAS_WIDTH, CLAMP_HEIGHT)

    # vcas from the stack to its bypass, beside the vbias pin
    core_vcas, bias_vcas = pin(core, "vcas"), pin(bias, "vcas")
    box(cell, "met3", core_right, core_vcas[1], core_right + 1.6, core_vcas[3])
    box(cell, "met3", core_right + 1.6, min(core_vcas[1], bias_vcas[1]), bias_x, max(core_vcas[3], bias_vcas[3]))

    # vbias up to its bypass on met4
    core_vbias, bias_vbias = pin(core, "vbias"), pin(bias, "vbias")
    box(cell, "met3", core_right, core_vbias[1], core_right + 1.1, core_vbias[3])
    via_stack(cell, core_right + 0.1, core_vbias[1], core_right + 1.1, core_vbias[3], "met3", "met4")
    box(cell, "met4", core_right + 0.1, core_vbias[1], core_right + 1.1, bias_vbias[3])
    box(cell, "met4", core_right + 0.1, bias_vbias[1], bias_x + bias_vbias[2], bias_vbias[3])

    # ports
    for name, block, x in [("pad", scr, 0.0), ("nw", scr, 0.0), ("g", core, core_x), ("s", core, core_x),
                           ("d", core, core_x), ("vbias", core, core_x), ("iref", bias, bias_x), ("en", bias, bias_x)]:
        x0, y0, x1, y1 = pin(block, name)
        label(cell, name, "met3", x + (x0 + x1) / 2, (y0 + y1) / 2)
    label(cell, "vdd", "met3", right - 10.0, CLAMP_HEIGHT + 5.0)
    label(cell, "vss", "met3", right - 10.0, -8.0)
    box(cell, "boundary", 0.0, -16.0, right, CLAMP_HEIGHT + 10.0)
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

    # pfet and low-Vt pfet, each in its own n ring
    for prefix, x, length, kind in [("p", 6, 0.15, "p"), ("q", 12, 0.35, "plvt")]:
        device = mos(cell, x, 0, 2.0, length, 1, kind=kind, gates="top")
        outer = ring(cell, x - 0.6, -1.1, device["x1"] + 0.6, device["y1"] + 1.8, kind="n", met1=False)
        label(cell, "nw" + prefix, "li", outer[0] + 0.1, outer[1] + 0.1)
        label(cell, prefix + "d", "met2", *device["straps"]["high"][:2])
        label(cell, prefix + "s", "met2", *device["straps"]["low"][:2])
        label(cell, prefix + "g", "met1", *device["gate"]["top"][:2])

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
    parser.add_argument("cells", nargs="*", default=["lna_die", "esd_scr", "lna_core", "lna_bias", "rail_clamp"])
    args = parser.parse_args()
    os.makedirs(args.out, exist_ok=True)
    drawers = {
        "scratch": draw_scratch, "lna_core": draw_lna_core, "esd_scr": draw_esd_scr,
        "rail_clamp": draw_rail_clamp, "lna_bias": draw_lna_bias, "lna_die": draw_lna_die,
    }

    # one library a cell, each with the subcells it places
    for name in args.cells:
        if name not in drawers:
            sys.exit(f"error: no drawing for cell {name}")
        lib = gdstk.Library(unit=1e-6, precision=1e-9)
        top = drawers[name](lib)
        path = os.path.join(args.out, f"{name}.gds")
        lib.write_gds(path)
        width, height = (top.bounding_box()[1][i] - top.bounding_box()[0][i] for i in range(2))
        print(f"wrote {path} ({width:.2f} um by {height:.2f} um)")


if __name__ == "__main__":
    main()
