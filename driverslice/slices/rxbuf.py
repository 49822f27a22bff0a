# Receive buffer slices
from driverslice.slices.common import Path, Stage, draw_path
from driverslice.template import draw_template

# A small inverter driving a large one, sized on the sweep of timing_rxbuf at
# tt and ss. The LevelDown's p2c rises in about 25 ps and falls in about
# 75 ps, so the first stage has narrow nmos fingers to hold back Z's rise.
# One finger of 0.92/1.50 um left Z's fall 14 ps behind its rise at tt, and
# one of 0.60/1.50 um left it 9 ps ahead; two fingers of 0.55/1.20 um keep
# the mismatch within 3.1% (tt) and 1.5% (ss) over the sweep.
RXBUFS = {
    "slice_rxbuf": Path(Stage(2, 0.55, 1.2), Stage(4, 0.92, 1.18)),
}

FEEDTHROUGHS = ("c2p", "c2p_en")


def draw_rxbuf(drawing, template, path):
    """Both stages left of the p2c column: PAD comes up from the pad edge, Z leaves at the core edge."""
    draw_template(drawing, template, FEEDTHROUGHS)
    draw_path(drawing, template, path, "p2c", "PAD", "Z", output_rail="VDD")
