# Rail via and tap contact check
import argparse
import csv
import os
import sys

import klayout.db as db

from driverslice import kit
from driverslice.geometry import DBU, GRID_DBU, read_layout

COLUMNS = ("cell", "kind", "net", "x1", "y1", "x2", "y2", "via1", "via2", "via3", "cont")
COUNTS = ("via1", "via2", "via3", "cont")
KINDS = ("rail", "spine", "ptap", "ntap")
SHOWN = {"rail": ("via1", "via2"), "spine": ("via3",), "ptap": ("cont",), "ntap": ("cont",)}
SUPPLIES = ("VDD", "VSS")
GRID = GRID_DBU * DBU


class RailViaError(Exception):
    pass


def grid_steps(value):
    return round(value / GRID)


def box_text(box):
    return " ".join(f"{step * GRID:.3f}" for step in box)


def read_table(path):
    """Expected counts by (cell, kind, net, box in grid steps)."""
    try:
        with open(path, newline="") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RailViaError(f"cannot read table {path}: {error}")

    table = {}
    header = None
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        where = f"{path} line {number}"
        try:
            fields = next(csv.reader([line], strict=True))
        except csv.Error as error:
            raise RailViaError(f"{where} does not parse: {error}")
        fields = [field.strip() for field in fields]
        if header is None:
            if tuple(fields) != COLUMNS:
                raise RailViaError(f"{where} is not the column header {','.join(COLUMNS)}")
            header = fields
            continue
        if len(fields) != len(COLUMNS):
            raise RailViaError(f"{where} has {len(fields)} columns, not {len(COLUMNS)}")
        row = dict(zip(COLUMNS, fields))
        if row["kind"] not in KINDS:
            raise RailViaError(f"{where}: kind {row['kind']!r} is not one of {', '.join(KINDS)}")
        if not row["cell"] or not row["net"]:
            raise RailViaError(f"{where}: empty cell or net")
        try:
            box = tuple(grid_steps(float(row[name])) for name in ("x1", "y1", "x2", "y2"))
        except ValueError:
            raise RailViaError(f"{where}: a box corner is not a number")
        try:
            counts = tuple(int(row[name]) for name in COUNTS)
        except ValueError:
            raise RailViaError(f"{where}: a count is not an integer")
        if min(counts) < 0:
            raise RailViaError(f"{where}: a count is negative")
        key = (row["cell"], row["kind"], row["net"], box)
        if key in table:
            raise RailViaError(f"{where} repeats {row['cell']} {row['kind']} {row['net']} {box_text(box)}")
        table[key] = counts

    if header is None:
        raise RailViaError(f"table {path} is empty, no column header")
    if not table:
        raise RailViaError(f"table {path} holds no rows")
    return table


def read_top(path):
    layout = read_layout(path, RailViaError)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RailViaError(f"GDS {path} holds {len(tops)} top cells, not one")
    top = tops[0]
    top.flatten(True)
    if all(top.begin_shapes_rec(index).at_end() for index in layout.layer_indexes()):
        raise RailViaError(f"GDS {path} holds no shapes")
    return layout, top


def flat(region):
    copy = db.Region()
    copy.insert(region)
    return copy


def measure(path, above=None):
    """Crossings and taps of the one top cell, read flat, by key.

    With above, only what lies at or above that height is read, and a tap
    only when all of it does.
    """
    layout, top = read_top(path)
    layers = kit.layers()
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    region = {key: l2n.make_layer(layout.layer(*layers[key]), key)
              for key in ("activ", "gatpoly", "cont", "psd", "nwell", "metal1", "via1", "metal2",
                          "via2", "metal3", "via3", "metal4")}
    window = None
    if above is not None:
        window = db.Region(db.DBox(-1e5, above, 1e5, 1e5).to_itype(layout.dbu))
        # Clip the metals, and keep only whole cuts so that a cut across the line never counts
        for key in region:
            if key in ("cont", "via1", "via2", "via3"):
                region[key] = region[key].inside(window)
            elif key != "activ":
                region[key] = region[key] & window
            else:
                continue
            l2n.register(region[key], key + "_window")
    labels = l2n.make_text_layer(layout.layer(*layers["metal3_text"]), "metal3_text")

    # Require both supply labels
    names = {text.string for text in labels.each()}
    missing = [net for net in SUPPLIES if net not in names]
    if missing:
        number = "/".join(str(part) for part in layers["metal3_text"])
        raise RailViaError(f"GDS {path}: no {' or '.join(missing)} label on metal3_text {number}")

    # Connect diffusion up to Metal4
    diffusion = region["activ"] - region["gatpoly"]
    l2n.register(diffusion, "diffusion")
    stack = [diffusion, region["cont"], region["metal1"], region["via1"], region["metal2"],
             region["via2"], region["metal3"], region["via3"], region["metal4"]]
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(lower)
        l2n.connect(lower, upper)
    l2n.connect(stack[-1])
    l2n.connect(region["metal3"], labels)
    l2n.extract_netlist()
    circuit = l2n.netlist().circuit_by_name(top.name)
    if circuit is None:
        raise RailViaError(f"GDS {path}: no netlist extracted for {top.name}")

    # Classify tap diffusions, leaving out the kit diodes under their recognition layer
    diodes = db.Region(top.begin_shapes_rec(layout.layer(*layers["diode"])))
    taps = region["activ"].merged().not_overlapping(region["gatpoly"]).not_overlapping(diodes)
    if window is not None:
        taps = taps.inside(window)
    tap_kinds = {"ptap": taps.inside(region["psd"]).outside(region["nwell"]),
                 "ntap": taps.inside(region["nwell"]).outside(region["psd"])}
    odd = taps - tap_kinds["ptap"] - tap_kinds["ntap"]
    if not odd.is_empty():
        raise RailViaError(f"GDS {path}: tap diffusion at {odd.bbox().to_dtype(layout.dbu)} is neither ptap nor ntap")

    # Count on flat copies, because each query of the extractor's own layers
    # costs about ten times as much, once for every crossing and tap
    cuts = {key: flat(region[key]) for key in ("cont", "via1", "via2", "via3")}
    tap_kinds = {kind: flat(pieces) for kind, pieces in tap_kinds.items()}

    found = {}

    def add(kind, net, piece, counts):
        box = piece.bbox()
        steps = tuple(grid_steps(value * layout.dbu) for value in (box.left, box.bottom, box.right, box.top))
        key = (top.name, kind, net, steps)
        if key in found:
            raise RailViaError(f"GDS {path}: two {kind} pieces of {net} share the box {box_text(steps)}")
        found[key] = counts

    for net in circuit.each_net():
        name = net.name or "unnamed"
        shapes = {key: l2n.shapes_of_net(net, region[key], True).merged() for key in ("metal1", "metal3", "metal4")}

        # Count cuts in each same-net crossing
        for piece in (shapes["metal3"] & shapes["metal1"]).merged().each():
            inside = db.Region(piece)
            add("rail", name, piece, (cuts["via1"].inside(inside).count(), cuts["via2"].inside(inside).count(), 0, 0))
        for piece in (shapes["metal4"] & shapes["metal3"]).merged().each():
            inside = db.Region(piece)
            add("spine", name, piece, (0, 0, cuts["via3"].inside(inside).count(), 0))

        # Count contacts on each tap of the net
        own = l2n.shapes_of_net(net, diffusion, True)
        for kind, pieces in tap_kinds.items():
            for piece in pieces.interacting(own).each():
                add(kind, name, piece, (0, 0, 0, cuts["cont"].inside(db.Region(piece)).count()))

    # Check every tap landed on a net
    placed = sum(key[1] in tap_kinds for key in found)
    if placed != taps.count():
        raise RailViaError(f"GDS {path}: {taps.count()} tap diffusions but {placed} found on nets")
    return top.name, found


def order(key):
    cell, kind, net, box = key
    return cell, KINDS.index(kind), net, box[1], box[0]


def compare(found, expected):
    """Report lines and the number of failing rows."""
    lines = []
    failures = 0
    for key in sorted(set(found) | set(expected), key=order):
        cell, kind, net, box = key
        have = found.get(key)
        want = expected.get(key)
        shown = [name for index, name in enumerate(COUNTS)
                 if name in SHOWN[kind] or (have and want and have[index] != want[index])]
        parts = []
        for name in shown:
            index = COUNTS.index(name)
            parts.append(f"{name} {'-' if have is None else have[index]}/{'-' if want is None else want[index]}")
        if have is None:
            verdict = "FAIL (not found in the GDS)"
        elif want is None:
            verdict = "FAIL (not in the table)"
        elif have != want:
            verdict = "FAIL"
        else:
            verdict = "ok"
        failures += verdict != "ok"
        lines.append(f"{cell} {kind} {net} {box_text(box)} {' '.join(parts)} {verdict}")
    return lines, failures


def write_table(path, found, cells, above=None):
    folder = os.path.dirname(path)
    if folder:
        os.makedirs(folder, exist_ok=True)
    window = "" if above is None else f", read only at and above y = {above:g} um (--above {above:g})"
    with open(path, "w", newline="") as handle:
        handle.write("# Rail via and tap contact counts that driverslice.checks.rail_vias expects.\n")
        handle.write("# Written by python3 -m driverslice.checks.rail_vias --write from a clean\n")
        handle.write(f"# build of {', '.join(cells)}{window}.\n")
        handle.write("# Boxes are in um on the 0.005 um grid, counts are cuts inside the box.\n")
        writer = csv.writer(handle, lineterminator="\n")
        writer.writerow(COLUMNS)
        for key in sorted(found, key=order):
            cell, kind, net, box = key
            writer.writerow([cell, kind, net] + [f"{step * GRID:.3f}" for step in box] + list(found[key]))


def run(table_path, gds_paths, write=False, prefix="", above=None):
    expected = None if write else read_table(table_path)

    # Measure every GDS
    found = {}
    cells = []
    for path in gds_paths:
        print(f"rail vias: reading {path}")
        cell, counts = measure(path, above)
        if prefix:
            if not cell.startswith(prefix):
                raise RailViaError(f"GDS {path}: cell {cell} does not start with the prefix {prefix}")
            cell = cell[len(prefix):]
            counts = {(cell,) + key[1:]: value for key, value in counts.items()}
        if cell in cells:
            raise RailViaError(f"cell {cell} is given twice")
        if not counts:
            raise RailViaError(f"GDS {path}: no rail crossing or tap found in {cell}")
        cells.append(cell)
        found.update(counts)

    if write:
        write_table(table_path, found, cells, above)
        print(f"rail vias: wrote {len(found)} rows for {len(cells)} cells to {table_path}")
        return 0

    # Check the table covers exactly the cells read
    table_cells = sorted({key[0] for key in expected})
    absent = [cell for cell in table_cells if cell not in cells]
    if absent:
        raise RailViaError(f"table {table_path} has rows for {', '.join(absent)}, whose GDS was not given")
    bare = [cell for cell in cells if cell not in table_cells]
    if bare:
        raise RailViaError(f"table {table_path} has no rows for {', '.join(bare)}")

    lines, failures = compare(found, expected)
    print("rail vias: cell, kind, net, box in um, then cuts found/expected")
    for line in lines:
        print(line)
    if failures:
        print(f"rail vias: FAIL, {failures} of {len(lines)} rows differ in {len(cells)} cells")
        return 1
    print(f"rail vias: PASS, {len(lines)} rows match in {len(cells)} cells")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m driverslice.checks.rail_vias")
    parser.add_argument("--table", required=True)
    parser.add_argument("--write", action="store_true")
    parser.add_argument("--prefix", default="", help="cell name prefix of the GDS, left out when matching the table")
    parser.add_argument("--above", type=float, help="read only what lies at or above this y, in um")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        return run(args.table, args.gds, args.write, args.prefix, args.above)
    except (RailViaError, kit.KitError) as error:
        print(f"rail vias: FAIL, {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
