# Kit diodes in the characteriser's transient decks
import pytest

from conftest import case
from driverslice.characterise import CharacteriseError
from driverslice.characterise.cells import Cell
from driverslice.characterise.corners import CORNERS, header
from driverslice.characterise.decks import netlist_lines
from driverslice.characterise.runs import Run, run_all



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


def ac_capacitance(folder, corner, swing, points=24):
    """Charge over swing of the kit's dantenna of 4 by 1.04 um, from ngspice AC runs across the reverse bias."""
    levels = [swing * index / points for index in range(points + 1)]
    lines = ["* dantenna capacitance across its reverse bias", header(CORNERS[corner]).rstrip(),
             "X1 0 k dantenna w=4u l=1.04u", "V1 k 0 dc 0 ac 1", ".control", "set num_threads=1"]
    for index, level in enumerate(levels):
        lines += [f"alter V1 dc = {level:.6g}", "ac lin 1 1meg 1meg",
                  f"let c{index} = -imag(i(V1)) / (2 * pi * 1e6)", f"print c{index}"]
    lines += ["quit", ".endc", ".end"]
    measures = {f"c{index}": f"bias {level:.3g} V" for index, level in enumerate(levels)}
    run = Run(f"ac_{corner}", "dantenna", "capacitance", corner, "\n".join(lines) + "\n", measures, {})
    values = run_all([run], str(folder), 1)[run.name]
    charge = sum((values[f"c{index}"] + values[f"c{index + 1}"]) / 2 * (levels[index + 1] - levels[index])
                 for index in range(points))
    return charge / swing * 1e15


# The substitute is computed at the models' nominal temperature (27 C). At ss
# (125 C) ngspice scales the junction and adds the transit-time capacitance of
# the hotter diode's current, so the substitute stands about 10% below.
@pytest.mark.parametrize("corner, band", [("tt", 0.015), ("ss", 0.12)])
def test_the_capacitor_matches_the_kit_diode_by_ac(tmp_path, corner, band):
    swing = CORNERS[corner].vdd
    line = next(line for line in netlist_lines(clamp(case("char_diode.spice")), swing) if line.startswith("CX6"))
    substitute = float(line.split()[3]) * 1e15
    measured = ac_capacitance(tmp_path, corner, swing)
    print(f"diode deck test: at {corner} the capacitor is {substitute:.4f} fF, the kit diode by AC {measured:.4f} fF")
    assert substitute == pytest.approx(measured, rel=band)
