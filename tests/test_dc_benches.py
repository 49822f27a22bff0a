# DC bench tests of slice_decap and slice_esd2
import math
import os
import re
import shutil
import subprocess
import sys
import tomllib

import pytest

from benches import dc_decap
from conftest import case
from driverslice.characterise import well
from driverslice.characterise.corners import CORNERS, header
from driverslice.characterise.runs import Run, run_all
from driverslice.kit import KIT, kit_file

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted")
LIMITS = os.path.join(ROOT, "signoff", "driverslice.limits.toml")
BENCH = [sys.executable, "benches/dc_decap.py"]
SIGNOFF_NAMES = ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST")

# Gate oxide by device, the targets of TGOXPW and TGOXNW in the SG13G2 Process
# Specification, 2.16 Layer Thickness Values. The suffix names the well under
# the oxide, as BVNPW and BVPNW name the junctions in its NMOS and PMOS tables,
# so the nmos takes the PWell figure and the pmos the NWell figure.
OXIDE_NM = {"sg13_lv_nmos": 2.65, "sg13_lv_pmos": 2.45}
SILICON_DIOXIDE = 3.9
EPSILON0 = 8.8541878128e-12
DEVICE = re.compile(r"^X\S+\s+\S+\s+\S+\s+\S+\s+\S+\s+(sg13_lv_nmos|sg13_lv_pmos)\b.*?\bw=(\S+)\s+l=(\S+)", re.M)

# The kit's PSP model adds a quantum-mechanical correction (qmc) and poly
# depletion (npo) in series with its oxide, so an inverted gate at 1.2 V gives
# about 0.87 to 0.88 of Cox times the gate area at these thicknesses. The extracted
# wiring and the well junction bring the bench's figure to about 0.92.
# A factor of 2 either way, or the pmos left out, falls outside this band.
OXIDE_BAND = (0.80, 1.00)

# dantenna's three diodes at the model's own tnom, so that no temperature law
# enters. At 0.45 V forward the recombination terms add about 2% and the
# high-injection knee takes 0.7% off the ideal current, and the series
# resistance drops under 1 uV, so the ideal terms alone hold within 3%.
NOMINAL = 27.0
FORWARD_V = 0.45
FORWARD_TOLERANCE = 0.03
BOLTZMANN = 8.617333e-5
DIODE_CARDS = ("darea", "dperim", "dcorner")
DANTENNA = re.compile(r"^X\S+\s+(\S+)\s+(\S+)\s+dantenna\s+(.*)$", re.M)


def microns(text):
    if not text.endswith("u"):
        raise AssertionError(f"{text!r} is not in um")
    return float(text[:-1])


def gate_areas(path):
    """Sum of w times l of each device type in an extracted netlist, in um2, and the device counts."""
    with open(path) as handle:
        text = handle.read()
    areas, counts = {}, {}
    for device, width, length in DEVICE.findall(text):
        areas[device] = areas.get(device, 0.0) + microns(width) * microns(length)
        counts[device] = counts.get(device, 0) + 1
    return areas, counts


def oxide_capacitance_ff(areas):
    """Cox times the gate area over both device types, in fF."""
    return sum(SILICON_DIOXIDE * EPSILON0 / (OXIDE_NM[device] * 1e-9) * area * 1e-12 * 1e15
               for device, area in areas.items())


def bench_environment(folder, netlist, vdd="1.2"):
    """What signoff gives a command bench: the kit's start-up file, the corner's header and the slice netlist."""
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
    models = os.path.join(folder, "header.spice")
    with open(models, "w") as handle:
        handle.write(header(CORNERS["tt"]))
    return dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1",
                SIGNOFF_DIR=str(folder), SIGNOFF_VDD=vdd, SIGNOFF_HEADER=models, SIGNOFF_NETLIST=str(netlist))


def run_bench(environment):
    return subprocess.run(BENCH, cwd=ROOT, capture_output=True, text=True, env=environment)


def printed(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}


@pytest.fixture(scope="module")
def decap(tmp_path_factory):
    folder = tmp_path_factory.mktemp("dc_decap")
    print(f"dc bench test: running dc_decap at tt in {folder}")
    result = run_bench(bench_environment(folder, os.path.join(EXTRACTED, "slice_decap.spice")))
    print(result.stderr)
    assert result.returncode == 0, result.stderr
    with open(folder / "dc_decap.sp") as handle:
        return printed(result.stdout), handle.read()


# Decap against the oxide
@pytest.mark.parametrize("tag, cell, fingers", [("slice", "slice_decap", 22), ("kit", "sg13g2_decap_8", 2)])
def test_decap_capacitance_against_the_oxide(decap, tag, cell, fingers):
    figures, _ = decap
    areas, counts = gate_areas(os.path.join(EXTRACTED, f"{cell}.spice"))
    assert counts == {"sg13_lv_nmos": fingers, "sg13_lv_pmos": fingers}
    hand = oxide_capacitance_ff(areas)
    share = figures[f"{tag}_cap_ff"] / hand
    print(f"dc bench test: {cell} gate area nmos {areas['sg13_lv_nmos']:.4g} um2, pmos {areas['sg13_lv_pmos']:.4g} um2,"
          f" Cox A {hand:.5g} fF, bench {figures[f'{tag}_cap_ff']:.5g} fF, share {share:.3f}")
    assert OXIDE_BAND[0] <= share <= OXIDE_BAND[1]


def test_decap_deck_holds_the_built_wells(decap):
    _, deck = decap
    expected = {"slice": well.measure(os.path.join(ROOT, "build", "gds", "slice_decap.gds")),
                "kit": well.measure(kit_file("libs.ref", "sg13g2_stdcell", "gds", "sg13g2_stdcell.gds"), "sg13g2_decap_8")}
    for tag, (area, perimeter) in expected.items():
        line = f"Dwell_{tag} vss vdd_{tag} dsub_2kv_mod area={well.number(area)} pj={well.number(perimeter)}"
        print(f"dc bench test: {line}")
        assert line in deck.splitlines()


def test_decap_areas_come_from_the_lef_size(decap):
    figures, _ = decap
    print(f"dc bench test: areas {figures['slice_area_um2']:g} and {figures['kit_area_um2']:g} um2")
    assert figures["slice_area_um2"] == pytest.approx(80.0 * 7.98)
    assert figures["kit_area_um2"] == pytest.approx(3.36 * 3.78)


# dantenna against its model cards
def diode_cards():
    with open(kit_file("libs.tech", "ngspice", "models", "diodes.lib")) as handle:
        text = handle.read()
    cards = {}
    for name in DIODE_CARDS:
        match = re.search(rf"^\.MODEL\s+{name}\s+D\s*\(([^)]*)\)", text, re.M | re.I)
        assert match, f"no {name} in diodes.lib"
        cards[name] = {key.lower(): float(value) for key, value in re.findall(r"(\w+)\s*=\s*([-+.\dEe]+)", match.group(1))}
        assert cards[name]["tnom"] == NOMINAL
    subckt = re.search(r"^\.subckt dantenna 1 2\n(?:\*.*\n)*(\.params.*)$", text, re.M)
    assert subckt, "no dantenna subcircuit in diodes.lib"
    assert subckt.group(1).split() == [".params", "l=780n", "w=780n", "DEV_A=(l*w)/1p", "DEV_P=(l+w)/0.5u", "DEV_C=4"]
    return cards


def slice_dantenna():
    with open(os.path.join(EXTRACTED, "slice_esd2.spice")) as handle:
        found = DANTENNA.findall(handle.read())
    assert len(found) == 1, f"slice_esd2 holds {len(found)} dantenna, not one"
    anode, cathode, parameters = found[0]
    sizes = dict(re.findall(r"(\w+)=(\S+)", parameters))
    return anode, cathode, microns(sizes["w"]), microns(sizes["l"])


def hand_forward(volts, width, length, cards):
    """Ideal forward current in A of dantenna at tnom: DEV_A, DEV_P and DEV_C times each card's is."""
    thermal = BOLTZMANN * (NOMINAL + 273.15)
    sizes = {"darea": width * length, "dperim": (width + length) / 0.5, "dcorner": 4.0}
    return sum(sizes[name] * card["is"] * (math.exp(volts / (card["n"] * thermal)) - 1) for name, card in cards.items())


def diode_deck(volts, celsius, width, length):
    models = kit_file("libs.tech", "ngspice", "models", "cornerDIO.lib")
    return "\n".join([
        f"* dantenna alone, {volts:g} V forward",
        f".lib {models} dio_tt",
        f".temp {celsius:g}",
        "Vss vss 0 0",
        f"Vpad padres 0 {-volts:g}",
        f"XD vss padres dantenna w={width:g}u l={length:g}u",
        ".option gmin=1e-18",
        ".control", "op", "let forward_a = i(Vpad)", "print forward_a", ".endc", ".end"]) + "\n"


def esd2_deck(corner):
    with open(os.path.join(ROOT, "benches", "dc_esd2.sp")) as handle:
        lines = handle.read().splitlines()
    cell = os.path.join(EXTRACTED, "slice_esd2.spice")
    return "\n".join([lines[0], header(CORNERS[corner]).rstrip(), f".include {cell}", *lines[1:]]) + "\n"


def test_dantenna_forward_current_against_its_cards(tmp_path):
    cards = diode_cards()
    anode, cathode, width, length = slice_dantenna()
    assert (anode, cathode) == ("VSS", "padres")
    run = Run("forward", "dantenna", "forward", "27 C", diode_deck(FORWARD_V, NOMINAL, width, length),
              {"forward_a": "dantenna"}, {})
    simulated = run_all([run], str(tmp_path / "runs"), 1)["forward"]["forward_a"]
    hand = hand_forward(FORWARD_V, width, length, cards)
    print(f"dc bench test: dantenna w={width:g} l={length:g} um at {FORWARD_V:g} V forward, 27 C:"
          f" simulated {simulated:.5g} A, by hand {hand:.5g} A ({simulated / hand - 1:+.2%})")
    assert simulated == pytest.approx(hand, rel=FORWARD_TOLERANCE)


def test_clamp_current_is_mostly_the_nmos(tmp_path):
    _, _, width, length = slice_dantenna()
    runs = [Run("diode", "dantenna", "clamp", "tt", diode_deck(0.8, CORNERS["tt"].temperature, width, length),
                {"forward_a": "dantenna"}, {}),
            Run("cell", "slice_esd2", "dc_esd2", "tt", esd2_deck("tt"), {"leakage_na": "dc_esd2", "clamp_ma": "dc_esd2"}, {})]
    results = run_all(runs, str(tmp_path / "runs"), 1)
    diode_ma = results["diode"]["forward_a"] * 1e3
    cell = results["cell"]
    print(f"dc bench test: at 0.8 V below VSS the dantenna alone carries {diode_ma:.4g} mA,"
          f" slice_esd2 {cell['clamp_ma']:.4g} mA; leakage at 1.2 V {cell['leakage_na']:.4g} nA")
    assert cell["leakage_na"] > 0 and cell["clamp_ma"] > 0
    assert diode_ma < 0.1 * cell["clamp_ma"]


# Bench code: missing and garbled inputs
def test_missing_slice_netlist_fails(tmp_path):
    result = run_bench(bench_environment(tmp_path, tmp_path / "missing.spice"))
    print(f"dc bench test: {result.stderr.strip()}")
    assert result.returncode == 1
    assert "no netlist" in result.stderr


def test_missing_kit_netlist_stops(tmp_path):
    with pytest.raises(dc_decap.BenchError, match="run make extract"):
        dc_decap.check_ports(str(tmp_path / "sg13g2_decap_8.spice"), dc_decap.KIT_CELL)


@pytest.mark.parametrize("name, says", [("decap_kit_ports_swapped.spice", "has ports VSS VDD"),
                                        ("decap_kit_other_cell.spice", "defines no sg13g2_decap_8")])
def test_netlist_with_other_ports_or_cell_stops(name, says):
    with pytest.raises(dc_decap.BenchError, match=says):
        dc_decap.check_ports(case(name), dc_decap.KIT_CELL)


def test_missing_gds_stops(tmp_path):
    with pytest.raises(dc_decap.BenchError, match="not found"):
        dc_decap.cell("slice", dc_decap.SLICE, os.path.join(EXTRACTED, "slice_decap.spice"),
                      str(tmp_path / "slice_decap.gds"), os.path.join(ROOT, "build", "lef", "slice_decap.lef"))


def test_lef_without_the_macro_or_file_stops(tmp_path):
    kit_lef = kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
    assert dc_decap.lef_area(kit_lef, dc_decap.KIT_CELL) == pytest.approx(3.36 * 3.78)
    with pytest.raises(dc_decap.BenchError, match="holds no macro"):
        dc_decap.lef_area(kit_lef, dc_decap.SLICE)
    with pytest.raises(dc_decap.BenchError, match="run make lef"):
        dc_decap.lef_area(str(tmp_path / "slice_decap.lef"), dc_decap.SLICE)


with open(case("decap_output.txt")) as handle:
    GOOD = handle.read()


def test_parse_reads_every_figure():
    assert dc_decap.parse(GOOD, "log") == {"slice_leakage_na": 29.5, "kit_leakage_na": 0.655,
                                           "slice_cap_ff": 1957.0, "kit_cap_ff": 36.2}


@pytest.mark.parametrize("text", [
    GOOD.replace("kit_cap_ff = 36.2\n", ""),
    GOOD.replace("36.2", "nan"),
    GOOD.replace("36.2", "3.6.2"),
    GOOD.replace("29.5", ""),
])
def test_missing_or_garbled_figure_stops(text):
    with pytest.raises(dc_decap.BenchError):
        dc_decap.parse(text, "log")


def test_failing_ngspice_run_exits_non_zero(tmp_path):
    environment = bench_environment(tmp_path, os.path.join(EXTRACTED, "slice_decap.spice"))
    with open(environment["SIGNOFF_HEADER"], "w") as handle:
        handle.write(".garbage line that ngspice refuses\n")
    result = run_bench(environment)
    print(f"dc bench test: {result.stderr.strip().splitlines()[-1]}")
    assert result.returncode == 1
    assert "ngspice failed" in result.stderr


@pytest.mark.parametrize("name", SIGNOFF_NAMES)
def test_missing_environment_fails(tmp_path, name):
    environment = bench_environment(tmp_path, os.path.join(EXTRACTED, "slice_decap.spice"))
    del environment[name]
    result = run_bench(environment)
    assert result.returncode == 1
    assert "environment" in result.stderr and name in result.stderr


def test_garbled_supply_fails(tmp_path):
    result = run_bench(bench_environment(tmp_path, os.path.join(EXTRACTED, "slice_decap.spice"), vdd="1.2V"))
    assert result.returncode == 1
    assert "environment" in result.stderr


# Ratio arithmetic
HAND = {"slice_cap_ff": 2000.0, "slice_leakage_na": 30.0, "kit_cap_ff": 40.0, "kit_leakage_na": 0.6}
HAND_AREAS = {"slice": 640.0, "kit": 12.8}


def limit(row):
    with open(LIMITS, "rb") as handle:
        rows = {spec["name"]: spec for spec in tomllib.load(handle)["spec"]}
    return rows[row]


def test_ratios_by_hand():
    result = dc_decap.figures(HAND, HAND_AREAS)
    assert result["slice_density_ff_per_um2"] == pytest.approx(3.125)
    assert result["kit_density_ff_per_um2"] == pytest.approx(3.125)
    assert result["slice_leakage_pa_per_pf"] == pytest.approx(15000.0)
    assert result["kit_leakage_pa_per_pf"] == pytest.approx(15000.0)
    assert result["cap_density_kit_ratio"] == pytest.approx(1.0)
    assert result["leakage_per_pf_kit_ratio"] == pytest.approx(1.0)


@pytest.mark.parametrize("slice_cap, expected, met", [(2002.0, 1.001, True), (1998.0, 0.999, False)])
def test_density_ratio_just_past_its_bar(slice_cap, expected, met):
    ratio = dc_decap.figures(dict(HAND, slice_cap_ff=slice_cap), HAND_AREAS)["cap_density_kit_ratio"]
    bar = limit("decap_density_kit")["min"]
    print(f"dc bench test: density ratio {ratio:.6f} against at least {bar}")
    assert ratio == pytest.approx(expected)
    assert (ratio >= bar) == met


@pytest.mark.parametrize("kit_leakage, expected, met", [(0.6006, 0.999, True), (0.5994, 1.001, False)])
def test_leakage_ratio_just_past_its_bar(kit_leakage, expected, met):
    ratio = dc_decap.figures(dict(HAND, kit_leakage_na=kit_leakage), HAND_AREAS)["leakage_per_pf_kit_ratio"]
    bar = limit("decap_leakage_kit")["max"]
    print(f"dc bench test: leakage per pF ratio {ratio:.6f} against at most {bar}")
    assert ratio == pytest.approx(expected, rel=1e-4)
    assert (ratio <= bar) == met


UNEQUAL = {"slice_cap_ff": 1957.0, "slice_leakage_na": 29.5, "kit_cap_ff": 36.2, "kit_leakage_na": 0.655}
UNEQUAL_AREAS = {"slice": 638.4, "kit": 12.7008}


def swapped(values):
    return {name.replace("slice_", "other_").replace("kit_", "slice_").replace("other_", "kit_"): value
            for name, value in values.items()}


@pytest.mark.parametrize("swap_values, swap_areas", [(True, False), (False, True), (True, True)])
def test_swapped_cells_change_the_ratios(swap_values, swap_areas):
    straight = dc_decap.figures(UNEQUAL, UNEQUAL_AREAS)
    values = swapped(UNEQUAL) if swap_values else UNEQUAL
    areas = {"slice": UNEQUAL_AREAS["kit"], "kit": UNEQUAL_AREAS["slice"]} if swap_areas else UNEQUAL_AREAS
    other = dc_decap.figures(values, areas)
    print(f"dc bench test: density ratio {straight['cap_density_kit_ratio']:.4f},"
          f" with values swapped {swap_values} and areas swapped {swap_areas} {other['cap_density_kit_ratio']:.4f}")
    assert other["cap_density_kit_ratio"] != pytest.approx(straight["cap_density_kit_ratio"], rel=1e-3)
    if swap_values and swap_areas:
        assert other["cap_density_kit_ratio"] == pytest.approx(1 / straight["cap_density_kit_ratio"])
        assert other["leakage_per_pf_kit_ratio"] == pytest.approx(1 / straight["leakage_per_pf_kit_ratio"])


@pytest.mark.parametrize("name", ["kit_cap_ff", "kit_leakage_na", "slice_cap_ff", "slice_leakage_na"])
def test_figure_of_the_wrong_sign_stops(name):
    with pytest.raises(dc_decap.BenchError, match="must be positive"):
        dc_decap.figures(dict(HAND, **{name: -HAND[name]}), HAND_AREAS)


# Deck wiring
def test_each_cell_sits_on_its_own_supply_in_either_order():
    cells = (dc_decap.Cell("slice", dc_decap.SLICE, "slice.spice", 638.4, 232.5834, 164.62),
             dc_decap.Cell("kit", dc_decap.KIT_CELL, "kit.spice", 12.7008, 9.2928, 12.52))
    for order in (cells, cells[::-1]):
        lines = dc_decap.deck("header.spice", order, 1.2).splitlines()
        assert "Xslice vss vss vss vdd_slice vss slice_decap" in lines
        assert "Xkit vdd_kit vss sg13g2_decap_8" in lines
        assert "Vslice vdd_slice 0 dc 1.2000 ac 1" in lines
        assert "Vkit vdd_kit 0 dc 1.2000 ac 1" in lines
        assert "Dwell_slice vss vdd_slice dsub_2kv_mod area=232.5834 pj=164.62" in lines
        assert "Dwell_kit vss vdd_kit dsub_2kv_mod area=9.2928 pj=12.52" in lines
        assert "let slice_cap_ff = -imag(i(Vslice)) / (2 * pi * 1e+07) * 1e15" in lines
        assert "let kit_leakage_na = -i(Vkit) * 1e9" in lines
