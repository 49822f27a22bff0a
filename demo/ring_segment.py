# Pad-ring segment demonstrator
import argparse
import os
import sys

import klayout.db as db

from driverslice import kit
from driverslice.geometry import Drawing, cut_edges, new_layout, snap, write_gds
from driverslice.rules import load_rules
from driverslice.slices import PORT_COLUMNS, PORT_EDGES, build_slice, home_pad
from driverslice.template import SPINE_CENTRES, build_template

# Pads edge to edge, each with its column of slices from the pad edge up.
# Only the InOut pads have pins where the logic slices have theirs, so the
# other columns hold slices without logic, and the analog pad's padres pin
# takes the secondary clamp drawn for it.
RING = (
    ("sg13g2_IOPadInOut4mA", ("slice_inv_x4", "slice_tap")),
    ("sg13g2_IOPadIn", ("slice_tap", "slice_rail")),
    ("sg13g2_IOPadAnalog", ("slice_esd2",)),
    ("sg13g2_IOPadVdd", ("slice_tap",)),
    ("sg13g2_IOPadVss", ("slice_rail",)),
    ("sg13g2_IOPadInOut16mA", ("slice_nand2_x2", "slice_tap")),
    ("sg13g2_IOPadInOut16mA", ("slice_inv_x2", "slice_tap")),
    ("sg13g2_IOPadInOut16mA", ("slice_inv_x8", "slice_tap")),
    ("sg13g2_IOPadInOut16mA", ("slice_nand2_x4", "slice_tap")),
    ("sg13g2_IOPadInOut16mA", ("slice_oen", "slice_tap")),
    ("sg13g2_IOPadInOut16mA", ("slice_rxbuf", "slice_tap")),
)

# Pad supply bands at the core edge, in pad coordinates
VSS_METAL4_TOP = 178.0
VDD_METAL3 = (160.0, 178.0)
TIE_OVERLAP = 1.0

# Labels of the top cell: net, layer, x, y in the coordinates of the first pad
SUPPLY_LABELS = (
    ("vdd", "metal3_text", 40.915, 171.495),
    ("vss", "metal3_text", 42.56, 152.075),
    ("iovdd", "metal3_text", 41.325, 81.805),
)

# Pad pins that the ring brings out, at the pads' own label positions
PAD_LABELS = {
    "sg13g2_IOPadInOut4mA": (("pad", 47.775, 2.06),),
    "sg13g2_IOPadIn": (("pad", 36.475, 1.765), ("pad_p2c", 39.955, 169.59)),
    "sg13g2_IOPadAnalog": (("pad", 40.0, 1.5), ("padres", 57.605, 163.59)),
    "sg13g2_IOPadInOut16mA": (("pad", 40.0, 1.5),),
}


def load_pads(layout, names):
    """Copy the kit's pad cells into the layout and return them by name."""
    source = db.Layout()
    source.read(kit.io_gds())
    cells = {}

    # Copy a repeated pad once, because a second copy would be named PAD$1
    for name in dict.fromkeys(names):
        pad = source.cell(name)
        if pad is None:
            raise kit.KitError(f"pad {name} is not in {kit.io_gds()}")
        target = layout.create_cell(name)
        target.copy_tree(pad)
        cells[name] = target
    return cells


def draw_ties(drawing, template, x0, pad_height):
    """Tie the spines of a column to the pad's supply bands below the pad edge."""
    r = template.rules

    # VSS spine down onto the pad's Metal4 vss band
    left, right = template.spine_box("VSS")
    drawing.box("metal4", snap(x0 + left), snap(VSS_METAL4_TOP - TIE_OVERLAP), snap(x0 + right), pad_height)

    # VDD spine stops short of that band and drops to the Metal3 vdd band by Via3
    left, right = template.spine_box("VDD")
    spine_bottom = snap(VSS_METAL4_TOP + r["M4.b"])
    tab_top = snap(pad_height + template.strap("VSS")[0] - r["M3.b"])
    drawing.box("metal4", snap(x0 + left), spine_bottom, snap(x0 + right), pad_height)
    drawing.box("metal3", snap(x0 + left), snap(VDD_METAL3[1] - TIE_OVERLAP), snap(x0 + right), tab_top)
    size = r["V3.a"]
    for x in cut_edges(x0 + left + r["V3.c1"], x0 + right - r["V3.c1"], size, r["V3.b"]):
        for y in cut_edges(spine_bottom + r["V3.c1"], tab_top - r["V3.c1"], size, r["V3.b"]):
            drawing.box("via3", x, y, snap(x + size), snap(y + size))


def build(with_slices=True):
    rules = load_rules()
    template = build_template(rules)
    templates = {}
    pitch = template.pads.pitch
    pad_height = template.pads.height
    layout = new_layout()
    pads = load_pads(layout, [pad for pad, _column in RING])
    top = layout.create_cell("ring_segment" if with_slices else "pad_row")
    drawing = Drawing(layout, top, kit.layers())
    slices = {}
    labels = column_labels()

    for index, (pad, column) in enumerate(RING):
        x0 = index * pitch
        top.insert(db.DCellInstArray(pads[pad].cell_index(), db.DTrans(db.DVector(x0, 0))))
        for pin, x, y in PAD_LABELS.get(pad, ()):
            drawing.label("metal2_text", f"{labels[index]}_{pin}", snap(x0 + x), y)
        if not with_slices:
            continue
        for row, name in enumerate(column):
            if name not in slices:
                # Draw each slice on the template of its own pad
                slice_pad = home_pad(name)
                if slice_pad not in templates:
                    templates[slice_pad] = build_template(rules, slice_pad)
                slices[name] = build_slice(name, templates[slice_pad], layout=layout)[1]
            offset = db.DVector(x0, pad_height + row * template.height)
            top.insert(db.DCellInstArray(slices[name].cell_index(), db.DTrans(offset)))
        draw_ties(drawing, template, x0, pad_height)

        # Label the open pins at the top of the column
        cell = column[-1]
        top_template = templates[home_pad(cell)]
        y_top = snap(pad_height + len(column) * template.height - 0.1)
        for pin, pin_column in PORT_COLUMNS[cell].items():
            if PORT_EDGES.get(cell, {}).get(pin) == "lower":
                continue
            centre = snap(x0 + sum(top_template.column_box(pin_column)) / 2)
            drawing.label("metal2_text", f"{labels[index]}_{pin_column}", centre, y_top)

    for net, layer, x, y in SUPPLY_LABELS:
        drawing.label(layer, net, x, y)
    return layout, top


def column_labels(ring=RING):
    """Net prefix of each column, from its pad, with _2, _3 on the repeats of a pad."""
    labels, seen = [], {}
    for pad, _column in ring:
        seen[pad] = seen.get(pad, 0) + 1
        name = pad.replace("sg13g2_IOPad", "").lower()
        labels.append(name if seen[pad] == 1 else f"{name}_{seen[pad]}")
    return labels


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ring_segment")
    parser.add_argument("--out", default="build/demo")
    args = parser.parse_args(argv)
    for with_slices in (True, False):
        layout, top = build(with_slices)
        path = os.path.join(args.out, f"{top.name}.gds")
        write_gds(layout, top, path)
        print(f"demo: {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
