# KLayout library
import functools

import klayout.db as db

from driverslice import kit, primitives
from driverslice.geometry import Drawing
from driverslice.rules import load_rules
from driverslice.slices import SLICES, draw_slice, home_pad
from driverslice.template import build_template

LIBRARY_NAME = "driverslice"


@functools.lru_cache(maxsize=None)
def _rules():
    return load_rules()


@functools.lru_cache(maxsize=None)
def _template(pad):
    return build_template(_rules(), pad)


def _drawing(layout, cell):
    return Drawing(layout, cell, kit.layers())


class MosStack(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("device", self.TypeString, "Device", default="sg13_lv_nmos",
                   choices=[(name, name) for name in primitives.DEVICES])
        self.param("fingers", self.TypeInt, "Fingers", default=2)
        self.param("width", self.TypeDouble, "Finger width (um)", default=0.74)
        self.param("length", self.TypeDouble, "Length (um)", default=0.13)

    def display_text_impl(self):
        return f"mos_stack({self.device} {self.fingers}x{self.width}/{self.length})"

    def produce_impl(self):
        primitives.mos_stack(_drawing(self.layout, self.cell), _rules(), self.device, self.fingers,
                             self.width, self.length, 0, 0)


class ContactRow(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("length", self.TypeDouble, "Length (um)", default=2.0)
        self.param("below", self.TypeString, "Layer below", default="activ",
                   choices=[("Activ", "activ"), ("GatPoly", "gatpoly")])

    def display_text_impl(self):
        return f"contact_row({self.below} {self.length})"

    def produce_impl(self):
        drawing = _drawing(self.layout, self.cell)
        rules = _rules()
        height = rules["Cnt.a"] + 2 * (rules["Cnt.c"] if self.below == "activ" else rules["Cnt.d"])
        drawing.box(self.below, 0, 0, self.length, round(height, 3))
        primitives.contact_row(drawing, rules, 0, self.length, 0, self.below)


class TapStrip(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("kind", self.TypeString, "Kind", default="ptap1",
                   choices=[(name, name) for name in primitives.TAP_KINDS])
        self.param("length", self.TypeDouble, "Length (um)", default=4.0)

    def display_text_impl(self):
        return f"tap_strip({self.kind} {self.length})"

    def produce_impl(self):
        primitives.tap_strip(_drawing(self.layout, self.cell), _rules(), self.kind, 0, self.length, 0)


class RailViaStack(db.PCellDeclarationHelper):
    def __init__(self):
        super().__init__()
        self.param("top", self.TypeString, "Top layer", default="metal3",
                   choices=[("Metal3", "metal3"), ("Metal4", "metal4")])
        self.param("count", self.TypeInt, "Cuts per level", default=2)

    def display_text_impl(self):
        return f"rail_via_stack({self.top} x{self.count})"

    def produce_impl(self):
        primitives.rail_via_stack(_drawing(self.layout, self.cell), _rules(), 0, 0, self.top, self.count)


def slice_pcell(name):
    class SlicePCell(db.PCellDeclarationHelper):
        def __init__(self):
            super().__init__()
            self.param("pad", self.TypeString, "Pad", default=home_pad(name))

        def display_text_impl(self):
            return name

        def produce_impl(self):
            draw_slice(name, _drawing(self.layout, self.cell), _template(self.pad))

    SlicePCell.__name__ = "".join(part.title() for part in name.split("_"))
    return SlicePCell


class DriversliceLibrary(db.Library):
    def __init__(self):
        super().__init__()
        self.description = "1.2 V logic slices beside the sg13g2_io pads"
        self.layout().dbu = 0.001
        self.layout().register_pcell("mos_stack", MosStack())
        self.layout().register_pcell("contact_row", ContactRow())
        self.layout().register_pcell("tap_strip", TapStrip())
        self.layout().register_pcell("rail_via_stack", RailViaStack())
        for name in SLICES:
            self.layout().register_pcell(name, slice_pcell(name)())
        self.register(LIBRARY_NAME)


def register():
    library = db.Library.library_by_name(LIBRARY_NAME)
    return library if library is not None else DriversliceLibrary()
