# Output-enable slice tests
import copy

import klayout.db as db
import pytest

from driverslice.geometry import new_layout
from driverslice.slices import build_slice, oen
from driverslice.slices.common import SliceError


class Boxes:
    """Stands in for a drawing and keeps what it is given."""

    def __init__(self):
        self.boxes, self.labels = [], []

    def box(self, layer, x1, y1, x2, y2):
        self.boxes.append((layer, x1, y1, x2, y2))

    def label(self, layer, text, x, y):
        self.labels.append((layer, text, x, y))


def test_mirror_reflects_x_about_its_axis():
    target = Boxes()
    mirrored = oen.Mirrored(target, 20.0)
    mirrored.box("metal2", 18.33, 0.0, 18.62, 1.0)
    mirrored.label("metal2_text", "EN", 18.475, 0.5)
    print("oen test:", target.boxes, target.labels)
    assert target.boxes == [("metal2", 21.38, 0.0, 21.67, 1.0)]
    assert target.labels == [("metal2_text", "EN", 21.525, 0.5)]


def pins(cell, layout):
    """Metal2 pin boxes of a cell by their label."""
    pin_layer = layout.find_layer(10, 2)
    text_layer = layout.find_layer(10, 25)
    boxes = [shape.dbox for shape in cell.shapes(pin_layer).each()]
    found = {}
    for shape in cell.shapes(text_layer).each():
        point = db.DPoint(shape.dtext.x, shape.dtext.y)
        found[shape.dtext.string] = next(box for box in boxes if box.contains(point))
    return found


def test_enable_pins_mirror_the_data_pins(template):
    layout, cell = build_slice("slice_oen", template, layout=new_layout())
    found = pins(cell, layout)
    print("oen test:", found)
    axis = sum(template.columns[name][0] for name in ("c2p", "c2p_en")) / 2
    for data, enable in (("A", "OE"), ("Y", "EN")):
        assert found[enable].left == pytest.approx(2 * axis - found[data].right)
        assert found[enable].right == pytest.approx(2 * axis - found[data].left)
    # The inputs reach the core edge and the outputs the pad edge
    assert found["A"].top == found["OE"].top == pytest.approx(template.height)
    assert found["Y"].bottom == found["EN"].bottom == 0


def test_columns_of_unequal_width_cannot_mirror(template):
    skewed = copy.copy(template)
    skewed.columns = dict(template.columns, c2p_en=(template.columns["c2p_en"][0], 0.3))
    with pytest.raises(SliceError, match="cannot mirror"):
        build_slice("slice_oen", skewed, layout=new_layout())


def test_first_stage_wider_than_the_row_stops(template, monkeypatch):
    size = copy.deepcopy(oen.OENS["slice_oen"])
    size.enable.first.nmos_width = 0.95
    monkeypatch.setitem(oen.OENS, "slice_oen", size)
    with pytest.raises(SliceError, match="finger width exceeds"):
        build_slice("slice_oen", template, layout=new_layout())
