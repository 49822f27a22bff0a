# Ring bench post script tests
import importlib.util
import os
import re
import shlex
import subprocess
import sys

import pytest

from benches import ring_dc_post
from conftest import case
from driverslice.slices import PORT_COLUMNS, PORT_EDGES

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def run_post(arguments, env=None):
    command = [sys.executable, os.path.join("benches", "ring_dc_post.py"), *arguments]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, env=env)
    print(result.stdout + result.stderr)
    return result


@pytest.mark.parametrize("first, second", [("y", "nand2"), ("nand2", "y")])
def test_worst_column_in_both_orders(first, second):
    columns = {"y": (0.95, 0.02), "nand2": (0.93, 0.04)}
    ordered = {first: columns[first], second: columns[second]}
    assert ring_dc_post.pick(ordered) == ((0.93, "nand2"), (0.04, "nand2"))


@pytest.mark.parametrize("first, second", [("y", "nand2"), ("nand2", "y")])
def test_least_and_greatest_from_different_columns(first, second):
    columns = {"y": (0.93, 0.04), "nand2": (0.95, 0.02)}
    ordered = {first: columns[first], second: columns[second]}
    assert ring_dc_post.pick(ordered) == ((0.93, "y"), (0.04, "y"))
    columns = {"y": (0.93, 0.02), "nand2": (0.95, 0.04)}
    ordered = {first: columns[first], second: columns[second]}
    assert ring_dc_post.pick(ordered) == ((0.93, "y"), (0.04, "nand2"))


def test_no_column_stops():
    with pytest.raises(ring_dc_post.PostError, match="no column"):
        ring_dc_post.pick({})


def test_column_just_past_each_limit_is_the_one_printed():
    # nand2 is 0.0001 under the 0.9 floor and 0.0001 over the 0.1 ceiling, y as far inside
    result = run_post(["y", "nand2", "--log", case("ring_dc_run.txt")])
    assert result.returncode == 0
    lines = result.stdout.splitlines()
    assert "ring_dc_post: least high from nand2, greatest low from nand2" in lines
    assert "least_high_frac = 8.9990000000e-01" in lines
    assert "greatest_low_frac = 1.0010000000e-01" in lines


def test_figures_read_from_signoff_dir(tmp_path):
    (tmp_path / "run.log").write_text(open(case("ring_dc_run.txt")).read())
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = run_post(["y"], env)
    assert result.returncode == 0
    assert "least_high_frac = 9.0010000000e-01" in result.stdout
    assert "greatest_low_frac = 9.9900000000e-02" in result.stdout


@pytest.mark.parametrize("arguments, message", [
    (["y", "nand4", "--log", case("ring_dc_run.txt")], "prints nand4_high_frac 0 times, not once"),
    (["y", "nand2", "--log", case("ring_dc_garbled.txt")], "nand2_high_frac = nan is not a number"),
    (["y", "nand2", "--log", case("ring_dc_twice.txt")], "prints nand2_high_frac 2 times, not once"),
    (["y", "nand2", "--log", case("no_such.txt")], "cannot read"),
    (["y", "y", "--log", case("ring_dc_run.txt")], "a column is named twice"),
])
def test_bad_input_fails(arguments, message):
    result = run_post(arguments)
    assert result.returncode == 1
    assert message in result.stderr
    assert "least_high_frac" not in result.stdout


def test_missing_signoff_dir_fails():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    result = run_post(["y", "nand2"], env)
    assert result.returncode == 1
    assert "SIGNOFF_DIR is not set" in result.stderr


def test_post_command_names_every_logic_column():
    with open(os.path.join(ROOT, "signoff", "ring_segment.toml")) as handle:
        posts = re.findall(r'^post = "(.*)"$', handle.read(), re.M)
    assert len(posts) == 1
    words = shlex.split(posts[0])
    assert words[:2] == ["python3", "benches/ring_dc_post.py"]
    prefixes = words[2:]
    print("post test: prefixes", prefixes)

    # Count the columns of the demonstrator whose logic drives the pad's c2p
    spec = importlib.util.spec_from_file_location("ring_segment", os.path.join(ROOT, "demo", "ring_segment.py"))
    demo = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(demo)
    logic = [column for _pad, column in demo.RING if any(cell in PORT_EDGES for cell in column)]
    drivers = [column for column in logic if any(PORT_COLUMNS[cell][pin] == "c2p" and edge == "lower"
                                                  for cell in column for pin, edge in PORT_EDGES.get(cell, {}).items())]
    print("post test: logic columns", logic)
    assert len(logic) == 7
    assert len(drivers) == 6

    # Every c2p driver, and the rxbuf column by its forced run, whose Z follows the pad node
    assert len(prefixes) == len(logic)
    assert prefixes[0] == "y"
    assert "rxbuf" not in prefixes and prefixes[-1] == "rxbuf_forced"

    # Require the deck to print each pair once
    with open(os.path.join(ROOT, "benches", "ring_dc.sp")) as handle:
        deck = handle.read()
    for prefix in prefixes:
        for state in ring_dc_post.STATES:
            name = f"{prefix}_{state}_frac"
            assert len(re.findall(rf"^let {name} = ", deck, re.M)) == 1, name
            assert re.search(rf"^print .*\b{name}\b", deck, re.M), name


def test_oen_column_reads_the_opposite_points():
    # Read Y of slice_oen at the second point, where A is high
    with open(os.path.join(ROOT, "benches", "ring_dc.sp")) as handle:
        deck = handle.read()
    points = {name: re.findall(r"\[(\d)\]", line) for name, line in re.findall(r"^let (\w+) = (.*)$", deck, re.M)}
    print("post test: oen points", {name: found for name, found in points.items() if name.startswith("oen")})
    assert points["oen_high_frac"] == ["1", "1"]
    assert points["oen_low_frac"] == ["0", "0"]
    assert points["y_high_frac"] == ["0", "0"]
    for name in ("oen_en_frac_0", "oen_en_frac_1"):
        assert re.search(rf"^print .*\b{name}\b", deck, re.M), name


def test_rxbuf_column_reads_z_at_both_points():
    # Read Z high at the second point, where c2p is at VDD, and low at the first
    with open(os.path.join(ROOT, "benches", "ring_dc.sp")) as handle:
        deck = handle.read()
    lets = dict(re.findall(r"^let (\w+) = (.*)$", deck, re.M))
    print("post test: rxbuf lets", {name: line for name, line in lets.items() if name.startswith("rxbuf")})
    assert lets["rxbuf_high_frac"] == "abs(v(rxbuf_z)[1] / v(vdd)[1])"
    assert lets["rxbuf_low_frac"] == "abs(v(rxbuf_z)[0] / v(vdd)[0])"
    for name in ("rxbuf_high_frac", "rxbuf_low_frac"):
        assert len(re.findall(rf"^let {name} = ", deck, re.M)) == 1, name
        assert re.search(rf"^print .*\b{name}\b", deck, re.M), name

    # Match the deck's nets to the schematic's ports of the rxbuf column
    with open(os.path.join(ROOT, "demo", "ring_segment.cdl")) as handle:
        schematic = handle.read().replace("\n+", " ")
    ports = re.search(r"^\.SUBCKT ring_segment (.*)$", schematic, re.M)[1].split()
    nets = re.search(r"^Xdut (.*) ring_segment$", deck.replace("\n+", " "), re.M)[1].split()
    assert len(ports) == len(nets)
    wiring = dict(zip(ports, nets))
    print("post test: rxbuf column", {port: net for port, net in wiring.items() if port.startswith("inout16ma_6_")})
    assert wiring["inout16ma_6_c2p"] == "a"
    assert wiring["inout16ma_6_c2p_en"] == "en"
    assert wiring["inout16ma_6_p2c"] == "rxbuf_z"
    for net in ("rxbuf_z", wiring["inout16ma_6_pad"]):
        assert re.search(rf"^R\w+ {net} 0 1G$", deck, re.M), net
