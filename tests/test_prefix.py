# Prefixed build tests
import os
import re
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import case
from driverslice import array
from driverslice.build import generate
from driverslice.checks import rail_vias
from driverslice.names import CellNameError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# A logic slice, a slice without logic and the slice drawn for the analog
# pad, whose array is one row piece and one column piece
CELLS = ("slice_inv_x4", "slice_tap", "slice_esd2")


def make(targets, build, *settings):
    command = ["make", "-s", *targets, f"BUILD={build}", f"CELLS={' '.join(CELLS)}", "PREFIX=acme_",
               f"PYTHON={sys.executable}", *settings]
    print("running", " ".join(command))
    subprocess.run(command, cwd=ROOT, check=True)


@pytest.fixture(scope="module")
def prefixed(tmp_path_factory):
    build = tmp_path_factory.mktemp("prefixed")
    make(["gds", "lef", "verilog"], build)
    return build


def names_in(path, pattern):
    with open(path) as handle:
        return re.findall(pattern, handle.read(), re.MULTILINE)


def test_prefix_reaches_every_view(prefixed):
    build = str(prefixed)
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


def test_own_checks_read_a_prefixed_build(prefixed, demo_build, tmp_path):
    # Expect the committed rows of the slices, and the rows of their array
    # pieces as written from this build, since the committed table holds the
    # pieces of the whole library
    table = tmp_path / "rail_vias.csv"
    pieces = sorted(str(path) for path in (prefixed / "gds").glob("acme_slice_array_*.gds"))
    assert len(pieces) == 2
    assert rail_vias.main(["--table", str(table), "--write", "--prefix", "acme_", *pieces]) == 0
    with open(case("rail_vias.csv")) as handle:
        rows = [line for line in handle if line.startswith(tuple(f"{cell}," for cell in CELLS))]
    assert {row.split(",")[0] for row in rows} == set(CELLS)
    with open(table, "a") as handle:
        handle.writelines(rows)

    # Take the demonstrator from the shared build, since it carries no prefix
    os.makedirs(prefixed / "demo", exist_ok=True)
    for path in demo_build.values():
        shutil.copy(path, prefixed / "demo")
    print("running check-rails and check-lef with PREFIX=acme_ on the build above")
    make(["-o", "gds", "-o", "lef", "-o", "demo", "check-rails", "check-lef"], prefixed, f"RAIL_TABLE={table}")


def test_kit_prefix_stops_generation(tmp_path):
    with pytest.raises(CellNameError):
        generate(["slice_rail"], str(tmp_path), prefix="sg13g2_")
    assert not os.listdir(tmp_path)
