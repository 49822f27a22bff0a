# Slice registry
from driverslice import kit
from driverslice.geometry import Drawing, new_layout
from driverslice.slices import inverter, supply
from driverslice.slices.common import SliceError

SLICES = {
    "slice_inv_x4": lambda drawing, template: inverter.draw_inverter(drawing, template, inverter.INVERTERS["slice_inv_x4"]),
    "slice_tap": supply.draw_tap,
    "slice_rail": supply.draw_rail,
}


def build_slice(name, template, cell_name=None, layout=None):
    if name not in SLICES:
        raise SliceError(f"unknown slice {name}")
    layout = layout or new_layout()
    cell = layout.create_cell(cell_name or name)
    drawing = Drawing(layout, cell, kit.layers())
    SLICES[name](drawing, template)
    drawing.box("boundary", 0, 0, template.width, template.height)
    return layout, cell
