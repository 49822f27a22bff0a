# Decoupling slices
from dataclasses import dataclass

from driverslice.geometry import snap, snap_down
from driverslice.primitives import finger_pitch, mos_stack, stack_length
from driverslice.slices.common import SliceError
from driverslice.template import draw_template


@dataclass
class DecapSize:
    nmos_width: float
    length: float


# nmos gates on VDD and pmos gates on VSS, each stack filling the slice from
# side to side under the feedthroughs. Most of the height goes to pmos, whose
# gates leak about a sixth of what nmos gates leak for the same capacitance
# (77 and 476 pA/um2 at tt). The 3 um gates leave 11% of each row to the
# contact strips.
DECAPS = {
    "slice_decap": DecapSize(nmos_width=0.60, length=3.0),
}

FEEDTHROUGHS = ("c2p", "c2p_en", "p2c")


def neck_reach(rules):
    """How far a gate's contact neck reaches past its Activ: Cnt.e, the cut and its poly enclosure."""
    return snap(rules["Cnt.e"] + rules["Cnt.a"] + rules["Cnt.d"])


def draw_decap(drawing, template, size):
    """nmos and pmos capacitor stacks offset by half a finger pitch.

    Each gate has a contact on a narrow neck in the gap between the rows, and
    the neck's Metal1 runs straight on to the strip of the other stack above or
    below it, which holds the other rail: every nmos gate meets a pmos strip
    (VDD) and every pmos gate an nmos strip (VSS).
    """
    t = template
    r = t.rules
    y = t.y
    draw_template(drawing, t, FEEDTHROUGHS)

    # Rows: nmos from the gate edge that pSD.j allows, pmos up to the template's
    # pmos top, and between them the two necks, each clear of the other
    # stack's end caps by Gat.b
    reach = neck_reach(r)
    gap = snap(r["Gat.c"] + r["Gat.b"] + reach)
    nmos_bottom = y["nmos_gate"]
    nmos_top = snap(nmos_bottom + size.nmos_width)
    pmos_bottom = snap(nmos_top + max(gap, r["NW.d"] + r["NW.c"]))
    pmos_top = y["pmos_top"]
    if pmos_top - pmos_bottom < r["Act.a"]:
        raise SliceError("the nmos row leaves no room for the pmos row")
    nwell_bottom = snap(pmos_bottom - r["NW.c"])
    if nwell_bottom - nmos_top < r["NW.d"]:
        raise SliceError("the NWell comes closer than NW.d to the nmos row")

    # Fingers: as many as fit between the sides, the pmos stack half a pitch right
    pitch = finger_pitch(r, size.length)
    half = snap(pitch / 2)
    if abs(2 * half - pitch) > 1e-9:
        raise SliceError(f"a finger pitch of {pitch} um has no half on the grid")
    nmos_left_limit = t.side["activ"].value
    pmos_right_limit = snap(t.width - t.side["nwell"].value - r["NW.c"])
    pmos_left_limit = snap(t.side["nwell"].value + r["NW.c"])
    room = snap(pmos_right_limit - nmos_left_limit - half)
    fingers = 0
    while stack_length(r, fingers + 1, size.length) <= room:
        fingers += 1
    if fingers < 1:
        raise SliceError("no capacitor finger fits across the slice")
    spare = snap(room - stack_length(r, fingers, size.length))
    nmos_left = snap(nmos_left_limit + snap_down(spare / 2))
    pmos_left = snap(nmos_left + half)
    if pmos_left < pmos_left_limit:
        raise SliceError("the pmos stack comes closer than NW.c to the NWell's side")

    nmos = mos_stack(drawing, r, "sg13_lv_nmos", fingers, size.nmos_width, size.length, nmos_left, nmos_bottom)
    pmos = mos_stack(drawing, r, "sg13_lv_pmos", fingers, snap(pmos_top - pmos_bottom), size.length,
                     pmos_left, pmos_bottom)
    drawing.box("nwell", t.side["nwell"].value, nwell_bottom, snap(t.width - t.side["nwell"].value), y["nwell"])

    # Strips to their rails
    half_cut = r["Cnt.a"] / 2
    vss_top = t.rail("VSS")[1]
    vdd_bottom = t.rail("VDD")[0]
    for x in nmos.strips:
        drawing.box("metal1", snap(x - half_cut), vss_top, snap(x + half_cut), nmos.strip_bottom)
    for x in pmos.strips:
        drawing.box("metal1", snap(x - half_cut), pmos.strip_top, snap(x + half_cut), vdd_bottom)

    # Gate necks, each with its contact and Metal1 on to the other stack's strip
    neck = snap(r["Cnt.a"] / 2 + r["Cnt.d"])
    for gate in nmos.gates:
        centre = snap(gate + size.length / 2)
        cut = snap(nmos_top + r["Cnt.e"])
        drawing.box("gatpoly", snap(centre - neck), nmos_top, snap(centre + neck), snap(nmos_top + reach))
        drawing.box("cont", snap(centre - half_cut), cut, snap(centre + half_cut), snap(cut + r["Cnt.a"]))
        drawing.box("metal1", snap(centre - half_cut), snap(cut - r["M1.c1"]), snap(centre + half_cut),
                    pmos.strip_bottom)
    for gate in pmos.gates:
        centre = snap(gate + size.length / 2)
        cut = snap(pmos_bottom - r["Cnt.e"] - r["Cnt.a"])
        drawing.box("gatpoly", snap(centre - neck), snap(pmos_bottom - reach), snap(centre + neck), pmos_bottom)
        drawing.box("cont", snap(centre - half_cut), cut, snap(centre + half_cut), snap(cut + r["Cnt.a"]))
        drawing.box("metal1", snap(centre - half_cut), nmos.strip_top, snap(centre + half_cut),
                    snap(cut + r["Cnt.a"] + r["M1.c1"]))
