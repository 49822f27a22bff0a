# Abutment array
import os
import re

import klayout.db as db

from driverslice import kit
from driverslice.checks import names
from driverslice.geometry import Drawing, new_layout, snap, write_gds
from driverslice.rules import load_rules
from driverslice.slices import PORT_COLUMNS, PORT_EDGES, build_slice
from driverslice.template import build_template
from driverslice.views.cdl import read_pininfo
from driverslice.views.verilog import FUNCTIONS

NAME = "slice_array"
SUPPLIES = ("VDD", "VSS")
OUTPUTS = ("Y",)


def pair_sequence(cells):
    """Order of cells in which every ordered pair, a cell with itself too, stands side by side once.

    This is an Euler circuit of the complete graph with loops, found by
    Hierholzer's method, so n cells take n * n + 1 places.
    """
    unused = {cell: list(cells) for cell in cells}
    stack = [cells[0]]
    order = []
    while stack:
        cell = stack[-1]
        if unused[cell]:
            stack.append(unused[cell].pop(0))
        else:
            order.append(stack.pop())
    return order[::-1]


def placements(cells):
    """Instances of the array: a row along x and a column up from its first slice.

    The row holds every ordered pair side by side and the column every ordered
    pair stacked, so the column also holds columns of three.
    """
    sequence = pair_sequence(cells)
    row = [(f"R{index}", cell, index, 0) for index, cell in enumerate(sequence)]
    column = [(f"C{index}", cell, 0, index) for index, cell in enumerate(sequence) if index > 0]
    return row + column


def terminals(cell):
    """Signal pins of a slice with the edges that each reaches."""
    edges = PORT_EDGES.get(cell, {})
    return {pin: edges.get(pin, "both") for pin in PORT_COLUMNS[cell]}


def nets(instances):
    """Net of every signal pin, joining the pins of stacked slices on one column.

    Returns a dict from (instance, pin) to the net name, which is the first
    terminal's instance and pin.
    """
    where = {(column, row): (name, cell) for name, cell, column, row in instances}
    parent = {}

    def find(key):
        while parent[key] != key:
            key = parent[key]
        return key

    for name, cell, _column, _row in instances:
        for pin in PORT_COLUMNS[cell]:
            parent[(name, pin)] = (name, pin)

    # Join a pin at an upper edge to the pin on the same column above it
    for name, cell, column, row in instances:
        above = where.get((column, row + 1))
        if above is None:
            continue
        upper_name, upper_cell = above
        for pin, edge in terminals(cell).items():
            if edge == "lower":
                continue
            for upper_pin, upper_edge in terminals(upper_cell).items():
                if upper_edge != "upper" and PORT_COLUMNS[upper_cell][upper_pin] == PORT_COLUMNS[cell][pin]:
                    parent[find((upper_name, upper_pin))] = find((name, pin))

    return {key: "{}_{}".format(*find(key)) for key in parent}


def draw_array(cells, prefix="", pad="sg13g2_IOPadInOut4mA", kit_name=None):
    rules = load_rules()
    template = build_template(rules, pad, kit_name)
    layout = new_layout()
    subcells = {cell: build_slice(cell, template, prefix + cell, layout)[1] for cell in cells}
    top = layout.create_cell(prefix + NAME)
    drawing = Drawing(layout, top, kit.layers())

    # Place at the pitch read from the kit's LEF, never at the drawn width
    pitch = template.pads.pitch
    height = template.height
    instances = placements(cells)
    for _name, cell, column, row in instances:
        offset = db.DVector(column * pitch, row * height)
        top.insert(db.DCellInstArray(subcells[cell].cell_index(), db.DTrans(offset)))

    # Label every signal net once, at the open edge of its first pin
    labelled = set()
    net_of = nets(instances)
    for name, cell, column, row in instances:
        for pin, edge in terminals(cell).items():
            net = net_of[(name, pin)]
            if net in labelled:
                continue
            labelled.add(net)
            centre = snap(sum(template.column_box(PORT_COLUMNS[cell][pin])) / 2)
            inside = 0.1 if edge != "upper" else snap(height - 0.1)
            drawing.label("metal2_text", net, snap(column * pitch + centre), snap(row * height + inside))
    for net in SUPPLIES:
        bottom, top_edge = template.strap(net)
        drawing.label("metal3_text", net, snap(pitch / 2), snap((bottom + top_edge) / 2))
    return layout, top, instances


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def schematic(cells, cdl_dir="cells", prefix=""):
    """CDL of the array from its arrangement and the slices' own CDL, never from the layout."""
    instances = placements(cells)
    net_of = nets(instances)
    ports = {}
    for cell in cells:
        ports[cell] = read_pininfo(os.path.join(cdl_dir, f"{cell}.cdl"), cell)[0]
    signals = sorted(set(net_of.values()), key=natural)
    driven = {net_of[key] for key in net_of if key[1] in OUTPUTS}
    lines = [f"* {prefix}{NAME}: written by driverslice.array from the arrangement of the slices, not from the layout",
             f".SUBCKT {prefix}{NAME} {' '.join(signals)} VDD VSS",
             "*.PININFO " + " ".join(f"{net}:{'O' if net in driven else 'I'}" for net in signals) + " VDD:B VSS:B"]
    for name, cell, _column, _row in instances:
        connected = [port if port in SUPPLIES else net_of[(name, port)] for port in ports[cell]]
        lines.append(f"X{name} {' '.join(connected)} {prefix}{cell}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


# Levels of the enable inputs (B and the c2p_en feedthroughs) and of every
# other input, vector by vector. Every NAND2 sees all four input pairs, and
# with the enables high the column's chain passes both levels from its top.
VECTOR_LEVELS = ((1, 0), (1, 1), (0, 1), (0, 0), (1, 1), (1, 0))
ENABLES = ("B", "c2p_en")


def inputs(cells):
    """Input nets of the array with the pin that names each, in the order of its schematic."""
    instances = placements(cells)
    net_of = nets(instances)
    driven = {net_of[key] for key in net_of if key[1] in OUTPUTS}
    pins = {}
    for (name, pin), net in net_of.items():
        if net not in driven:
            pins.setdefault(net, pin)
    return {net: pins[net] for net in sorted(pins, key=natural)}


def vectors(cells):
    """Input vectors of the array for the sign-off's logic check, every input named in each."""
    found = inputs(cells)
    lines = []
    for enable, other in VECTOR_LEVELS:
        levels = {net: enable if pin in ENABLES else other for net, pin in found.items()}
        lines.append(" ".join(f"{net}={level}" for net, level in levels.items()))
    return lines


def verilog(cells, prefix=""):
    """Flat model of the array, the gate primitives of every slice on its nets."""
    instances = placements(cells)
    net_of = nets(instances)
    signals = sorted(set(net_of.values()), key=natural)
    driven = {net_of[key] for key in net_of if key[1] in OUTPUTS}
    lines = [f"// {prefix}{NAME}: written by driverslice.array from the arrangement of the slices",
             "`timescale 1ns/1ps",
             f"module {prefix}{NAME} ({', '.join(signals)});"]
    for net in signals:
        lines.append(f"  {'output' if net in driven else 'input'} {net};")
    lines.append("")
    for name, cell, _column, _row in instances:
        for gate in FUNCTIONS[cell]:
            wired = re.sub(r"\w+", lambda word: net_of.get((name, word.group()), word.group()), gate)
            lines.append(f"  {wired}")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


def generate(cells, gds_dir, cdl_dir, verilog_dir, prefix="", pad="sg13g2_IOPadInOut4mA", kit_name=None):
    names.check_prefix(prefix)
    names.check_names([prefix + NAME] + [prefix + cell for cell in cells], kit_name)
    layout, top, instances = draw_array(cells, prefix, pad, kit_name)
    gds_path = os.path.join(gds_dir, f"{prefix}{NAME}.gds")
    write_gds(layout, top, gds_path)
    print(f"gds: {gds_path} ({len(instances)} slices)")

    # Write the schematic and the model beside it
    for folder, suffix, text in ((cdl_dir, "cdl", schematic(cells, prefix=prefix)),
                                 (verilog_dir, "v", verilog(cells, prefix))):
        os.makedirs(folder, exist_ok=True)
        path = os.path.join(folder, f"{prefix}{NAME}.{suffix}")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"{suffix}: {path}")
    return gds_path
