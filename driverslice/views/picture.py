# Layout pictures
import argparse
import sys

import klayout.db as db
import klayout.lay as lay

from driverslice import kit


def render(gds_path, png_path, width=1600, height=800, box=None):
    view = lay.LayoutView()
    view.load_layout(gds_path)
    view.load_layer_props(kit.kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp"))
    view.max_hier()
    if box is not None:
        view.zoom_box(box)
    else:
        view.zoom_fit()
    view.save_image(png_path, width, height)
    print(f"render: {png_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m driverslice.views.picture")
    parser.add_argument("gds")
    parser.add_argument("png")
    parser.add_argument("--box", help="x1,y1,x2,y2 in um; the whole cell when left out")
    parser.add_argument("--size", default="1600x800")
    args = parser.parse_args(argv)
    width, height = (int(part) for part in args.size.split("x"))
    box = db.DBox(*(float(part) for part in args.box.split(","))) if args.box else None
    render(args.gds, args.png, width, height, box)
    return 0


if __name__ == "__main__":
    sys.exit(main())
