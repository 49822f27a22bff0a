# View writer tests
import os
import re

import pytest

from conftest import case
from driverslice.build import generate
from driverslice.views.cdl import CdlError, read_pininfo, renamed
from driverslice.views.lef import LefError, write_lef

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.fixture(scope="module")
def rail_gds(tmp_path_factory):
    return generate(["slice_rail"], str(tmp_path_factory.mktemp("gds")))[0]


def test_lef_has_power_on_metal3_only(rail_gds, tmp_path):
    path = str(tmp_path / "slice_rail.lef")
    write_lef(rail_gds, os.path.join(ROOT, "cells", "slice_rail.cdl"), path, "slice_rail")
    text = open(path).read()
    for net in ("VDD", "VSS"):
        block = re.search(rf"PIN {net}\n(.*?)END {net}\n", text, re.S).group(1)
        assert re.findall(r"LAYER (\S+)", block) == ["Metal3"]
    assert "SIZE 80.000 BY 7.980 ;" in text


def test_lef_stops_on_a_port_without_label(rail_gds, tmp_path):
    with pytest.raises(LefError, match="no label for port extra"):
        write_lef(rail_gds, case("extra_port.cdl"), str(tmp_path / "x.lef"), "slice_rail")


def test_lef_stops_on_a_missing_cell(rail_gds, tmp_path):
    with pytest.raises(LefError, match="not in"):
        write_lef(rail_gds, os.path.join(ROOT, "cells", "slice_rail.cdl"), str(tmp_path / "x.lef"), "slice_nothing")


def test_pininfo_must_list_every_port():
    with pytest.raises(CdlError, match="does not list exactly"):
        read_pininfo(case("pininfo_short.cdl"), "slice_rail")


def test_missing_cdl_stops():
    with pytest.raises(CdlError, match="cannot read"):
        read_pininfo(case("no_such.cdl"), "slice_rail")


def test_rename_touches_whole_words_only():
    text = ".SUBCKT slice_inv_x4 A Y\nX1 A Y slice_inv_x40\n"
    assert renamed(text, "slice_inv_x4", "acme_slice_inv_x4") == ".SUBCKT acme_slice_inv_x4 A Y\nX1 A Y slice_inv_x40\n"
