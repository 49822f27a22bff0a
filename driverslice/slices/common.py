# Shared slice drawing
from dataclasses import dataclass

from driverslice.geometry import snap, snap_up
from driverslice.primitives import contact_row, mos_stack, stack_length
from driverslice.template import pin_column


class SliceError(Exception):
    pass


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


def split_column(drawing, template, column, lower, upper):
    """Two pins on one column: lower = (pin, y of its via) from the pad edge up, upper = (pin, y) up to the core edge."""
    rules = template.rules
    pad = snap(rules["V1.a"] / 2 + rules["V2.c1"])
    (lower_pin, lower_y), (upper_pin, upper_y) = lower, upper
    pin_column(drawing, template, column, lower_pin, 0, snap(lower_y + pad))
    pin_column(drawing, template, column, upper_pin, snap(upper_y - pad), template.height)
    gap = snap(upper_y - pad) - snap(lower_y + pad)
    if gap < rules["M2.b"]:
        raise SliceError(f"{upper_pin} and {lower_pin} columns are {gap} um apart, under M2.b")


def inverter_strips(drawing, template, nmos, pmos):
    """Even strips to the rails, odd strips joined across the bar; returns the x of each drain."""
    vss_top = template.rail("VSS")[1]
    vdd_bottom = template.rail("VDD")[0]
    half = template.rules["Cnt.a"] / 2
    drains = []
    for index, x in enumerate(nmos.strips):
        left_edge, right_edge = snap(x - half), snap(x + half)
        if index % 2 == 0:
            drawing.box("metal1", left_edge, vss_top, right_edge, nmos.strip_top)
            drawing.box("metal1", left_edge, pmos.strip_bottom, right_edge, vdd_bottom)
        else:
            drawing.box("metal1", left_edge, nmos.strip_bottom, right_edge, pmos.strip_top)
            drains.append(x)
    return drains


def column_input(drawing, template, gate_left, column):
    """Gate bar from gate_left to a contact and Via1 under the column's centre; returns the bar's centre in y."""
    r = template.rules
    y = template.y
    centre = snap(sum(template.column_box(column)) / 2)
    bar_right = snap(centre + r["Cnt.a"] / 2 + r["Cnt.d"])
    drawing.box("gatpoly", gate_left, y["bar"], bar_right, y["bar_top"])
    contact_row(drawing, r, snap(bar_right - r["Cnt.a"] - 2 * r["Cnt.d"]), bar_right, y["bar"], below="gatpoly")
    bar_centre = snap((y["bar"] + y["bar_top"]) / 2)
    via1_pad(drawing, r, centre, bar_centre)
    return bar_centre


def column_output(drawing, template, stack, drains, column, rail="VSS"):
    """Via1 on each drain and a Metal2 bar out to the column, across the stack's row next to rail; returns the bar's centre in y."""
    r = template.rules
    centre = (stack.bottom + stack.top) / 2
    if rail == "VSS":
        y_out = snap(max(centre, template.rail("VSS")[1] + template.keepout + r["V1.a"] / 2))
    else:
        y_out = snap(min(centre, template.rail("VDD")[0] - template.keepout - r["V1.a"] / 2))
    for x in drains:
        via1_pad(drawing, r, x, y_out, metal2=False)
    pad = snap(r["V1.a"] / 2 + r["V2.c1"])
    drawing.box("metal2", snap(drains[0] - pad), snap(y_out - pad), template.column_box(column)[1], snap(y_out + pad))
    return y_out


@dataclass
class Stage:
    fingers: int
    nmos_width: float
    pmos_width: float
    length: float = 0.13


@dataclass
class Path:
    first: Stage
    second: Stage


def draw_path(drawing, template, path, column, input_pin, output_pin, output_rail="VSS"):
    """Two inverters left of a column: the first takes input_pin there, the second drives output_pin there.

    With output_rail VSS the output bar crosses the nmos row and output_pin
    reaches the pad edge; with VDD it crosses the pmos row and output_pin
    reaches the core edge.
    """
    t = template
    r = t.rules
    y = t.y
    for stage in (path.first, path.second):
        if stage.nmos_width > t.widest("sg13_lv_nmos") or stage.pmos_width > t.widest("sg13_lv_pmos"):
            raise SliceError("finger width exceeds the template's device row")

    # Place the first stage next to the column and the second left of it
    column_left = t.column_box(column)[0]
    first_right = snap(column_left - r["Cnt.a"] - 2 * r["M1.b"])
    first_left = snap(first_right - stack_length(r, path.first.fingers, path.first.length))
    second_right = snap(first_left - r["Act.b"])
    second_left = snap(second_right - stack_length(r, path.second.fingers, path.second.length))
    if second_left < t.side["activ"].value:
        raise SliceError(f"the stacks do not fit left of the {column} column")

    stacks = []
    for stage, left in ((path.first, first_left), (path.second, second_left)):
        nmos = mos_stack(drawing, r, "sg13_lv_nmos", stage.fingers, stage.nmos_width, stage.length,
                         left, snap(y["nmos_top"] - stage.nmos_width), gate_top=y["bar"])
        pmos = mos_stack(drawing, r, "sg13_lv_pmos", stage.fingers, stage.pmos_width, stage.length,
                         left, y["pmos"], gate_bottom=y["bar_top"])
        stacks.append((nmos, pmos, inverter_strips(drawing, t, nmos, pmos)))
    (first_nmos, _, first_drains), (second_nmos, second_pmos, second_drains) = stacks

    # First stage gates from the column
    bar_centre = column_input(drawing, t, first_nmos.gates[0], column)

    # Second stage gates to a contact at the first stage's left end, clear
    # of its gates by Gat.b, joined on Metal1 to the first stage's drains
    contact = first_left
    poly_half = snap(r["Cnt.a"] / 2 + r["Cnt.d"])
    if first_nmos.gates[0] - (contact + poly_half) < r["Gat.b"]:
        raise SliceError("the second stage's gate contact is closer than Gat.b to the first stage's gates")
    drawing.box("gatpoly", second_nmos.gates[0], y["bar"], snap(contact + poly_half), y["bar_top"])
    contact_row(drawing, r, snap(contact - poly_half), snap(contact + poly_half), y["bar"], below="gatpoly")
    cut_bottom = snap(y["bar"] + r["Cnt.d"])
    drawing.box("metal1", snap(contact - r["Cnt.a"] / 2), cut_bottom, snap(first_drains[-1] + r["Cnt.a"] / 2),
                snap(cut_bottom + r["Cnt.a"]))

    # Output bar from the second stage's drains
    if output_rail == "VSS":
        y_out = column_output(drawing, t, second_nmos, second_drains, column)
        split_column(drawing, t, column, (output_pin, y_out), (input_pin, bar_centre))
    else:
        y_out = column_output(drawing, t, second_pmos, second_drains, column, "VDD")
        split_column(drawing, t, column, (input_pin, bar_centre), (output_pin, y_out))
