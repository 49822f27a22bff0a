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
from driverslice.characterise.decks import timing_deck
from driverslice.characterise.figures import capacitance, edge_figures, leakage, max_capacitance, worst
from driverslice.characterise.library import characterise
from driverslice.characterise.plan import cell_figures, plan
from driverslice.characterise.runs import Run, read_measures, run_all
from driverslice.characterise.thresholds import read_thresholds, stdcell_liberty
from driverslice.kit import KIT, kit_file
from driverslice.views.liberty import find_cell, numbers, read_liberty

# Small grid whose second point matches the check deck
TRANSITIONS = (0.02, 0.1)
LOADS = (0.005, 0.03)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
KIT_INVERTER = os.path.join(ROOT, "build", "extracted", "sg13g2_inv_4.spice")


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
    result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=dict(os.environ, PDK=KIT),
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


def test_garbled_measure_stops(tmp_path, monkeypatch):
    # Garble one printed number of a real ngspice run
    fake_ngspice(tmp_path / "bin", monkeypatch, r"s/^(power_1 += +[-0-9.]+)e/\1#e/")

    stop = r"slice_inv_x4 leakage, operating points, state A=1: measure power_1 reads"
    with pytest.raises(CharacteriseError, match=stop) as error:
        run_small(tmp_path)
    say(f"stopped: {error.value}")
    assert not (tmp_path / "lib" / "driverslice_tt.lib").exists()


def test_missing_vss_measure_stops(tmp_path, monkeypatch):
    # Drop the VSS charge of the output fall into 30 fF from a real ngspice run
    fake_ngspice(tmp_path / "bin", monkeypatch, "/^vss_charge_fall_1 /d")

    stop = r"slice_inv_x4 A->Y, transition 0.0?[12] ns, load 0.03 pF, output fall: measure vss_charge_fall_1 is missing"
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

    # Take the mean of VDD's and VSS's charge beyond leakage over each 5 ns window, less half the load's CV2
    def energy(edge):
        drawn = -(timing[f"{edge}_vdd"] - timing[f"{edge}_vdd_current"] * 5e-9)
        returned = timing[f"{edge}_vss"] - timing[f"{edge}_vss_current"] * 5e-9
        return 1.2 * (drawn + returned) / 2 - 30e-15 * 1.2**2 / 2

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


# Made-up measures of slice_inv_x4 at transition 0.06 ns and load 40 fF
HAND = {
    # Output rise: VDD delivers 60 fC with 0.2 uA standing, VSS delivers 3 fC with 0.1 uA standing into it
    "vdd_charge_rise_0": -60e-15, "vdd_current_rise_0": -0.2e-6,
    "vss_charge_rise_0": -3e-15, "vss_current_rise_0": 0.1e-6,
    "delay_rise_0": 50e-12, "slew_rise_0": 60e-12, "level_rise_0": 1.2,

    # Output fall: 4 fC flows back into VDD with 0.3 uA standing, VSS takes 66 fC with 0.3 uA standing
    "vdd_charge_fall_0": 4e-15, "vdd_current_fall_0": -0.3e-6,
    "vss_charge_fall_0": 66e-15, "vss_current_fall_0": 0.3e-6,
    "delay_fall_0": 45e-12, "slew_fall_0": 55e-12, "level_fall_0": 0.0,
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


def test_edge_energies_and_leakage_by_hand():
    figures, timing = hand_figures()

    # Check the deck: a 0.06 ns transition is a 0.1 ns ramp (20 to 80%), and 40 fF settles in 2 + 1 ns
    assert timing.windows["rise"] == pytest.approx(3.1e-9) and timing.windows["fall"] == pytest.approx(3.1e-9)
    assert "meas tran vss_charge_fall_0 integ i(vVSS)" in timing.deck
    assert "meas tran vdd_charge_rise_0 integ i(vVDD)" in timing.deck
    assert "\ncY Y 0 " in timing.deck

    # Rise: VDD 60 - 0.2 uA * 3.1 ns = 59.38 fC, VSS -3 - 0.1 uA * 3.1 ns = -3.31 fC, mean 28.035 fC;
    # 1.2 V * 28.035 fC = 33.642 fJ, less 40 fF * 1.2 V^2 / 2 = 28.8 fJ, is 4.842 fJ.
    # Fall: VDD -(4 + 0.3 uA * 3.1 ns) = -4.93 fC, VSS 66 - 0.93 = 65.07 fC, mean 30.07 fC;
    # 1.2 V * 30.07 fC = 36.084 fJ, less 28.8 fJ, is 7.284 fJ.
    output = next(pin for pin in figures["pins"] if pin["name"] == "Y")
    tables = output["timing"][0]["tables"]
    rise, fall = tables["rise"]["energy"][0][0], tables["fall"]["energy"][0][0]
    say(f"rise {rise * 1e15:.6g} fJ, fall {fall * 1e15:.6g} fJ")
    assert rise * 1e15 == pytest.approx(4.842, abs=1e-9)
    assert fall * 1e15 == pytest.approx(7.284, abs=1e-9)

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
    # VSS 50 - 0.93 = 49.07 fC, mean with -4.93 fC 22.07 fC, 1.2 V * 22.07 fC = 26.484 fJ, less 28.8 fJ
    ("vss_charge_fall_0", 50e-15, "output fall: internal energy -2.316 fJ is below zero"),
    # VDD 50 - 0.62 = 49.38 fC, mean with -3.31 fC 23.035 fC, 1.2 V * 23.035 fC = 27.642 fJ, less 28.8 fJ
    ("vdd_charge_rise_0", -50e-15, "output rise: internal energy -1.158 fJ is below zero"),
])
def test_negative_edge_energy_stops(name, value, stop):
    with pytest.raises(CharacteriseError, match=r"slice_inv_x4 A->Y, transition 0.06 ns, load 0.04 pF, " + stop) as error:
        hand_figures({name: value})
    say(f"stopped: {error.value}")


def test_missing_vss_value_stops_the_figures():
    with pytest.raises(CharacteriseError, match="load 0.04 pF, output fall: no measure vss_charge_fall_0") as error:
        hand_figures(drop=["vss_charge_fall_0"])
    say(f"stopped: {error.value}")


def kit_energies(transition, loads):
    """The kit's internal energy of sg13g2_inv_4 at points of its grid, as {(edge, load): pJ}."""
    path = stdcell_liberty()
    library = read_liberty(path)

    # Energy is in voltage_unit times capacitive_load_unit, which read_liberty holds at 1 pF
    assert library.attributes["voltage_unit"] == "1V", f"{path}: voltage_unit is not 1V"
    group = find_cell(library, "sg13g2_inv_4", path).child("pin", "Y").children("internal_power")[0]
    energies = {}
    for edge in ("rise", "fall"):
        table = group.children(f"{edge}_power")[0]
        index_1, index_2 = numbers(table.attributes["index_1"], path), numbers(table.attributes["index_2"], path)
        for load in loads:
            assert transition in index_1 and load in index_2, f"{path}: {transition} ns, {load} pF is off the grid"
            row = numbers(table.attributes["values"][index_1.index(transition)], path)
            energies[edge, load] = row[index_2.index(load)]
    return energies


# At 0.0966 ns the kit gives rise and fall 5.55 and 4.54 fJ at 1 fF, 6.32 and
# 5.86 fJ at 93.6 fF, and this run gave 5.29 and 5.48 fJ, 5.85 and 6.39 fJ.
# With the load's rail alone (VDD on a rise, VSS on a fall, less CV2) the edges
# came to 14.1 and 14.3 fJ at 1 fF, and with VDD alone on both edges to 14.1
# and -3.3 fJ. The kit's two edges differ by less than the tolerance and change
# order elsewhere in its table (at 0.0966 ns and 0.432 pF the fall is larger),
# so the order is not checked. Swapped rails give a negative edge, which stops
# the characteriser.
@pytest.mark.extracted
def test_inverter_energy_against_the_kit(tmp_path, monkeypatch):
    if not os.path.exists(KIT_INVERTER):
        pytest.fail(f"{KIT_INVERTER} is missing; run make extract first")
    monkeypatch.setitem(CELLS, "sg13g2_inv_4", {"functions": {"Y": "!A"}, "arcs": [Arc("A", "Y", "negative_unate")]})
    cell = load_cell("sg13g2_inv_4", KIT_INVERTER)
    corner, thresholds = CORNERS["tt"], read_thresholds()
    transition, loads = 0.0966, (0.001, 0.0936)

    # Run both edges over both loads in one ngspice run
    deck, measures, windows = timing_deck(cell, corner, thresholds, cell.arcs[0], {}, transition * 1e-9,
                                          [load * 1e-12 for load in loads])
    run = Run("sg13g2_inv_4.kit", cell.name, "A->Y", f"transition {transition} ns", deck, measures, windows)
    values = run_all([run], str(tmp_path / "work"), 1, say)[run.name]

    kits = kit_energies(transition, loads)
    for position, load in enumerate(loads):
        for edge in ("rise", "fall"):
            where = f"sg13g2_inv_4 A->Y, transition {transition} ns, load {load} pF, output {edge}"
            own = edge_figures(values, edge, position, load * 1e-12, windows[edge], corner.vdd,
                               thresholds["slew_derate_from_library"], where)["energy"] * 1e12
            kit = kits[edge, load]
            say(f"{where}: characteriser {own * 1e3:.3f} fJ, kit {kit * 1e3:.3f} fJ ({own / kit - 1:+.1%})")
            assert own == pytest.approx(kit, rel=0.35)
