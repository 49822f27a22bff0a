# KLayout library tests
import klayout.db as db
import pytest

from driverslice import library


@pytest.mark.parametrize("name, params", [
    ("mos_stack", {"device": "sg13_lv_pmos", "fingers": 3}),
    ("contact_row", {"length": 2.0}),
    ("tap_strip", {"kind": "ntap1"}),
    ("rail_via_stack", {"top": "metal4"}),
    ("slice_inv_x4", {}),
    ("slice_tap", {}),
    ("slice_rail", {}),
    ("slice_decap", {}),
    ("slice_esd2", {}),
])
def test_pcell_draws_from_the_library(name, params):
    library.register()
    layout = db.Layout()
    cell = layout.create_cell(name, library.LIBRARY_NAME, params)
    assert cell is not None and not cell.bbox().empty()


def test_slice_pcell_is_one_pad_pitch_wide():
    library.register()
    layout = db.Layout()
    cell = layout.create_cell("slice_rail", library.LIBRARY_NAME, {})
    assert cell.dbbox().width() == pytest.approx(80.0)


def test_clamp_pcell_takes_the_analog_pad_by_default():
    library.register()
    layout = db.Layout()
    cell = layout.create_cell("slice_esd2", library.LIBRARY_NAME, {})
    labels = {shape.text.string for shape in cell.each_shape(layout.layer(10, 25)) if shape.is_text()}
    print(f"library test: slice_esd2 Metal2 labels {sorted(labels)}")
    assert "padres" in labels
