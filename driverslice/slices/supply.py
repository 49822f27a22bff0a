# Supply slices
from driverslice.geometry import snap
from driverslice.primitives import tap_strip
from driverslice.template import draw_template

FEEDTHROUGHS = ("c2p", "c2p_en", "p2c")


def draw_tap(drawing, template):
    t = template
    r = t.rules
    y = t.y
    draw_template(drawing, t, FEEDTHROUGHS)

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
    draw_template(drawing, template, FEEDTHROUGHS)
