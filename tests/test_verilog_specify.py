# Verilog specify tests
import os
import re

import pytest

from conftest import case
from driverslice import kit
from driverslice.views import verilog
from driverslice.views.cdl import renamed, write_prefixed
from driverslice.views.liberty import LibertyError, Table, read_liberty, read_table

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["slice_inv_x4", "slice_nand2_x2", "slice_tap"]
SMALL = case("specify_small.lib")
LOAD = 0.0276

# Entries at index_1 position 1 and index_2 position 2 of each table in SMALL
EXPECTED = {
    "slice_inv_x4": [("A", "Y", 0.106, 0.206)],
    "slice_nand2_x2": [("A", "Y", 0.126, 0.226), ("B", "Y", 0.136, 0.236)],
    "slice_tap": [],
}


@pytest.fixture(scope="module")
def small():
    return read_liberty(SMALL)


def changed(tmp_path, old, new):
    text = open(SMALL).read()
    assert text.count(old) == 1, f"{old!r} is not once in {SMALL}"
    path = tmp_path / "changed.lib"
    path.write_text(text.replace(old, new))
    return str(path)


def run(tmp_path, capsys, lib, prefix="", cells=CELLS):
    cdl = os.path.join(ROOT, "cells")
    if prefix:
        cdl = str(tmp_path / "cdl")
        write_prefixed(os.path.join(ROOT, "cells"), cdl, cells, prefix)
    out = tmp_path / "verilog"
    status = verilog.main(["--cdl", cdl, "--lib", lib, "--out", str(out), "--prefix", prefix, *cells])
    output = capsys.readouterr()
    print(output.out + output.err)
    return status, output.err, out


def test_pad_load_is_read_from_the_kit():
    load = verilog.pad_load()
    print(f"specify test: c2p load {load} pF")
    assert 0.027 < load < 0.028


def test_each_output_takes_the_load_of_its_own_pad_pin():
    loads = verilog.output_loads("slice_oen")
    print(f"specify test: slice_oen loads {loads}")
    assert loads == {"Y": verilog.pad_load("c2p"), "EN": verilog.pad_load("c2p_en")}
    assert 0.025 < loads["EN"] < 0.026 < 0.027 < loads["Y"] < 0.028
    assert verilog.output_loads("slice_tap") == {}


def test_unknown_pad_pin_stops():
    with pytest.raises(LibertyError, match="no capacitance on pin c2p_missing"):
        verilog.pad_load("c2p_missing")


def test_kit_stdcell_table_is_read():
    path = kit.kit_file("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")
    arcs = verilog.delays(read_liberty(path), "sg13g2_inv_4", path, LOAD)
    print(f"specify test: sg13g2_inv_4 {arcs}")
    assert arcs == [("A", "Y", 0.031, 0.032)]


def test_nearest_transition_below_the_target_is_taken(small):
    timing = small.child("cell", "slice_inv_x4").child("pin", "Y").children("timing")[0]
    table = read_table(small, timing.children("cell_rise")[0], "cell_rise")
    print(f"specify test: cell_rise index_1 {table.index_1}, index_2 {table.index_2}")
    assert verilog.nearest(table.index_1, verilog.TRANSITION_NS) == 1
    assert table.index_1[1] < verilog.TRANSITION_NS
    assert verilog.nearest(table.index_2, LOAD) == 2
    assert table.index_2[2] > LOAD


def test_nearest_transition_above_the_target_is_taken(small):
    timing = small.child("cell", "slice_inv_x4").child("pin", "Y").children("timing")[0]
    table = read_table(small, timing.children("cell_fall")[0], "cell_fall")
    print(f"specify test: cell_fall index_1 {table.index_1}, index_2 {table.index_2}")
    assert verilog.nearest(table.index_1, verilog.TRANSITION_NS) == 1
    assert table.index_1[1] > verilog.TRANSITION_NS
    assert verilog.nearest(table.index_2, LOAD) == 2
    assert table.index_2[2] < LOAD


@pytest.mark.parametrize("index, target, position", [
    ([0.05, 0.09, 0.13], 0.1, 1),
    ([0.05, 0.11, 0.2], 0.1, 1),
    ([0.02, 0.08, 0.13], 0.1, 1),
    ([0.02, 0.07, 0.12], 0.1, 2),
    ([0.2, 0.4, 0.8], 0.1, 0),
    ([0.01, 0.03, 0.05], 0.1, 2),
])
def test_nearest_grid_point(index, target, position):
    print(f"specify test: {target} in {index}")
    assert verilog.nearest(index, target) == position


def test_arcs_take_the_stated_entry(small):
    for cell, arcs in EXPECTED.items():
        found = verilog.delays(small, cell, SMALL, LOAD)
        print(f"specify test: {cell} {found}")
        assert found == arcs


def test_rise_and_fall_are_each_their_own_table(small):
    cell = small.child("cell", "slice_inv_x4")
    timing = cell.child("pin", "Y").children("timing")[0]
    rise = read_table(small, timing.children("cell_rise")[0], "cell_rise")
    fall = read_table(small, timing.children("cell_fall")[0], "cell_fall")
    source, output, rise_delay, fall_delay = verilog.delays(small, "slice_inv_x4", SMALL, LOAD)[0]

    # Catch a swapped edge and a transposed table
    assert rise_delay == rise.values[1][2] and fall_delay == fall.values[1][2]
    assert rise_delay not in (fall.values[1][2], rise.values[2][1])
    assert fall_delay not in (rise.values[1][2], fall.values[2][1])


def test_delay_at_an_end_of_the_range_stays_within():
    table = Table([0.1], [0.01, 0.02], [[0.0164, 0.0236]])
    assert verilog.picoseconds(0.0164, table, "low") == 0.017
    assert verilog.picoseconds(0.0236, table, "high") == 0.023
    assert verilog.picoseconds(0.0200, table, "middle") == 0.02


def test_range_under_one_picosecond_fails():
    table = Table([0.1], [0.01, 0.02], [[0.0161, 0.0164]])
    with pytest.raises(LibertyError, match="no 1 ps value"):
        verilog.picoseconds(0.0161, table, "narrow")


def test_models_carry_the_specify_block(tmp_path, capsys):
    status, _, out = run(tmp_path, capsys, SMALL)
    assert status == 0
    inverter = (out / "slice_inv_x4.v").read_text()
    nand = (out / "slice_nand2_x2.v").read_text()
    tap = (out / "slice_tap.v").read_text()
    assert "  specify\n    (A => Y) = (0.106, 0.206);\n  endspecify\n" in inverter
    assert "    (A => Y) = (0.126, 0.226);\n    (B => Y) = (0.136, 0.236);\n" in nand
    assert "specify" not in tap
    for text in (inverter, nand, tap):
        assert text.splitlines()[0].endswith("written from the CDL and the Liberty by driverslice.views.verilog; do not edit")
        assert text.splitlines()[1] == "`timescale 1ns/1ps"


def without_specify(lines):
    if "  specify" not in lines:
        return lines
    start = lines.index("  specify")
    return lines[:start - 1] + lines[lines.index("  endspecify") + 1:]


@pytest.mark.parametrize("cell", CELLS)
def test_ports_and_function_are_unchanged(tmp_path, capsys, cell):
    status, _, out = run(tmp_path, capsys, SMALL, cells=[cell])
    assert status == 0
    lines = without_specify((out / f"{cell}.v").read_text().splitlines())
    committed = without_specify(open(os.path.join(ROOT, "verilog", f"{cell}.v")).read().splitlines())
    assert lines[1:] == committed[1:]


def test_prefixed_cells_are_looked_up_by_their_names(tmp_path, capsys):
    text = open(SMALL).read()
    for cell in CELLS:
        text = renamed(text, cell, "acme_" + cell)
    lib = tmp_path / "acme.lib"
    lib.write_text(text)
    status, _, out = run(tmp_path, capsys, str(lib), prefix="acme_")
    assert status == 0
    assert "module acme_slice_inv_x4 " in (out / "acme_slice_inv_x4.v").read_text()
    assert "(A => Y) = (0.106, 0.206);" in (out / "acme_slice_inv_x4.v").read_text()


def test_unprefixed_liberty_fails_with_a_prefix(tmp_path, capsys):
    status, error, out = run(tmp_path, capsys, SMALL, prefix="acme_")
    assert status == 1
    assert "cell acme_slice_inv_x4 is not in" in error
    assert not out.exists()


def test_missing_file_fails(tmp_path, capsys):
    status, error, out = run(tmp_path, capsys, case("no_such.lib"))
    assert status == 1
    assert "cannot read Liberty" in error
    assert not out.exists()


def test_missing_cell_fails(tmp_path, capsys):
    status, error, out = run(tmp_path, capsys, SMALL, cells=CELLS + ["slice_rail"])
    assert status == 1
    assert "cell slice_rail is not in" in error
    assert not out.exists()


@pytest.mark.parametrize("old, new, message", [
    ('"0.104, 0.105, 0.106", \\', '"0.104, 0.105", \\', r"values have rows of \[3, 2, 3\] but the indexes are 3 x 3"),
    ('"0.107, 0.108, 0.109" \\\n          );\n        }\n        rise', '\n          );\n        }\n        rise',
     r"indexes are 3 x 3"),
    ('index_2 ("0.001, 0.008, 0.025");\n          values ( \\\n            "0.201',
     'index_2 ("0.001, 0.008");\n          values ( \\\n            "0.201', r"indexes are 3 x 2"),
    ('"0.221, 0.222, 0.223"', '"0.221, 0.222, 0.2x3"', "is not a list of numbers"),
    ("direction : input;\n      capacitance : 0.011;", "direction : input\n      capacitance : 0.011;",
     r"changed.lib:16: expected a value, found ':'"),
    ('function : "!A";', 'function : "!A;', "cannot parse"),
    ("    }\n  }\n}\n", "    }\n  }\n", "changed.lib:\\d+: expected a value, found the end of the file"),
    ("/* Verilog specify tests", "/+ Verilog specify tests", "changed.lib:1: the file does not begin with a library group"),
    ("cell (slice_tap) {\n", "cell (slice_tap) {\n    stray\n", "expected ':' or '\\(' after stray"),
    ('time_unit : "1ns";', 'time_unit : "1ps";', "time_unit is 1ps, not 1ns"),
    ("variable_1 : input_net_transition;\n    variable_2 : total_output_net_capacitance;",
     "variable_1 : total_output_net_capacitance;\n    variable_2 : input_net_transition;", "template delay_3x3 is over"),
    ('index_1 ("0.02, 0.09, 0.5");\n    index_2', 'index_1 ("0.02, 0.5, 0.09");\n    index_2', "does not rise"),
], ids=["short_row", "missing_row", "short_index", "not_a_number", "no_semicolon", "open_string",
        "open_brace", "broken_comment", "stray_word", "time_unit", "transposed_template", "unordered_index"])
def test_bad_liberty_fails(tmp_path, capsys, old, new, message):
    status, error, out = run(tmp_path, capsys, changed(tmp_path, old, new))
    assert status == 1
    assert re.search(message, error)
    assert not out.exists()
