# Pad junction check
import argparse
import collections
import dataclasses
import glob
import hashlib
import json
import math
import os
import re
import sys
from dataclasses import dataclass
from xml.etree import ElementTree

import klayout.db as db

from driverslice import kit
from driverslice.array import nets
from driverslice.geometry import read_layout
from driverslice.pads import PadError, pad_macros, parse_lef, pin_columns
from driverslice.rules import RuleError, load_rules
from driverslice.slices import PORT_COLUMNS, PORT_EDGES, home_pad
from driverslice.template import Template, TemplateError, build_template

RING = "ring_segment"
BARE = "pad_row"
CELLS = (BARE, RING)
DATABASES = ("front", "back", "extra")
CHECKED = "checked"
NEAR_NM = 2000
TWIN_NM = 1

# signoff stacks the cells of one DRC run in name order, 60 um apart,
# each shift floored to a whole um, and flattens them into one top cell.
APART_NM = 60000

CONDUCTORS = ("Activ", "Cont", "Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4",
              "Metal5", "TopVia1", "TopMetal1", "TopVia2", "TopMetal2")
METALS = tuple(name for name in CONDUCTORS if "Metal" in name)
SUPPLIES = ("vdd", "vss", "iovdd", "iovss")
SLICE_SUPPLIES = {"VDD": "vdd", "VSS": "vss"}
PERMITTED = {"iovss": "vss"}

COUNT = re.compile(r"KLayout: (\d+) of '")
GEOMETRY = re.compile(r"(box|edge|edge-pair|polygon): (.*)")
NUMBER = r"-?\d+(?:\.\d+)?(?:e[+-]?\d+)?"
PAIR = re.compile(rf"({NUMBER}),({NUMBER})")


class RingError(Exception):
    pass


@dataclass(frozen=True)
class Marker:
    rule: str
    box: tuple
    database: str


@dataclass
class Label:
    text: str
    key: tuple
    column: int
    owner: str
    where: str
    net: object = None


def plural(count, word):
    return f"{count} {word}{'' if count == 1 else 's'}"


def um(value):
    return f"{value / 1000:.3f}"


def box_text(box):
    return f"({um(box[0])}, {um(box[1])}; {um(box[2])}, {um(box[3])})"


def read_gds(path, name):
    layout = read_layout(path, RingError)
    top = layout.cell(name)
    if top is None or not top.is_top() or top.bbox().empty():
        raise RingError(f"GDS {path} has no top cell {name} with shapes")
    return layout, top


def read_report(path):
    """The report and the DRC marker count of each cell by rule."""
    if not os.path.isfile(path):
        raise RingError(f"report {path} not found; run signoff run signoff/ring_segment.toml first")
    try:
        with open(path) as handle:
            report = json.load(handle)
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RingError(f"cannot read report {path}: {error}")
    checks = report.get("checks") if isinstance(report, dict) else None
    if not isinstance(checks, dict):
        raise RingError(f"report {path} holds no checks")
    if "drc" in (report.get("not_run") or []) or "drc" not in checks:
        raise RingError(f"report {path} has no drc check; run signoff with the drc check")
    drc = checks["drc"]
    status = drc.get("status") if isinstance(drc, dict) else None
    if status not in ("pass", "fail", "open"):
        raise RingError(f"report {path}: the drc check has the status {status!r}, so it did not run to its end")

    # Count markers by cell and rule
    counts = {}
    for item in drc.get("items") or []:
        name, state, text = (item.get(key) if isinstance(item, dict) else None for key in ("name", "status", "text"))
        cell, _, rule = str(name).partition("/")
        if cell not in CELLS or not isinstance(text, str):
            raise RingError(f"report {path}: drc item {name!r} ({state}) does not parse")
        found = counts.setdefault(cell, collections.Counter())
        if not rule and state == "pass" and text == "no violation":
            continue
        match = COUNT.match(text)
        if not rule or state != "fail" or not match:
            raise RingError(f"report {path}: drc item {name!r} ({state}) does not parse: {text[:80]!r}")
        found[rule] += int(match[1])
    missing = [cell for cell in CELLS if cell not in counts]
    if missing:
        raise RingError(f"report {path}: the drc check has no item for {' or '.join(missing)}")
    return report, counts


def check_inputs(report, path, paths):
    """Require the report to be on these very GDS files."""
    inputs = report.get("inputs")
    if not isinstance(inputs, dict):
        raise RingError(f"report {path} lists no inputs")
    for gds in paths.values():
        name = os.path.basename(gds)
        listed = [value for key, value in inputs.items() if os.path.basename(key) == name]
        if not listed:
            raise RingError(f"report {path} lists no input {name}")
        with open(gds, "rb") as handle:
            digest = hashlib.sha256(handle.read()).hexdigest()
        if digest not in listed:
            raise RingError(f"report {path} was written for another {name} than {gds}; run the sign-off again")


def read_database(path):
    """Markers of one KLayout report database, each with the bounding box of its values in nm."""
    name = os.path.basename(path)
    if not os.path.isfile(path):
        raise RingError(f"marker database {path} not found")
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise RingError(f"cannot read marker database {path}: {error}")
    if root.tag != "report-database" or root.findtext("top-cell") != CHECKED or root.find("items") is None:
        raise RingError(f"{path} is no marker database of the cell {CHECKED}")
    descriptions = {entry.findtext("name"): " ".join((entry.findtext("description") or "").split())
                    for entry in root.iterfind(".//categories/category")}
    if not descriptions:
        raise RingError(f"{path} declares no rule, so its deck did not run")

    markers = {}
    for number, item in enumerate(root.iterfind("items/item"), 1):
        rule = (item.findtext("category") or "").strip("'\"")
        cell = (item.findtext("cell") or "").split(":")[0]
        values = [" ".join((value.text or "").split()) for value in item.iterfind("values/value")]
        points = []
        for text in values:
            match = GEOMETRY.fullmatch(text)
            pairs = PAIR.findall(match[2]) if match else []
            if not pairs or not re.fullmatch(r"[()|/; ]*", PAIR.sub("", match[2])):
                raise RingError(f"{path} item {number} ({rule}): value {text[:80]!r} does not parse")
            points += [(float(x), float(y)) for x, y in pairs]
        if rule not in descriptions or cell != CHECKED or not points:
            raise RingError(f"{path} item {number} does not parse: rule {rule!r}, cell {cell!r}, {len(values)} values")
        xs, ys = zip(*points)
        box = tuple(round(value * 1000) for value in (min(xs), min(ys), max(xs), max(ys)))
        markers.setdefault((rule, descriptions[rule], box), name)
    return markers


def slots(paths, folder):
    """Shift in nm of each cell in the flat checked.gds, confirmed on the metal layers."""
    checked_path = os.path.join(folder, f"{CHECKED}.gds")
    checked_layout, checked = read_gds(checked_path, CHECKED)
    table = kit.layer_table()
    shifts, y = {}, 0
    layouts = {}
    for cell in sorted(paths):
        layout, top = read_gds(paths[cell], cell)
        box = top.bbox()
        shifts[cell] = (y - box.bottom) // 1000 * 1000
        y += box.height() + APART_NM
        layouts[cell] = (layout, top)

    # Compare the moved metals with checked.gds
    for metal in METALS:
        pair = table[f"{metal}.drawing"]
        placed = db.Region()
        for cell, (layout, top) in layouts.items():
            placed += db.Region(top.begin_shapes_rec(layout.layer(*pair))).moved(0, shifts[cell])
        found = db.Region(checked.begin_shapes_rec(checked_layout.layer(*pair)))
        if not (found ^ placed).is_empty():
            where = ", ".join(f"{cell} at y = {um(shifts[cell])} um" for cell in sorted(shifts))
            raise RingError(f"{checked_path} does not hold {where} on {metal}, so its markers can't be mapped to the cells")
    extents = {cell: top.bbox().moved(0, shifts[cell]) for cell, (_layout, top) in layouts.items()}
    return shifts, extents, layouts[RING]


def zones(layout, top):
    """Boxes in nm that a marker must keep 2 um from: every slice and every shape of the top cell."""
    found = []
    for inst in top.each_inst():
        if inst.cell.name in PORT_COLUMNS:
            found.append((f"{inst.cell.name} at {um(inst.trans.disp.x)}, {um(inst.trans.disp.y)}", inst.bbox()))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        for shape in top.shapes(index).each(db.Shapes.SAll - db.Shapes.STexts):
            found.append((f"the top cell's shape on {info.layer}/{info.datatype}", shape.bbox()))
    return found


def distance(box, other):
    dx = max(other.left - box[2], box[0] - other.right, 0)
    dy = max(other.bottom - box[3], box[1] - other.top, 0)
    return math.hypot(dx, dy)


def check_markers(report_path, gds_path):
    """Lines and failures of the DRC markers of ring_segment against pad_row."""
    paths = {RING: gds_path, BARE: os.path.join(os.path.dirname(gds_path), f"{BARE}.gds")}
    report, counts = read_report(report_path)
    for path in paths.values():
        if not os.path.isfile(path):
            raise RingError(f"GDS {path} not found")
    check_inputs(report, report_path, paths)
    folder = os.path.join(os.path.dirname(report_path), "drc")
    # Drop repeats across databases, as the report does
    # Read every database of the run, the extra deck's parts too
    names = sorted(os.path.basename(path)[:-len(".lyrdb")] for path in glob.glob(os.path.join(folder, "*.lyrdb")))
    missing = [name for name in DATABASES if not any(found == name or found.startswith(name + "_") for found in names)]
    if missing:
        raise RingError(f"{', '.join(name + '.lyrdb' for name in missing)} not found in {folder}")
    markers = {}
    for name in names:
        for key, database in read_database(os.path.join(folder, f"{name}.lyrdb")).items():
            markers.setdefault(key, database)
    shifts, extents, (layout, top) = slots(paths, folder)

    # Move each marker into the nearest cell
    placed = {cell: [] for cell in CELLS}
    for (rule, _description, box), database in sorted(markers.items()):
        cell = min(CELLS, key=lambda name: max(extents[name].bottom - box[3], box[1] - extents[name].top))
        shift = shifts[cell]
        placed[cell].append(Marker(rule, (box[0], box[1] - shift, box[2], box[3] - shift), database))
    for cell in CELLS:
        found = collections.Counter(marker.rule for marker in placed[cell])
        if found != counts[cell]:
            raise RingError(f"the marker databases give {cell} {dict(found) or 'no marker'}, "
                            f"the report {dict(counts[cell]) or 'no marker'}")

    # Judge each marker of the ring
    lines = [f"ring: {plural(len(placed[RING]), 'marker')} in {RING} and {len(placed[BARE])} in {BARE}, "
             f"read from {', '.join(name + '.lyrdb' for name in names)} as the report gives"]
    failures = 0
    slices = zones(layout, top)
    for marker in placed[RING]:
        reasons = []
        if not any(twin.rule == marker.rule and all(abs(a - b) <= TWIN_NM for a, b in zip(twin.box, marker.box))
                   for twin in placed[BARE]):
            reasons.append(f"no twin in {BARE}")
        near = [(distance(marker.box, box), name) for name, box in slices]
        gap, name = min(near) if near else (math.inf, "")
        if gap <= NEAR_NM:
            reasons.append(f"{gap / 1000:.3f} um from {name}")
        failures += bool(reasons)
        verdict = f"FAIL ({'; '.join(reasons)})" if reasons else f"ok, twin in {BARE}, {gap / 1000:.3f} um from the nearest slice"
        lines.append(f"ring: marker {marker.rule} {box_text(marker.box)} in {marker.database}: {verdict}")
    return lines, failures


def find_columns(top, macros, template):
    """Pads left to right as (x, y, name), and the slices by origin as (instance, cell, column, row)."""
    pad_names = set(pad_macros(macros))
    pads, slices = [], []
    for inst in top.each_inst():
        trans = inst.trans
        if inst.is_regular_array() or trans.rot != 0 or trans.is_mirror():
            raise RingError(f"{inst.cell.name} is placed as an array, rotated or mirrored")
        if inst.cell.name in pad_names:
            pads.append((trans.disp.x, trans.disp.y, inst.cell.name))
        elif inst.cell.name in PORT_COLUMNS:
            slices.append((trans.disp.x, trans.disp.y, inst.cell.name))
        else:
            raise RingError(f"{RING} places {inst.cell.name}, which is neither a kit pad nor a slice")
    if not pads:
        raise RingError(f"{RING} places no kit pad")
    pads.sort()
    columns = {x: index for index, (x, _y, _pad) in enumerate(pads)}

    # Stack the slices on their pads
    placed, rows = {}, collections.Counter()
    height = round(template.height * 1000)
    for x, y, cell in sorted(slices):
        if x not in columns:
            raise RingError(f"{cell} at {um(x)}, {um(y)} stands on no pad")
        column = columns[x]
        _x, pad_y, pad = pads[column]
        row = rows[column]
        rows[column] += 1
        if y != pad_y + round(macros[pad].size[1] * 1000) + row * height:
            raise RingError(f"column {column}: {cell} at {um(x)}, {um(y)} does not abut the pad edge or the slice below")
        placed[(x, y)] = (f"column{column}_row{row}", cell, column, row)
    return pads, placed


def slice_templates(rules, instances, template, macros):
    """Template of each placed slice, drawn on the pins of its own pad."""
    by_pad = {template.pads.pad: template}
    templates = {}
    for _name, cell, _column, _row in instances:
        pad = home_pad(cell)
        if pad not in by_pad:
            # Reuse the pad edges already read, because they cover every pad of the kit
            facts = dataclasses.replace(template.pads, pad=pad, columns=pin_columns(macros, pad))
            by_pad[pad] = Template(rules, facts)
        templates[cell] = by_pad[pad]
        if templates[cell].height != template.height:
            raise RingError(f"{cell} is drawn {templates[cell].height} um high for {pad}, "
                            f"not {template.height} um as the columns are stacked")
    return templates


def slice_keys(instances, pads, macros, templates):
    """Expected net of every slice pin and supply by (instance, pin), and a title of each net."""
    net_of = nets(instances)
    keys, titles = {}, {("supply", net): f"the pads' {net}" for net in SUPPLIES}
    for name, cell, column, row in instances:
        for pin in PORT_COLUMNS[cell]:
            key = keys[(name, pin)] = ("slice", column, net_of[(name, pin)])
            titles.setdefault(key, f"column {column} {cell} {pin} in row {row}")
        for pin, net in SLICE_SUPPLIES.items():
            keys[(name, pin)] = ("supply", net)

    # Join bottom pins to the pad's pins
    for name, cell, column, row in instances:
        reach = pin_columns(macros, pads[column][2])
        for pin, pin_column in PORT_COLUMNS[cell].items():
            if row or PORT_EDGES.get(cell, {}).get(pin) == "upper" or pin_column not in reach:
                continue
            left, right = templates[cell].column_box(pin_column)
            centre, width = reach[pin_column]
            if centre - width / 2 < right and centre + width / 2 > left:
                chain = keys[(name, pin)]
                pad_key = ("pad", column, pin_column)
                titles[pad_key] = f"{pads[column][2]} {pin_column} in column {column}"
                keys.update({item: pad_key for item, key in keys.items() if key == chain})
    return keys, titles


def extract(layout, top, table):
    """Connectivity of the merged metal stack, from Activ up to TopMetal2, in the ring's hierarchy."""
    l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
    # Keep every instance in the netlist, so that each probe finds its subcircuit path
    l2n.include_floating_subcircuits = True
    regions = {name: l2n.make_layer(layout.layer(*table[f"{name}.drawing"]), name) for name in CONDUCTORS}

    # Cut the gates out of Activ, so a transistor does not join its source and drain
    regions["Activ"] -= l2n.make_layer(layout.layer(*table["GatPoly.drawing"]), "GatPoly")
    l2n.register(regions["Activ"], "Activ_without_gates")
    for lower, upper in zip(CONDUCTORS, CONDUCTORS[1:]):
        l2n.connect(regions[lower])
        l2n.connect(regions[lower], regions[upper])
    l2n.connect(regions[CONDUCTORS[-1]])
    l2n.extract_netlist()
    return l2n, regions


def probe(l2n, region, point):
    """The net under a point as its subcircuit path, circuit and cluster, or None.

    A net that stays inside a pad is one net of that pad's circuit for every
    instance of the pad, so only the path tells two pads apart.
    """
    path = []
    net = l2n.probe_net(region, point, path)
    if net is None:
        return None
    if any(subcircuit is None for subcircuit in path):
        raise RingError(f"the net at {um(point.x)}, {um(point.y)} lies in an instance that the netlist lacks")
    return tuple(subcircuit.id() for subcircuit in path), net.circuit().cell_index, net.cluster_id


def read_labels(layout, top, table, pads, placed, keys, l2n, regions):
    """Every label of a pad or a slice with its expected net and the extracted net under it."""
    columns = {x: index for index, (x, _y, _pad) in enumerate(pads)}
    labels, skipped = [], collections.Counter()
    for metal in METALS:
        for kind in ("text", "label"):
            pair = table.get(f"{metal}.{kind}")
            if pair is None:
                continue
            shapes = db.RecursiveShapeIterator(layout, top, layout.layer(*pair))
            shapes.shape_flags = db.Shapes.STexts
            while not shapes.at_end():
                text = shapes.shape().text
                point = text.transformed(shapes.trans()).position()
                path, cell = shapes.path(), shapes.cell().name
                shapes.next()
                if len(path) != 1:
                    skipped["of the top cell" if not path else "inside the pads' subcells"] += 1
                    continue
                origin = path[0].inst().trans.disp
                where = f"{text.string} of {cell} at {um(point.x)}, {um(point.y)} on {metal}.{kind}"
                if (origin.x, origin.y) in placed:
                    owner, _cell, column, _row = placed[(origin.x, origin.y)]
                    key = keys.get((owner, text.string))
                    if key is None:
                        raise RingError(f"label {where} is no pin of {cell}")
                else:
                    owner, column = None, columns[origin.x]
                    key = ("supply", text.string) if text.string in SUPPLIES else ("pad", column, text.string)
                net = probe(l2n, regions[metal], point)
                labels.append(Label(text.string, key, column, owner, where, net))
    return labels, skipped


def core_edges(instances, placed, templates, keys, l2n, regions):
    """A probe on Metal2 of every open pin at the top of each column, 1 nm below the column's core edge."""
    origins = {name: origin for origin, (name, _cell, _column, _row) in placed.items()}
    tops = {column: (name, cell) for name, cell, column, _row in instances}
    probes = []
    for column, (name, cell) in sorted(tops.items()):
        template = templates[cell]
        x0, y0 = origins[name]
        edge = y0 + round(template.height * 1000)
        for pin, pin_column in PORT_COLUMNS[cell].items():
            if PORT_EDGES.get(cell, {}).get(pin) == "lower":
                continue
            x = x0 + round(sum(template.column_box(pin_column)) / 2 * 1000)
            net = probe(l2n, regions["Metal2"], db.Point(x, edge - 1))
            where = f"{pin} of {cell} at the core edge, {um(x)}, {um(edge)} on Metal2"
            probes.append(Label(f"{pin} at the core edge", keys[(name, pin)], column, name, where, net))
    return probes


def judge(labels, keys, titles, pads, instances):
    """Findings by supply name or column number, and notes."""
    problems, notes = collections.defaultdict(list), []

    def blame(key, column, from_slice, message):
        targets = ([key[1]] if key[0] == "supply" else []) + ([column] if key[0] != "supply" or from_slice else [])
        for target in targets:
            if message not in problems[target]:
                problems[target].append(message)

    # Find opens
    by_key = collections.defaultdict(list)
    for label in labels:
        by_key[label.key].append(label)
    for key, group in by_key.items():
        probed = [label for label in group if label.net is not None]
        anchor = [label for label in probed if label.owner is None] or probed
        main = collections.Counter(label.net for label in anchor).most_common(1)[0][0] if anchor else None
        for label in group:
            if label.net is None and label.owner is None:
                notes.append(f"ring: note, the kit's label {label.where} lies on no metal of its layer and is not traced")
            elif label.net is None:
                blame(key, label.column, True, f"open: {label.where} lies on no metal of its layer")
            elif label.net != main:
                blame(key, label.column, label.owner is not None, f"open: {label.where} is apart from {titles.get(key, key)}")

    # Require every slice and pad label
    for name, cell, column, row in instances:
        for pin in [*PORT_COLUMNS[cell], *SLICE_SUPPLIES]:
            if not any(label.owner == name and label.text == pin and label.net is not None for label in labels):
                blame(keys[(name, pin)], column, True, f"open: {cell} in row {row} has no {pin} label on metal")
    for column, (_x, _y, pad) in enumerate(pads):
        for key in [("supply", net) for net in SUPPLIES] + sorted({key for key in keys.values() if key[:2] == ("pad", column)}):
            if not any(label.owner is None and label.column == column and label.key == key and label.net is not None
                       for label in labels):
                blame(key, column, False, f"open: {pad} has no {key[-1]} label on metal")

    # Find shorts
    by_net = collections.defaultdict(set)
    for label in labels:
        if label.net is not None:
            by_net[label.net].add(label.key)
    joins = collections.defaultdict(set)
    for found in by_net.values():
        kinds = {("supply", PERMITTED.get(key[1], key[1])) if key[0] == "supply" else key for key in found}
        if len(kinds) > 1:
            message = f"short: {' and '.join(sorted(titles.get(key, str(key)) for key in found))} on one net"
            for key in found:
                blame(key, key[1], False, message)
        for key in found:
            if key[0] == "supply":
                joins[key[1]] |= {other[1] for other in found if other[0] == "supply" and other != key}
    return problems, notes, joins, len(by_net)


def trace(gds_path, template=None):
    """Lines and failures of the metal trace of the merged ring, on the InOut pad's template unless one is given."""
    layout, top = read_gds(gds_path, RING)
    template = template or build_template(load_rules())
    rules = template.rules
    table = kit.layer_table()
    macros = parse_lef(kit.io_lef())
    pads, placed = find_columns(top, macros, template)
    instances = sorted(placed.values(), key=lambda item: (item[2], item[3]))
    templates = slice_templates(rules, instances, template, macros)
    keys, titles = slice_keys(instances, pads, macros, templates)
    for column, (_x, _y, pad) in enumerate(pads):
        for pin in pin_columns(macros, pad):
            titles.setdefault(("pad", column, pin), f"{pad} {pin} in column {column}")
    l2n, regions = extract(layout, top, table)
    labels, skipped = read_labels(layout, top, table, pads, placed, keys, l2n, regions)
    probes = core_edges(instances, placed, templates, keys, l2n, regions)
    problems, notes, joins, net_count = judge(labels + probes, keys, titles, pads, instances)

    # Report each supply and column
    lines = list(notes)
    for net in SUPPLIES:
        found = problems[net]
        count = sum(label.key == ("supply", net) for label in labels)
        joined = f", joined to {' and '.join(sorted(joins[net]))} (permitted)" if joins[net] and not found else ""
        verdict = f"FAIL, {plural(len(found), 'finding')}" if found else f"ok, one net{joined}"
        lines.append(f"ring: supply {net} {verdict}, {plural(count, 'label')}")
        lines += [f"ring:   {message}" for message in found]
    for column, (_x, _y, pad) in enumerate(pads):
        cells = [cell for _name, cell, number, _row in instances if number == column]
        column_keys = {key for key in keys.values() if key[0] != "supply" and key[1] == column}
        to_pad = sorted(key[2] for key in column_keys if key[0] == "pad")
        found = problems[column]
        verdict = f"FAIL, {plural(len(found), 'finding')}" if found else "ok"
        lines.append(f"ring: column {column} {pad} ({', '.join(cells) or 'no slices'}) {verdict}, "
                     f"{plural(len(column_keys), 'slice net')}, {' '.join(to_pad) or 'none'} joined to the pad")
        lines += [f"ring:   {message}" for message in found]
    for where, number in sorted(skipped.items()):
        lines.append(f"ring: note, {number} labels {where} are not traced")

    findings = {message for found in problems.values() for message in found}
    opens = sum(message.startswith("open") for message in findings)
    summary = (f"{len(pads)} columns and {len(SUPPLIES)} supplies, {len(labels)} labels and "
               f"{len(probes)} core-edge probes on {net_count} nets")
    if findings:
        lines.append(f"ring: trace FAIL, {plural(opens, 'open')} and {plural(len(findings) - opens, 'short')} in {summary}")
    else:
        lines.append(f"ring: trace PASS, {summary}")
    return lines, len(findings)


def run(report_path, gds_path):
    print(f"ring: reading {report_path} and the markers beside it")
    marker_lines, marker_failures = check_markers(report_path, gds_path)
    for line in marker_lines:
        print(line)
    print(f"ring: tracing {gds_path}")
    trace_lines, trace_failures = trace(gds_path)
    for line in trace_lines:
        print(line)
    if marker_failures or trace_failures:
        print(f"ring: FAIL, {plural(marker_failures, 'marker')} and {plural(trace_failures, 'trace finding')}")
        return 1
    print("ring: PASS, every marker has its twin in pad_row away from the slices, and the trace is clean")
    return 0


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m driverslice.checks.ring")
    parser.add_argument("--report", required=True, help="report.json of signoff run signoff/ring_segment.toml")
    parser.add_argument("--gds", required=True, help="ring_segment.gds, with pad_row.gds beside it")
    args = parser.parse_args(argv)
    try:
        return run(args.report, args.gds)
    except (RingError, kit.KitError, PadError, RuleError, TemplateError) as error:
        print(f"ring: FAIL, {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
