# Datasheet writer tests
import hashlib
import os
import tomllib

import pytest

from benches import timing
from driverslice.views import datasheet


def write(path, text):
    path.write_text(text)
    return str(path)


def test_printed_figures_are_read(tmp_path):
    path = write(tmp_path / "command.log", "slice_rise_ps = 50.379\nnoise line\nkit_rise_ps = 50.426\n")
    assert datasheet.read_figures(path) == {"slice_rise_ps": 50.379, "kit_rise_ps": 50.426}


@pytest.mark.parametrize("text, message", [("slice_rise_ps = fast\n", "not a number"), ("\n", "no figure")])
def test_garbled_or_empty_bench_output_stops(tmp_path, text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.read_figures(write(tmp_path / "command.log", text))


def test_missing_bench_output_stops(tmp_path):
    with pytest.raises(datasheet.DatasheetError, match="run signoff first"):
        datasheet.read_figures(str(tmp_path / "command.log"))


def test_garbled_spec_values_stop(tmp_path):
    path = write(tmp_path / "values.csv", "row,where,value,unit,netlist\ninv_x4_mismatch,tt,many,%,layout\n")
    with pytest.raises(datasheet.DatasheetError, match="does not parse"):
        datasheet.read_values(path)


@pytest.mark.parametrize("value, expected", [(1.0, "met"), (1.0001, "missed"), (0.9999, "met")])
def test_status_just_past_a_maximum(value, expected):
    assert datasheet.status(value, {"max": 1.0}) == expected


@pytest.mark.parametrize("value, expected", [(0.9, "met"), (0.8999, "missed")])
def test_status_just_past_a_minimum(value, expected):
    assert datasheet.status(value, {"min": 0.9}) == expected


def test_stretch_rows_say_so():
    assert datasheet.status(1.2, {"max": 1.0, "stretch": True}) == "missed (stretch)"


def test_a_changed_input_stops(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    write(tmp_path / "bench.sp", "* bench\n")
    digest = hashlib.sha256(b"* bench\n").hexdigest()
    datasheet.check_current({"inputs": {"bench.sp": digest}})
    write(tmp_path / "bench.sp", "* bench, changed\n")
    with pytest.raises(datasheet.DatasheetError, match="has changed"):
        datasheet.check_current({"inputs": {"bench.sp": digest}})


def libraries():
    path = os.path.join(os.path.dirname(__file__), "cases", "datasheet_caps.lib")
    library = datasheet.read_liberty(path)
    return {corner: (path, library) for corner in datasheet.CORNERS}


def test_input_capacitance_beside_the_kit_cell():
    lines = datasheet.capacitance_table("slice_inv_x4", "sg13g2_inv_4", libraries(), libraries())
    print("\n".join(lines))
    assert lines[-1] == "| A (fF) | 10.5 | 8.6 | 10.5 | 8.6 |"


def test_input_capacitance_of_kit_cells_in_parallel_adds_up():
    lines = datasheet.capacitance_table("slice_inv_x4", "sg13g2_inv_4", libraries(), libraries(), copies=2)
    assert "| 2 sg13g2_inv_4 tt |" in lines[0]
    assert lines[-1] == "| A (fF) | 10.5 | 17.2 | 10.5 | 17.2 |"


def test_each_path_input_stands_beside_the_kit_cells_one_input():
    lines = datasheet.capacitance_table("slice_oen", "sg13g2_buf_4", libraries(), libraries(),
                                        paths={"A": "Y", "OE": "EN"})
    print("\n".join(lines))
    assert lines[-2:] == ["| A (fF) | 3.1 | 2.9 | 3.1 | 2.9 |", "| OE (fF) | 3.3 | 2.9 | 3.3 | 2.9 |"]


def test_kit_cell_of_two_inputs_cannot_stand_in_each_path():
    with pytest.raises(datasheet.DatasheetError, match="cannot stand in each path"):
        datasheet.capacitance_table("slice_oen", "sg13g2_nand2_1", libraries(), libraries(), paths={"A": "Y"})


def test_counterpart_names_the_kit_cells_in_parallel():
    assert datasheet.counterpart(datasheet.SLICES["slice_nand2_x4"]) == "2 `sg13g2_nand2_2` in parallel"
    assert datasheet.counterpart(datasheet.SLICES["slice_nand2_x2"]) == "`sg13g2_nand2_2`"
    assert datasheet.counterpart(datasheet.SLICES["slice_oen"]) == "one `sg13g2_buf_4` in each path"


def test_kit_cell_without_input_capacitance_stops():
    with pytest.raises(datasheet.DatasheetError, match="no input pin with a capacitance"):
        datasheet.capacitance_table("slice_inv_x4", "sg13g2_nand2_2", libraries(), libraries())


def printed_edges(skip=None):
    figures = {}
    for key, _label in datasheet.BENCH_FIGURES:
        for side in ("slice", "kit"):
            figures.update({f"e{index}_{side}_{key}": float(index) for index in range(1, datasheet.EDGES + 1)})
            figures[f"{side}_{key}"] = 9.0
    figures.pop(skip, None)
    return {corner: figures for corner in datasheet.CORNERS}


def test_bench_tables_print_every_edge_and_the_worst():
    lines = datasheet.bench_tables("slice_inv_x4", "sg13g2_inv_4", "timing_inv_x4", printed_edges())
    row = next(line for line in lines if line.startswith("| Rise and fall mismatch"))
    assert row == "| Rise and fall mismatch (%) | 1 | 1 | 2 | 2 | 3 | 3 | 9 | 9 |"
    row = next(line for line in lines if line.startswith("| Rise delay"))
    assert row.endswith("| 3 | 3 |  |  |")


def test_bench_tables_stop_on_a_missing_edge():
    with pytest.raises(datasheet.DatasheetError, match="printed no e2_kit_skew_ps"):
        datasheet.bench_tables("slice_inv_x4", "sg13g2_inv_4", "timing_inv_x4", printed_edges("e2_kit_skew_ps"))


@pytest.mark.parametrize("cell", sorted(datasheet.SLICES))
def test_datasheet_names_the_bench_drivers_and_counterpart(cell):
    # The datasheet's words and the bench's tables must say the same
    facts = datasheet.SLICES[cell]
    for pin, driver in timing.DRIVERS[cell].items():
        assert f"`{driver}` on `{pin.upper()}`" in facts["drivers"] or facts["drivers"] == f"an `{driver}`"
    assert facts.get("copies", 1) == timing.KIT_COPIES.get(cell, 1)
    with open(os.path.join(os.path.dirname(os.path.dirname(__file__)), "signoff", "driverslice.toml"), "rb") as handle:
        benches = {bench["name"]: bench for bench in tomllib.load(handle)["bench"]}
    assert benches[facts["bench"]]["command"] == f"python3 benches/timing.py {cell} {facts['kit']}"


def test_devices_are_grouped_from_the_hand_schematic():
    table = datasheet.devices_table("slice_esd2", os.path.join("cells", "slice_esd2.cdl"))
    print("datasheet test:", table)
    assert "| `sg13_lv_nmos` | padres VSS | 20 | 0.92 | 0.13 | 2.392 |" in table
    assert "| `dantenna` | VSS padres | 1 | 4 | 1.04 | 4.16 |" in table


@pytest.mark.parametrize("text, message", [
    (".SUBCKT x a b\nM0 a b b b sg13_lv_nmos w=1u\n.ENDS\n", "gives no w and l"),
    (".SUBCKT x a b\n.ENDS\n", "holds no device"),
])
def test_a_schematic_without_sizes_or_devices_stops(tmp_path, text, message):
    with pytest.raises(datasheet.DatasheetError, match=message):
        datasheet.devices_table("x", write(tmp_path / "x.cdl", text))


def test_decap_table_puts_each_cell_in_its_own_column_and_stops_on_a_missing_figure():
    printed = {corner: {f"{side}_{key}": value for side, value in (("slice", 2.0), ("kit", 1.0))
                        for key, _ in datasheet.DECAP_FIGURES} for corner in datasheet.CORNERS}
    table = datasheet.dc_bench_table("slice_decap", datasheet.DC_SLICES["slice_decap"], printed)
    print("datasheet test:", table[2])
    assert table[2].endswith("| 2 | 1 | 2 | 1 |")
    del printed["ss"]["kit_cap_ff"]
    with pytest.raises(datasheet.DatasheetError, match="dc_decap at ss printed no kit_cap_ff"):
        datasheet.dc_bench_table("slice_decap", datasheet.DC_SLICES["slice_decap"], printed)
