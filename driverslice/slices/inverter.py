# Inverter slices
from dataclasses import dataclass

from driverslice.geometry import snap
from driverslice.primitives import mos_stack, stack_length
from driverslice.slices.common import SliceError, column_input, column_output, inverter_strips, split_column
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
    column_left = t.column_box("c2p")[0]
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
    bar_centre = column_input(drawing, t, nmos.gates[0], "c2p")

    # Sources to the rails, drains joined across the bar
    drains = inverter_strips(drawing, t, nmos, pmos)

    # Output bar on Metal2 from the drains to the c2p column
    y_out = column_output(drawing, t, nmos, drains, "c2p")
    split_column(drawing, t, "c2p", ("Y", y_out), ("A", bar_centre))
