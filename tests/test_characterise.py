# Characteriser tests
import os
import re
import shutil
import subprocess

import pytest

from conftest import case
from driverslice.characterise import CharacteriseError
from driverslice.characterise.__main__ import main
from driverslice.characterise.figures import capacitance, leakage, max_capacitance, worst
from driverslice.characterise.library import characterise
from driverslice.characterise.runs import read_measures
from driverslice.kit import KIT, kit_file

# Small grid whose second point matches the check deck
TRANSITIONS = (0.02, 0.1)
LOADS = (0.005, 0.03)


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
    assert leakage([1e-10, 3e-10]) == 3e-10
    assert leakage([3e-10, 1e-10]) == 3e-10
    assert max_capacitance([0.002, 0.16]) == 0.16
    assert max_capacitance([0.16, 0.002]) == 0.16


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


def test_garbled_measure_stops(tmp_path, monkeypatch):
    # Garble one printed number of a real ngspice run
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    folder = tmp_path / "bin"
    folder.mkdir()
    fake = folder / "ngspice"
    fake.write_text(f'#!/bin/sh\n"{real}" "$@" | sed -E "s/^(power_1 += +[-0-9.]+)e/\\1#e/"\n')
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")

    stop = r"slice_inv_x4 leakage, operating points, state A=1: measure power_1 reads"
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

    # Take supply energy beyond leakage over each 5 ns window, less the load's CV2 when rising
    rise = -1.2 * (timing["rise_charge"] - timing["rise_current"] * 5e-9) - 30e-15 * 1.2**2
    fall = -1.2 * (timing["fall_charge"] - timing["fall_current"] * 5e-9)
    for group, check in (("rise_power", rise), ("fall_power", fall)):
        value = entry(library, group, 1, 1)
        say(f"{group}: library {value:.6g} pJ, check deck {check * 1e12:.6g} pJ")
        assert value == pytest.approx(check * 1e12, rel=0.03, abs=1e-5)
