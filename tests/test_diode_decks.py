# Kit diodes in the characteriser's transient decks
import os

import pytest

from conftest import case
from driverslice.characterise import CharacteriseError
from driverslice.characterise.cells import CELLS, Cell
from driverslice.characterise.corners import CORNERS
from driverslice.characterise.decks import OPTIONS, netlist_lines, pins_deck
from driverslice.characterise.runs import Run, run_all
from driverslice.characterise.thresholds import read_thresholds

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
ESD2 = os.path.join(ROOT, "build", "extracted", "slice_esd2.spice")


def clamp(netlist):
    return Cell("slice_esd2", netlist, "clamp_case", ["padres", "VDD", "VSS"], {}, [],
                directions={"padres": "inout"})


def hand_depletion_ff(swing):
    """Charge over swing of the dantenna of 4 by 1.04 um, from the darea and dperim cards of the kit's diodes.lib."""
    def charge(cj0, vj, grading, size):
        return size * cj0 * vj / (1 - grading) * ((1 + swing / vj) ** (1 - grading) - 1)

    area = 4.0 * 1.04
    perimeter = (4.0 + 1.04) / 0.5
    total = charge(9.371e-16, 0.696, 0.3036, area) + charge(1.821e-17, 0.598, 0.01923, perimeter)
    return total / swing * 1e15


def test_a_diode_becomes_its_depletion_capacitance():
    lines = netlist_lines(clamp(case("char_diode.spice")), 1.2)
    diodes = [line for line in lines if line.startswith("CX6")]
    print("diode deck test:", diodes)
    assert len(diodes) == 1 and not any("dantenna" in line and not line.startswith("*") for line in lines)
    words = diodes[0].split()
    assert words[1:3] == ["VSS", "padres"]
    assert float(words[3]) * 1e15 == pytest.approx(hand_depletion_ff(1.2), rel=1e-4)
    assert "X0 padres VSS VSS VSS sg13_lv_nmos w=0.92u l=0.13u" in lines


def test_a_cell_without_diode_is_included_as_it_is():
    path = case("char_inverter.spice")
    assert netlist_lines(clamp(path), 1.2) == [f'.include "{path}"']


@pytest.mark.parametrize("path, says", [
    (case("char_diode_no_size.spice"), "gives no l and w"),
    (case("no_such.spice"), "cannot read the netlist"),
])
def test_a_diode_without_size_or_a_missing_netlist_stops(path, says):
    with pytest.raises(CharacteriseError, match=says):
        netlist_lines(clamp(path), 1.2)


def test_pin_charge_matches_a_run_with_the_kit_diode(tmp_path):
    if not os.path.isfile(ESD2):
        pytest.fail(f"{ESD2} is missing; run make extract")
    cell = Cell("slice_esd2", ESD2, "slice_esd2", ["padres", "VDD", "VSS"], {}, [],
                directions=CELLS["slice_esd2"]["directions"])
    deck, measures, windows = pins_deck(cell, CORNERS["tt"], read_thresholds(), 0.05e-9, 0.002e-12)

    # At tt the kit's own diode runs through the same ramp under the trapezoidal rule, which gear cannot
    include = f'.include "{ESD2}"'
    first = next(line for line in deck.splitlines() if line.startswith("* ") and "depletion" in line)
    start = deck.splitlines().index(first)
    body = deck.splitlines()
    end = next(index for index in range(start, len(body)) if body[index].lower().startswith(".ends"))
    kit_deck = "\n".join(body[:start] + [include] + body[end + 1:]) + "\n"
    kit_deck = kit_deck.replace(OPTIONS, OPTIONS.replace(" method=gear", ""))
    runs = [Run("copy", "slice_esd2", "pins", "capacitor", deck, measures, windows),
            Run("kit", "slice_esd2", "pins", "kit diode", kit_deck, measures, windows)]
    results = run_all(runs, str(tmp_path / "runs"), 2)
    charges = {name: -values["charge_padres_rise"] for name, values in results.items()}
    print(f"diode deck test: padres charge {charges['copy'] * 1e15:.3f} fC with the capacitor,"
          f" {charges['kit'] * 1e15:.3f} fC with the kit's diode")
    assert charges["copy"] == pytest.approx(charges["kit"], rel=0.02)
