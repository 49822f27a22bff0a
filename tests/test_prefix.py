# Prefixed build tests
import os
import re
import subprocess
import sys

import klayout.db as db
import pytest

from driverslice import array
from driverslice.build import CELLS, generate
from driverslice.names import CellNameError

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

    # Pieces of the array and their subcells
    for piece in array.pieces_of(list(CELLS)):
        name = "acme_" + piece.name
        layout = db.Layout()
        layout.read(os.path.join(build, "gds", f"{name}.gds"))
        assert sorted(c.name for c in layout.each_cell()) == sorted(["acme_" + cell for cell in set(piece.cells)] + [name])
        cdl = os.path.join(build, "cdl", f"{name}.cdl")
        assert names_in(cdl, r"^\.SUBCKT (\S+)") == [name]
        assert set(names_in(cdl, r"^X\S+ .* (\S+)$")) == {"acme_" + cell for cell in piece.cells}
        assert names_in(os.path.join(build, "verilog", f"{name}.v"), r"^module (\S+)") == [name]


def test_own_checks_read_a_prefixed_build(tmp_path):
    print("running check-rails and check-lef with PREFIX=acme_")
    subprocess.run(["make", "-s", "check-rails", "check-lef", "PREFIX=acme_", f"BUILD={tmp_path}",
                    f"PYTHON={sys.executable}"], cwd=ROOT, check=True)


def test_kit_prefix_stops_generation(tmp_path):
    with pytest.raises(CellNameError):
        generate(["slice_rail"], str(tmp_path), prefix="sg13g2_")
    assert not os.listdir(tmp_path)
