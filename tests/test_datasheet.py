# Datasheet writer tests
import hashlib
import os

import pytest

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
