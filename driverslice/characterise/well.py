# NWell area and perimeter
import argparse
import os
import re
import sys

import klayout.db as db

from driverslice import kit
from driverslice.geometry import read_layout

DIODE = "Dwell"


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


def deck_diode(path):
    """area and pj of the deck's one well diode line, as written."""
    if not os.path.isfile(path):
        raise WellError(f"deck {path} not found")
    try:
        with open(path) as handle:
            text = handle.read()
    except (OSError, UnicodeDecodeError) as error:
        raise WellError(f"cannot read deck {path}: {error}") from None

    # Join continuation lines, then find the diode
    text = re.sub(r"\n[ \t]*\+", " ", text)
    lines = [line for line in text.splitlines() if line.split()[:1] and line.split()[0].lower() == DIODE.lower()]
    if len(lines) != 1:
        raise WellError(f"deck {path} holds {len(lines)} {DIODE} lines, not one")

    figures = {}
    for key in ("area", "pj"):
        found = re.findall(rf"\b{key}\s*=\s*(\S+)", lines[0], re.I)
        if len(found) != 1:
            raise WellError(f"{DIODE} in {path} gives {key}= {len(found)} times, not once")
        try:
            figures[key] = float(found[0])
        except ValueError:
            raise WellError(f"{DIODE} in {path} has {key}={found[0]}, which is not a number") from None
    return figures["area"], figures["pj"]


def check(path, cell=None, deck=None, max_area=None):
    """Report lines of one cell's well; raises WellError on the first figure that fails."""
    area, perimeter = measure(path, cell)
    name = cell or os.path.splitext(os.path.basename(path))[0]
    lines = [f"{name}: NWell area={number(area)} um2 perimeter={number(perimeter)} um"]

    # Compare the figures as the deck writes them
    written = float(number(area)), float(number(perimeter))
    if deck is not None:
        deck_area, deck_perimeter = deck_diode(deck)
        if (deck_area, deck_perimeter) != written:
            raise WellError(f"{DIODE} in {deck} has area={number(deck_area)} pj={number(deck_perimeter)}, but {name} "
                            f"measures area={number(area)} pj={number(perimeter)}")
        lines.append(f"{name}: {DIODE} in {deck} has the same area and pj")
    if max_area is not None:
        if written[0] > max_area:
            raise WellError(f"{name} NWell area {number(area)} um2 is above {number(max_area)} um2")
        lines.append(f"{name}: NWell area within {number(max_area)} um2")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m driverslice.characterise.well")
    parser.add_argument("--cell", help="cell to measure; default: the file's name")
    parser.add_argument("--deck", help="bench deck whose well diode must give the measured area and perimeter")
    parser.add_argument("--max-area", type=float, help="largest NWell area allowed, in um2")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    if args.deck and len(args.gds) > 1:
        parser.error("--deck takes one GDS file")
    try:
        for path in args.gds:
            for line in check(path, args.cell, args.deck, args.max_area):
                print(line)
    except (WellError, kit.KitError) as error:
        print(f"well: FAIL, {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
