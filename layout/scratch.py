# Scratch cell of one device of each kind, for settling recognition and naming
from devices import box, diode, label, mim, mos, res_high_po, ring, tap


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
    r3 = res_high_po(cell, 26, 8, 5.73, 1.39)
    label(cell, "re", "met1", *r3[0][:2])
    label(cell, "rf", "met1", *r3[1][:2])

    # mim
    c = mim(cell, 8, 6, 5, 5)
    label(cell, "ct", "met4", c["top"][0] + 0.5, c["top"][1] + 0.5)
    label(cell, "cb", "met3", c["bottom"][0] + 0.1, c["bottom"][1] + 0.1)
    c16 = mim(cell, 34, 0, 16, 16)
    label(cell, "cu", "met4", c16["top"][0] + 0.5, c16["top"][1] + 0.5)
    label(cell, "cv", "met3", c16["bottom"][0] + 0.1, c16["bottom"][1] + 0.1)

    # p+ diode in an n-well with its tap
    d = diode(cell, 18, 8, 2, 2, kind="p")
    tap(cell, 21.0, 8, 21.5, 10, kind="n")
    box(cell, "nwell", 17.5, 7.5, 22.0, 10.5)
    label(cell, "da", "met1", d[0] + 0.2, d[1] + 0.2)
    label(cell, "dk", "met1", 21.1, 8.1)

    # n+ diode in the substrate
    e = diode(cell, 18, 13, 2, 2, kind="n")
    label(cell, "ek", "met1", e[0] + 0.2, e[1] + 0.2)

    # 11 V n+ diode in the substrate, under the medium-voltage marker
    h = diode(cell, 13, 12, 3, 3, kind="n", thick=True)
    label(cell, "hk", "met1", h[0] + 0.2, h[1] + 0.2)

    # substrate tap for everything
    tap(cell, -2.0, 17, 52, 17.5, kind="p")
    label(cell, "vss", "met1", 0, 17.2)
    return cell
