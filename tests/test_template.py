# Template and slice tests
import filecmp

import klayout.db as db
import pytest

from driverslice import kit
from driverslice.build import generate
from driverslice.template import MAX_TRACKS, TRACK


def test_height_is_whole_tracks_within_the_limit(template):
    assert template.tracks <= MAX_TRACKS
    assert template.height == pytest.approx(template.tracks * TRACK)


def test_width_is_the_pad_pitch(template):
    assert template.width == 80.0


def test_pad_band_clears_the_inout_nwell(template, rules):
    # Pad NWell reaches 0.62 um past the edge; another net needs NW.b1 beyond it
    assert template.edge["nwell"].value == pytest.approx(0.62 + rules["NW.b1"])
    assert template.y["nwell"] >= template.edge["nwell"].value
    assert template.height - template.y["nwell_top"] >= template.edge["nwell"].value


def test_side_setbacks_are_half_the_rule(template, rules):
    assert template.side["nwell"].value == pytest.approx(rules["NW.b"] / 2)
    assert template.side["psd"].value == pytest.approx(rules["pSD.b"] / 2)


def test_rail_vias_keep_clear_of_pin_columns(template, rules):
    for x in template.rail_via_sites():
        for name in template.columns:
            left, right = template.column_box(name)
            assert x + 0.145 + rules["M2.b"] <= left or x - 0.145 - rules["M2.b"] >= right


def test_two_generations_are_byte_identical(tmp_path):
    first = generate(["slice_inv_x4", "slice_rail"], str(tmp_path / "one"))
    second = generate(["slice_inv_x4", "slice_rail"], str(tmp_path / "two"))
    for one, two in zip(first, second):
        assert filecmp.cmp(one, two, shallow=False)


def test_slice_labels_sit_on_their_metal(tmp_path):
    path = generate(["slice_inv_x4"], str(tmp_path))[0]
    layout = db.Layout()
    layout.read(path)
    cell = layout.top_cell()
    layers = kit.layers()
    found = set()
    for key in ("metal2", "metal3"):
        metal = db.Region(cell.shapes(layout.layer(*layers[key])))
        for shape in cell.shapes(layout.layer(*layers[key + "_text"])).each():
            point = shape.text.trans.disp
            assert metal.interacting(db.Region(db.Box(point, point + db.Vector(1, 1)))).count() == 1
            found.add(shape.text.string)
    assert found == {"A", "Y", "c2p_en", "p2c", "VDD", "VSS"}


@pytest.mark.parametrize("tops", [(0.62, 0.30), (0.30, 0.62)])
def test_pad_band_takes_the_larger_reach_in_either_order(rules, tops):
    from driverslice.pads import PadEdge
    from driverslice.template import edge_setbacks
    edges = [PadEdge("pad_one", (31, 0), (0, -1, 5, tops[0])), PadEdge("pad_two", (31, 0), (10, -1, 15, tops[1]))]
    band = edge_setbacks(rules, edges)
    assert band["nwell"].value == pytest.approx(0.62 + rules["NW.b1"])
    assert band["nwell"].rule == "NW.b1"


def test_pad_band_falls_back_to_half_the_rule(rules):
    from driverslice.template import edge_setbacks
    assert edge_setbacks(rules, [])["metal1"].value == pytest.approx(rules["M1.e"] / 2)


def test_height_just_past_the_track_limit_stops(rules, template, monkeypatch):
    from driverslice import template as module
    monkeypatch.setattr(module, "MAX_TRACKS", template.tracks)
    module.Template(rules, template.pads)
    monkeypatch.setattr(module, "MAX_TRACKS", template.tracks - 1)
    with pytest.raises(module.TemplateError, match="more than"):
        module.Template(rules, template.pads)


def test_single_tap_is_the_least_well_over_the_activ_area(rules):
    from driverslice.primitives import single_tap_size
    width, height = single_tap_size(rules)
    print(f"template test: single ntap Activ {width} by {height} um")

    # By hand: a 0.30 um square breaks Act.d (0.09 um2 against 0.122), 0.35 by 0.35 um
    # gives an NWell of 0.6889 um2, and 0.37 by 0.33 um one of 0.81 by 0.85 um = 0.6885 um2
    assert (width, height) == pytest.approx((0.37, 0.33))
    assert width * height >= rules["Act.d"]
    assert (width + 2 * rules["NW.e"]) * (height + 2 * rules["NW.e"]) == pytest.approx(0.6885)


@pytest.mark.parametrize("area, expected", [(0.09, (0.30, 0.30)), (0.0905, (0.305, 0.30))])
def test_single_tap_grows_just_past_the_area_rule(rules, area, expected):
    from driverslice.primitives import single_tap_size
    from driverslice.rules import Rules
    values = dict(rules.values, **{"Act.d": area})
    assert single_tap_size(Rules(values, "case")) == pytest.approx(expected)


def test_unknown_ntap_style_stops(template):
    from driverslice.geometry import Drawing, new_layout
    from driverslice.template import TemplateError, draw_template
    layout = new_layout()
    drawing = Drawing(layout, layout.create_cell("case"), kit.layers())
    with pytest.raises(TemplateError, match="unknown ntap ring"):
        draw_template(drawing, template, ntap="ring")


@pytest.mark.parametrize("cell, box", [("slice_tap", (0.31, 4.66, 79.69, 5.44)),
                                       ("slice_rail", (39.575, 4.63, 40.425, 5.44))])
def test_supply_slices_keep_their_nwell_to_the_ntap(tmp_path, cell, box):
    path = generate([cell], str(tmp_path))[0]
    layout = db.Layout()
    layout.read(path)
    well = db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layers()["nwell"]))).merged()
    print(f"template test: {cell} NWell {[str(piece.to_dtype(layout.dbu)) for piece in well.each()]}")
    assert well.count() == 1
    assert well.bbox().to_dtype(layout.dbu) == db.DBox(*box)
