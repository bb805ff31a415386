"""Render a GDS file to a PNG with the kit's layer colours."""

import argparse
import os
import sys

import klayout.db as db
import klayout.lay as lay


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--width", type=int, default=300)
    parser.add_argument("--height", type=int, default=1200)
    parser.add_argument("--window", help="x0,y0,x1,y1 in um")
    parser.add_argument("--rotate", action="store_true", help="turn a tall cell on its side")
    args = parser.parse_args()

    if not os.path.isfile(args.gds):
        sys.exit(f"no such layout: {args.gds}")
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    colours = os.path.join(pdk, "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")

    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    layout = db.Layout()
    layout.read(args.gds)
    if args.rotate:
        for cell in layout.each_cell():
            cell.transform(db.Trans(db.Trans.R90))
    view.show_layout(layout, False)
    view.load_layer_props(colours)
    view.max_hier()
    if args.window:
        x0, y0, x1, y1 = (float(v) for v in args.window.split(","))
        view.zoom_box(db.DBox(x0, y0, x1, y1))
    else:
        view.zoom_fit()
    view.save_image(args.png, args.width, args.height)


if __name__ == "__main__":
    main()
