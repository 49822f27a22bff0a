# Primitive devices and cuts
from dataclasses import dataclass, field

from driverslice.geometry import cut_edges, snap

DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")
TAP_KINDS = ("ntap1", "ptap1")


class PrimitiveError(Exception):
    pass


@dataclass
class Stack:
    device: str
    fingers: int
    width: float
    length: float
    left: float
    bottom: float
    right: float = 0.0
    top: float = 0.0
    gates: list = field(default_factory=list)
    strips: list = field(default_factory=list)
    strip_bottom: float = 0.0
    strip_top: float = 0.0


def finger_pitch(rules, length):
    return snap(length + 2 * rules["Cnt.f"] + rules["Cnt.a"])


def diffusion_end(rules):
    return max(snap(rules["Cnt.f"] + rules["Cnt.a"] + rules["Cnt.c"]), rules["Act.c"])


def stack_length(rules, fingers, length):
    return snap(2 * diffusion_end(rules) + fingers * length
                + (fingers - 1) * (2 * rules["Cnt.f"] + rules["Cnt.a"]))


def contact_column(drawing, rules, x_centre, bottom, top):
    """Cont cuts up a diffusion strip, with a Metal1 strip over them."""
    size = rules["Cnt.a"]
    edges = cut_edges(bottom + rules["Cnt.c"], top - rules["Cnt.c"], size, rules["Cnt.b"])
    if not edges:
        raise PrimitiveError(f"no contact fits between {bottom} and {top}")
    left = snap(x_centre - size / 2)
    for edge in edges:
        drawing.box("cont", left, edge, left + size, edge + size)
    strip_bottom = snap(edges[0] - rules["M1.c1"])
    strip_top = snap(edges[-1] + size + rules["M1.c1"])
    drawing.box("metal1", left, strip_bottom, left + size, strip_top)
    return strip_bottom, strip_top


def mos_stack(drawing, rules, device, fingers, width, length, left, bottom, gate_bottom=None, gate_top=None):
    """Straight-gate finger stack with a contact column on every diffusion.

    Gates reach at least Gat.c past the diffusion, further where the caller
    joins them to a gate bar.
    """
    if device not in DEVICES:
        raise PrimitiveError(f"unknown device {device}; expected one of {', '.join(DEVICES)}")
    if fingers < 1:
        raise PrimitiveError("a stack needs at least one finger")
    if length < rules["Gat.a"] or width < rules["Act.a"]:
        raise PrimitiveError(f"{device} {width} x {length} um is under Gat.a or Act.a")

    stack = Stack(device, fingers, width, length, left, bottom)
    stack.right = snap(left + stack_length(rules, fingers, length))
    stack.top = snap(bottom + width)
    drawing.box("activ", left, bottom, stack.right, stack.top)

    end = diffusion_end(rules)
    space = 2 * rules["Cnt.f"] + rules["Cnt.a"]
    low = gate_bottom if gate_bottom is not None else snap(bottom - rules["Gat.c"])
    high = gate_top if gate_top is not None else snap(stack.top + rules["Gat.c"])
    for finger in range(fingers):
        gate_left = snap(left + end + finger * (length + space))
        drawing.box("gatpoly", gate_left, low, gate_left + length, high)
        stack.gates.append(gate_left)

    # Contact every diffusion between and beside the gates
    centres = [snap(left + end - rules["Cnt.f"] - rules["Cnt.a"] / 2)]
    centres += [snap(gate + length + rules["Cnt.f"] + rules["Cnt.a"] / 2) for gate in stack.gates]
    for centre in centres:
        stack.strip_bottom, stack.strip_top = contact_column(drawing, rules, centre, bottom, stack.top)
        stack.strips.append(centre)

    if device == "sg13_lv_pmos":
        margin = max(rules["pSD.c"], rules["pSD.i"])
        drawing.box("psd", left - margin, bottom - margin, stack.right + margin, stack.top + margin)
    return stack


def contact_row(drawing, rules, left, right, bottom, below="activ"):
    """Row of Cont cuts along x, spaced by Cnt.b, with Metal1 over them."""
    if below not in ("activ", "gatpoly"):
        raise PrimitiveError(f"a contact lands on activ or gatpoly, not {below}")
    enclosure = rules["Cnt.c"] if below == "activ" else rules["Cnt.d"]
    size = rules["Cnt.a"]
    edges = cut_edges(left + enclosure, right - enclosure, size, rules["Cnt.b"])
    if not edges:
        raise PrimitiveError(f"no contact fits between {left} and {right}")
    cut_bottom = snap(bottom + enclosure)
    for edge in edges:
        drawing.box("cont", edge, cut_bottom, edge + size, cut_bottom + size)
    drawing.box("metal1", snap(edges[0] - rules["M1.c1"]), cut_bottom,
                snap(edges[-1] + size + rules["M1.c1"]), cut_bottom + size)
    return edges


def tap_strip(drawing, rules, kind, left, right, bottom, top=None):
    """Tap diffusion with its implant, contacts and Metal1; NWell is the caller's.

    The diffusion is one contact high unless top is given, with the contact
    row centred in it.
    """
    if kind not in TAP_KINDS:
        raise PrimitiveError(f"unknown tap {kind}; expected one of {', '.join(TAP_KINDS)}")
    if top is None:
        top = snap(bottom + rules["Cnt.a"] + 2 * rules["Cnt.c"])
    drawing.box("activ", left, bottom, right, top)
    contact_row(drawing, rules, left, right, snap((bottom + top - rules["Cnt.a"]) / 2 - rules["Cnt.c"]))
    if kind == "ptap1":
        margin = rules["pSD.c1"]
        drawing.box("psd", left - margin, bottom - margin, right + margin, top + margin)
    return top


def single_tap_size(rules):
    """Width and height of a one-contact tap diffusion whose NWell, NW.e all round, is least.

    One contact needs a square of Cnt.a plus twice Cnt.c, but that square is
    under the Activ area rule, so the least well is searched on the grid.
    Of two sizes with the same well the lower one is taken.
    """
    side = snap(rules["Cnt.a"] + 2 * rules["Cnt.c"])
    margin = 2 * rules["NW.e"]
    grid = rules["grid"]
    best = None
    height = side
    while height <= max(side, rules.snap_up(rules["Act.d"] / side)):
        width = max(side, rules.snap_up(rules["Act.d"] / height))
        well = round((width + margin) * (height + margin), 8)
        if best is None or well < best[0]:
            best = (well, width, height)
        height = snap(height + grid)
    return best[1], best[2]


VIA_LAYERS = (("via1", "metal2"), ("via2", "metal3"), ("via3", "metal4"))


def rail_via_stack(drawing, rules, x_centre, y_centre, top="metal3", rows=2):
    """Via1, Via2 and optionally Via3 cuts, one column of rows, from a Metal1 rail up.

    Every landing pad is square to the cuts with the end enclosure all round,
    so the pads need no orientation.
    """
    levels = {"metal3": 2, "metal4": 3}
    if top not in levels:
        raise PrimitiveError(f"a rail via stack ends on metal3 or metal4, not {top}")
    size = rules["V1.a"]
    space = rules["V1.b"]
    height = rows * size + (rows - 1) * space
    left = snap(x_centre - size / 2)
    first = snap(y_centre - height / 2)
    edges = [snap(first + row * (size + space)) for row in range(rows)]
    enclosure = max(rules["V1.c1"], rules["V2.c1"])
    for via, metal in VIA_LAYERS[:levels[top]]:
        for edge in edges:
            drawing.box(via, left, edge, left + size, edge + size)
        if metal != top:
            drawing.box(metal, left - enclosure, first - enclosure,
                        left + size + enclosure, first + height + enclosure)
    return [(left, edge) for edge in edges]


def via_pad_size(rules, rows=2):
    size = rules["V1.a"]
    enclosure = max(rules["V1.c1"], rules["V2.c1"])
    return (snap(size + 2 * enclosure),
            snap(rows * size + (rows - 1) * rules["V1.b"] + 2 * enclosure))
