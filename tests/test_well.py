# NWell measurement tests
import re

import klayout.db as db
import pytest

from driverslice import kit
from driverslice.characterise import well
from driverslice.characterise.well import WellError, measure

CELL = "well_case"


def write_case(path, boxes, layer=None, child_boxes=()):
    """A GDS whose top cell holds boxes (um) on layer, and child_boxes in a placed subcell."""
    layer = layer or kit.layers()["nwell"]
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(CELL)
    index = layout.layer(*layer)
    for box in boxes:
        top.shapes(index).insert(db.DBox(*box))
    if child_boxes:
        child = layout.create_cell("well_child")
        for box in child_boxes:
            child.shapes(index).insert(db.DBox(*box))
        top.insert(db.DCellInstArray(child.cell_index(), db.DTrans()))
    layout.write(str(path))
    return str(path)


def test_one_rectangle(tmp_path):
    path = write_case(tmp_path / "rectangle.gds", [(1, 2, 11, 5)])
    area, perimeter = measure(path, CELL)
    print(f"well test: 10 by 3 um gives {area} um2, {perimeter} um")
    assert area == pytest.approx(30.0, abs=1e-9)
    assert perimeter == pytest.approx(26.0, abs=1e-9)


def test_overlapping_shapes_are_merged(tmp_path):
    # 10 by 3 um and 6 by 5 um overlap by 2 by 3 um; the second sits in a subcell
    path = write_case(tmp_path / "overlap.gds", [(0, 0, 10, 3)], child_boxes=[(8, 0, 14, 5)])
    area, perimeter = measure(path, CELL)
    print(f"well test: overlapping pair gives {area} um2, {perimeter} um")
    assert area == pytest.approx(30 + 30 - 6, abs=1e-9)
    assert perimeter == pytest.approx(14 + 5 + 6 + 2 + 8 + 3, abs=1e-9)


def test_cell_named_after_the_file(tmp_path):
    path = write_case(tmp_path / f"{CELL}.gds", [(0, 0, 4, 2)])
    assert measure(path) == pytest.approx((8.0, 12.0))


def test_missing_file_fails(tmp_path):
    with pytest.raises(WellError, match="not found"):
        measure(str(tmp_path / "absent.gds"), CELL)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02 this is no stream")
    with pytest.raises(WellError, match="cannot read"):
        measure(str(path), CELL)


def test_missing_cell_fails(tmp_path):
    path = write_case(tmp_path / "rectangle.gds", [(0, 0, 4, 2)])
    with pytest.raises(WellError, match="no cell other_cell"):
        measure(path, "other_cell")


def test_layout_without_nwell_fails(tmp_path):
    path = write_case(tmp_path / "metal.gds", [(0, 0, 4, 2)], layer=kit.layers()["metal1"])
    with pytest.raises(WellError, match="has no NWell"):
        measure(path, CELL)


def test_empty_nwell_layer_fails(tmp_path):
    path = write_case(tmp_path / "empty.gds", [])
    with pytest.raises(WellError, match="has no NWell"):
        measure(path, CELL)


def test_wrong_kit_fails(tmp_path):
    path = write_case(tmp_path / "rectangle.gds", [(0, 0, 4, 2)])
    with pytest.raises(kit.KitError, match="nokit"):
        measure(path, CELL, kit_name="nokit")


def test_kit_sizes_its_well_diode_by_the_same_measure():
    # The kit gives diodevdd_2kv the area and perimeter of its NWell as sub_A and sub_P
    models = kit.kit_file("libs.tech", "ngspice", "models", "sg13g2_esd.lib")
    text = open(models).read()
    match = re.search(r"^\.subckt\s+diodevdd_2kv\b.*?\n\.param\s+([^\n]*)", text, re.M | re.I)
    assert match, f"no diodevdd_2kv parameters in {models}"
    params = dict(re.findall(r"(\w+)\s*=\s*([-+.\w]+)", match.group(1)))
    area, perimeter = measure(kit.library_gds("sg13g2_pr"), "diodevdd_2kv")
    print(f"well test: diodevdd_2kv NWell {area} um2, {perimeter} um; sub_A {params['sub_A']}, sub_P {params['sub_P']}")
    assert area == pytest.approx(float(params["sub_A"]), abs=1e-4)
    assert perimeter == pytest.approx(float(params["sub_P"]), abs=1e-4)


def test_command_reports_and_fails(tmp_path, capsys):
    path = write_case(tmp_path / f"{CELL}.gds", [(0, 0, 10, 3)])
    assert well.main([path]) == 0
    assert f"{CELL}: NWell area=30 um2 perimeter=26 um" in capsys.readouterr().out
    assert well.main([str(tmp_path / "absent.gds")]) == 1
    assert "well: FAIL" in capsys.readouterr().err


DECK = """* well case
Vdd vdd 0 1.2
Dwell vss vdd dsub_2kv_mod area={area} pj={perimeter}
.end
"""


def write_deck(path, text):
    path.write_text(text)
    return str(path)


@pytest.fixture
def rectangle(tmp_path):
    # 10 by 3 um: 30 um2 and 26 um
    return write_case(tmp_path / f"{CELL}.gds", [(0, 0, 10, 3)])


def test_deck_with_the_measured_figures_passes(tmp_path, rectangle):
    deck = write_deck(tmp_path / "deck.sp", DECK.format(area="30", perimeter="26.0"))
    lines = well.check(rectangle, deck=deck, max_area=30)
    print("\n".join(lines))
    assert lines[-2] == f"{CELL}: Dwell in {deck} has the same area and pj"


def test_deck_on_continuation_lines_is_read(tmp_path, rectangle):
    deck = write_deck(tmp_path / "deck.sp", "* well case\nDwell vss vdd dsub_2kv_mod\n+ area=30\n+ pj=26\n.end\n")
    assert well.deck_diode(deck) == (30.0, 26.0)
    well.check(rectangle, deck=deck)


@pytest.mark.parametrize("area, perimeter", [("30.0001", "26"), ("29.9999", "26"), ("30", "26.0001"), ("30", "25.9999")])
def test_deck_one_step_off_fails(tmp_path, rectangle, area, perimeter):
    deck = write_deck(tmp_path / "deck.sp", DECK.format(area=area, perimeter=perimeter))
    with pytest.raises(WellError, match="but well_case measures area=30 pj=26"):
        well.check(rectangle, deck=deck)


def test_area_just_past_the_bound_fails(rectangle):
    well.check(rectangle, max_area=30)
    with pytest.raises(WellError, match="area 30 um2 is above 29.9999 um2"):
        well.check(rectangle, max_area=29.9999)


def test_missing_deck_fails(tmp_path, rectangle):
    with pytest.raises(WellError, match="not found"):
        well.check(rectangle, deck=str(tmp_path / "absent.sp"))


def test_deck_without_a_well_diode_fails(tmp_path, rectangle):
    deck = write_deck(tmp_path / "deck.sp", "* well case\nDother vss vdd dsub_2kv_mod area=30 pj=26\n.end\n")
    with pytest.raises(WellError, match="holds 0 Dwell lines"):
        well.check(rectangle, deck=deck)


def test_deck_with_two_well_diodes_fails(tmp_path, rectangle):
    line = "Dwell vss vdd dsub_2kv_mod area=30 pj=26\n"
    deck = write_deck(tmp_path / "deck.sp", "* well case\n" + line + line + ".end\n")
    with pytest.raises(WellError, match="holds 2 Dwell lines"):
        well.check(rectangle, deck=deck)


@pytest.mark.parametrize("line, message", [
    ("Dwell vss vdd dsub_2kv_mod area=30u pj=26", "area=30u, which is not a number"),
    ("Dwell vss vdd dsub_2kv_mod area=30 pj=twenty", "pj=twenty, which is not a number"),
    ("Dwell vss vdd dsub_2kv_mod pj=26", "area= 0 times"),
    ("Dwell vss vdd dsub_2kv_mod area=30 pj=26 pj=26", "pj= 2 times"),
])
def test_garbled_well_diode_fails(tmp_path, rectangle, line, message):
    deck = write_deck(tmp_path / "deck.sp", f"* well case\n{line}\n.end\n")
    with pytest.raises(WellError, match=message):
        well.check(rectangle, deck=deck)


def test_undecodable_deck_fails(tmp_path, rectangle):
    path = tmp_path / "deck.sp"
    path.write_bytes(b"* well case\nDwell vss vdd dsub_2kv_mod area=30 pj=26 \xff\xfe\n")
    with pytest.raises(WellError, match="cannot read deck"):
        well.check(rectangle, deck=str(path))


def test_command_checks_a_deck(tmp_path, rectangle, capsys):
    good = write_deck(tmp_path / "good.sp", DECK.format(area="30", perimeter="26"))
    bad = write_deck(tmp_path / "bad.sp", DECK.format(area="31", perimeter="26"))
    assert well.main(["--deck", good, "--max-area", "30", rectangle]) == 0
    assert "has the same area and pj" in capsys.readouterr().out
    assert well.main(["--deck", bad, rectangle]) == 1
    assert "well: FAIL" in capsys.readouterr().err
    assert well.main(["--max-area", "29.9", rectangle]) == 1
    assert "above 29.9 um2" in capsys.readouterr().err
