# rail_clamp layout
from devices import box, cuts, diode, inverter, label, mim, mos, res_high_po, ring, tap, via_stack

DRIVER_WIDTH = 56.0
CLAMP_HEIGHT = 98.0
CLAMP_RAIL = 6.0
REVERSE_STRIPS = 5
REVERSE_STRIP = (4.2, 95.2)
REVERSE_TAP = 1.0
REVERSE_GAP = 0.3
REVERSE_X = DRIVER_WIDTH + 0.6
EXTRA_CAP_X = REVERSE_X + 2.8
CLAMP_WIDTH = REVERSE_X + REVERSE_STRIPS * (REVERSE_STRIP[0] + 2 * REVERSE_GAP + REVERSE_TAP) + REVERSE_TAP + 0.6


def tap_contacts(cell, x0, y0, x1, y1):
    """Mcons, met1 and via1 over one side of an li tap ring, up to met2."""
    cuts(cell, "mcon", x0, y0, x1, y1, margin=0.085)
    box(cell, "met1", x0, y0, x1, y1)
    cuts(cell, "via", x0, y0, x1, y1, margin=0.085)


def draw_reverse_diode(cell):
    """N+ strips on vdd in the substrate, each between P+ tap columns on vss, right of the driver."""
    width, length = REVERSE_STRIP
    pitch = width + 2 * REVERSE_GAP + REVERSE_TAP
    bottom = 1.0
    top = bottom + 2 * REVERSE_GAP + length
    right = REVERSE_X + REVERSE_STRIPS * pitch + REVERSE_TAP

    # close the tap ring with li-only rows, so their contacts keep clear of the columns' mcons
    tap(cell, REVERSE_X, bottom - 0.6, right, bottom, kind="p", met1=False)
    tap(cell, REVERSE_X, top, right, top + 0.6, kind="p", met1=False)

    # tap columns down to the vss rail
    for k in range(REVERSE_STRIPS + 1):
        x = REVERSE_X + k * pitch
        tap(cell, x, bottom, x + REVERSE_TAP, top, kind="p")
        box(cell, "met2", x, bottom, x + REVERSE_TAP, top)
        cuts(cell, "via", x, bottom, x + REVERSE_TAP, top, margin=0.085)
        cuts(cell, "via2", x, bottom, x + REVERSE_TAP, CLAMP_RAIL - 0.2, margin=0.2)

    # diode strips up to the vdd rail
    for k in range(REVERSE_STRIPS):
        x = REVERSE_X + REVERSE_TAP + REVERSE_GAP + k * pitch
        y0, y1 = bottom + REVERSE_GAP, bottom + REVERSE_GAP + length
        diode(cell, x, y0, width, length, kind="n")
        box(cell, "met2", x, y0, x + width, y1)
        cuts(cell, "via", x, y0, x + width, y1, margin=0.085)
        cuts(cell, "via2", x, CLAMP_HEIGHT - CLAMP_RAIL + 0.2, x + width, y1, margin=0.2)


def draw_rail_clamp(lib):
    cell = lib.new_cell("rail_clamp")

    # draw the clamp fingers in a p guard ring
    clamp_x, clamp_y = 2.94, 8.0
    clamp = mos(cell, clamp_x, clamp_y, 25.0, 0.18, 96, kind="n", gates="top")
    clamp_x1, clamp_top = clamp["x1"], clamp["y1"]
    guard = ring(cell, clamp_x - 0.6, clamp_y - 0.6, clamp_x1 + 0.6, clamp_top + 0.9, kind="p", width=0.6)
    tap_contacts(cell, guard[0], guard[1], guard[2], clamp_y - 0.6)

    # strap the sources to the vss rail
    box(cell, "met2", 0, 0, DRIVER_WIDTH, clamp_y - 0.3)
    box(cell, "met3", 0, 0, CLAMP_WIDTH, CLAMP_RAIL)
    cuts(cell, "via2", 0, 0, DRIVER_WIDTH, CLAMP_RAIL, margin=0.2)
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
    box(cell, "met2", 14.0, 39.0, DRIVER_WIDTH, 40.6)
    box(cell, "met2", 54.0, 0, DRIVER_WIDTH - 0.2, CLAMP_HEIGHT - CLAMP_RAIL)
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
    box(cell, "met3", 52.9, caps[0]["bottom"][1], DRIVER_WIDTH - 0.2, caps[1]["bottom"][3])
    cuts(cell, "via2", 54.0, caps[0]["bottom"][1], DRIVER_WIDTH - 0.2, caps[1]["bottom"][3], margin=0.2)

    # stack three more trigger capacitors over the reverse diode, bottom plates down to the vss rail
    extra = [mim(cell, EXTRA_CAP_X, 8.0 + k * 26.0, 25.0, 25.0) for k in range(3)]
    box(cell, "met3", EXTRA_CAP_X - 0.2, CLAMP_RAIL, EXTRA_CAP_X + 25.2, extra[-1]["bottom"][3])
    for lower, upper in zip(extra, extra[1:]):
        box(cell, "met4", EXTRA_CAP_X + 0.2, lower["top"][3] - 0.5, EXTRA_CAP_X + 24.8, upper["top"][1] + 0.5)

    # join their top plates to the first two across the riser on met4
    box(cell, "met4", caps[1]["top"][2] - 1.0, 70.0, extra[-1]["top"][0] + 1.0, 80.0)

    # route sense on met4 to the plates and the first inverter
    box(cell, "met4", sense_head[0] - 0.25, sense_head[1], 28.5, sense_head[3])
    gate = first["gate"]
    via_stack(cell, gate[0], 62.0, gate[0] + 1.0, 63.0, "met1", "met4")
    box(cell, "met4", gate[0], 62.0, 28.5, 63.0)

    # add the reverse diode
    draw_reverse_diode(cell)

    # mark the outline
    box(cell, "boundary", 0, 0, CLAMP_WIDTH, CLAMP_HEIGHT)
    return cell
