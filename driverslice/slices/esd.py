# Secondary clamp slices
from dataclasses import dataclass

from driverslice.geometry import cut_edges, snap
from driverslice.primitives import mos_stack, stack_length
from driverslice.slices.common import SliceError, column_output
from driverslice.template import draw_template, pin_column

PAD = "sg13g2_IOPadAnalog"
COLUMN = "padres"


@dataclass
class ClampSize:
    fingers: int
    nmos_width: float
    diode_length: float
    length: float = 0.13


# The nmos takes the clamp current when padres falls below VSS, because its
# drain then acts as its source with 0.8 V on the gate: 20 fingers of 0.92 um
# sink about 3.4 mA at tt and leak about 5 nA at ss with padres at 1.2 V. The
# dantenna's forward current is held back by its series resistance (about
# 50 kOhm at this size), so it adds little current, but it keeps a clamp to
# VSS on the node that does not rest on the nmos gate.
CLAMPS = {
    "slice_esd2": ClampSize(fingers=20, nmos_width=0.92, diode_length=4.0),
}


def draw_clamp(drawing, template, size):
    """Grounded-gate nmos left of the padres column and a dantenna right of it, both in the nmos row."""
    t = template
    r = t.rules
    y = t.y
    if COLUMN not in t.columns:
        raise SliceError(f"the template's pad has no {COLUMN} column; slice_esd2 is drawn for {PAD}")
    draw_template(drawing, t, ())
    pin_column(drawing, t, COLUMN, COLUMN, 0, t.height)
    if size.nmos_width > t.widest("sg13_lv_nmos"):
        raise SliceError("finger width exceeds the template's device row")

    # Place the stack left of the column, clear of its Via1 pads
    column_left, column_right = t.column_box(COLUMN)
    right = snap(column_left - r["Cnt.a"] - 2 * r["M1.b"])
    left = snap(right - stack_length(r, size.fingers, size.length))
    if left < t.side["activ"].value:
        raise SliceError(f"the clamp does not fit left of the {COLUMN} column")
    nmos = mos_stack(drawing, r, "sg13_lv_nmos", size.fingers, size.nmos_width, size.length,
                     left, snap(y["nmos_top"] - size.nmos_width), gate_top=y["bar"])

    # Gate bar over the stack, its Metal1 across every source strip
    gates_right = snap(nmos.gates[-1] + size.length)
    drawing.box("gatpoly", nmos.gates[0], y["bar"], gates_right, y["bar_top"])
    bar_cut = snap(y["bar"] + r["Cnt.d"])
    for x in cut_edges(nmos.gates[0] + r["Cnt.d"], gates_right - r["Cnt.d"], r["Cnt.a"], r["Cnt.b"]):
        drawing.box("cont", x, bar_cut, snap(x + r["Cnt.a"]), snap(bar_cut + r["Cnt.a"]))
    half = r["Cnt.a"] / 2
    drawing.box("metal1", snap(nmos.strips[0] - half), bar_cut, snap(nmos.strips[-1] + half),
                snap(bar_cut + r["Cnt.a"]))

    # Sources to the rail and up to the bar, drains kept for the column
    vss_top = t.rail("VSS")[1]
    drains = []
    for index, x in enumerate(nmos.strips):
        if index % 2 == 0:
            drawing.box("metal1", snap(x - half), vss_top, snap(x + half), nmos.strip_bottom)
            drawing.box("metal1", snap(x - half), nmos.strip_top, snap(x + half), bar_cut)
        else:
            drains.append(x)

    # Drains out to the column on Metal2
    y_out = column_output(drawing, t, nmos, drains, COLUMN)

    # Diode right of the column, from the nmos row's lower edge up to NW.d below the NWell
    diode_left = snap(column_right + r["Cnt.a"] + 2 * r["M1.b"])
    diode_right = snap(diode_left + size.diode_length)
    bottom = y["nmos"]
    top = snap(y["nwell"] - r["NW.d"])
    drawing.box("activ", diode_left, bottom, diode_right, top)
    drawing.box("diode", diode_left, bottom, diode_right, top)
    rows = cut_edges(bottom + r["Cnt.c"], top - r["Cnt.c"], r["Cnt.a"], r["Cnt.b"])
    if not rows:
        raise SliceError("no contact row fits in the dantenna")
    for row in rows:
        for x in cut_edges(diode_left + r["Cnt.c"], diode_right - r["Cnt.c"], r["Cnt.a"], r["Cnt.b"]):
            drawing.box("cont", x, row, snap(x + r["Cnt.a"]), snap(row + r["Cnt.a"]))
    metal_left = snap(diode_left + r["Cnt.c"] - r["M1.c1"])
    metal_right = snap(diode_right - r["Cnt.c"] + r["M1.c1"])
    metal_bottom, metal_top = rows[0], snap(rows[-1] + r["Cnt.a"])
    drawing.box("metal1", metal_left, metal_bottom, metal_right, metal_top)

    # Diode to the column on Metal2, through a row of Via1 cuts on its Metal1
    cut_bottom = snap(y_out - r["V1.a"] / 2)
    if cut_bottom - r["V1.c"] < metal_bottom or cut_bottom + r["V1.a"] + r["V1.c"] > metal_top:
        raise SliceError("the dantenna's Via1 row leaves its Metal1")
    cuts = cut_edges(metal_left + r["V1.c1"], metal_right - r["V1.c1"], r["V1.a"], r["V1.b"])
    for x in cuts:
        drawing.box("via1", x, cut_bottom, snap(x + r["V1.a"]), snap(cut_bottom + r["V1.a"]))
    pad = snap(r["V1.a"] / 2 + r["V2.c1"])
    drawing.box("metal2", column_left, snap(y_out - pad), snap(cuts[-1] + r["V1.a"] + r["V2.c1"]), snap(y_out + pad))
