import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=1000)
    parser.add_argument("--window", type=float, nargs=4, metavar=("X1", "Y1", "X2", "Y2"))
    parser.add_argument("--label-size", type=float, metavar="UM")
    args = parser.parse_args()

    kit = os.environ.get("PDK", "sky130A")
    layers = os.path.join(os.environ["PDK_ROOT"], kit, "libs.tech/klayout/tech", kit + ".lyp")
    if not os.path.isfile(args.gds) or not os.path.isfile(layers):
        sys.exit(f"render.py: missing {args.gds} or {layers}")

    view = lay.LayoutView()
    view.load_layout(args.gds, True)
    view.load_layer_props(layers)
    view.max_hier()

    # Magic's labels are tiny in a wide cell, so draw them in a stroke font of a fixed size
    if args.label_size:
        view.set_config("text-font", "1")
        view.set_config("apply-text-trans", "false")
        view.set_config("default-text-size", str(args.label_size))
    if args.window:
        box = db.DBox(*args.window)
    else:
        box = view.active_cellview().layout().top_cell().dbbox().enlarged(8, 8)
    view.zoom_box(box)
    height = round(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    if not os.path.isfile(args.png):
        sys.exit(f"render.py: no image written to {args.png}")


if __name__ == "__main__":
    main()
