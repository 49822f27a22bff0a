# Shared slice drawing
from driverslice.geometry import snap, snap_up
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


def split_column(drawing, template, column, y_out, y_in):
    """Y from the pad edge up to the output bar, A from the input via up to the core edge."""
    rules = template.rules
    pad = snap(rules["V1.a"] / 2 + rules["V2.c1"])
    pin_column(drawing, template, column, "Y", 0, snap(y_out + pad))
    pin_column(drawing, template, column, "A", snap(y_in - pad), template.height)
    gap = snap(y_in - pad) - snap(y_out + pad)
    if gap < rules["M2.b"]:
        raise SliceError(f"A and Y columns are {gap} um apart, under M2.b")
