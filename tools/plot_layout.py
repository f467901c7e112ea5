"""Write a PNG of a GDS cell with the kit's KLayout layer colours.

Usage: $PYTHON_EXE tools/plot_layout.py CELL.gds OUT.png [--width PIXELS] [--layers L/D,...]

The top cell is drawn flat, all hierarchy levels shown; by default the layers from the n-well
up to metal 3 (what a reviewer of an analog cell reads), other layers hidden.
"""
import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay

# nwell, dnwell, diff, tap, poly, licon, li1, mcon, met1, via, met2, via2, met3, and the labels
DEFAULT_LAYERS = "64/20,64/18,65/20,65/44,66/20,66/44,67/20,67/44,68/20,68/44,69/20,69/44,70/20,67/5,68/5,69/5,70/5"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("png")
    ap.add_argument("--width", type=int, default=900)
    ap.add_argument("--layers", default=DEFAULT_LAYERS)
    args = ap.parse_args()

    lyp = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    if os.path.exists(lyp):
        view.load_layer_props(lyp)
    view.max_hier()
    keep = {tuple(int(v) for v in s.split("/")) for s in args.layers.split(",")}
    it = view.begin_layers()
    while not it.at_end():
        node = it.current()
        node.visible = (node.source_layer, node.source_datatype) in keep
        it.next()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-font", "1")
    box = view.cellview(0).cell.dbbox().enlarged(0.3, 0.3)
    height = max(1, int(args.width * box.height() / box.width()))
    view.resize(args.width, height)
    view.zoom_box(box)
    view.save_image(args.png, args.width, height)
    print(f"wrote {args.png} ({args.width} x {height} px)")


if __name__ == "__main__":
    sys.exit(main())
