# Output-enable slices
from dataclasses import dataclass

from driverslice.geometry import snap
from driverslice.primitives import contact_row, mos_stack, stack_length
from driverslice.slices.common import SliceError, column_input, column_output, inverter_strips, split_column
from driverslice.template import draw_template


@dataclass
class Stage:
    fingers: int
    nmos_width: float
    pmos_width: float
    length: float = 0.13


@dataclass
class Path:
    first: Stage
    second: Stage


@dataclass
class OenSize:
    data: Path
    enable: Path


# Each path is a small inverter driving a large one, sized on the sweep of
# timing_oen at tt and ss. The first stage fills both device rows with one
# finger, because two fingers of 0.80 and 1.20 um loaded the input's driver
# and raised the mean delay from the source at tt. Into the pad's decoder and wiring the enable net is the
# heavier, yet an enable stage of the data stage's size already matched to
# 0.55 ps (tt) and 0.66 ps (ss); its slightly wider nmos and narrower pmos
# fingers bring the two edges together.
OENS = {
    "slice_oen": OenSize(
        data=Path(Stage(1, 0.92, 1.50), Stage(4, 0.80, 1.18)),
        enable=Path(Stage(1, 0.92, 1.50), Stage(4, 0.82, 1.16)),
    ),
}

FEEDTHROUGHS = ("p2c",)


class Mirrored:
    """A drawing seen in a mirror at x = axis."""

    def __init__(self, drawing, axis):
        self.drawing = drawing
        self.axis = axis

    def x(self, value):
        return snap(2 * self.axis - value)

    def box(self, layer, x1, y1, x2, y2):
        self.drawing.box(layer, self.x(x2), y1, self.x(x1), y2)

    def label(self, layer, text, x, y):
        self.drawing.label(layer, text, self.x(x), y)


def draw_path(drawing, template, path, input_pin, output_pin):
    """Two inverters left of the c2p column: the first takes input_pin there, the second drives output_pin there."""
    t = template
    r = t.rules
    y = t.y
    for stage in (path.first, path.second):
        if stage.nmos_width > t.widest("sg13_lv_nmos") or stage.pmos_width > t.widest("sg13_lv_pmos"):
            raise SliceError("finger width exceeds the template's device row")

    # Place the first stage next to the column and the second left of it
    column_left = t.column_box("c2p")[0]
    first_right = snap(column_left - r["Cnt.a"] - 2 * r["M1.b"])
    first_left = snap(first_right - stack_length(r, path.first.fingers, path.first.length))
    second_right = snap(first_left - r["Act.b"])
    second_left = snap(second_right - stack_length(r, path.second.fingers, path.second.length))
    if second_left < t.side["activ"].value:
        raise SliceError("the stacks do not fit left of the c2p column")

    stacks = []
    for stage, left in ((path.first, first_left), (path.second, second_left)):
        nmos = mos_stack(drawing, r, "sg13_lv_nmos", stage.fingers, stage.nmos_width, stage.length,
                         left, snap(y["nmos_top"] - stage.nmos_width), gate_top=y["bar"])
        pmos = mos_stack(drawing, r, "sg13_lv_pmos", stage.fingers, stage.pmos_width, stage.length,
                         left, y["pmos"], gate_bottom=y["bar_top"])
        stacks.append((nmos, pmos, inverter_strips(drawing, t, nmos, pmos)))
    (first_nmos, _, first_drains), (second_nmos, _, second_drains) = stacks

    # First stage gates from the column
    bar_centre = column_input(drawing, t, first_nmos.gates[0], "c2p")

    # Second stage gates to a contact at the first stage's left end, clear
    # of its gates by Gat.b, joined on Metal1 to the first stage's drains
    contact = first_left
    poly_half = snap(r["Cnt.a"] / 2 + r["Cnt.d"])
    if first_nmos.gates[0] - (contact + poly_half) < r["Gat.b"]:
        raise SliceError("the second stage's gate contact is closer than Gat.b to the first stage's gates")
    drawing.box("gatpoly", second_nmos.gates[0], y["bar"], snap(contact + poly_half), y["bar_top"])
    contact_row(drawing, r, snap(contact - poly_half), snap(contact + poly_half), y["bar"], below="gatpoly")
    cut_bottom = snap(y["bar"] + r["Cnt.d"])
    drawing.box("metal1", snap(contact - r["Cnt.a"] / 2), cut_bottom, snap(first_drains[-1] + r["Cnt.a"] / 2),
                snap(cut_bottom + r["Cnt.a"]))

    # Output bar from the second stage's drains
    y_out = column_output(drawing, t, second_nmos, second_drains, "c2p")
    split_column(drawing, t, "c2p", y_out, bar_centre, input_pin, output_pin)


def draw_oen(drawing, template, size):
    """Data path left of the c2p column, enable path its mirror image right of the c2p_en column."""
    t = template
    draw_template(drawing, t, FEEDTHROUGHS)
    (data_centre, data_width), (enable_centre, enable_width) = t.columns["c2p"], t.columns["c2p_en"]
    if data_width != enable_width:
        raise SliceError(f"the c2p and c2p_en columns are {data_width} and {enable_width} um wide,"
                         " so the paths cannot mirror each other")
    draw_path(drawing, t, size.data, "A", "Y")
    draw_path(Mirrored(drawing, (data_centre + enable_centre) / 2), t, size.enable, "OE", "EN")
