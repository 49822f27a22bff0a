# LEF writer
import argparse
import os
import sys

import klayout.db as db

from driverslice import kit
from driverslice.views.cdl import CdlError, read_pininfo

POWER = {"VDD": "POWER", "VSS": "GROUND"}
USES = {"padres": "ANALOG"}
DIRECTIONS = {"I": "INPUT", "O": "OUTPUT", "B": "INOUT"}
LEF_LAYERS = {"metal1": "Metal1", "metal2": "Metal2", "metal3": "Metal3", "metal4": "Metal4"}
OBS_LAYERS = ("metal1", "metal2", "metal4")


class LefError(Exception):
    pass


def fmt(value):
    return f"{value:.3f}"


def rects(region, dbu):
    boxes = []
    for polygon in region.merged().decompose_trapezoids_to_region().each():
        box = polygon.bbox()
        if polygon.area() != box.area():
            raise LefError(f"shape at {box.to_dtype(dbu)} is not rectilinear")
        boxes.append(box.to_dtype(dbu))
    return sorted(boxes, key=lambda b: (b.bottom, b.left, b.top, b.right))


def pin_shapes(layout, cell, layers):
    """Merged metal under each label, by net and layer."""
    pins = {}
    for key in LEF_LAYERS:
        metal = db.Region(cell.begin_shapes_rec(layout.layer(*layers[key])))
        metal.merge()
        texts = cell.begin_shapes_rec(layout.layer(*layers[key + "_text"]))
        while not texts.at_end():
            shape = texts.shape()
            if shape.is_text():
                point = shape.text.trans.disp
                touched = metal.interacting(db.Region(db.Box(point - db.Vector(1, 1), point + db.Vector(1, 1))))
                if touched.is_empty():
                    raise LefError(f"label {shape.text.string} on {key} lies on no metal")
                pins.setdefault(shape.text.string, {}).setdefault(key, db.Region()).insert(touched)
            texts.next()
    return pins


def write_lef(gds_path, cdl_path, lef_path, cell_name):
    layout = db.Layout()
    layout.read(gds_path)
    cell = layout.cell(cell_name)
    if cell is None:
        raise LefError(f"cell {cell_name} is not in {gds_path}")
    layers = kit.layers()
    dbu = layout.dbu
    boundary = db.Region(cell.begin_shapes_rec(layout.layer(*layers["boundary"]))).bbox().to_dtype(dbu)
    if boundary.empty():
        raise LefError(f"{cell_name} has no prBoundary")
    ports, directions = read_pininfo(cdl_path, cell_name)
    pins = pin_shapes(layout, cell, layers)
    missing = [port for port in ports if port not in pins]
    if missing:
        raise LefError(f"{cell_name}: no label for port " + ", ".join(missing))

    lines = [
        f"# {cell_name} abstract, written by driverslice.views.lef from the built GDS; do not edit",
        "VERSION 5.8 ;",
        'BUSBITCHARS "[]" ;',
        'DIVIDERCHAR "/" ;',
        f"MACRO {cell_name}",
        "  CLASS BLOCK ;",
        "  ORIGIN 0 0 ;",
        f"  FOREIGN {cell_name} 0 0 ;",
        f"  SIZE {fmt(boundary.width())} BY {fmt(boundary.height())} ;",
    ]

    # Pins: power on Metal3 only, signals on their columns
    pin_area = {key: db.Region() for key in LEF_LAYERS}
    for port in ports:
        lines.append(f"  PIN {port}")
        lines.append(f"    DIRECTION {DIRECTIONS[directions[port]]} ;")
        lines.append(f"    USE {POWER.get(port, USES.get(port, 'SIGNAL'))} ;")
        lines.append("    PORT")
        for key, region in sorted(pins[port].items()):
            if port in POWER and key != "metal3":
                continue
            pin_area[key].insert(region)
            lines.append(f"      LAYER {LEF_LAYERS[key]} ;")
            for box in rects(region, dbu):
                lines.append(f"        RECT {fmt(box.left)} {fmt(box.bottom)} {fmt(box.right)} {fmt(box.top)} ;")
        lines.append("    END")
        lines.append(f"  END {port}")

    # Obstructions: all Metal1, and Metal2 and Metal4 outside the pins
    lines.append("  OBS")
    for key in OBS_LAYERS:
        if key == "metal1":
            obstruction = db.Region(db.DBox(0, 0, boundary.width(), boundary.height()).to_itype(dbu))
        else:
            metal = db.Region(cell.begin_shapes_rec(layout.layer(*layers[key])))
            obstruction = metal - pin_area[key]
        if obstruction.is_empty():
            continue
        lines.append(f"    LAYER {LEF_LAYERS[key]} ;")
        for box in rects(obstruction, dbu):
            lines.append(f"      RECT {fmt(box.left)} {fmt(box.bottom)} {fmt(box.right)} {fmt(box.top)} ;")
    lines.append("  END")
    lines.append(f"END {cell_name}")
    lines.append("END LIBRARY")

    os.makedirs(os.path.dirname(lef_path) or ".", exist_ok=True)
    with open(lef_path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print(f"lef: {lef_path}")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="driverslice-lef")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--cdl", default="build/cdl")
    parser.add_argument("--out", default="build/lef")
    parser.add_argument("--prefix", default=os.environ.get("PREFIX", ""))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        for cell in args.cells:
            name = args.prefix + cell
            write_lef(os.path.join(args.gds, f"{name}.gds"), os.path.join(args.cdl, f"{name}.cdl"),
                      os.path.join(args.out, f"{name}.lef"), name)
    except (LefError, CdlError, OSError, RuntimeError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
