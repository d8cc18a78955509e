# lna_core layout
from devices import box, cuts, label, mim, mos, res_high_po, tap, via_stack

PITCH = 0.48
FINGER_W = 5.3
FINGER_L = 0.15
SWITCH_W = 10.0
SREF_W = 9.0
SHUNT_W = 5.0
RES_W = 5.73
RDEG_L = 1.39
RREF_L = 59.6
RSH_L = 2.29
CSH_SIDE = 16.0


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

    # left column of the reference degeneration, then the ring
    vss_x1 = 1.2
    rref_x = (10.3, 2.0)
    sref_x = (16.9, 8.6)
    ring_x0 = 18.6
    x_start = ring_x0 + 1.1

    # heights of the rows, the switch row below M1 and the lines beneath it
    sr_lines = ((5.2, 5.6), (4.4, 4.8))
    switch_y = 8.7
    rref_y = 6.1
    row1 = 22.0
    row2 = row1 + FINGER_W + 1.55
    top1 = row1 + FINGER_W
    top2 = row2 + FINGER_W

    def col(k):
        return x_start + 0.145 + k * PITCH

    def origin(k):
        return col(k) - 0.145

    # Give each group its own diffusion on the common pitch, because a shared end column would
    # join a reference finger or a dummy to the nets of M1 and M2.
    left_dummy, right_dummy = 0, 70
    mains = (6, 28, 50)
    references = (24, 46)
    main_fingers = 15
    switch_fingers = (13, 14, 13)

    # draw the input row
    m1 = [mos(cell, origin(k), row1, FINGER_W, FINGER_L, main_fingers, gates="both") for k in mains]
    for k in references:
        mos(cell, origin(k), row1, FINGER_W, FINGER_L, 1, gates="bottom")

    # draw the cascode row
    m2 = [mos(cell, origin(k), row2, FINGER_W, FINGER_L, main_fingers, gates="top") for k in mains]
    for k in references:
        mos(cell, origin(k), row2, FINGER_W, FINGER_L, 1, gates="top")

    # add dummies at the row ends
    dummies = []
    for y0 in (row1, row2):
        dummies.append(dummy(cell, origin(left_dummy), y0, FINGER_W, FINGER_L))
        dummies.append(dummy(cell, origin(right_dummy), y0, FINGER_W, FINGER_L))

    # draw the degeneration switch under M1, one group under each group of M1
    switch = [mos(cell, origin(k), switch_y, SWITCH_W, FINGER_L, n, gates="bottom")
              for k, n in zip(mains, switch_fingers)]

    # tap the switch row's gaps, which sit further than LU.2 allows from the ring
    for lower in switch[:2]:
        tap(cell, lower["x1"] + 0.4, switch_y, lower["x1"] + 0.9, switch_y + SWITCH_W, kind="p", met1=False)

    # ring the rows with substrate tap
    ring_x1 = dummies[1]["x1"] + 1.1
    ring_top = top2 + 1.8
    tap(cell, ring_x0, 0.6, ring_x1, 3.4, kind="p", met1=True)
    tap(cell, ring_x0, 3.4, ring_x0 + 0.5, ring_top, kind="p", met1=False)
    tap(cell, ring_x1 - 0.5, 3.4, ring_x1, ring_top, kind="p", met1=False)
    tap(cell, ring_x0, ring_top, ring_x1, ring_top + 0.5, kind="p", met1=False)
    for y0 in (row1, row2):
        box(cell, "li", ring_x0 + 0.5, y0 + 2.0, col(left_dummy), y0 + 2.5)
        box(cell, "li", col(right_dummy + 1), y0 + 2.0, ring_x1 - 0.5, y0 + 2.5)

    # mark the block outline
    rdeg_x = (ring_x1 + 1.0, ring_x1 + 1.0 + RES_W + 1.4)
    width = rdeg_x[1] + RES_W + 2.9
    height = rref_y + RREF_L + 3.3
    box(cell, "boundary", 0, 0, width, height)

    # join the vss rail to the bottom tap and run vss up the left edge
    box(cell, "met3", 0, 0, width, 4.0)
    via_stack(cell, ring_x0, 0.6, ring_x1, 3.4, "met1", "met3")
    box(cell, "met3", 0, 0, vss_x1, rref_y + RREF_L + 2.05)
    label(cell, "vss", "met3", 1.0, 2.0)

    # draw the reference degeneration resistors, sr at the foot and vss at the head
    for x, (y0, y1) in zip(rref_x, sr_lines):
        foot, head = res_high_po(cell, x, rref_y, RES_W, RREF_L)
        via_stack(cell, x, y0, x + RES_W, y1, "met1", "met2")
        via_stack(cell, *head, "met1", "met3")
        box(cell, "met3", 0, head[1], head[2], head[3])

    # draw the reference degeneration switches beside them
    sref = [mos(cell, x, switch_y, SREF_W, FINGER_L, 1, gates="bottom") for x in sref_x]
    for device, (y0, y1) in zip(sref, sr_lines):
        drain = device["columns"][0]
        box(cell, "met2", drain - 0.13, y0, drain + 0.13, device["straps"]["low"][3])
        source = device["columns"][1]
        strap = device["straps"]["high"]
        via_stack(cell, source - 0.2, strap[1], source + 0.2, strap[3], "met2", "met3")
    box(cell, "met3", 0, strap[1], sref_x[0] + 0.77, strap[3])

    # drop each reference source through the switch row to its line
    for k, (y0, y1) in zip(references, sr_lines):
        box(cell, "met2", col(k) - 0.13, y0, col(k) + 0.13, row1 - 0.85)
        box(cell, "met2", rref_x[references.index(k)], y0, col(k) + 0.13, y1)

    # join the switch gates into lgb and run it out on the right
    bar = sref[1]["gate"]["bottom"]
    box(cell, "met1", bar[0], bar[1], width, bar[3])
    lgb_y = (bar[1] + bar[3]) / 2
    via_stack(cell, width - 2.0, lgb_y - 0.8, width, lgb_y + 0.8, "met1", "met3")
    label(cell, "lgb", "met3", width - 1.0, lgb_y)

    # Join M1's sources and the switch drains into sm on a wide met3 bus, because every
    # fraction of an ohm here sits in M1's source beside the switch's 1.6 ohm.
    sm_y0, sm_y1 = switch_y + SWITCH_W + 0.3, row1 - 1.0
    for device, lower in zip(m1, switch):
        top_strap, bottom_strap = device["straps"]["low"], lower["straps"]["high"]
        x0, x1 = min(top_strap[0], bottom_strap[0]), max(top_strap[2], bottom_strap[2])
        box(cell, "met2", x0, sm_y0, x1, top_strap[3])
        via_stack(cell, x0, sm_y0, x1, sm_y1, "met2", "met3")
    box(cell, "met3", m1[0]["straps"]["low"][0], sm_y0, rdeg_x[1] + RES_W, sm_y1)

    # Make pin s the wide met3 bus right under the switch groups, because a riser to an edge
    # would add as much resistance in M1's source as the switch itself.
    s_y0, s_y1 = switch_y - 2.45, switch_y - 1.0
    for lower in switch:
        strap = lower["straps"]["low"]
        via_stack(cell, strap[0], s_y0, strap[2], s_y1, "met2", "met3")
        box(cell, "met2", strap[0], s_y0, strap[2], strap[3])
    s_bus = box(cell, "met3", switch[0]["straps"]["low"][0], 4.45, switch[2]["straps"]["low"][2], s_y1)
    box(cell, "met3", s_bus[2], 4.45, rdeg_x[1] + RES_W, s_y1)
    label(cell, "s", "met3", (s_bus[0] + s_bus[2]) / 2, (s_bus[1] + s_bus[3]) / 2)

    # place both halves of Rdeg beside the switch, s at the foot and sm at the head
    for x in rdeg_x:
        foot, head = res_high_po(cell, x, switch_y + 2.3, RES_W, RDEG_L)
        via_stack(cell, *foot, "met1", "met3")
        box(cell, "met3", foot[0], s_y0, foot[2], foot[3])
        via_stack(cell, *head, "met1", "met3")
        box(cell, "met3", head[0], head[1], head[2], sm_y1)

    # link the input gate bars in the end gaps and over the reference fingers
    link_left = (col(left_dummy + 1) + col(mains[0])) / 2
    link_right = (col(mains[2] + main_fingers) + col(right_dummy)) / 2
    for device, link in ((m1[0], link_left), (m1[2], link_right)):
        box(cell, "met1", link - 0.3, row1 - 0.49, link + 0.3, top1 + 0.49)
        for side in ("top", "bottom"):
            bar = device["gate"][side]
            box(cell, "met1", min(link, bar[0]), bar[1], max(link, bar[2]), bar[3])
    top_a, top_c = m1[0]["gate"]["top"], m1[2]["gate"]["top"]
    box(cell, "met1", top_a[2], top_a[1], top_c[0], top_a[3])

    # Jump the middle group's bottom bar to the first group's on met4, because the first reference
    # finger's source drop blocks met2 and its gate riser blocks met3 beneath the row.
    jump_y0, jump_y1 = row1 - 0.64, row1 + 0.96
    pads = ((col(mains[0] + main_fingers) + 0.3, col(references[0]) - 0.4),
            (col(references[0] + 1) + 0.5, col(mains[1]) - 0.3))
    for (x0, x1), bar in zip(pads, (m1[0]["gate"]["bottom"], m1[1]["gate"]["bottom"])):
        via_stack(cell, x0, jump_y0, x1, jump_y1, "met1", "met4")
        box(cell, "met1", min(x0, bar[2]), bar[1], max(x1, bar[0]), bar[3])
    box(cell, "met4", pads[0][0], jump_y0, pads[1][1], jump_y1)

    # run the gate up the left gap
    via_stack(cell, link_left - 0.3, row1 - 0.49, link_left + 0.3, top1 + 0.49, "met1", "met3")
    g_x0, g_x1 = link_left - 0.75, link_left + 0.75
    box(cell, "met3", g_x0, row1 - 0.49, g_x1, height)
    label(cell, "g", "met3", link_left, height - 1.0)

    # join the groups of the cascode node
    ends = [(m2[0]["straps"]["low"][2] - 1.7, m2[0]["straps"]["low"][2])]
    ends += [(m2[1]["straps"]["low"][0], m2[1]["straps"]["low"][0] + 1.7)]
    ends += [(m2[1]["straps"]["low"][2] - 1.7, m2[1]["straps"]["low"][2])]
    ends += [(m2[2]["straps"]["low"][0], m2[2]["straps"]["low"][0] + 1.7)]
    for x0, x1 in ends:
        via_stack(cell, x0, top1 + 0.85, x1, top1 + 1.25, "met1", "met2")
    box(cell, "met1", ends[0][0], top1 + 0.7, ends[-1][1], top1 + 1.3)

    # join each reference drain to its replica source
    for k in references:
        box(cell, "met2", col(k) - 0.13, top1 + 0.3, col(k + 1) + 0.13, top1 + 1.25)

    # run vbias from the reference gate to the replica drain and out on the right
    x_ref = col(references[0] + 1)
    via_stack(cell, x_ref - 0.2, row1 - 0.64, x_ref + 0.2, row1 - 0.26, "met1", "met3")
    via_stack(cell, x_ref - 0.2, top2 + 0.85, x_ref + 0.2, top2 + 1.25, "met2", "met3")
    vbias_y0, vbias_y1 = top2 + 2.2, top2 + 2.7
    box(cell, "met3", x_ref - 0.2, row1 - 0.64, x_ref + 0.2, vbias_y1)
    via_stack(cell, x_ref - 0.2, vbias_y0, x_ref + 0.2, vbias_y1, "met2", "met3")
    box(cell, "met2", x_ref - 0.2, vbias_y0, width, vbias_y1)
    via_stack(cell, width - 2.0, top2 + 1.7, width, top2 + 3.3, "met2", "met3")
    label(cell, "vbias", "met3", width - 1.0, top2 + 2.5)

    # tie the second replica's drain to the vbias line
    x_ref2 = col(references[1] + 1)
    box(cell, "met2", x_ref2 - 0.13, top2 + 0.85, x_ref2 + 0.13, vbias_y1)

    # take the second reference gate out on met4, over the vbias riser and the Rdeg legs
    via_stack(cell, x_ref2 - 0.2, row1 - 0.64, x_ref2 + 0.2, row1 - 0.26, "met1", "met4")
    box(cell, "met3", x_ref2 - 0.2, row1 - 0.64, x_ref2 + 0.2, row1 + 0.1)
    box(cell, "met4", x_ref2 - 0.2, row1 - 0.64, width, row1 - 0.24)
    vbias2_y = row1 - 0.44
    via_stack(cell, width - 2.0, vbias2_y - 0.8, width, vbias2_y + 0.8, "met3", "met4")
    label(cell, "vbias2", "met3", width - 1.0, vbias2_y)

    # extend the vcas bar to the right edge
    bar = m2[0]["gate"]["top"]
    box(cell, "met1", bar[0], bar[1], width, bar[3])
    vcas_y = (bar[1] + bar[3]) / 2
    via_stack(cell, width - 2.0, vcas_y - 1.0, width, vcas_y + 1.0, "met1", "met3")
    label(cell, "vcas", "met3", width - 1.0, vcas_y)

    # widen the drain straps and bridge them over the replicas
    d_top = top2 + 1.65
    for device in m2:
        strap = device["straps"]["high"]
        box(cell, "met2", strap[0], strap[1], strap[2], d_top)
    ends = [(m2[0]["straps"]["high"][2] - 1.7, m2[0]["straps"]["high"][2])]
    ends += [(m2[1]["straps"]["high"][0], m2[1]["straps"]["high"][0] + 1.7)]
    ends += [(m2[1]["straps"]["high"][2] - 1.7, m2[1]["straps"]["high"][2])]
    ends += [(m2[2]["straps"]["high"][0], m2[2]["straps"]["high"][0] + 1.7)]
    for x0, x1 in ends:
        via_stack(cell, x0, top2 + 0.85, x1, d_top, "met1", "met2")
    box(cell, "met1", ends[0][0], top2 + 0.85, ends[-1][1], d_top)

    # bring the drain up to the top edge on the right, clear of the shunt capacitor
    d_x0 = col(mains[2] + 3) - 0.13
    via_stack(cell, d_x0, top2 + 0.85, m2[2]["straps"]["high"][2], d_top, "met2", "met3")
    d_mid = col(mains[2] + 8)
    box(cell, "met3", d_mid - 1.5, top2 + 0.85, d_mid + 1.5, height)
    label(cell, "d", "met3", d_mid, height - 1.0)

    # draw the gate shunt switch above the ring, vss at the foot and gs2 at the head
    shunt = mos(cell, g_x1 + 1.2, top2 + 5.35, SHUNT_W, FINGER_L, 4, gates="bottom")
    strap = shunt["straps"]["low"]
    box(cell, "met2", 0, strap[1] - 0.1, strap[2], strap[3])
    via_stack(cell, 0, strap[1] - 0.1, vss_x1, strap[3], "met2", "met3")
    bar = shunt["gate"]["bottom"]
    box(cell, "met1", bar[0], bar[1], width, bar[3])
    lg_y = (bar[1] + bar[3]) / 2
    via_stack(cell, width - 2.0, lg_y - 0.8, width, lg_y + 0.8, "met1", "met3")
    label(cell, "lg", "met3", width - 1.0, lg_y)

    # draw the shunt resistor, gs2 at the foot and gs1 at the head
    rsh_x = shunt["x1"] + 1.3
    foot, head = res_high_po(cell, rsh_x, top2 + 7.35, RES_W, RSH_L)
    strap = shunt["straps"]["high"]
    bend = shunt["x1"] + 0.2
    box(cell, "met2", strap[0], strap[1], bend + 0.4, strap[3])
    box(cell, "met2", bend, foot[1] + 0.5, bend + 0.4, strap[3])
    box(cell, "met2", bend, foot[1] + 0.5, rsh_x + 1.0, foot[3] - 0.5)
    via_stack(cell, rsh_x + 0.2, foot[1] + 0.3, foot[2] - 0.2, foot[3] - 0.3, "met1", "met2")
    via_stack(cell, *head, "met1", "met3")

    # place the shunt capacitor above, its met3 plate on gs1 and its met4 plate on the gate
    cap_x = g_x1 + 1.6
    cap_y = head[3] + 1.5
    plate = mim(cell, cap_x, cap_y, CSH_SIDE, CSH_SIDE)
    box(cell, "met3", head[0], head[1], head[2], plate["bottom"][1] + 0.5)
    link_y = cap_y + CSH_SIDE / 2
    via_stack(cell, g_x0, link_y - 2.5, g_x1, link_y + 2.5, "met3", "met4")
    box(cell, "met4", g_x0, link_y - 2.5, plate["top"][0] + 0.5, link_y + 2.5)
    return cell
