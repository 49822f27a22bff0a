# Verilog models
import argparse
import os
import sys

from driverslice import kit
from driverslice.loads import core_load
from driverslice.slices import PORT_COLUMNS, PORT_EDGES
from driverslice.views.cdl import CdlError, read_pininfo
from driverslice.views.liberty import LibertyError, find_cell, read_liberty, read_table

SUPPLIES = ("VDD", "VSS")
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}

# Function of each logic slice, as gate primitives on its port names
FUNCTIONS = {
    "slice_inv_x2": ["not (Y, A);"],
    "slice_inv_x4": ["not (Y, A);"],
    "slice_inv_x8": ["not (Y, A);"],
    "slice_nand2_x2": ["nand (Y, A, B);"],
    "slice_nand2_x4": ["nand (Y, A, B);"],
    "slice_oen": ["buf (Y, A);", "buf (EN, OE);"],
    "slice_rxbuf": ["buf (Z, PAD);"],
    "slice_tap": [],
    "slice_rail": [],
    "slice_decap": [],
    "slice_esd2": [],
}

# Outputs of each slice, read from its gate primitives
FUNCTION_OUTPUTS = {cell: [gate.split("(")[1].split(",")[0].strip() for gate in gates] for cell, gates in FUNCTIONS.items()}

# Each delay is the table entry at the grid point nearest to 0.1 ns input
# transition and to the capacitance of the pad pin that the output drives, or
# for an output into the core, the receive bench's route and flip-flop.
# 0.1 ns lies in the 0.03 to 0.12 ns that a core cell gives a pad-side input,
# the range that the timing benches sweep. The entry is never interpolated,
# so each delay equals one entry and lies within its table's range.
TRANSITION_NS = 0.1
PAD = "sg13g2_IOPadInOut4mA"
PAD_LIBERTY = ("libs.ref", "sg13g2_io", "lib", "sg13g2_io_typ_1p2V_3p3V_25C.lib")


def pad_load(pad_pin="c2p", kit_name=None):
    """Capacitance of one of the pad's core-side pins in the kit's typical Liberty, in pF."""
    path = kit.kit_file(*PAD_LIBERTY, kit=kit_name)
    pin = find_cell(read_liberty(path), PAD, path).child("pin", pad_pin)
    if pin is None or "capacitance" not in pin.attributes:
        raise LibertyError(f"{path}: {PAD} has no capacitance on pin {pad_pin}")
    try:
        return float(pin.attributes["capacitance"])
    except ValueError:
        raise LibertyError(f"{path}: capacitance of {PAD}/{pad_pin} is not a number") from None


def output_loads(cell, kit_name=None):
    """Load of each output of a slice: the pad pin on its column, or the core's load for an output at the core edge."""
    columns = PORT_COLUMNS[cell]
    edges = PORT_EDGES.get(cell, {})
    return {pin: core_load(kit_name) if edges.get(pin) == "upper" else pad_load(columns[pin], kit_name)
            for pin in FUNCTION_OUTPUTS.get(cell, ())}


def nearest(index, target):
    return min(range(len(index)), key=lambda position: abs(index[position] - target))


def entry(table, transition, load):
    return table.values[nearest(table.index_1, transition)][nearest(table.index_2, load)]


def picoseconds(value, table, where):
    """The delay rounded to 1 ps, kept within the table's range."""
    low = min(min(row) for row in table.values)
    high = max(max(row) for row in table.values)
    rounded = round(value * 1000)

    # Step back inside, because an end entry can round past the range
    if rounded / 1000 < low:
        rounded += 1
    if rounded / 1000 > high:
        rounded -= 1
    if not low <= rounded / 1000 <= high:
        raise LibertyError(f"{where}: no 1 ps value lies within the table's range {low} to {high}")
    return rounded / 1000


def delays(library, name, path, load, transition=TRANSITION_NS):
    """(input, output, rise, fall) in ns for every arc of a cell; load is in pF, one for all outputs or by output."""
    cell = find_cell(library, name, path)
    arcs = []
    for pin in cell.children("pin"):
        for timing in pin.children("timing"):
            where = f"{path}: {name} pin {pin.names[0]} timing"
            timing_type = timing.attributes.get("timing_type", "combinational")
            if timing_type != "combinational":
                raise LibertyError(f"{where}: timing_type {timing_type} has no Verilog delay here")
            if "when" in timing.attributes:
                raise LibertyError(f"{where}: a state-dependent arc has no Verilog delay here")
            related = timing.attributes.get("related_pin", "").split()
            if not related:
                raise LibertyError(f"{where}: no related_pin")

            # Read the output's own edges, whatever the arc's sense
            pin_load = load[pin.names[0]] if isinstance(load, dict) else load
            edges = []
            for kind in ("cell_rise", "cell_fall"):
                groups = timing.children(kind)
                if len(groups) != 1:
                    raise LibertyError(f"{where}: {len(groups)} {kind} tables, not 1")
                table = read_table(library, groups[0], f"{where} {kind}")
                edges.append(picoseconds(entry(table, transition, pin_load), table, f"{where} {kind}"))

            for source in related:
                for output in pin.names:
                    if any(arc[:2] == (source, output) for arc in arcs):
                        raise LibertyError(f"{where}: a second arc from {source} to {output}")
                    arcs.append((source, output, *edges))
    return arcs


def model(cell, cdl_path, arcs, name=None):
    name = name or cell
    ports, directions = read_pininfo(cdl_path, name)
    signals = [port for port in ports if port not in SUPPLIES]
    lines = [
        f"// {name} model, written from the CDL and the Liberty by driverslice.views.verilog; do not edit",
        "`timescale 1ns/1ps",
        f"module {name} ({', '.join(signals)});",
    ]
    for port in signals:
        lines.append(f"  {DIRECTIONS[directions[port]]} {port};")
    body = FUNCTIONS[cell]
    if body:
        lines.append("")
        lines.extend("  " + line for line in body)

    # Add the arcs, each from an input to an output
    if arcs:
        lines.extend(["", "  specify"])
        for source, output, rise, fall in arcs:
            if directions.get(source) not in ("I", "B") or directions.get(output) not in ("O", "B"):
                raise LibertyError(f"{name}: the arc {source} => {output} does not run from an input "
                                   f"to an output of {cdl_path}")
            lines.append(f"    ({source} => {output}) = ({rise:.3f}, {fall:.3f});")
        lines.append("  endspecify")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="driverslice-verilog")
    parser.add_argument("--cdl", default="build/cdl")
    parser.add_argument("--lib", default="lib/driverslice_tt.lib")
    parser.add_argument("--lib-prefix", default=None,
                        help="prefix of the cell names in the Liberty (default: the same as --prefix)")
    parser.add_argument("--out", default="build/verilog")
    parser.add_argument("--prefix", default=os.environ.get("PREFIX", ""))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    for cell in args.cells:
        if cell not in FUNCTIONS:
            print(f"error: no function for {cell}", file=sys.stderr)
            return 1

    # Build every model before writing any
    texts = {}
    try:
        library = read_liberty(args.lib)
        lib_prefix = args.prefix if args.lib_prefix is None else args.lib_prefix
        for cell in args.cells:
            name = args.prefix + cell
            loads = output_loads(cell)
            shown = ", ".join(f"{pin} {value} pF" for pin, value in loads.items())
            print(f"verilog: {name} loads {shown or 'none'} ({PAD}), input transition {TRANSITION_NS} ns")
            arcs = delays(library, lib_prefix + cell, args.lib, loads)
            texts[name] = model(cell, os.path.join(args.cdl, f"{name}.cdl"), arcs, name)
            print(f"verilog: {name} has {len(arcs)} arcs in {args.lib}")
    except (CdlError, LibertyError, kit.KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    os.makedirs(args.out, exist_ok=True)
    for name, text in texts.items():
        path = os.path.join(args.out, f"{name}.v")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"verilog: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
