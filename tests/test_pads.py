# Pad reader tests
import pytest

from conftest import case
from driverslice import kit, pads


def test_kit_pitch_ignores_fillers_and_corner():
    macros = pads.parse_lef(kit.io_lef())
    assert any(m.macro_class == "PAD SPACER" for m in macros.values())
    assert pads.pad_pitch(macros) == (80.0, 180.0)


def test_inout_pin_columns():
    facts = pads.read_pads("sg13g2_IOPadInOut4mA")
    assert facts.columns == {"c2p": (18.475, 0.29), "c2p_en": (21.525, 0.29), "p2c": (59.975, 0.29)}


def test_edge_shapes_hold_the_inout_nwell():
    facts = pads.read_pads("sg13g2_IOPadInOut4mA")
    nwell = [e for e in facts.edges if e.pad == "sg13g2_IOPadInOut4mA" and e.layer == (31, 0)]
    assert [e.box for e in nwell] == [(16.355, -2.0, 24.795, 0.62)]


def test_fillers_do_not_set_the_pitch():
    macros = pads.parse_lef(case("pads_fillers.lef"))
    assert pads.pad_pitch(macros) == (80.0, 180.0)
    assert pads.pin_columns(macros, "pad_a") == {"c2p": (18.475, 0.29)}


def test_pads_that_disagree_stop():
    with pytest.raises(pads.PadError, match="disagree on the pitch"):
        pads.pad_pitch(pads.parse_lef(case("pads_disagree.lef")))


def test_missing_pad_stops():
    macros = pads.parse_lef(case("pads_fillers.lef"))
    with pytest.raises(pads.PadError, match="pad_missing is not in the LEF"):
        pads.pin_columns(macros, "pad_missing")


def test_missing_pad_in_kit_stops():
    with pytest.raises(pads.PadError, match="not in the LEF"):
        pads.read_pads("sg13g2_IOPadNone")


def test_garbled_lef_stops():
    with pytest.raises(pads.PadError, match="cannot parse"):
        pads.parse_lef(case("garbled.lef"))


def test_lef_without_size_stops():
    with pytest.raises(pads.PadError, match="has no SIZE"):
        pads.parse_lef(case("no_size.lef"))


def test_missing_lef_stops():
    with pytest.raises(pads.PadError, match="cannot read LEF"):
        pads.parse_lef(case("no_such.lef"))


def test_unknown_kit_stops():
    with pytest.raises(kit.KitError, match="nokit"):
        pads.read_pads(kit_name="nokit")
