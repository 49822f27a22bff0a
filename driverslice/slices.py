# Slices
from dataclasses import dataclass

from driverslice import kit
from driverslice.geometry import Drawing, new_layout, snap, snap_up
from driverslice.primitives import contact_row, mos_stack, stack_length, tap_strip
from driverslice.template import draw_template, pin_column


class SliceError(Exception):
    pass


@dataclass
class InverterSize:
    fingers: int
    nmos_width: float
    pmos_width: float
    length: float = 0.13


INVERTERS = {
    "slice_inv_x4": InverterSize(4, 0.74, 1.12),
}

FEEDTHROUGHS = {
    "slice_inv": ("c2p_en", "p2c"),
    "slice_tap": ("c2p", "c2p_en", "p2c"),
    "slice_rail": ("c2p", "c2p_en", "p2c"),
}


def via1_pad(drawing, rules, x_centre, y_centre, metal1=True, metal2=True):
    """One Via1 cut with square landing pads on Metal1 and Metal2."""
    size = rules["V1.a"]
    left = snap(x_centre - size / 2)
    bottom = snap(y_centre - size / 2)
    drawing.box("via1", left, bottom, left + size, bottom + size)
    if metal1:
        # Stretch a lone pad in y until it meets the Metal1 area rule
        enclosure = rules["V1.c1"]
        width = size + 2 * enclosure
        height = max(size + 2 * rules["V1.c"], snap_up(rules["M1.d"] / width))
        drawing.box("metal1", left - enclosure, snap(y_centre - height / 2), left + size + enclosure,
                    snap(y_centre - height / 2) + height)
    if metal2:
        enclosure = rules["V2.c1"]
        drawing.box("metal2", left - enclosure, bottom - enclosure, left + size + enclosure,
                    bottom + size + enclosure)


def draw_inverter(drawing, template, size):
    t = template
    r = t.rules
    y = t.y
    draw_template(drawing, t, FEEDTHROUGHS["slice_inv"])

    if size.nmos_width > t.nmos_row or size.pmos_width > t.pmos_row:
        raise SliceError("finger width exceeds the template's device row")

    # Place the stacks left of the c2p column, clear of its gate contact
    column_left, column_right = t.column_box("c2p")
    length = stack_length(r, size.fingers, size.length)
    right = snap(column_left - r["Cnt.a"] - 2 * r["M1.b"])
    left = snap(right - length)
    if left < t.side["activ"].value:
        raise SliceError("the stacks do not fit left of the c2p column")

    nmos_bottom = snap(y["nmos_top"] - size.nmos_width)
    nmos = mos_stack(drawing, r, "sg13_lv_nmos", size.fingers, size.nmos_width, size.length,
                     left, nmos_bottom, gate_top=y["bar"])
    pmos = mos_stack(drawing, r, "sg13_lv_pmos", size.fingers, size.pmos_width, size.length,
                     left, y["pmos"], gate_bottom=y["bar_top"])

    # Gate bar with its contact under the c2p column
    centre = snap((column_left + column_right) / 2)
    bar_right = snap(centre + r["Cnt.a"] / 2 + r["Cnt.d"])
    drawing.box("gatpoly", nmos.gates[0], y["bar"], bar_right, y["bar_top"])
    contact_row(drawing, r, snap(bar_right - r["Cnt.a"] - 2 * r["Cnt.d"]), bar_right, y["bar"], below="gatpoly")
    bar_centre = snap((y["bar"] + y["bar_top"]) / 2)
    via1_pad(drawing, r, centre, bar_centre)

    # Sources to the rails, drains joined across the bar
    vss_top = t.rail("VSS")[1]
    vdd_bottom = t.rail("VDD")[0]
    half = r["Cnt.a"] / 2
    drains = []
    for index, x in enumerate(nmos.strips):
        left_edge, right_edge = snap(x - half), snap(x + half)
        if index % 2 == 0:
            drawing.box("metal1", left_edge, vss_top, right_edge, nmos.strip_top)
            drawing.box("metal1", left_edge, pmos.strip_bottom, right_edge, vdd_bottom)
        else:
            drawing.box("metal1", left_edge, nmos.strip_bottom, right_edge, pmos.strip_top)
            drains.append(x)

    # Output bar on Metal2 from the drains to the c2p column
    y_out = snap(max((nmos.bottom + nmos.top) / 2, vss_top + t.keepout + r["V1.a"] / 2))
    for x in drains:
        via1_pad(drawing, r, x, y_out, metal2=False)
    pad = snap(r["V1.a"] / 2 + r["V2.c1"])
    drawing.box("metal2", snap(drains[0] - pad), snap(y_out - pad), column_right, snap(y_out + pad))

    # Pin columns: Y from the pad edge, A from the core edge
    pin_column(drawing, t, "c2p", "Y", 0, snap(y_out + pad))
    pin_column(drawing, t, "c2p", "A", snap(bar_centre - pad), t.height)
    gap = snap(bar_centre - pad) - snap(y_out + pad)
    if gap < r["M2.b"]:
        raise SliceError(f"A and Y columns are {gap} um apart, under M2.b")


def draw_tap(drawing, template):
    t = template
    r = t.rules
    y = t.y
    draw_template(drawing, t, FEEDTHROUGHS["slice_tap"])

    # Extra ptap in the nmos row and ntap in the pmos row, strapped to the rails
    ptap = t.side["ptap"].value
    ntap = t.side["ntap"].value
    for kind, side, bottom, rail in (("ptap1", ptap, y["nmos"], "VSS"), ("ntap1", ntap, y["pmos"], "VDD")):
        tap_strip(drawing, r, kind, side, snap(t.width - side), bottom)
        if kind == "ptap1":
            # Join the implant to the rail's ptap, closer than pSD.b allows apart
            drawing.box("psd", snap(side - r["pSD.c1"]), snap(y["ptap_top"]), snap(t.width - side + r["pSD.c1"]), bottom)
        for x in (snap(t.width * 0.25), snap(t.width * 0.75)):
            rail_bottom, rail_top = t.rail(rail)
            if rail == "VSS":
                drawing.box("metal1", x - 1.0, rail_top, x + 1.0, snap(bottom + r["Cnt.c"] + r["Cnt.a"]))
            else:
                drawing.box("metal1", x - 1.0, snap(bottom + r["Cnt.c"]), x + 1.0, rail_bottom)


def draw_rail(drawing, template):
    draw_template(drawing, template, FEEDTHROUGHS["slice_rail"])


SLICES = {
    "slice_inv_x4": lambda drawing, template: draw_inverter(drawing, template, INVERTERS["slice_inv_x4"]),
    "slice_tap": draw_tap,
    "slice_rail": draw_rail,
}


def build_slice(name, template, cell_name=None, layout=None):
    if name not in SLICES:
        raise SliceError(f"unknown slice {name}")
    layout = layout or new_layout()
    cell = layout.create_cell(cell_name or name)
    drawing = Drawing(layout, cell, kit.layers())
    SLICES[name](drawing, template)
    drawing.box("boundary", 0, 0, template.width, template.height)
    return layout, cell
