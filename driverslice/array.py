# Abutment array in pieces
import argparse
import os
import re
import sys
from collections import Counter, namedtuple

import klayout.db as db

from driverslice import kit
from driverslice import names
from driverslice.geometry import Drawing, new_layout, read_layout, snap, write_gds
from driverslice.rules import load_rules
from driverslice.slices import CELLS, PORT_COLUMNS, PORT_EDGES, home_pad
from driverslice.slices.nand import NANDS
from driverslice.template import build_template
from driverslice.views.cdl import read_pininfo
from driverslice.views.verilog import FUNCTION_OUTPUTS, FUNCTIONS

NAME = "slice_array"
SUPPLIES = ("VDD", "VSS")

# Outputs of every slice, read from its gate primitives
OUTPUTS = tuple(sorted({pin for pins in FUNCTION_OUTPUTS.values() for pin in pins}))

# Extraction and the logic check grow faster than a piece's length, so the
# sequence is cut into pieces of at most this many places
MAX_PLACES = 14

CONFIG = "signoff/array.toml"

Piece = namedtuple("Piece", "name direction cells")


class ArrayError(ValueError):
    pass


def pair_sequence(cells):
    """Order of cells in which every ordered pair, a cell with itself too, follows once.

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


def cut(sequence, places=MAX_PLACES):
    """Pieces of at most places, each starting on the last place of the piece before."""
    if not 2 <= places <= MAX_PLACES:
        raise ArrayError(f"a piece must hold 2 to {MAX_PLACES} places, not {places}")
    pieces = []
    start = 0
    while True:
        pieces.append(list(sequence[start:start + places]))
        if start + places >= len(sequence):
            return pieces
        start += places - 1


def check_pieces(pieces, cells):
    """Stop unless every piece holds at most MAX_PLACES and every ordered pair follows in exactly one piece."""
    for index, piece in enumerate(pieces, 1):
        if len(piece) > MAX_PLACES:
            raise ArrayError(f"piece {index} holds {len(piece)} places, more than {MAX_PLACES}")
        if len(piece) < 2:
            raise ArrayError(f"piece {index} holds {len(piece)} place, so it holds no pair")
    found = Counter(pair for piece in pieces for pair in zip(piece, piece[1:]))
    wanted = {(first, second) for first in cells for second in cells}
    problems = []
    missing = sorted(wanted - set(found))
    if missing:
        problems.append("missing " + ", ".join(f"{first} then {second}" for first, second in missing))
    stray = sorted(set(found) - wanted)
    if stray:
        problems.append("not of the cells " + ", ".join(f"{first} then {second}" for first, second in stray))
    twice = sorted(pair for pair, count in found.items() if count > 1)
    if twice:
        problems.append("more than once " + ", ".join(f"{first} then {second}" for first, second in twice))
    if problems:
        raise ArrayError("the pieces do not hold every ordered pair exactly once: " + "; ".join(problems))


def walk_order(cells):
    """The cells with those without logic dealt in between the logic slices.

    Walked in the given order, the pairs among the slices without logic
    follow one another for 17 places at eleven slices, so a piece would hold
    no logic output for the logic check to judge.
    """
    logic = [cell for cell in cells if FUNCTIONS[cell]]
    others = [cell for cell in cells if not FUNCTIONS[cell]]
    order = []
    while logic or others:
        order += [group.pop(0) for group in (logic, others) if group]
    return order


def check_logic(pieces):
    """Stop when a piece holds no slice with an output."""
    for index, piece in enumerate(pieces, 1):
        if not any(FUNCTIONS[cell] for cell in piece):
            raise ArrayError(f"piece {index} holds no slice with an output: {', '.join(piece)}")


def pieces_of(cells):
    """Row pieces, then column pieces, of the checked pair sequence."""
    sequence = pair_sequence(walk_order(list(cells)))
    parts = cut(sequence)
    check_pieces(parts, cells)
    check_logic(parts)
    rows = [Piece(f"{NAME}_row{index}", "row", part) for index, part in enumerate(parts, 1)]
    columns = [Piece(f"{NAME}_column{index}", "column", part) for index, part in enumerate(parts, 1)]
    return rows + columns


def placements(piece):
    """Instances of a piece as (name, cell, column, row): along x for a row, up from the first for a column."""
    if piece.direction == "row":
        return [(f"R{index}", cell, index, 0) for index, cell in enumerate(piece.cells)]
    if piece.direction == "column":
        return [(f"C{index}", cell, 0, index) for index, cell in enumerate(piece.cells)]
    raise ArrayError(f"{piece.name}: unknown direction {piece.direction}")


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


def natural(text):
    return [int(part) if part.isdigit() else part for part in re.split(r"(\d+)", text)]


def signals(instances):
    """Signal nets of the instances in port order, with the set of those that an output drives."""
    net_of = nets(instances)
    driven = {net_of[key] for key in net_of if key[1] in OUTPUTS}
    return sorted(set(net_of.values()), key=natural), driven


def read_slice(layout, gds_dir, name):
    """The built slice name from gds_dir/name.gds, copied into layout as a cell of that name."""
    path = os.path.join(gds_dir, f"{name}.gds")
    built = read_layout(path, ArrayError)
    source = built.cell(name)
    if source is None:
        raise ArrayError(f"{path} holds no cell {name}")
    if abs(built.dbu - layout.dbu) > 1e-12:
        raise ArrayError(f"{path} has a database unit of {built.dbu} um, not {layout.dbu}")
    cell = layout.create_cell(name)
    cell.copy_tree(source)
    return cell


def draw_piece(piece, templates, gds_dir, prefix=""):
    """A piece of the built slices read from gds_dir, placed at the pitch of the pad in templates[cell]."""
    layout = new_layout()
    subcells = {cell: read_slice(layout, gds_dir, prefix + cell) for cell in sorted(set(piece.cells))}
    top = layout.create_cell(prefix + piece.name)
    drawing = Drawing(layout, top, kit.layers())

    # Place at the pitch read from the kit's LEF, never at the drawn width
    template = templates[piece.cells[0]]
    pitch = template.pads.pitch
    height = template.height
    instances = placements(piece)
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
            centre = snap(sum(templates[cell].column_box(PORT_COLUMNS[cell][pin])) / 2)
            inside = 0.1 if edge != "upper" else snap(height - 0.1)
            drawing.label("metal2_text", net, snap(column * pitch + centre), snap(row * height + inside))

    # A column's upper slices get their supplies only through the spines
    for net in SUPPLIES:
        bottom, top_edge = template.strap(net)
        drawing.label("metal3_text", net, snap(pitch / 2), snap((bottom + top_edge) / 2))
    return layout, top, instances


def schematic(piece, cdl_dir="cells", prefix=""):
    """CDL of a piece from its arrangement and the slices' own CDL, never from the layout."""
    instances = placements(piece)
    net_of = nets(instances)
    ports = {cell: read_pininfo(os.path.join(cdl_dir, f"{cell}.cdl"), cell)[0] for cell in set(piece.cells)}
    nets_in_order, driven = signals(instances)
    lines = [f"* {prefix}{piece.name}: written by driverslice.array from the pair sequence, not from the layout",
             f".SUBCKT {prefix}{piece.name} {' '.join(nets_in_order)} VDD VSS",
             "*.PININFO " + " ".join(f"{net}:{'O' if net in driven else 'I'}" for net in nets_in_order)
             + " VDD:B VSS:B"]
    for name, cell, _column, _row in instances:
        connected = [port if port in SUPPLIES else net_of[(name, port)] for port in ports[cell]]
        lines.append(f"X{name} {' '.join(connected)} {prefix}{cell}")
    lines.append(".ENDS")
    return "\n".join(lines) + "\n"


def verilog(piece, prefix=""):
    """Flat model of a piece, the gate primitives of every slice on its nets."""
    instances = placements(piece)
    net_of = nets(instances)
    nets_in_order, driven = signals(instances)
    lines = [f"// {prefix}{piece.name}: written by driverslice.array from the pair sequence",
             "`timescale 1ns/1ps",
             f"module {prefix}{piece.name} ({', '.join(nets_in_order)});"]
    for net in nets_in_order:
        lines.append(f"  {'output' if net in driven else 'input'} {net};")
    lines.append("")
    for name, cell, _column, _row in instances:
        for gate in FUNCTIONS[cell]:
            wired = re.sub(r"\w+", lambda word: net_of.get((name, word.group()), word.group()), gate)
            lines.append(f"  {wired}")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# Levels of the enable inputs (B, OE and the c2p_en feedthroughs) and of every
# other input, vector by vector. In a row every NAND2 sees all four input
# pairs, and with the enables high a column's chain passes both levels from
# its top.
VECTOR_LEVELS = ((1, 0), (1, 1), (0, 1), (0, 0), (1, 1), (1, 0))
ENABLES = ("B", "OE", "c2p_en")

# Hold padres at 0 V in every vector. It feeds no logic, and the kit's
# dantenna on it stops ngspice in a transient that ramps its reverse bias: the
# logic check of pieces that held slice_esd2 ran past 15 minutes each at tt and
# ss. LVS joins the net from slice to slice all the same.
HELD = {"padres": 0}


def inputs(instances):
    """Input nets with the pin that names each, in the order of the schematic."""
    net_of = nets(instances)
    _order, driven = signals(instances)
    pins = {}
    for (_name, pin), net in net_of.items():
        if net not in driven:
            pins.setdefault(net, pin)
    return {net: pins[net] for net in sorted(pins, key=natural)}


def vectors(instances):
    """Input vectors for the sign-off's logic check, every input named in each."""
    found = inputs(instances)
    lines = []
    for enable, other in VECTOR_LEVELS:
        levels = {net: HELD[pin] if pin in HELD else enable if pin in ENABLES else other for net, pin in found.items()}
        lines.append(" ".join(f"{net}={level}" for net, level in levels.items()))
    return lines


GATES = {"buf": lambda levels: levels[0], "not": lambda levels: 1 - levels[0], "nand": lambda levels: 1 - min(levels)}


def evaluate(instances, line):
    """Level of every net for one vector, from the slices' gate primitives."""
    net_of = nets(instances)
    levels = {}
    for item in line.split():
        net, _, value = item.partition("=")
        if value not in ("0", "1"):
            raise ArrayError(f"vector item {item!r} is not NET=0 or NET=1")
        levels[net] = int(value)
    gates = []
    for name, cell, _column, _row in instances:
        for gate in FUNCTIONS[cell]:
            match = re.fullmatch(r"(\w+) \(([^)]*)\);", gate)
            if match is None or match.group(1) not in GATES:
                raise ArrayError(f"{cell}: cannot evaluate the primitive {gate!r}")
            pins = [pin.strip() for pin in match.group(2).split(",")]
            gates.append((GATES[match.group(1)], net_of[(name, pins[0])], [net_of[(name, pin)] for pin in pins[1:]]))

    # Settle the gates in as many passes as there are gates
    for _ in range(len(gates) + 1):
        pending = [gate for gate in gates if gate[1] not in levels]
        if not pending:
            return levels
        for function, output, sources in pending:
            if all(source in levels for source in sources):
                levels[output] = function([levels[source] for source in sources])
    unset = sorted(gate[1] for gate in gates if gate[1] not in levels)
    raise ArrayError("no level settles on " + ", ".join(unset))


def nand2_pairs(piece):
    """Input pairs (A, B) that each NAND2 of a piece sees over its vectors, by instance."""
    instances = placements(piece)
    net_of = nets(instances)
    seen = {}
    for line in vectors(instances):
        levels = evaluate(instances, line)
        for name, cell, _column, _row in instances:
            if cell in NANDS:
                pair = (levels[net_of[(name, "A")]], levels[net_of[(name, "B")]])
                seen.setdefault((name, cell), set()).add(pair)
    return seen


ALL_PAIRS = {(0, 0), (0, 1), (1, 0), (1, 1)}


def check_nand2_pairs(pairs_by_piece, cells):
    """Print the pairs of every NAND2 and stop when a NAND2 type has no row instance that sees all four."""
    complete = set()
    for piece, pairs in pairs_by_piece:
        for (name, cell), seen in sorted(pairs.items(), key=lambda item: natural(item[0][0])):
            shown = " ".join(f"{a}{b}" for a, b in sorted(seen))
            print(f"array: {piece.name} {name} {cell} sees A B {shown}")
            if piece.direction == "row" and seen >= ALL_PAIRS:
                complete.add(cell)
    short = sorted(cell for cell in set(cells) if cell in NANDS and cell not in complete)
    if short:
        raise ArrayError("no row instance of " + ", ".join(short) + " sees all four input pairs")


def config(cells):
    """The array's cells for the sign-off configuration, with their ports and vectors."""
    lines = ["# Pieces of the abutment array, written by python3 -m driverslice.array --config from the",
             "# pair sequence of " + ", ".join(cells) + ".",
             "# Every input is named in each vector: the enables high with the other inputs",
             "# low and high, then the enables low, so that every row NAND2 sees all four",
             "# input pairs and a column's chain passes both levels from its top."]
    for piece in pieces_of(cells):
        instances = placements(piece)
        nets_in_order, _driven = signals(instances)
        lines += ["", "[[cell]]", f'name = "{piece.name}"', 'lef = ""',
                  f'ports = "{" ".join(nets_in_order + list(SUPPLIES))}"', "vectors = ["]
        lines += [f'  "{line}",' for line in vectors(instances)]
        lines.append("]")
    return "\n".join(lines) + "\n"


def templates_of(cells, pad=None, kit_name=None):
    """Template of each cell: the pad given, or the cell's own pad where none is."""
    rules = load_rules()
    by_pad = {}
    for cell in cells:
        cell_pad = pad or home_pad(cell)
        if cell_pad not in by_pad:
            by_pad[cell_pad] = build_template(rules, cell_pad, kit_name)
    return {cell: by_pad[pad or home_pad(cell)] for cell in cells}


def generate(cells, gds_dir, cdl_dir, verilog_dir, prefix="", pad=None, kit_name=None):
    """The pieces of the array of cells, each placing the built slices that gds_dir holds."""
    names.check_prefix(prefix)
    pieces = pieces_of(cells)
    names.check_names([prefix + piece.name for piece in pieces] + [prefix + cell for cell in cells], kit_name)
    check_nand2_pairs([(piece, nand2_pairs(piece)) for piece in pieces], cells)
    templates = templates_of(cells, pad, kit_name)
    paths = []
    for piece in pieces:
        layout, top, instances = draw_piece(piece, templates, gds_dir, prefix)
        gds_path = os.path.join(gds_dir, f"{prefix}{piece.name}.gds")
        write_gds(layout, top, gds_path)
        print(f"gds: {gds_path} ({len(instances)} slices in a {piece.direction})")
        paths.append(gds_path)

        # Write the schematic and the model beside it
        for folder, suffix, text in ((cdl_dir, "cdl", schematic(piece, prefix=prefix)),
                                     (verilog_dir, "v", verilog(piece, prefix))):
            os.makedirs(folder, exist_ok=True)
            path = os.path.join(folder, f"{prefix}{piece.name}.{suffix}")
            with open(path, "w") as handle:
                handle.write(text)
            print(f"{suffix}: {path}")
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m driverslice.array")
    parser.add_argument("--config", default=CONFIG, help="where to write the array's cells for the sign-off")
    parser.add_argument("cells", nargs="*", default=list(CELLS))
    args = parser.parse_args(argv)
    try:
        text = config(args.cells)
    except ArrayError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.config, "w") as handle:
        handle.write(text)
    print(f"array: wrote {text.count('[[cell]]')} pieces to {args.config}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
