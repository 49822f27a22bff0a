# Drawing helper tests
import klayout.db as db
import pytest

from driverslice import kit
from driverslice.geometry import Drawing, new_layout
from driverslice.slices import build_slice


def drawing():
    layout = new_layout()
    return Drawing(layout, layout.create_cell("case"), kit.layers())


def boxes(draw, layer):
    return sorted(str(shape.dbox) for shape in draw.cell.shapes(draw.index[layer]).each())


def test_a_box_inside_a_longer_one_is_dropped():
    draw = drawing()
    draw.box("metal1", 0, 0, 0.16, 2.0)
    draw.box("metal1", 0, 0.5, 0.16, 1.1)
    assert draw.drop_covered() == 1
    assert boxes(draw, "metal1") == ["(0,0;0.16,2)"]


@pytest.mark.parametrize("order", ["small first", "large first"])
def test_the_inner_box_goes_in_either_order(order):
    draw = drawing()
    pair = [(0, 0, 1.0, 1.0), (0.2, 0.2, 0.4, 0.4)]
    for box in (pair[::-1] if order == "small first" else pair):
        draw.box("metal2", *box)
    assert draw.drop_covered() == 1
    assert boxes(draw, "metal2") == ["(0,0;1,1)"]


def test_equal_boxes_keep_one():
    draw = drawing()
    for _ in range(3):
        draw.box("metal1", 0, 0, 1.0, 0.5)
    assert draw.drop_covered() == 2
    assert boxes(draw, "metal1") == ["(0,0;1,0.5)"]


def test_overlapping_boxes_and_other_layers_stay():
    draw = drawing()
    draw.box("metal1", 0, 0, 1.0, 1.0)
    draw.box("metal1", 0.5, 0.5, 1.5, 1.5)
    draw.box("metal2", 0.2, 0.2, 0.4, 0.4)
    assert draw.drop_covered() == 0
    assert boxes(draw, "metal1") == ["(0,0;1,1)", "(0.5,0.5;1.5,1.5)"]
    assert boxes(draw, "metal2") == ["(0.2,0.2;0.4,0.4)"]


@pytest.mark.parametrize("name", ["slice_rxbuf", "slice_nand2_x2"])
def test_a_drawn_slice_holds_no_box_twice(template, name):
    # The random draws found a Metal1 strip inside a longer strip of its net
    # in both cells, which could be deleted with no check seeing it
    layout, cell = build_slice(name, template)
    inner = []
    for index in layout.layer_indexes():
        shapes = [shape.box for shape in cell.shapes(index).each() if shape.is_box()]
        for number, box in enumerate(shapes):
            if any(other.contains(box.p1) and other.contains(box.p2) for place, other in enumerate(shapes) if place != number):
                inner.append(f"{layout.get_info(index)} {box}")
    print(f"geometry test: {name} holds {len(inner)} boxes inside another of their layer")
    assert inner == []
