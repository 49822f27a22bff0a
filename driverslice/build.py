# Slice generator
import argparse
import os
import sys

from driverslice import array
from driverslice import names
from driverslice.geometry import write_gds
from driverslice.rules import load_rules
from driverslice.slices import CELLS, SLICES, build_slice, home_pad
from driverslice.template import build_template

def generate(cells, out_dir, prefix="", pad=None, kit_name=None):
    """Every cell drawn for the pad given, or for its own pad where none is."""
    names.check_prefix(prefix)
    written = [prefix + cell for cell in cells]
    names.check_names(written, kit_name)

    rules = load_rules()
    templates = {}
    paths = []
    for cell_name in cells:
        cell_pad = pad or home_pad(cell_name)
        if cell_pad not in templates:
            templates[cell_pad] = build_template(rules, cell_pad, kit_name)
        template = templates[cell_pad]
        layout, cell = build_slice(cell_name, template, prefix + cell_name)
        path = os.path.join(out_dir, f"{prefix}{cell_name}.gds")
        write_gds(layout, cell, path)
        print(f"gds: {path} ({template.width} x {template.height} um)")
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="driverslice-gds")
    parser.add_argument("--out", default="build/gds")
    parser.add_argument("--prefix", default=os.environ.get("PREFIX", ""))
    parser.add_argument("--pad", help="draw every cell for this pad; default: each slice's own pad")
    parser.add_argument("--array", action="store_true", help="also write the pieces of the abutment array of the cells, with their CDL and Verilog")
    parser.add_argument("--cdl", default="build/cdl")
    parser.add_argument("--verilog", default="build/verilog")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in SLICES]
    if unknown:
        parser.error("unknown slice: " + ", ".join(unknown))
    try:
        generate(args.cells, args.out, args.prefix, args.pad)
        if args.array:
            array.generate(args.cells, args.out, args.cdl, args.verilog, args.prefix, args.pad)
    except (ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
