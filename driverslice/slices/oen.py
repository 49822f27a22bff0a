# Output-enable slices
from dataclasses import dataclass

from driverslice.geometry import snap
from driverslice.slices.common import Path, SliceError, Stage, draw_path
from driverslice.template import draw_template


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


def draw_oen(drawing, template, size):
    """Data path left of the c2p column, enable path its mirror image right of the c2p_en column."""
    t = template
    draw_template(drawing, t, FEEDTHROUGHS)
    (data_centre, data_width), (enable_centre, enable_width) = t.columns["c2p"], t.columns["c2p_en"]
    if data_width != enable_width:
        raise SliceError(f"the c2p and c2p_en columns are {data_width} and {enable_width} um wide,"
                         " so the paths cannot mirror each other")
    draw_path(drawing, t, size.data, "c2p", "A", "Y")
    draw_path(Mirrored(drawing, (data_centre + enable_centre) / 2), t, size.enable, "c2p", "OE", "EN")
