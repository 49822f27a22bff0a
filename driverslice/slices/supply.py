# Supply slices
from driverslice.geometry import snap
from driverslice.primitives import tap_strip
from driverslice.template import draw_template

FEEDTHROUGHS = ("c2p", "c2p_en", "p2c")


def draw_tap(drawing, template):
    t = template
    r = t.rules
    y = t.y

    # Keep the NWell to the ntap row, because its junction is the slice's whole supply leakage
    draw_template(drawing, t, FEEDTHROUGHS, ntap="row")

    # Extra ptap in the nmos row, strapped to the VSS rail
    side = t.side["ptap"].value
    bottom = y["nmos"]
    tap_strip(drawing, r, "ptap1", side, snap(t.width - side), bottom)

    # Join the implant to the rail's ptap, closer than pSD.b allows apart
    drawing.box("psd", snap(side - r["pSD.c1"]), snap(y["ptap_top"]), snap(t.width - side + r["pSD.c1"]), bottom)
    rail_top = t.rail("VSS")[1]
    for x in (snap(t.width * 0.25), snap(t.width * 0.75)):
        drawing.box("metal1", x - 1.0, rail_top, x + 1.0, snap(bottom + r["Cnt.c"] + r["Cnt.a"]))


def draw_rail(drawing, template):
    # Tie the NWell with one contact, so that its junction leaks least
    draw_template(drawing, template, FEEDTHROUGHS, ntap="contact")
