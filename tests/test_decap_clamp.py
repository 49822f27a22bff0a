# Decap and clamp slice tests
import klayout.db as db
import pytest

from driverslice import kit
from driverslice.build import generate
from driverslice.slices import SliceError, build_slice, home_pad
from driverslice.slices import decap, esd
from driverslice.template import build_template


def region(path, key):
    layout = db.Layout()
    layout.read(path)
    return db.Region(layout.top_cell().begin_shapes_rec(layout.layer(*kit.layers()[key]))).merged(), layout.dbu


def test_neck_and_row_gap_follow_the_rules(rules):
    reach = decap.neck_reach(rules)
    gap = round(rules["Gat.c"] + rules["Gat.b"] + reach, 3)
    print(f"decap test: neck reach {reach} um, row gap {gap} um")

    # Cnt.e 0.14 + Cnt.a 0.16 + Cnt.d 0.07, then Gat.c 0.18 and Gat.b 0.18 beside the other stack's end caps
    assert reach == pytest.approx(0.37)
    assert gap == pytest.approx(0.73)


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    print(f"decap test: building slice_decap and slice_esd2 in {folder}")
    return dict(zip(("slice_decap", "slice_esd2"), generate(["slice_decap", "slice_esd2"], str(folder))))


def test_every_decap_gate_has_its_own_contact(built, rules):
    activ, dbu = region(built["slice_decap"], "activ")
    poly, _ = region(built["slice_decap"], "gatpoly")
    cont, _ = region(built["slice_decap"], "cont")
    gates = (activ & poly).count()
    gate_contacts = cont.inside(poly).count()
    print(f"decap test: {gates} gates and {gate_contacts} contacts on poly")
    assert gates == 2 * 22
    assert gate_contacts == gates


def test_decap_gate_area_matches_its_schematic(built):
    activ, dbu = region(built["slice_decap"], "activ")
    poly, _ = region(built["slice_decap"], "gatpoly")
    area = (activ & poly).area() * dbu * dbu
    size = decap.DECAPS["slice_decap"]

    # 22 fingers a row, the pmos row from 2.82 to 4.57 um
    expected = 22 * size.length * (size.nmos_width + 1.75)
    print(f"decap test: gate area {area:.2f} um2 against {expected:.2f} um2 of the CDL")
    assert area == pytest.approx(expected, abs=0.01)


def test_clamp_is_drawn_for_the_analog_pad_only(rules):
    assert home_pad("slice_esd2") == esd.PAD
    template = build_template(rules)
    with pytest.raises(SliceError, match="padres"):
        build_slice("slice_esd2", template)


def test_clamp_diode_lies_under_its_recognition_layer_and_out_of_the_nwell(built):
    activ, _ = region(built["slice_esd2"], "activ")
    diode, _ = region(built["slice_esd2"], "diode")
    nwell, _ = region(built["slice_esd2"], "nwell")
    poly, _ = region(built["slice_esd2"], "gatpoly")
    under = activ & diode
    print(f"clamp test: diode Activ {under.area() / 1e6:.3f} um2")
    assert under.area() == diode.area()
    assert (under & nwell).is_empty() and (under & poly).is_empty()
