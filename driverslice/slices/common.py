# Shared slice drawing
from driverslice.geometry import snap, snap_up
from driverslice.primitives import contact_row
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


def split_column(drawing, template, column, y_out, y_in, input_pin="A", output_pin="Y"):
    """The output pin from the pad edge up to the output bar, the input pin from the input via up to the core edge."""
    rules = template.rules
    pad = snap(rules["V1.a"] / 2 + rules["V2.c1"])
    pin_column(drawing, template, column, output_pin, 0, snap(y_out + pad))
    pin_column(drawing, template, column, input_pin, snap(y_in - pad), template.height)
    gap = snap(y_in - pad) - snap(y_out + pad)
    if gap < rules["M2.b"]:
        raise SliceError(f"{input_pin} and {output_pin} columns are {gap} um apart, under M2.b")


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


def column_output(drawing, template, nmos, drains, column):
    """Via1 on each drain and a Metal2 bar out to the column; returns the bar's centre in y."""
    r = template.rules
    vss_top = template.rail("VSS")[1]
    y_out = snap(max((nmos.bottom + nmos.top) / 2, vss_top + template.keepout + r["V1.a"] / 2))
    for x in drains:
        via1_pad(drawing, r, x, y_out, metal2=False)
    pad = snap(r["V1.a"] / 2 + r["V2.c1"])
    drawing.box("metal2", snap(drains[0] - pad), snap(y_out - pad), template.column_box(column)[1], snap(y_out + pad))
    return y_out
