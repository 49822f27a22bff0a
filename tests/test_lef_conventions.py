# LEF convention check tests
import os

import pytest

from conftest import case
from driverslice.checks.lef_conventions import check_lef, main

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
COMMITTED = [os.path.join(ROOT, "lef", f"{cell}.lef") for cell in ("slice_inv_x4", "slice_tap", "slice_rail")]


def run(template, capsys, path, prefix=""):
    passed = check_lef(path, template, prefix)
    output = capsys.readouterr().out
    print(output)
    return passed, output


def test_committed_lefs_pass():
    assert main(COMMITTED) == 0


@pytest.mark.parametrize("path", COMMITTED)
def test_committed_lef_lists_every_pin(template, capsys, path):
    passed, output = run(template, capsys, path)
    assert passed
    assert "VDD (power): ok" in output and "VSS (ground): ok" in output
    assert "FAIL" not in output


def test_good_case_passes(template, capsys):
    assert run(template, capsys, case("lef_good.lef"))[0]


@pytest.mark.parametrize("name, message", [
    ("lef_power_metal1.lef", "VDD (power): FAIL power pin on Metal1"),
    ("lef_power_metal3_metal1.lef", "VSS (ground): FAIL power pin on Metal1, Metal3"),
    ("lef_wide.lef", "SIZE: FAIL 80.005 x 7.980"),
    ("lef_narrow.lef", "SIZE: FAIL 79.995 x 7.980"),
    ("lef_tall.lef", "SIZE: FAIL 80.000 x 7.985"),
    ("lef_column_left.lef", "c2p_en (c2p_en): FAIL no rect spans x = 21.380..21.670"),
    ("lef_column_right.lef", "c2p_en (c2p_en): FAIL no rect spans x = 21.380..21.670"),
    ("lef_signal_metal3.lef", "p2c (p2c): FAIL signal pin on Metal3"),
    ("lef_missing_port.lef", "p2c (p2c): FAIL missing from the LEF"),
    ("lef_garbled.lef", "cannot parse 'RECT 18.330 0.000 18.620 ;'"),
    ("lef_empty.lef", "the file is empty"),
    ("lef_no_macro.lef", "holds no MACRO"),
    ("no_size.lef", "has no SIZE"),
    ("no_such.lef", "cannot read: No such file"),
])
def test_broken_case_fails(template, capsys, name, message):
    passed, output = run(template, capsys, case(name))
    assert not passed
    assert message in output
    assert f"FAIL {case(name)}" in output


def test_wrong_prefix_fails(template, capsys):
    passed, output = run(template, capsys, COMMITTED[2], prefix="acme_")
    assert not passed
    assert "slice_rail: FAIL macro is not 'acme_' plus a slice" in output


def test_one_bad_file_fails_the_run():
    assert main([COMMITTED[0], case("lef_good.lef"), case("no_such.lef")]) == 1
