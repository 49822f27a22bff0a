# Abutment array tests
import os
import re
import tomllib

import pytest

from driverslice import array
from driverslice.build import CELLS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("cells", [["a", "b"], ["b", "a"], ["a", "b", "c", "d"], ["d", "c", "b", "a"]])
def test_sequence_holds_every_ordered_pair_once(cells):
    sequence = array.pair_sequence(cells)
    pairs = list(zip(sequence, sequence[1:]))
    print("array test:", " ".join(sequence))
    assert len(sequence) == len(cells) ** 2 + 1
    assert sorted(pairs) == sorted((first, second) for first in cells for second in cells)


def test_stacked_pins_join_on_their_column():
    instances = [("R0", "slice_inv_x4", 0, 0), ("C1", "slice_tap", 0, 1), ("C2", "slice_inv_x4", 0, 2)]
    nets = array.nets(instances)
    print("array test:", nets)
    # Inverter A at the upper edge meets the tap's c2p, which meets the upper inverter's Y
    assert nets[("R0", "A")] == nets[("C1", "c2p")] == nets[("C2", "Y")] == "R0_A"
    assert nets[("R0", "Y")] == "R0_Y"
    assert nets[("C2", "A")] == "C2_A"
    assert nets[("R0", "p2c")] == nets[("C1", "p2c")] == nets[("C2", "p2c")]


def test_side_by_side_pins_stay_apart():
    nets = array.nets([("R0", "slice_inv_x4", 0, 0), ("R1", "slice_inv_x4", 1, 0)])
    assert nets[("R0", "A")] != nets[("R1", "A")]


def test_slices_sit_at_the_lef_pitch_not_the_drawn_width(monkeypatch):
    from driverslice import template as module
    original = module.Template.__post_init__

    # Draw every slice 5 nm narrow, as the off-pitch fault does
    def narrow(self):
        original(self)
        self.width = round(self.width - 0.005, 3)

    monkeypatch.setattr(module.Template, "__post_init__", narrow)
    layout, top, instances = array.draw_array(["slice_rail", "slice_tap"])
    offsets = sorted({round(inst.dcplx_trans.disp.x, 3) for inst in top.each_inst()})
    print("array test: x offsets", offsets)
    assert offsets[:3] == [0.0, 80.0, 160.0]


def test_committed_schematic_and_ports_follow_the_arrangement():
    with open(os.path.join(ROOT, "cells", "slice_array.cdl")) as handle:
        committed = handle.read()
    assert committed == array.schematic(list(CELLS), os.path.join(ROOT, "cells"))
    ports = re.search(r"^\.SUBCKT slice_array (.*)$", committed, re.M).group(1)
    with open(os.path.join(ROOT, "signoff", "driverslice.toml")) as handle:
        assert f'ports = "{ports}"' in handle.read()


def test_committed_vectors_follow_the_arrangement():
    with open(os.path.join(ROOT, "signoff", "driverslice.toml"), "rb") as handle:
        config = tomllib.load(handle)
    cell = next(cell for cell in config["cell"] if cell["name"] == "slice_array")
    assert cell["vectors"] == array.vectors(list(CELLS))


def test_vectors_give_every_nand2_all_four_input_pairs():
    cells = ["slice_nand2_x2", "slice_tap"]
    net_of = array.nets(array.placements(cells))
    found = array.inputs(cells)
    levels = [dict(item.split("=") for item in line.split()) for line in array.vectors(cells)]
    checked = 0
    for name, cell, _column, _row in array.placements(cells):
        a, b = net_of.get((name, "A")), net_of.get((name, "B"))
        if cell != "slice_nand2_x2" or a not in found or b not in found:
            continue
        assert {(line[a], line[b]) for line in levels} == {("0", "0"), ("0", "1"), ("1", "0"), ("1", "1")}
        checked += 1
    assert checked >= 2


def test_vectors_name_every_input_and_no_output():
    cells = ["slice_inv_x4", "slice_rail"]
    found = array.inputs(cells)
    for line in array.vectors(cells):
        assert [item.split("=")[0] for item in line.split()] == list(found)
    assert not any(net.endswith("_Y") for net in found)
