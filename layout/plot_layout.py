#!/usr/bin/env python3
# Layout picture of lna_die
import argparse

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description="write a PNG of a GDS cell with the kit's layer colours")
    parser.add_argument("gds")
    parser.add_argument("--layers", required=True, help="KLayout layer properties (.lyp) of the kit")
    parser.add_argument("--out", required=True)
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    # load the layout with the kit's colours
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(args.gds, True)
    view.load_layer_props(args.layers)
    view.max_hier()

    # hide the outline and fill layers, which cover the devices
    for layer in view.each_layer():
        if (layer.source_layer, layer.source_datatype) in [(235, 4)]:
            layer.visible = False
    view.zoom_fit()

    # keep the cell's aspect ratio
    box = view.active_cellview().cell.bbox().to_dtype(view.active_cellview().layout().dbu)
    height = max(200, int(args.width * box.height() / box.width()))
    view.save_image(args.out, args.width, height)
    print(f"wrote {args.out} ({args.width} by {height} pixels)")


if __name__ == "__main__":
    main()
