# lna_bias layout
from devices import box, label, mim, mos, res_high_po, ring, via_stack

BIAS_WIDTH = 168.0
BIAS_HEIGHT = 84.0


# mode logic: tracks on met3 across the channel, one a net
TRACK = {
    "lowgain": 13.6, "lowpower": 15.0, "ng": 16.4, "np": 17.8, "en": 19.5, "lgb": 21.0, "lg": 22.4,
    "lpb": 23.8, "lp": 25.2, "vbias2": 26.6, "vbias": 28.0,
}
VCAS_Y = 45.8
NFET_Y = 8.0
PFET_Y = 35.0
LOGIC_X = 70.0

# name, width, length, low strap, high strap, gate
NFETS = [
    ("mpdg", 0.42, 8.0, "vss", "lowgain", "en"),
    ("mpdp", 0.42, 8.0, "vss", "lowpower", "en"),
    ("mg2n", 2.0, 0.15, "vss", "ng", "en"),
    ("mg1n", 2.0, 0.15, "ng", "lgb", "lowgain"),
    ("mgin", 1.0, 0.15, "vss", "lg", "lgb"),
    ("mp2n", 2.0, 0.15, "vss", "np", "en"),
    ("mp1n", 2.0, 0.15, "np", "lpb", "lowpower"),
    ("mpin", 1.0, 0.15, "vss", "lp", "lpb"),
    ("mlp", 2.0, 0.15, "vbias2", "vbias", "lp"),
    ("mlpoff", 1.0, 0.15, "vss", "vbias2", "lpb"),
]
PFETS = [
    ("mg1p", 2.0, 0.15, "lgb", "vdd", "lowgain"),
    ("mg2p", 2.0, 0.15, "lgb", "vdd", "en"),
    ("mgip", 2.0, 0.15, "lg", "vdd", "lgb"),
    ("mcasup", 4.0, 0.15, "vcas", "vdd", "lgb"),
    ("mp1p", 2.0, 0.15, "lpb", "vdd", "lowpower"),
    ("mp2p", 2.0, 0.15, "lpb", "vdd", "en"),
    ("mpip", 2.0, 0.15, "lp", "vdd", "lpb"),
]


def riser(cell, x, y, net, layer):
    """Terminal at (x, y) on met1 or met2 up to met4, then to its track or rail."""
    if net == "vss":
        box(cell, "met2", x - 0.3, 1.0, x + 0.3, y + 0.3)
        via_stack(cell, x - 0.3, 1.0, x + 0.3, 3.0, "met2", "met3")
        return
    if net == "vdd":
        box(cell, "met2", x - 0.3, y - 0.3, x + 0.3, BIAS_HEIGHT - 1.0)
        via_stack(cell, x - 0.3, BIAS_HEIGHT - 3.0, x + 0.3, BIAS_HEIGHT - 1.0, "met2", "met3")
        return
    via_stack(cell, x - 0.3, y - 0.3, x + 0.3, y + 0.3, layer, "met4")
    target = VCAS_Y if net == "vcas" else TRACK[net]
    box(cell, "met4", x - 0.3, min(y, target) - 0.3, x + 0.3, max(y, target) + 0.3)
    via_stack(cell, x - 0.3, target - 0.3, x + 0.3, target + 0.3, "met3", "met4")


def logic_row(cell, x, y0, devices, kind):
    """One row of single-finger devices, each terminal on its own column."""
    for _, w, l, low, high, gate in devices:
        x0 = x + 1.2
        device = mos(cell, x0, y0, w, l, 1, kind=kind)
        x1 = device["x1"]

        # widen the columns' met2, because a 0.42 um device leaves its vias short of enclosure
        for cx in device["columns"]:
            box(cell, "met2", cx - 0.13, y0, cx + 0.13, y0 + w)
        low_strap, high_strap, bar = device["straps"]["low"], device["straps"]["high"], device["gate"]["top"]
        xa, xb, xc = x0 - 0.9, x1 + 0.8, x1 + 2.0
        box(cell, "met2", xa - 0.3, low_strap[1], low_strap[2], low_strap[3])
        riser(cell, xa, (low_strap[1] + low_strap[3]) / 2, low, "met2")
        box(cell, "met2", high_strap[0], high_strap[1], xb + 0.3, high_strap[3])
        riser(cell, xb, (high_strap[1] + high_strap[3]) / 2, high, "met2")
        box(cell, "met1", bar[2], bar[1], xc + 0.3, bar[3])
        riser(cell, xc, (bar[1] + bar[3]) / 2, gate, "met1")
        x = x1 + 2.7
    return x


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

    # mode logic, nfets then pfets so that no two columns share an x
    nfet_end = logic_row(cell, LOGIC_X, NFET_Y, NFETS, "n")
    ring(cell, LOGIC_X - 1.5, NFET_Y - 1.8, nfet_end, NFET_Y + 4.2, kind="p")
    via_stack(cell, LOGIC_X - 1.3, NFET_Y - 2.14, LOGIC_X - 0.5, NFET_Y - 1.8, "li", "met2")
    box(cell, "met2", LOGIC_X - 1.3, 1.0, LOGIC_X - 0.5, NFET_Y - 1.8)
    via_stack(cell, LOGIC_X - 1.3, 1.0, LOGIC_X - 0.5, 3.0, "met2", "met3")
    pfet_x = nfet_end + 1.0
    pfet_end = logic_row(cell, pfet_x, PFET_Y, PFETS, "p")
    well = ring(cell, pfet_x, PFET_Y - 1.8, pfet_end, PFET_Y + 6.2, kind="n")
    via_stack(cell, pfet_x + 0.2, well[3] - 0.34, pfet_x + 1.0, well[3], "li", "met2")
    box(cell, "met2", pfet_x + 0.2, well[3], pfet_x + 1.0, BIAS_HEIGHT - 1.0)
    via_stack(cell, pfet_x + 0.2, BIAS_HEIGHT - 3.0, pfet_x + 1.0, BIAS_HEIGHT - 1.0, "met2", "met3")

    # tracks, en and vbias reaching their nets on the left
    for net, y in TRACK.items():
        start = {"en": 63.5, "vbias": 57.2}.get(net, 64.6)
        end = BIAS_WIDTH if net in ("lowgain", "lowpower") else pfet_end
        box(cell, "met3", start, y - 0.25, end, y + 0.25)
    for net in ("lowgain", "lowpower"):
        label(cell, net, "met3", BIAS_WIDTH - 0.5, TRACK[net])

    # vcas from the divider riser to the cascode pull-up
    via_stack(cell, 41.5, VCAS_Y - 0.4, 42.3, VCAS_Y + 0.4, "met2", "met3")
    box(cell, "met3", 41.5, VCAS_Y - 0.4, pfet_end, VCAS_Y + 0.4)

    # vbias2, lgb and lg out to the left edge on met4, between the bypass plates
    for k, net in enumerate(("vbias2", "lgb", "lg")):
        y, x = 41.0 + 1.4 * k, 65.2 + 1.2 * k
        box(cell, "met4", 0.0, y - 0.3, x + 0.3, y + 0.3)
        box(cell, "met4", x - 0.3, TRACK[net] - 0.3, x + 0.3, y + 0.3)
        via_stack(cell, x - 0.3, TRACK[net] - 0.3, x + 0.3, TRACK[net] + 0.3, "met3", "met4")
        via_stack(cell, 0.0, y - 0.3, 1.6, y + 0.3, "met3", "met4")
        label(cell, net, "met3", 0.8, y)
    return cell
