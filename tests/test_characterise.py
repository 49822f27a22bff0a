# Characteriser tests
import os
import re
import shutil
import subprocess

import pytest

from conftest import case
from driverslice.characterise import CharacteriseError
from driverslice.characterise.__main__ import main
from driverslice.characterise.cells import CELLS, Arc, Cell, load_cell
from driverslice.characterise.corners import CORNERS
from driverslice.characterise.decks import held_levels, timing_deck
from driverslice.characterise.figures import SETTLED, capacitance, edge_figures, leakage, max_capacitance, worst
from driverslice.characterise.library import characterise
from driverslice.characterise.plan import cell_figures, plan, side_text
from driverslice.characterise.runs import Run, read_measures, run_all
from driverslice.characterise.thresholds import read_thresholds, stdcell_liberty
from driverslice.kit import KIT, kit_file
from driverslice.views.liberty import find_cell, numbers, read_liberty

# Small grid whose second point matches the check deck
TRANSITIONS = (0.02, 0.1)
LOADS = (0.005, 0.03)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_INVERTER = os.path.join(ROOT, "build", "extracted", "sg13g2_inv_4.spice")
KIT_NAND2 = os.path.join(ROOT, "build", "extracted", "sg13g2_nand2_2.spice")


def say(text):
    print(text, flush=True)


def netlist_folder(folder, source="char_inverter.spice"):
    path = folder / "netlists"
    path.mkdir()
    shutil.copy(case(source), path / "slice_inv_x4.spice")
    return str(path)


def run_small(folder, source="char_inverter.spice", **options):
    out = folder / "lib" / "driverslice_tt.lib"
    characterise(["slice_inv_x4"], "tt", netlist_folder(folder, source), str(out),
                 transitions=TRANSITIONS, loads=LOADS, workers=2, say=say, **options)
    return out


def entry(text, group, row, column):
    """One value of a table of the library's only arc."""
    block = re.search(rf"{group} \(\w+\) \{{\s*values \((.*?)\);", text, re.S).group(1)
    rows = [[float(value) for value in line.split(",")] for line in re.findall(r'"([^"]*)"', block)]
    return rows[row][column]


def simulate(deck, folder):
    """Measures of a check deck, run beside the hand-written netlist with the kit's start-up file."""
    for name in (deck, "char_inverter.spice"):
        shutil.copy(case(name), folder)
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), folder)
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    found = {name: float(value) for name, value in re.findall(r"^(\w+)\s*=\s*(\S+)", result.stdout, re.M)}
    say(f"check deck {deck}: {found}")
    return found


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    return run_small(tmp_path_factory.mktemp("small"), prefix="acme_").read_text()


@pytest.fixture(scope="module")
def timing(tmp_path_factory):
    return simulate("char_inverter_timing.sp", tmp_path_factory.mktemp("timing"))


def test_prefix_names_the_cells_only(library):
    assert "library (driverslice_tt) {" in library
    assert re.findall(r"cell \((\w+)\)", library) == ["acme_slice_inv_x4"]


def test_worst_takes_the_slowest_side_state_in_either_order():
    fast, slow = {"delay": 1e-11, "slew": 3e-11}, {"delay": 2e-11, "slew": 1e-11}
    assert worst([fast, slow]) is slow
    assert worst([slow, fast]) is slow


def test_minima_and_maxima_in_either_order():
    assert capacitance(2e-15, 1e-15)["capacitance"] == 2e-15
    assert capacitance(1e-15, 2e-15)["capacitance"] == 2e-15
    assert max_capacitance([0.002, 0.16]) == 0.16
    assert max_capacitance([0.16, 0.002]) == 0.16


def test_cell_leakage_is_the_mean_in_either_order():
    assert leakage([1e-10, 3e-10]) * 1e12 == pytest.approx(200)
    assert leakage([3e-10, 1e-10]) * 1e12 == pytest.approx(200)
    assert leakage([1e-10, 4e-10, 1e-10]) * 1e12 == pytest.approx(200)
    with pytest.raises(CharacteriseError, match="no leakage state"):
        leakage([])


def test_garbled_failed_and_missing_measures_are_refused():
    text = open(case("char_garbled.txt")).read()
    values, problem = read_measures(text, {"power_0": "state A=0", "power_1": "state A=1"})
    assert values is None and "power_1 reads '2.07Warning:', which is no number" in problem
    failed = " meas tran delay_fall_0 trig v(a) val=0.6 rise=3 targ v(y) val=0.6 fall=1 failed!\n"
    assert "failed" in read_measures(failed, {"delay_fall_0": "load 2 fF"})[1]
    assert "missing" in read_measures(text, {"power_2": "state"})[1]


def test_index_must_rise(tmp_path):
    with pytest.raises(CharacteriseError, match="must hold two or more positive values that rise"):
        characterise(["slice_inv_x4"], "tt", netlist_folder(tmp_path), str(tmp_path / "x.lib"),
                     transitions=(0.1, 0.02), say=say)


def test_run_limit_stops_before_any_run(tmp_path):
    with pytest.raises(CharacteriseError, match="needs 4 ngspice runs, more than the limit of 3; nothing was run"):
        run_small(tmp_path, max_runs=3)
    assert not (tmp_path / "lib").exists()


def test_missing_netlist_stops(tmp_path, capsys):
    (tmp_path / "empty").mkdir()
    out = tmp_path / "lib" / "driverslice_tt.lib"
    code = main(["--corner", "tt", "--netlists", str(tmp_path / "empty"), "--out", str(out), "slice_inv_x4"])
    assert code != 0
    assert "cannot read the netlist" in capsys.readouterr().err
    assert not out.exists()


def test_failing_ngspice_run_stops(tmp_path):
    with pytest.raises(CharacteriseError, match=r"slice_inv_x4 (A->Y|pins|leakage), .*ngspice failed") as error:
        run_small(tmp_path, "char_broken.spice")
    say(f"stopped: {error.value}")
    assert not (tmp_path / "lib" / "driverslice_tt.lib").exists()


def fake_ngspice(folder, monkeypatch, sed):
    """Put an ngspice on PATH that runs the real one and edits its output with sed."""
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f'#!/bin/sh\n"{real}" "$@" | sed -E "{sed}"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")


# A garbled printed number, a garbled charge of the held feedthrough p2c and a
# dropped VSS charge, each edited into the output of a real ngspice run
BROKEN_RUNS = [
    (r"s/^(power_1 += +[-0-9.]+)e/\1#e/",
     r"slice_inv_x4 leakage, operating points, state A=1: measure power_1 reads"),
    (r"s/^(held_charge_p2c_fall_1 *= +[-0-9.]+)e/\1#e/",
     r"slice_inv_x4 A->Y, transition 0.0?[12] ns, load 0.03 pF, output fall: measure held_charge_p2c_fall_1 reads"),
    ("/^vss_charge_fall_1 /d",
     r"slice_inv_x4 A->Y, transition 0.0?[12] ns, load 0.03 pF, output fall: measure vss_charge_fall_1 is missing"),
]


@pytest.mark.parametrize("sed, stop", BROKEN_RUNS)
def test_broken_measure_stops(tmp_path, monkeypatch, sed, stop):
    fake_ngspice(tmp_path / "bin", monkeypatch, sed)
    with pytest.raises(CharacteriseError, match=stop) as error:
        run_small(tmp_path)
    say(f"stopped: {error.value}")
    assert not (tmp_path / "lib" / "driverslice_tt.lib").exists()


def test_delay_and_slew_match_a_separate_simulation(library, timing):
    # Rise and fall differ by a third here, so a swapped edge fails as well
    pairs = [(entry(library, "cell_rise", 1, 1), timing["rise_delay"]),
             (entry(library, "fall_transition", 1, 1), timing["fall_slew"])]
    for table, check in pairs:
        say(f"library {table:.6g} ns, check deck {check * 1e9:.6g} ns")
        assert table == pytest.approx(check * 1e9, rel=0.03)
    assert abs(timing["rise_delay"] / timing["fall_delay"] - 1) > 0.1


def test_leakage_and_energy_match_a_separate_simulation(library, timing, tmp_path):
    power = simulate("char_inverter_leakage.sp", tmp_path)
    for when, check in (("!A", power["low_power"]), ("A", power["high_power"])):
        value = float(re.search(rf'when : "{re.escape(when)}";\s*value : (\S+);', library).group(1))
        say(f"leakage {when}: library {value:.6g} pW, check deck {check * 1e12:.6g} pW")
        assert value == pytest.approx(check * 1e12, rel=0.02)

    # Take the mean of the VDD and VSS sides beyond leakage over each 5 ns
    # window, the held inputs (both at 0 V) on the VSS side, less half of 30 fF
    # times 1.2 V times the output's swing
    def energy(edge):
        def beyond(source):
            return timing[f"{edge}_{source}"] - timing[f"{edge}_{source}_current"] * 5e-9

        drawn = -beyond("vdd")
        returned = beyond("vss") + beyond("en") + beyond("feed")
        swing = abs(timing[f"{edge}_end"] - timing[f"{edge}_start"])
        return 1.2 * (drawn + returned) / 2 - 30e-15 * 1.2 * swing / 2

    for group, check in (("rise_power", energy("rise")), ("fall_power", energy("fall"))):
        value = entry(library, group, 1, 1)
        say(f"{group}: library {value:.6g} pJ, check deck {check * 1e12:.6g} pJ")
        assert value == pytest.approx(check * 1e12, rel=0.03, abs=1e-5)


def test_cell_leakage_is_the_mean_of_the_written_states(library):
    groups = [float(value) for value in re.findall(r'leakage_power \(\) \{\s*when : "[^"]+";\s*value : (\S+);', library)]
    cell = float(re.search(r"cell_leakage_power : (\S+);", library).group(1))
    say(f"cell_leakage_power {cell:.6g} pW, states {groups}")
    assert len(groups) == 2 and groups[0] != groups[1]
    assert cell == pytest.approx(sum(groups) / len(groups), rel=1e-5)


# Made-up measures of slice_inv_x4 at transition 0.06 ns and load 40 fF.
# Its feedthrough inputs c2p_en and p2c are held at 0 V.
HAND = {
    # Output rise: VDD delivers 60 fC with 0.2 uA standing, VSS delivers 3 fC with 0.1 uA standing into it,
    # and 0.8 fC flows into c2p_en's source with 0.1 uA standing
    "vdd_charge_rise_0": -60e-15, "vdd_current_rise_0": -0.2e-6,
    "vss_charge_rise_0": -3e-15, "vss_current_rise_0": 0.1e-6,
    "held_charge_c2p_en_rise_0": 0.8e-15, "held_current_c2p_en_rise_0": 0.1e-6,
    "held_charge_p2c_rise_0": 0.0, "held_current_p2c_rise_0": 0.0,
    "delay_rise_0": 50e-12, "slew_rise_0": 60e-12, "start_rise_0": 0.0, "level_rise_0": 1.2,

    # Output fall: 4 fC flows back into VDD with 0.3 uA standing, VSS takes 66 fC with 0.3 uA standing,
    # and p2c's source delivers 0.3 fC
    "vdd_charge_fall_0": 4e-15, "vdd_current_fall_0": -0.3e-6,
    "vss_charge_fall_0": 66e-15, "vss_current_fall_0": 0.3e-6,
    "held_charge_c2p_en_fall_0": 0.0, "held_current_c2p_en_fall_0": 0.0,
    "held_charge_p2c_fall_0": -0.3e-15, "held_current_p2c_fall_0": 0.0,
    "delay_fall_0": 45e-12, "slew_fall_0": 55e-12, "start_fall_0": 1.2, "level_fall_0": 0.0,
}


def hand_figures(changes=None, drop=(), powers=(150e-12, 330e-12)):
    """cell_figures of slice_inv_x4 from the made-up measures, and its timing run."""
    cell = load_cell("slice_inv_x4", case("char_inverter.spice"))
    corner, thresholds = CORNERS["tt"], read_thresholds()
    runs = plan([cell], corner, thresholds, (0.06,), (0.04,))
    timing = next(run for run in runs if run.arc == "A->Y")
    assert set(HAND) == set(timing.measures), "the made-up measures are not the deck's"

    # Fill the pin run with 1 fC and 1 fA, then put in the made-up runs
    results = {run.name: dict.fromkeys(run.measures, 1e-15) for run in runs}
    values = dict(HAND, **(changes or {}))
    for name in drop:
        del values[name]
    results[timing.name] = values
    results["slice_inv_x4.leakage"] = {"power_0": powers[0], "power_1": powers[1]}
    figures = cell_figures(cell, corner, thresholds, (0.06,), (0.04,), runs, results)
    return figures, timing


def hand_energies(figures):
    """Rise and fall energy of the one table point, in joules."""
    output = next(pin for pin in figures["pins"] if pin["name"] == "Y")
    tables = output["timing"][0]["tables"]
    return tables["rise"]["energy"][0][0], tables["fall"]["energy"][0][0]


def test_edge_energies_and_leakage_by_hand():
    figures, timing = hand_figures()

    # Check the deck: a 0.06 ns transition is a 0.1 ns ramp (20 to 80%), and 40 fF settles in 2 + 1 ns
    assert timing.windows["rise"] == pytest.approx(3.1e-9) and timing.windows["fall"] == pytest.approx(3.1e-9)
    assert "meas tran vss_charge_fall_0 integ i(vVSS)" in timing.deck
    assert "meas tran vdd_charge_rise_0 integ i(vVDD)" in timing.deck
    assert "meas tran held_charge_c2p_en_fall_0 integ i(vc2p_en)" in timing.deck
    assert "meas tran start_fall_0 find v(Y) at=1e-10" in timing.deck
    assert "\ncY Y 0 " in timing.deck

    # Rise: VDD 60 - 0.2 uA * 3.1 ns = 59.38 fC; VSS -3 - 0.1 uA * 3.1 ns = -3.31 fC,
    # and c2p_en 0.8 - 0.31 = 0.49 fC with it, -2.82 fC; mean 28.28 fC;
    # 1.2 V * 28.28 fC = 33.936 fJ, less 40 fF * 1.2 V * 1.2 V / 2 = 28.8 fJ, is 5.136 fJ.
    # Fall: VDD -(4 + 0.3 uA * 3.1 ns) = -4.93 fC; VSS 66 - 0.93 = 65.07 fC,
    # and p2c -0.3 fC with it, 64.77 fC; mean 29.92 fC; 1.2 V * 29.92 fC = 35.904 fJ, less 28.8 fJ, is 7.104 fJ.
    rise, fall = hand_energies(figures)
    say(f"rise {rise * 1e15:.6g} fJ, fall {fall * 1e15:.6g} fJ")
    assert rise * 1e15 == pytest.approx(5.136, abs=1e-9)
    assert fall * 1e15 == pytest.approx(7.104, abs=1e-9)

    # Leakage: (150 + 330) / 2 = 240 pW over the two states that get a group
    say(f"cell leakage {figures['cell_leakage'] * 1e12:.6g} pW")
    assert figures["leakage"] == [("!A", 150e-12), ("A", 330e-12)]
    assert figures["cell_leakage"] * 1e12 == pytest.approx(240, abs=1e-9)
    swapped, _ = hand_figures(powers=(330e-12, 150e-12))
    assert swapped["cell_leakage"] * 1e12 == pytest.approx(240, abs=1e-9)


def test_cell_without_logic_inputs_gets_its_one_state():
    cell = Cell("slice_tap", case("char_inverter.spice"), "slice_tap", ["VDD", "VSS"], {}, [])
    corner, thresholds = CORNERS["tt"], read_thresholds()
    runs = plan([cell], corner, thresholds, (0.06,), (0.04,))
    results = {"slice_tap.pins": {}, "slice_tap.leakage": {"power_0": 5e-12}}
    figures = cell_figures(cell, corner, thresholds, (0.06,), (0.04,), runs, results)
    say(f"slice_tap: cell leakage {figures['cell_leakage']:.3g} W, groups {figures['leakage']}")
    assert figures["leakage"] == [] and figures["cell_leakage"] == 5e-12


# A negative edge stops the characteriser with a CharacteriseError that names
# the cell, arc, point, edge and energy, and no table is written.
@pytest.mark.parametrize("name, value, stop", [
    # VSS 50 - 0.93 - 0.3 = 48.77 fC, mean with -4.93 fC 21.92 fC, 1.2 V * 21.92 fC = 26.304 fJ, less 28.8 fJ
    ("vss_charge_fall_0", 50e-15, "output fall: internal energy -2.496 fJ is below zero"),
    # VDD 50 - 0.62 = 49.38 fC, mean with -2.82 fC 23.28 fC, 1.2 V * 23.28 fC = 27.936 fJ, less 28.8 fJ
    ("vdd_charge_rise_0", -50e-15, "output rise: internal energy -0.864 fJ is below zero"),
])
def test_negative_edge_energy_stops(name, value, stop):
    with pytest.raises(CharacteriseError, match=r"slice_inv_x4 A->Y, transition 0.06 ns, load 0.04 pF, " + stop) as error:
        hand_figures({name: value})
    say(f"stopped: {error.value}")


@pytest.mark.parametrize("name", ["vss_charge_fall_0", "held_charge_p2c_fall_0", "start_fall_0"])
def test_missing_value_stops_the_figures(name):
    with pytest.raises(CharacteriseError, match=f"load 0.04 pF, output fall: no measure {name}") as error:
        hand_figures(drop=[name])
    say(f"stopped: {error.value}")


def test_swing_short_of_vdd_by_hand():
    # Start and end 0.1 mV inside the rails, under the 0.12 mV limit: swing 1.1998 V
    figures, _ = hand_figures({"start_rise_0": 1e-4, "level_rise_0": 1.2 - 1e-4,
                               "start_fall_0": 1.2 - 1e-4, "level_fall_0": 1e-4})

    # Load part 40 fF * 1.2 V * 1.1998 V / 2 = 28.7952 fJ in place of 28.8 fJ, so
    # rise 33.936 - 28.7952 = 5.1408 fJ and fall 35.904 - 28.7952 = 7.1088 fJ
    rise, fall = hand_energies(figures)
    say(f"swing 1.1998 V: rise {rise * 1e15:.6g} fJ, fall {fall * 1e15:.6g} fJ")
    assert rise * 1e15 == pytest.approx(5.1408, abs=1e-9)
    assert fall * 1e15 == pytest.approx(7.1088, abs=1e-9)


# The output must lie within SETTLED * 1.2 V = 0.12 mV of its rail at both ends of the window
LIMIT = SETTLED * 1.2


@pytest.mark.parametrize("name, value, stop", [
    ("start_rise_0", LIMIT * 1.01, "output rise: the output starts at 0.0001212 V, off its rail"),
    ("level_rise_0", 1.2 - LIMIT * 1.01, "output rise: the output ends at 1.2 V, short of its rail"),
    ("start_fall_0", 1.2 - LIMIT * 1.01, "output fall: the output starts at 1.2 V, off its rail"),
    ("level_fall_0", LIMIT * 1.01, "output fall: the output ends at 0.0001212 V, short of its rail"),
])
def test_output_just_off_its_rail_stops(name, value, stop):
    with pytest.raises(CharacteriseError, match=stop) as error:
        hand_figures({name: value})
    say(f"stopped: {error.value}")


@pytest.mark.parametrize("name, value", [
    ("start_rise_0", LIMIT * 0.99), ("level_rise_0", 1.2 - LIMIT * 0.99),
    ("start_fall_0", 1.2 - LIMIT * 0.99), ("level_fall_0", LIMIT * 0.99),
])
def test_output_just_within_its_rail_passes(name, value):
    rise, fall = hand_energies(hand_figures({name: value})[0])
    say(f"{name} {value:.7g} V: rise {rise * 1e15:.6g} fJ, fall {fall * 1e15:.6g} fJ")
    assert rise > 0 and fall > 0


# Made-up output fall of slice_nand2_x2's B arc into 10 fF over a 2 ns window
HELD = {
    "start_fall_0": 1.2, "level_fall_0": 0.0, "delay_fall_0": 30e-12, "slew_fall_0": 40e-12,
    "vdd_charge_fall_0": -2e-15, "vdd_current_fall_0": 0.0,
    "vss_charge_fall_0": 14e-15, "vss_current_fall_0": 0.0,
    "held_charge_a_fall_0": -1.5e-15, "held_current_a_fall_0": -0.05e-6,
    "held_charge_p2c_fall_0": 0.25e-15, "held_current_p2c_fall_0": 0.0,
}


@pytest.mark.parametrize("held, expected", [
    # A high: VDD side 2 + (1.5 - 0.05 uA * 2 ns) = 3.4 fC, VSS side 14 + 0.25 = 14.25 fC,
    # mean 8.825 fC; 1.2 V * 8.825 fC = 10.59 fJ, less 10 fF * 1.2 V * 1.2 V / 2 = 7.2 fJ, is 3.39 fJ
    ({"A": 1, "p2c": 0}, 3.39),
    # A low and p2c high: VDD side 2 - 0.25 = 1.75 fC, VSS side 14 - 1.4 = 12.6 fC,
    # mean 7.175 fC; 8.61 fJ less 7.2 fJ is 1.41 fJ
    ({"A": 0, "p2c": 1}, 1.41),
])
def test_held_inputs_count_with_their_rails(held, expected):
    energy = edge_figures(HELD, "fall", 0, 10e-15, 2e-9, 1.2, 1.0, held, "slice_nand2_x2 B->Y")["energy"]
    say(f"held {held}: fall {energy * 1e15:.6g} fJ")
    assert energy * 1e15 == pytest.approx(expected, abs=1e-9)


def test_deck_integrates_every_held_input():
    table = CELLS["slice_nand2_x2"]
    netlist = os.path.join(ROOT, "build", "extracted", "slice_nand2_x2.spice")
    cell = Cell("slice_nand2_x2", netlist, "slice_nand2_x2", ["A", "B", "Y", "p2c", "VDD", "VSS"],
                table["functions"], table["arcs"])
    arc = next(arc for arc in cell.arcs if arc.related == "B")
    held = held_levels(cell, arc, arc.sides[0])
    deck, measures, _ = timing_deck(cell, CORNERS["tt"], read_thresholds(), arc, arc.sides[0], 0.1e-9, [10e-15])
    say(f"B->Y holds {held}")
    assert held == {"A": 1, "p2c": 0}
    assert "\nvA A 0 1.2\n" in deck and "\nvp2c p2c 0 0\n" in deck
    for pin in ("a", "p2c"):
        for edge in ("rise", "fall"):
            assert {f"held_charge_{pin}_{edge}_0", f"held_current_{pin}_{edge}_0"} <= set(measures)
    assert not any("_b_" in name for name in measures)


def kit_energies(cell, related, transition, loads):
    """The kit's internal energy of a cell's arc into Y at points of its grid, as {(edge, load): pJ}."""
    path = stdcell_liberty()
    library = read_liberty(path)

    # Energy is in voltage_unit times capacitive_load_unit, which read_liberty holds at 1 pF
    assert library.attributes["voltage_unit"] == "1V", f"{path}: voltage_unit is not 1V"
    groups = find_cell(library, cell, path).child("pin", "Y").children("internal_power")
    group = next((group for group in groups if group.attributes.get("related_pin") == related), None)
    assert group, f"{path}: {cell} has no internal_power group for {related}"
    energies = {}
    for edge in ("rise", "fall"):
        table = group.children(f"{edge}_power")[0]
        index_1, index_2 = numbers(table.attributes["index_1"], path), numbers(table.attributes["index_2"], path)
        for load in loads:
            assert transition in index_1 and load in index_2, f"{path}: {transition} ns, {load} pF is off the grid"
            row = numbers(table.attributes["values"][index_1.index(transition)], path)
            energies[edge, load] = row[index_2.index(load)]
    return energies


def extracted(path):
    if not os.path.exists(path):
        pytest.fail(f"{path} is missing; run make extract first")


def own_energies(cases, transition, loads, folder):
    """Internal energy of each (tag, cell, arc) at one transition over the loads, as {(tag, edge, load): pJ}."""
    corner, thresholds = CORNERS["tt"], read_thresholds()
    runs, found = [], {}
    for tag, cell, arc in cases:
        deck, measures, windows = timing_deck(cell, corner, thresholds, arc, arc.sides[0], transition * 1e-9,
                                              [load * 1e-12 for load in loads])
        runs.append(Run(tag, cell.name, arc.name, f"transition {transition} ns, {tag}", deck, measures, windows))
    results = run_all(runs, str(folder), min(len(runs), 3), say)
    for run, (tag, cell, arc) in zip(runs, cases):
        for position, load in enumerate(loads):
            for edge in ("rise", "fall"):
                where = f"{cell.name} {arc.name}, {tag}, transition {transition} ns, load {load} pF, output {edge}"
                figures = edge_figures(results[tag], edge, position, load * 1e-12, run.windows[edge], corner.vdd,
                                       thresholds["slew_derate_from_library"], held_levels(cell, arc, arc.sides[0]), where)
                found[tag, edge, load] = figures["energy"] * 1e12
    return found


INVERTER = {"functions": {"Y": "!A"}, "arcs": [Arc("A", "Y", "negative_unate")]}
NAND2 = {"functions": {"Y": "!(A & B)"},
         "arcs": [Arc("A", "Y", "negative_unate", [{"B": 1}]), Arc("B", "Y", "negative_unate", [{"A": 1}])]}


# At 0.0966 ns the kit gives rise and fall 5.55 and 4.54 fJ at 1 fF, 6.32 and
# 5.86 fJ at 93.6 fF, and this run gave 5.29 and 5.48 fJ, 5.85 and 6.39 fJ.
# With the load's rail alone (VDD on a rise, VSS on a fall, less CV2) the edges
# came to 14.1 and 14.3 fJ at 1 fF, and with VDD alone on both edges to 14.1
# and -3.3 fJ. The kit's two edges differ by less than the tolerance and change
# order elsewhere in its table (at 0.0966 ns and 0.432 pF the fall is larger),
# so the order is not checked here. test_inner_capacitance_lands_on_the_rise
# catches a swapped edge.
@pytest.mark.extracted
def test_inverter_energy_against_the_kit(tmp_path, monkeypatch):
    extracted(KIT_INVERTER)
    monkeypatch.setitem(CELLS, "sg13g2_inv_4", INVERTER)
    cell = load_cell("sg13g2_inv_4", KIT_INVERTER)
    transition, loads = 0.0966, (0.001, 0.0936)

    # Run both edges over both loads in one ngspice run
    own = own_energies([("kit", cell, cell.arcs[0])], transition, loads, tmp_path / "work")
    kits = kit_energies("sg13g2_inv_4", "A", transition, loads)
    for load in loads:
        for edge in ("rise", "fall"):
            mine, kit = own["kit", edge, load], kits[edge, load]
            say(f"sg13g2_inv_4 A->Y, {transition} ns, {load} pF, output {edge}:"
                f" characteriser {mine * 1e3:.3f} fJ, kit {kit * 1e3:.3f} fJ ({mine / kit - 1:+.1%})")
            assert mine == pytest.approx(kit, rel=0.35)


# A 10 fF capacitor from Y to VSS inside the cell draws C V = 12 fC from VDD
# on a rise and returns the same 12 fC into VSS, so the mean of the two sides
# grows by 12 fC and the rise by 1.2 V * 12 fC = C V^2 = 14.4 fJ. On a fall
# its charge circles from Y through the pull-down and back into its own VSS
# plate, so neither side moves and the fall stays. At 0.0966 ns and 1 fF the
# rise grew by 14.36 fJ and the fall by 0.03 fJ. A swapped rail puts the
# 14.4 fJ on the fall.
@pytest.mark.extracted
def test_inner_capacitance_lands_on_the_rise(tmp_path, monkeypatch):
    extracted(KIT_INVERTER)
    monkeypatch.setitem(CELLS, "sg13g2_inv_4", INVERTER)
    bare = load_cell("sg13g2_inv_4", KIT_INVERTER)
    inner = load_cell("sg13g2_inv_4", case("char_inv_4_inner_cap.spice"))
    assert inner.subckt == "sg13g2_inv_4_inner_cap"
    transition, load = 0.0966, 0.001

    own = own_energies([("bare", bare, bare.arcs[0]), ("inner", inner, inner.arcs[0])], transition, (load,),
                       tmp_path / "work")
    rise = (own["inner", "rise", load] - own["bare", "rise", load]) * 1e3
    fall = (own["inner", "fall", load] - own["bare", "fall", load]) * 1e3
    say(f"10 fF from Y to VSS inside sg13g2_inv_4: rise {own['bare', 'rise', load] * 1e3:.3f} to"
        f" {own['inner', 'rise', load] * 1e3:.3f} fJ ({rise:+.3f}), fall {own['bare', 'fall', load] * 1e3:.3f} to"
        f" {own['inner', 'fall', load] * 1e3:.3f} fJ ({fall:+.3f})")
    assert rise == pytest.approx(14.4, rel=0.05), f"the rise grew by {rise:.3f} fJ, not C V^2 = 14.4 fJ"
    assert abs(fall) < 1.0, f"the fall moved by {fall:.3f} fJ; a swapped rail moves it by 14.4 fJ"


# At 0.0186 ns the kit gives rise and fall of the A arc 2.94 and 4.42 fJ at
# 1 fF, 3.94 and 5.33 fJ at 46.8 fF, and this run gave 2.82 and 4.76 fJ, 3.65
# and 5.53 fJ. The kit's B arc is 3.84 and 7.81 fJ, 4.17 and 8.42 fJ, and this
# run gave 3.60 and 7.58 fJ, 3.88 and 8.09 fJ. Without the held input's
# charge the B arc came to 5.39 and 5.68 fJ, 5.68 and 6.18 fJ, and its rise
# missed the kit's by 40 and 36%.
@pytest.mark.extracted
def test_nand2_energy_against_the_kit(tmp_path, monkeypatch):
    extracted(KIT_NAND2)
    monkeypatch.setitem(CELLS, "sg13g2_nand2_2", NAND2)
    cell = load_cell("sg13g2_nand2_2", KIT_NAND2)
    transition, loads = 0.0186, (0.001, 0.0468)

    # Run each arc over both loads in one ngspice run
    own = own_energies([(arc.related, cell, arc) for arc in cell.arcs], transition, loads, tmp_path / "work")
    for arc in cell.arcs:
        kits = kit_energies("sg13g2_nand2_2", arc.related, transition, loads)
        for load in loads:
            for edge in ("rise", "fall"):
                mine, kit = own[arc.related, edge, load], kits[edge, load]
                say(f"sg13g2_nand2_2 {arc.name}{side_text(arc.sides[0])}, {transition} ns, {load} pF,"
                    f" output {edge}: characteriser {mine * 1e3:.3f} fJ, kit {kit * 1e3:.3f} fJ ({mine / kit - 1:+.1%})")
                assert mine == pytest.approx(kit, rel=0.35)
