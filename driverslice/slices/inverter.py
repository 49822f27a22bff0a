# Inverter slices
from dataclasses import dataclass

from driverslice.geometry import snap
from driverslice.primitives import contact_row, mos_stack, stack_length
from driverslice.slices.common import SliceError, split_column, via1_pad
from driverslice.template import draw_template


@dataclass
class InverterSize:
    fingers: int
    nmos_width: float
    pmos_width: float
    length: float = 0.13


# The nmos fingers are 0.80 um at every drive. The pmos fingers are sized on
# the timing bench's sweep of input edges at tt and ss, so that rise and fall
# balance there: the output wire to the c2p column is the same at every drive,
# so the weakest drive needs relatively wider pmos fingers.
INVERTERS = {
    "slice_inv_x2": InverterSize(2, 0.80, 1.20),
    "slice_inv_x4": InverterSize(4, 0.80, 1.12),
    "slice_inv_x8": InverterSize(8, 0.80, 1.12),
}

FEEDTHROUGHS = ("c2p_en", "p2c")


def draw_inverter(drawing, template, size):
    t = template
    r = t.rules
    y = t.y
    draw_template(drawing, t, FEEDTHROUGHS)

    if size.nmos_width > t.widest("sg13_lv_nmos") or size.pmos_width > t.widest("sg13_lv_pmos"):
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

    split_column(drawing, t, "c2p", y_out, bar_centre)
