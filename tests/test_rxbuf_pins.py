# Pin capacitance through the pad's LevelDown
import dataclasses
import os
import re

import pytest

from driverslice.characterise import CharacteriseError
from driverslice.characterise.cells import CELLS, load_cell
from driverslice.characterise.corners import CORNERS
from driverslice.characterise.decks import pins_deck
from driverslice.characterise.library import characterise
from driverslice.characterise.thresholds import read_thresholds, stdcell_liberty
from driverslice.views.liberty import find_cell, read_liberty

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted")


def rxbuf():
    return load_cell("slice_rxbuf", os.path.join(EXTRACTED, "slice_rxbuf.spice"))


def deck(cell, corner="ss"):
    thresholds = read_thresholds(stdcell_liberty())
    return pins_deck(cell, CORNERS[corner], thresholds, 0.05e-9, 2e-15)[0]


def test_pad_is_driven_by_the_leveldown_copy_at_the_corners_iovdd():
    text = deck(rxbuf())
    print("rxbuf pins deck:", *[line for line in text.splitlines() if "PAD" in line or "IOVDD" in line], sep="\n  ")
    assert ".subckt leveldown_bench vdd vss iovdd iovss pad core" in text
    assert "xPAD_driver VDD VSS IOVDD VSS PAD_pad PAD_out leveldown_bench" in text
    assert "vIOVDD IOVDD 0 3\n" in text
    assert "vPAD PAD PAD_out 0\n" in text
    assert ".global sub!" in text and "vSUB sub! 0 0" in text

    # The pad node swings to the pad's supply, not to the core's
    source = re.search(r"^vPAD_pad PAD_pad 0 pwl\(([^)]*)\)", text, re.M).group(1).split()
    assert max(float(value) for value in source[1::2]) == 3.0
    assert not re.search(r"^vPAD PAD 0 ", text, re.M)


def test_a_cell_without_drivers_keeps_its_ideal_sources():
    cell = load_cell("slice_inv_x4", os.path.join(EXTRACTED, "slice_inv_x4.spice"))
    text = deck(cell)
    assert re.search(r"^vA A 0 pwl\(", text, re.M)
    assert "leveldown" not in text and "IOVDD" not in text


def test_unknown_driver_stops():
    cell = dataclasses.replace(rxbuf(), drivers={"PAD": "sg13g2_LevelUp"})
    with pytest.raises(CharacteriseError, match="cannot place"):
        deck(cell)


def test_driver_on_a_missing_port_stops(monkeypatch):
    monkeypatch.setitem(CELLS, "slice_rxbuf", dict(CELLS["slice_rxbuf"], drivers={"PADX": "sg13g2_LevelDown"}))
    with pytest.raises(CharacteriseError, match="no port PADX"):
        rxbuf()


def pad_capacitance(folder):
    """PAD's capacitance in fF at tt from the characteriser."""
    out = folder / "lib" / "driverslice_tt.lib"
    characterise(["slice_rxbuf"], "tt", EXTRACTED, str(out), transitions=(0.02, 0.1), loads=(0.002, 0.05), workers=1,
                 say=print)
    pin = find_cell(read_liberty(str(out)), "slice_rxbuf", str(out)).child("pin", "PAD")
    return float(pin.attributes["capacitance"]) * 1000


def test_leveldown_capacitance_matches_an_ideal_ramp(tmp_path, monkeypatch):
    # Second simulation: the same pin behind an ideal 50 ps ramp. At tt the
    # two gave 6.113 and 6.112 fF when this test was written
    driven = pad_capacitance(tmp_path / "driven")
    monkeypatch.setitem(CELLS, "slice_rxbuf", dict(CELLS["slice_rxbuf"], drivers={}))
    ideal = pad_capacitance(tmp_path / "ideal")
    print(f"rxbuf pins: PAD {driven:.3f} fF behind the LevelDown, {ideal:.3f} fF behind an ideal ramp")
    assert 4.0 < driven < 9.0
    assert driven == pytest.approx(ideal, rel=0.05)
