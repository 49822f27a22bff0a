# Receive buffer slices
from driverslice.slices.common import Path, Stage, draw_path
from driverslice.template import draw_template

# A small inverter driving a large one, sized on the sweep of timing_rxbuf at
# tt, ss, sf and fs. The LevelDown's p2c rises in about 25 ps and falls in
# about 75 ps, so the first stage has narrow nmos fingers to hold back Z's
# rise. One finger of 0.92/1.50 um left Z's fall 14 ps behind its rise at tt,
# and one of 0.60/1.50 um left it 9 ps ahead. Two fingers of 0.55/1.20 um met
# the kit at tt and ss but left Z's rise 4.7% behind its fall at sf, where
# sg13g2_buf_4 is within 2.1%; 0.60/1.20 um keeps the mismatch within 4.5%
# and below the kit cell's at all four corners.
RXBUFS = {
    "slice_rxbuf": Path(Stage(2, 0.6, 1.2), Stage(4, 0.92, 1.18)),
}

FEEDTHROUGHS = ("c2p", "c2p_en")


def draw_rxbuf(drawing, template, path):
    """Both stages left of the p2c column: PAD comes up from the pad edge, Z leaves at the core edge."""
    draw_template(drawing, template, FEEDTHROUGHS)
    draw_path(drawing, template, path, "p2c", "PAD", "Z", output_rail="VDD")
