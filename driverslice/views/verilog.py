# Verilog models
import argparse
import os
import sys

from driverslice.views.cdl import CdlError, read_pininfo

SUPPLIES = ("VDD", "VSS")
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}

# Function of each logic slice, as gate primitives on its port names
FUNCTIONS = {
    "slice_inv_x4": ["not (Y, A);"],
    "slice_nand2_x2": ["nand (Y, A, B);"],
    "slice_tap": [],
    "slice_rail": [],
}


def model(cell, cdl_path, name=None):
    name = name or cell
    ports, directions = read_pininfo(cdl_path, name)
    signals = [port for port in ports if port not in SUPPLIES]
    lines = [
        f"// {name} functional model, written by driverslice.views.verilog; do not edit",
        "`timescale 1ns/1ps",
        f"module {name} ({', '.join(signals)});",
    ]
    for port in signals:
        lines.append(f"  {DIRECTIONS[directions[port]]} {port};")
    body = FUNCTIONS[cell]
    if body:
        lines.append("")
        lines.extend("  " + line for line in body)
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="driverslice-verilog")
    parser.add_argument("--cdl", default="build/cdl")
    parser.add_argument("--out", default="build/verilog")
    parser.add_argument("--prefix", default=os.environ.get("PREFIX", ""))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    os.makedirs(args.out, exist_ok=True)
    for cell in args.cells:
        if cell not in FUNCTIONS:
            print(f"error: no function for {cell}", file=sys.stderr)
            return 1
        name = args.prefix + cell
        path = os.path.join(args.out, f"{name}.v")
        try:
            text = model(cell, os.path.join(args.cdl, f"{name}.cdl"), name)
        except CdlError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        with open(path, "w") as handle:
            handle.write(text)
        print(f"verilog: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
