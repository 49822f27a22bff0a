# Receive buffer slices
from driverslice.slices.common import Path, Stage, draw_path
from driverslice.template import draw_template

# A small inverter driving a large one. The first stage is the pad's
# LevelDown load, the second drives the route into the core.
RXBUFS = {
    "slice_rxbuf": Path(Stage(1, 0.92, 1.50), Stage(4, 0.80, 1.18)),
}

FEEDTHROUGHS = ("c2p", "c2p_en")


def draw_rxbuf(drawing, template, path):
    """Both stages left of the p2c column: PAD comes up from the pad edge, Z leaves at the core edge."""
    draw_template(drawing, template, FEEDTHROUGHS)
    draw_path(drawing, template, path, "p2c", "PAD", "Z", output_rail="VDD")
