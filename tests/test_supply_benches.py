# Supply bench tests
import math
import os
import re

import pytest

from driverslice.build import generate
from driverslice.characterise import well
from driverslice.characterise.corners import CORNERS, header
from driverslice.characterise.runs import Run, run_all
from driverslice.kit import kit_file

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BENCHES = {"slice_tap": "dc_tap", "slice_rail": "dc_rail"}
MODEL = "dsub_2kv_mod"
DIODE = re.compile(r"^D\w*\s+(\S+)\s+(\S+)\s+(\S+)\s+area=(\S+)\s+pj=(\S+)\s*$", re.M | re.I)

# Hand figures of dsub_2kv_mod from the kit's common ESD models. is is the
# current per um2 of NWell; the model sets no jsw, so the sidewall term is zero.
SATURATION_AREA = 1.7e-16
SATURATION_SIDEWALL = 0.0
EMISSION = 1.0
ENERGY_GAP = 1.11
SATURATION_EXPONENT = 3.0
NOMINAL = 27.0
BOLTZMANN = 8.617333e-5


def bench_text(bench):
    with open(os.path.join(ROOT, "benches", f"{bench}.sp")) as handle:
        return handle.read()


def diode_line(bench):
    found = DIODE.findall(bench_text(bench))
    assert len(found) == 1, f"{bench} holds {len(found)} diode lines, not one"
    return found[0]


def hand_leakage(area, perimeter, celsius):
    """Reverse current in A, the saturation current at the temperature by the level 1 diode law."""
    kelvin = celsius + 273.15
    ratio = kelvin / (NOMINAL + 273.15)
    thermal = BOLTZMANN * kelvin
    scale = ratio ** (SATURATION_EXPONENT / EMISSION) * math.exp((ratio - 1) * ENERGY_GAP / (EMISSION * thermal))
    return (SATURATION_AREA * area + SATURATION_SIDEWALL * perimeter) * scale


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gds")
    print(f"supply bench test: building {', '.join(BENCHES)} in {folder}")
    paths = generate(list(BENCHES), str(folder))
    return {cell: well.measure(path, cell) for cell, path in zip(BENCHES, paths)}


@pytest.mark.parametrize("cell", BENCHES)
def test_deck_holds_the_built_well(measured, cell):
    bench = BENCHES[cell]
    anode, cathode, model, area, perimeter = diode_line(bench)
    print(f"supply bench test: {bench} has area={area} pj={perimeter}, {cell} measures {measured[cell]}")
    assert (anode.lower(), cathode.lower(), model.lower()) == ("vss", "vdd", MODEL)
    assert area == well.number(measured[cell][0])
    assert perimeter == well.number(measured[cell][1])


def test_kit_model_is_the_hand_one():
    models = kit_file("libs.tech", "ngspice", "models", "sg13g2_esd.lib")
    match = re.search(rf"^\.model\s+{MODEL}\s+d\s*\(([^)]*)\)", open(models).read(), re.M | re.I)
    assert match, f"no {MODEL} in {models}"
    params = {key.lower(): value for key, value in re.findall(r"(\w+)\s*=\s*([-+.\w]+)", match.group(1))}
    print(f"supply bench test: {MODEL} {params}")
    assert float(params["is"]) == SATURATION_AREA
    assert float(params["n"]) == EMISSION
    assert float(params["eg"]) == ENERGY_GAP
    assert float(params["xti"]) == SATURATION_EXPONENT
    assert float(params["tnom"]) == NOMINAL
    assert not {"jsw", "isr", "tlev"} & set(params)


def test_hand_law_catches_a_factor_of_two():
    base = hand_leakage(212.7384, 164.12, 25)
    assert base == pytest.approx(2.658e-14, rel=0.01)
    assert hand_leakage(2 * 212.7384, 164.12, 25) == pytest.approx(2 * base)


# Xdut is left out, because the extracted slice holds only capacitors,
# which carry no current at an operating point
@pytest.mark.parametrize("corner", ["tt", "ss"])
def test_bench_against_hand_calculation(tmp_path, corner):
    bench = "dc_tap"
    lines = bench_text(bench).splitlines()
    body = [line for line in lines[1:] if not line.lower().startswith("xdut")]
    deck = "\n".join([lines[0], header(CORNERS[corner]).rstrip(), *body]) + "\n"
    run = Run(f"{bench}_{corner}", "slice_tap", bench, corner, deck, {"leakage_na": bench}, {})
    simulated = run_all([run], str(tmp_path / "runs"), 1)[run.name]["leakage_na"]

    _, _, _, area, perimeter = diode_line(bench)
    expected = hand_leakage(float(area), float(perimeter), CORNERS[corner].temperature) * 1e9
    print(f"supply bench test: {bench} at {corner} gives {simulated:.5g} nA, by hand {expected:.5g} nA")
    assert simulated == pytest.approx(expected, rel=0.10)
