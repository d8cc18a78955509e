#!/usr/bin/env python3
# lna_die layout
import argparse
import os
import sys

import gdstk

from devices import LAYER, TEXT, box, label, via_stack
from esd_scr import draw_esd_scr
from lna_bias import BIAS_HEIGHT, BIAS_WIDTH, draw_lna_bias
from lna_core import draw_lna_core
from rail_clamp import CLAMP_HEIGHT, CLAMP_WIDTH, draw_rail_clamp
from scratch import draw_scratch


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
    bias_x = core_right + 6.6
    clamp_x = bias_x + BIAS_WIDTH + 4.0
    right = clamp_x + CLAMP_WIDTH
    for block, x in [(scr, 0.0), (core, core_x), (bias, bias_x), (clamp, clamp_x)]:
        cell.add(gdstk.Reference(block, (x, 0)))

    # vss rail under the row, joining every block's bottom strip
    box(cell, "met3", 0.0, -16.0, right, 4.0)

    # vdd rail over the bias block and the supply clamp
    box(cell, "met3", bias_x, CLAMP_HEIGHT, right, CLAMP_HEIGHT + 10.0)
    box(cell, "met3", bias_x, BIAS_HEIGHT, bias_x + BIAS_WIDTH, CLAMP_HEIGHT)

    # vcas from the stack to its bypass, in the gap's last lane
    core_vcas, bias_vcas = pin(core, "vcas"), pin(bias, "vcas")
    lane = core_right + 4.9
    box(cell, "met3", core_right, core_vcas[1], lane + 1.0, core_vcas[3])
    box(cell, "met3", lane, min(core_vcas[1], bias_vcas[1]), lane + 1.0, max(core_vcas[3], bias_vcas[3]))
    box(cell, "met3", lane, bias_vcas[1], bias_x + bias_vcas[2], bias_vcas[3])

    # mode controls on met4 lanes, ordered so that no bias-side run crosses a later lane
    for index, net in enumerate(("lg", "lgb", "vbias2")):
        core_pin, bias_pin = pin(core, net), pin(bias, net)
        x0 = core_right + 1.6 + 1.1 * index
        core_y, bias_y = (core_pin[1] + core_pin[3]) / 2, (bias_pin[1] + bias_pin[3]) / 2
        box(cell, "met3", core_right, core_y - 0.3, x0 + 0.6, core_y + 0.3)
        via_stack(cell, x0, core_y - 0.3, x0 + 0.6, core_y + 0.3, "met3", "met4")
        box(cell, "met4", x0, min(core_y, bias_y) - 0.3, x0 + 0.6, max(core_y, bias_y) + 0.3)
        box(cell, "met4", x0, bias_y - 0.3, bias_x + bias_pin[2], bias_y + 0.3)

    # vbias up to its bypass on met4
    core_vbias, bias_vbias = pin(core, "vbias"), pin(bias, "vbias")
    box(cell, "met3", core_right, core_vbias[1], core_right + 1.1, core_vbias[3])
    via_stack(cell, core_right + 0.1, core_vbias[1], core_right + 1.1, core_vbias[3], "met3", "met4")
    box(cell, "met4", core_right + 0.1, core_vbias[1], core_right + 1.1, bias_vbias[3])
    box(cell, "met4", core_right + 0.1, bias_vbias[1], bias_x + bias_vbias[2], bias_vbias[3])

    # ports
    for name, block, x in [("pad", scr, 0.0), ("nw", scr, 0.0), ("g", core, core_x), ("s", core, core_x),
                           ("d", core, core_x), ("vbias", core, core_x), ("iref", bias, bias_x), ("en", bias, bias_x),
                           ("lowgain", bias, bias_x), ("lowpower", bias, bias_x)]:
        x0, y0, x1, y1 = pin(block, name)
        label(cell, name, "met3", x + (x0 + x1) / 2, (y0 + y1) / 2)
    label(cell, "vdd", "met3", right - 10.0, CLAMP_HEIGHT + 5.0)
    label(cell, "vss", "met3", right - 10.0, -8.0)
    box(cell, "boundary", 0.0, -16.0, right, CLAMP_HEIGHT + 10.0)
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
