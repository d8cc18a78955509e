# esd_scr layout
from devices import HVI_ENCLOSURE, HVI_SPACE, box, cuts, diode, label, mim, res_high_po, tap, via_stack

FINGER = 42.0
ANODE = 3.2
ANODE_FINGERS = 4
CATHODE = 0.4
NTAP = 0.5
PTAP = 1.0
# each trigger junction as fingers of 80 um by 4 um, tapped on both long sides
TRIGGER = (80.0, 4.0)
TRIGGER_FINGERS = 3
TRIGGER_STRAP = 3.0
PLATE = 30.0
SCR_RAIL = 4.0
SCR_PAD = 8.0
# anode to n-tap, held well above the 0.27 um rule to keep pad-to-nw coupling down
SCR_GAP = 0.6
# nw strap from the spine to the trigger string, height of its run over the SCR's right side
NW_STRAP = 3.0
SCR_INSET = 0.4
# pad junction to vss (pw2nd_11v0), width by height, and the widths of its substrate ring's top and bottom
# sides and of its left side, which the cell's edge limits
PAD_JUNCTION = (7.0, 7.0)
JUNCTION_TAP = 1.5
JUNCTION_SIDE = 0.85
# nw bleed resistor to vss (res_high_po, width by body length)
BLEED = (0.35, 6.5)


def trigger_stage(cell, x0, y0, length, width, fingers):
    """P+ fingers in one n-well, each between two n-taps (pd2nw); returns the parts."""
    anodes, taps = [], []
    y = y0
    for k in range(fingers + 1):
        tap(cell, x0, y, x0 + length, y + NTAP, kind="n")
        taps.append((x0, y, x0 + length, y + NTAP))
        y += NTAP + 0.3
        if k < fingers:
            anodes.append(diode(cell, x0, y, length, width, kind="p"))
            y += width + 0.3
    well = box(cell, "nwell", x0 - 0.2, y0 - 0.2, x0 + length + 0.2, taps[-1][3] + 0.2)
    return {"anodes": anodes, "taps": taps, "well": well}


def strap(cell, x0, x1, rows, y1=None):
    """Vertical met2 strap over x0 to x1, with vias onto each met1 row beneath it."""
    low = min(row[1] for row in rows)
    high = max(row[3] for row in rows) if y1 is None else y1
    box(cell, "met2", x0, low, x1, high)
    for row in rows:
        cuts(cell, "via", x0, row[1], x1, row[3], margin=0.085)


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
    for k in range(ANODE_FINGERS):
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
    junction_w, junction_h = PAD_JUNCTION
    margin = HVI_ENCLOSURE + HVI_SPACE
    middle = ANODE_FINGERS // 2
    jy0 = (anodes[middle - 1][3] + anodes[middle][1]) / 2 - junction_h / 2
    jy1 = jy0 + junction_h
    outer_y0, outer_y1 = jy0 - margin - JUNCTION_TAP, jy1 + margin + JUNCTION_TAP
    edges = [ring_y0] + [y for a in anodes for y in (a[1] - 0.4, a[3] + 0.4)] + [ring_y1]
    edges[2 * middle], edges[2 * middle + 1] = outer_y0, outer_y1
    for low, high in zip(edges[::2], edges[1::2]):
        tap(cell, ring_x0 - PTAP, low, ring_x0, high, kind="p")
    for low, high in ptaps:
        tap(cell, ring_x0, low, ring_x1, high, kind="p")
        via_stack(cell, ring_x0, low, spine_x0 - 0.3, high, "met1", "met2")
    for emitter in emitters:
        box(cell, "met1", emitter[0], emitter[1], emitter[2], emitter[3] + 0.3)

    # place the pad junction under the pad pin, between the middle two anodes
    # Its ring is on met1 and closes on the SCR's left tap column, which is tapped and strapped from the
    # ring's top side to its bottom side, so both ends of the ring reach the vss rows between the pad bars.
    # A ring on li alone put about 200 ohm in series with the junction.
    jx1 = ring_x0 - PTAP - margin
    jx0 = jx1 - junction_w
    junction = diode(cell, jx0, jy0, junction_w, junction_h, kind="n", thick=True)
    via_stack(cell, *junction, "met1", "met3")
    outer = (jx0 - margin - JUNCTION_SIDE, outer_y0, ring_x0 - PTAP, outer_y1)
    for side in [(outer[0], outer[1], outer[2], jy0 - margin), (outer[0], jy1 + margin, outer[2], outer[3]),
                 (outer[0], jy0 - margin, jx0 - margin, jy1 + margin)]:
        tap(cell, *side, kind="p")

    # take the anodes up to met3 and out to the pad pin
    for a in anodes:
        via_stack(cell, a[0], a[1] + SCR_INSET, a[2], a[3] - SCR_INSET, "met1", "met3")
        box(cell, "met3", 0, a[1] + SCR_INSET, a[2], a[3] - SCR_INSET)
    pad = box(cell, "met3", 0, anodes[0][1], SCR_PAD, anodes[-1][3])
    label(cell, "pad", "met3", 0.5, (pad[1] + pad[3]) / 2)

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
        triggers.append(trigger_stage(cell, tx, ty, length, height, TRIGGER_FINGERS))
        well = triggers[-1]["well"]
        if k < 2:
            tap(cell, tx - 0.7, well[3] + 0.5, tx + length + 0.7, well[3] + 0.5 + PTAP, kind="p")
        ty = well[3] + 1.0 + PTAP + 0.2
    ring_top = triggers[-1]["well"][3] + 0.5
    ptap_ring(cell, tx - 0.7, ring_y0, tx + length + 0.7, ring_top)
    via_stack(cell, tx - 0.7 - PTAP, ring_y0 - PTAP, tx + length + 0.7 + PTAP, ring_y0, "met1", "met3")

    # join the n-taps and cathode strips on the nw spine
    top = max(rail_top + 0.4, SCR_RAIL + 0.2 + PLATE + 0.2 + 0.5, ring_top + PTAP) + 2.2
    for low, high in nw_strips:
        box(cell, "met1", x1, low, spine_x1, high)
        cuts(cell, "via", spine_x0, low, spine_x1, high, margin=0.085)
    box(cell, "met2", spine_x0, nw_strips[0][0], spine_x1, top)
    pin = box(cell, "met3", spine_x0, rail_top + 0.4, spine_x1, top)
    cuts(cell, "via2", *pin, margin=0.085)
    label(cell, "nw", "met3", (pin[0] + pin[2]) / 2, top - 0.5)

    # chain nw through the three triggers to vss, each stage's taps strapped at one end and the next
    # stage's anodes at the same end
    # The strap from the spine runs on a wide met2 beside the triggers' ring, since met3 there is the
    # well capacitor's bottom plate.
    left = (tx, tx + TRIGGER_STRAP)
    right = (tx + length - TRIGGER_STRAP, tx + length)
    drop = (ring_right + 0.3, tx - 0.3)
    first = triggers[0]["anodes"]
    box(cell, "met2", spine_x0, rail_top + 0.4, drop[1], rail_top + 0.4 + NW_STRAP)
    box(cell, "met2", drop[0], first[0][1], drop[1], rail_top + 0.4 + NW_STRAP)
    strap(cell, *left, first)
    box(cell, "met2", drop[0], first[0][1], left[1], first[-1][3])
    for k, side in [(0, right), (1, left)]:
        taps, anodes = triggers[k]["taps"], triggers[k + 1]["anodes"]
        strap(cell, *side, taps + anodes)
    last = triggers[2]["taps"]
    strap(cell, *right, last, y1=ring_top + PTAP)
    box(cell, "met1", tx, last[-1][1], tx + length, ring_top + PTAP)

    # place the well capacitor on the vss rail and join its top plates to nw on met4
    for k in range(3):
        mx = plate_x + 0.2 + k * (PLATE + 1.0)
        c = mim(cell, mx, SCR_RAIL + 0.2, PLATE, PLATE)
        box(cell, "met4", c["top"][0], c["top"][3], c["top"][2], top)
        if k:
            box(cell, "met3", mx - 1.0, SCR_RAIL, mx, c["bottom"][3])
    box(cell, "met4", pin[0], top - 2.0, width - 1.0, top)
    cuts(cell, "via3", pin[0], top - 2.0, pin[2], top, margin=0.09)

    # tie the triggers' ring top to the capacitor's bottom plates on met3
    ring_left, ring_far = tx - 0.7 - PTAP, tx + length + 0.7 + PTAP
    via_stack(cell, ring_left, ring_top, ring_far, ring_top + PTAP, "met1", "met3")
    box(cell, "met3", ring_left, c["bottom"][3], ring_far, ring_top + PTAP)

    # place the nw bleed resistor beside the triggers' ring, above the last well capacitor plate
    # Its low head joins the ring's right side on met1 and its high head climbs to the nw bus on met4,
    # well away from the pad.
    bleed_w, bleed_l = BLEED
    bx = ring_far + 1.5
    by = c["bottom"][3] + 1.0 + 2.08
    low, high = res_high_po(cell, bx, by, bleed_w, bleed_l)
    box(cell, "met1", ring_far - PTAP, low[1], low[2], low[3])
    head = (high[0] - 0.6, high[1], high[2] + 0.6, high[3])
    via_stack(cell, *head, "met1", "met4")
    box(cell, "met4", head[0], head[1], head[2], top)

    box(cell, "boundary", 0, 0, width, top)
    return cell
