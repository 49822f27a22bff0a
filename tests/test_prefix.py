# Prefixed build tests
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from driverslice.build import CELLS, generate
from driverslice.checks.names import CellNameError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def names_in(path, pattern):
    with open(path) as handle:
        return re.findall(pattern, handle.read(), re.MULTILINE)


def test_prefix_reaches_every_view(tmp_path):
    build = str(tmp_path)
    print("building with PREFIX=acme_ into", build)
    subprocess.run(["make", "-s", "gds", "lef", "verilog", "PREFIX=acme_", f"BUILD={build}",
                    f"PYTHON={sys.executable}"], cwd=ROOT, check=True)
    for cell in CELLS:
        name = "acme_" + cell
        layout = db.Layout()
        layout.read(os.path.join(build, "gds", f"{name}.gds"))
        assert [c.name for c in layout.each_cell()] == [name]
        assert names_in(os.path.join(build, "cdl", f"{name}.cdl"), r"^\.SUBCKT (\S+)") == [name]
        assert names_in(os.path.join(build, "lef", f"{name}.lef"), r"^MACRO (\S+)") == [name]
        assert names_in(os.path.join(build, "verilog", f"{name}.v"), r"^module (\S+)") == [name]


def test_kit_prefix_stops_generation(tmp_path):
    with pytest.raises(CellNameError):
        generate(["slice_rail"], str(tmp_path), prefix="sg13g2_")
    assert not os.listdir(tmp_path)
