# Slice registry
from driverslice import kit
from driverslice.geometry import Drawing, new_layout
from driverslice.slices import decap, esd, inverter, nand, oen, rxbuf, supply
from driverslice.slices.common import SliceError


def _inverter(name):
    return lambda drawing, template: inverter.draw_inverter(drawing, template, inverter.INVERTERS[name])


def _nand2(name):
    return lambda drawing, template: nand.draw_nand2(drawing, template, nand.NANDS[name])


def _oen(name):
    return lambda drawing, template: oen.draw_oen(drawing, template, oen.OENS[name])


def _rxbuf(name):
    return lambda drawing, template: rxbuf.draw_rxbuf(drawing, template, rxbuf.RXBUFS[name])


def _decap(name):
    return lambda drawing, template: decap.draw_decap(drawing, template, decap.DECAPS[name])


def _clamp(name):
    return lambda drawing, template: esd.draw_clamp(drawing, template, esd.CLAMPS[name])


SLICES = {
    **{name: _inverter(name) for name in inverter.INVERTERS},
    **{name: _nand2(name) for name in nand.NANDS},
    **{name: _oen(name) for name in oen.OENS},
    **{name: _rxbuf(name) for name in rxbuf.RXBUFS},
    "slice_tap": supply.draw_tap,
    "slice_rail": supply.draw_rail,
    **{name: _decap(name) for name in decap.DECAPS},
    **{name: _clamp(name) for name in esd.CLAMPS},
}

# The library's slices, in the order that the generator and the array take them
CELLS = tuple(SLICES)

DEFAULT_PAD = "sg13g2_IOPadInOut4mA"

# Pad whose core-side pins a slice is drawn for, where it is not the InOut pads'
HOME_PADS = {name: esd.PAD for name in esd.CLAMPS}

# Pin column of every signal port, as the LEF and the pad see it
PORT_COLUMNS = {
    **{name: {"A": "c2p", "Y": "c2p", "c2p_en": "c2p_en", "p2c": "p2c"} for name in inverter.INVERTERS},
    **{name: {"A": "c2p", "B": "c2p_en", "Y": "c2p", "p2c": "p2c"} for name in nand.NANDS},
    **{name: {"A": "c2p", "OE": "c2p_en", "Y": "c2p", "EN": "c2p_en", "p2c": "p2c"} for name in oen.OENS},
    **{name: {"PAD": "p2c", "Z": "p2c", "c2p": "c2p", "c2p_en": "c2p_en"} for name in rxbuf.RXBUFS},
    "slice_tap": {"c2p": "c2p", "c2p_en": "c2p_en", "p2c": "p2c"},
    "slice_rail": {"c2p": "c2p", "c2p_en": "c2p_en", "p2c": "p2c"},
    **{name: {"c2p": "c2p", "c2p_en": "c2p_en", "p2c": "p2c"} for name in decap.DECAPS},
    **{name: {"padres": "padres"} for name in esd.CLAMPS},
}

# Ports that reach only one edge; every other port runs from edge to edge
PORT_EDGES = {
    **{name: {"A": "upper", "Y": "lower"} for name in (*inverter.INVERTERS, *nand.NANDS)},
    **{name: {"A": "upper", "Y": "lower", "OE": "upper", "EN": "lower"} for name in oen.OENS},
    **{name: {"PAD": "lower", "Z": "upper"} for name in rxbuf.RXBUFS},
}


def home_pad(name):
    return HOME_PADS.get(name, DEFAULT_PAD)


def draw_slice(name, drawing, template):
    """Slice name on template, with its boundary, each shape written once."""
    if name not in SLICES:
        raise SliceError(f"unknown slice {name}")
    SLICES[name](drawing, template)
    drawing.box("boundary", 0, 0, template.width, template.height)
    drawing.drop_covered()


def build_slice(name, template, cell_name=None, layout=None):
    if name not in SLICES:
        raise SliceError(f"unknown slice {name}")
    layout = layout or new_layout()
    cell = layout.create_cell(cell_name or name)
    draw_slice(name, Drawing(layout, cell, kit.layers()), template)
    return layout, cell
