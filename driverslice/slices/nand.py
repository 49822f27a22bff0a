# NAND2 slices
from dataclasses import dataclass

from driverslice.geometry import snap
from driverslice.primitives import contact_row, mos_stack, stack_length
from driverslice.slices.common import SliceError, split_column, via1_pad
from driverslice.template import draw_template, pin_column


@dataclass
class NandSize:
    nmos_width: float
    pmos_width: float
    units: int = 1
    length: float = 0.13


# Units of four fingers, ordered B A A B in both stacks, two fingers an input
# in each unit. The nmos fingers fill their row and the pmos fingers are
# narrower than the kit's, so that the series pair pulls down about as fast as
# one pmos finger pulls up.
NANDS = {
    "slice_nand2_x2": NandSize(0.92, 0.9),
    "slice_nand2_x4": NandSize(0.92, 0.9, units=2),
}

FEEDTHROUGHS = ("p2c",)


def draw_nand2(drawing, template, size):
    """NAND2 of one or more units, the A fingers inside each unit and the B fingers outside.

    In unit k the nmos strips 4k to 4k + 4 are VSS, n1, Y, n1, VSS and the pmos
    strips VDD, Y, VDD, Y, VDD; neighbouring units share their rail strip.
    The n1 strips are joined by a Metal2 bar below the output bar. The A gates
    of each unit share a bar between the rows and the B gates a bar above the
    pmos stack, so neither bar crosses the other.
    """
    t = template
    r = t.rules
    y = t.y
    draw_template(drawing, t, FEEDTHROUGHS)
    pin_column(drawing, t, "c2p_en", "B", 0, t.height)

    if size.nmos_width > t.widest("sg13_lv_nmos") or size.pmos_width > t.widest("sg13_lv_pmos"):
        raise SliceError("finger width exceeds the template's device row")
    if size.units < 1:
        raise SliceError("a NAND2 needs at least one unit")

    # Place the stacks left of the c2p column
    fingers = 4 * size.units
    column_left, column_right = t.column_box("c2p")
    right = snap(column_left - r["Cnt.a"] - 2 * r["M1.b"])
    left = snap(right - stack_length(r, fingers, size.length))
    if left < t.side["activ"].value:
        raise SliceError("the stacks do not fit left of the c2p column")

    nmos_bottom = snap(y["nmos_top"] - size.nmos_width)
    nmos = mos_stack(drawing, r, "sg13_lv_nmos", fingers, size.nmos_width, size.length,
                     left, nmos_bottom, gate_top=y["bar"])
    pmos = mos_stack(drawing, r, "sg13_lv_pmos", fingers, size.pmos_width, size.length,
                     left, y["pmos"], gate_bottom=y["bar_top"])
    gates = nmos.gates
    strips = nmos.strips
    half = r["Cnt.a"] / 2
    pad = snap(r["V1.a"] / 2 + r["V2.c1"])
    units = [4 * unit for unit in range(size.units)]
    b_gates = [gates[first + index] for first in units for index in (0, 3)]
    rails = strips[0::4]
    n1 = [strips[first + index] for first in units for index in (1, 3)]
    outputs = strips[2::4]

    # A bar of each unit between the rows, B fingers run through
    for first in units:
        drawing.box("gatpoly", gates[first + 1], y["bar"], gates[first + 2] + size.length, y["bar_top"])
    for gate in b_gates:
        drawing.box("gatpoly", gate, y["bar"], gate + size.length, y["bar_top"])

    # A contact on each bar, joined on Metal1 and routed to the c2p column
    for x in outputs:
        contact_row(drawing, r, snap(x - half - r["Cnt.d"]), snap(x + half + r["Cnt.d"]),
                    y["bar"], below="gatpoly")
    bar_centre = snap((y["bar"] + y["bar_top"]) / 2)
    centre = snap((column_left + column_right) / 2)
    cut_bottom = snap(y["bar"] + r["Cnt.d"])
    drawing.box("metal1", outputs[0], cut_bottom, centre, snap(cut_bottom + r["Cnt.a"]))
    via1_pad(drawing, r, centre, bar_centre)

    # B bar above the pmos stack, its contact right of the stack
    pmos_gate_top = snap(pmos.top + r["Gat.c"])
    b_bar = snap(pmos_gate_top + r["Gat.b"])
    b_bar_top = snap(b_bar + r["Gat.a"])
    vdd_bottom = t.rail("VDD")[0]
    b_centre_y = snap(vdd_bottom - t.keepout - r["V1.a"] / 2)
    b_centre_x = snap(strips[-1] + half + r["M1.b"] + r["M1.c1"] + half)
    poly_half = snap(half + r["Cnt.d"])
    for gate in b_gates:
        drawing.box("gatpoly", gate, pmos_gate_top, gate + size.length, b_bar_top)
    drawing.box("gatpoly", b_gates[0], b_bar, b_centre_x, b_bar_top)
    drawing.box("gatpoly", snap(b_centre_x - poly_half), snap(b_centre_y - poly_half),
                snap(b_centre_x + poly_half), snap(b_centre_y + poly_half))
    drawing.box("cont", snap(b_centre_x - half), snap(b_centre_y - half), snap(b_centre_x + half),
                snap(b_centre_y + half))
    b_column = snap(sum(t.column_box("c2p_en")) / 2)
    drawing.box("metal1", snap(b_centre_x - half - r["M1.c1"]), snap(b_centre_y - half), b_column,
                snap(b_centre_y + half))
    via1_pad(drawing, r, b_column, b_centre_y)
    if b_bar_top + r["Gat.d"] > y["ntap"]:
        raise SliceError("the B bar reaches the ntap strip")

    # Rail strips: every fourth nmos strip to VSS, every second pmos strip to VDD
    vss_top = t.rail("VSS")[1]
    for x in rails:
        drawing.box("metal1", snap(x - half), vss_top, snap(x + half), nmos.strip_top)
    for x in strips[0::2]:
        drawing.box("metal1", snap(x - half), pmos.strip_bottom, snap(x + half), vdd_bottom)

    # Series node n1 joined on Metal2 low in the nmos row
    y_n1 = snap(vss_top + t.keepout + r["V1.a"] / 2)
    for x in n1:
        via1_pad(drawing, r, x, y_n1)
    drawing.box("metal2", snap(n1[0] - pad), snap(y_n1 - pad), snap(n1[-1] + pad), snap(y_n1 + pad))

    # Output: nmos Y strips and pmos Y strips on Metal2, out to the c2p column
    y_out = snap(max((nmos.bottom + nmos.top) / 2, y_n1 + 2 * pad + r["M2.b"]))
    y_pmos = snap((pmos.bottom + pmos.top) / 2)
    for x in outputs:
        via1_pad(drawing, r, x, y_out, metal2=False)
    for x in strips[1::2]:
        via1_pad(drawing, r, x, y_pmos, metal2=False)
    drawing.box("metal2", snap(strips[1] - pad), snap(y_pmos - pad), snap(strips[-2] + pad), snap(y_pmos + pad))
    drawing.box("metal2", snap(outputs[0] - pad), snap(y_out - pad), snap(outputs[0] + pad), snap(y_pmos + pad))
    drawing.box("metal2", snap(outputs[0] - pad), snap(y_out - pad), column_right, snap(y_out + pad))

    split_column(drawing, t, "c2p", ("Y", y_out), ("A", bar_centre))
