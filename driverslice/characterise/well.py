# NWell area and perimeter
import argparse
import os
import sys

import klayout.db as db

from driverslice import kit
from driverslice.geometry import read_layout


class WellError(Exception):
    pass


def measure(path, cell=None, kit_name=None):
    """Merged NWell of a cell and its subcells, as (area in um2, perimeter in um)."""
    layout = read_layout(path, WellError)
    name = cell or os.path.splitext(os.path.basename(path))[0]
    top = layout.cell(name)
    if top is None:
        raise WellError(f"GDS {path} holds no cell {name}")

    # Merge every NWell shape under the cell
    layer, datatype = kit.layers(kit_name)["nwell"]
    index = layout.find_layer(layer, datatype)
    if index is None:
        raise WellError(f"{name} in {path} has no NWell ({layer}/{datatype})")
    region = db.Region(top.begin_shapes_rec(index)).merged()
    if region.is_empty():
        raise WellError(f"{name} in {path} has no NWell ({layer}/{datatype})")

    dbu = layout.dbu
    return region.area() * dbu * dbu, region.perimeter() * dbu


def number(value):
    """A figure as the benches write it, to 0.0001 um or um2."""
    return f"{value:.4f}".rstrip("0").rstrip(".")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m driverslice.characterise.well")
    parser.add_argument("--cell", help="cell to measure; default: the file's name")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        for path in args.gds:
            area, perimeter = measure(path, args.cell)
            name = args.cell or os.path.splitext(os.path.basename(path))[0]
            print(f"{name}: NWell area={number(area)} um2 perimeter={number(perimeter)} um")
    except (WellError, kit.KitError) as error:
        print(f"well: FAIL, {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
