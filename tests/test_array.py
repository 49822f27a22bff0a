# Abutment array tests
import os
import re
import shutil
import tomllib

import pytest

import klayout.db as db

from driverslice import array, build, kit
from driverslice.slices import CELLS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# The nine slices drawn, and eleven names for the library as planned
NINE = [cell for cell in CELLS if cell not in ("slice_decap", "slice_esd2")]


def ordered_pairs(cells):
    return sorted((first, second) for first in cells for second in cells)


def neighbours(piece):
    """Ordered pairs that abut in a drawn piece: left then right in a row, lower then upper in a column."""
    where = {(column, row): cell for _name, cell, column, row in array.placements(piece)}
    step = (1, 0) if piece.direction == "row" else (0, 1)
    return [(cell, where[(column + step[0], row + step[1])]) for (column, row), cell in where.items()
            if (column + step[0], row + step[1]) in where]


@pytest.mark.parametrize("cells", [["a", "b"], ["b", "a"], ["a", "b", "c", "d"], ["d", "c", "b", "a"]])
def test_sequence_holds_every_ordered_pair_once(cells):
    sequence = array.pair_sequence(cells)
    pairs = list(zip(sequence, sequence[1:]))
    print("array test:", " ".join(sequence))
    assert len(sequence) == len(cells) ** 2 + 1
    assert sorted(pairs) == ordered_pairs(cells)


@pytest.mark.parametrize("cells", [NINE, list(CELLS)], ids=["nine", "eleven"])
def test_every_pair_stands_in_exactly_one_row_and_one_column_piece(cells):
    pieces = array.pieces_of(cells)
    for direction in ("row", "column"):
        found = [pair for piece in pieces if piece.direction == direction for pair in neighbours(piece)]
        print(f"array test: {len(cells)} cells, {direction} pieces of",
              [len(piece.cells) for piece in pieces if piece.direction == direction], "places")
        assert sorted(found) == ordered_pairs(cells)
    assert all(len(piece.cells) <= array.MAX_PLACES for piece in pieces)


def test_eleven_slices_give_ten_pieces_of_each_kind():
    pieces = array.pieces_of(list(CELLS))
    assert [len(piece.cells) for piece in pieces if piece.direction == "row"] == [14] * 9 + [5]
    assert [piece.name for piece in pieces if piece.direction == "column"] == [
        f"slice_array_column{index}" for index in range(1, 11)]


def test_each_piece_starts_on_the_last_place_of_the_one_before():
    sequence = list(range(30))
    pieces = array.cut(sequence)
    print("array test: pieces", pieces)
    assert [piece[0] for piece in pieces[1:]] == [piece[-1] for piece in pieces[:-1]]
    assert pieces[-1][-1] == sequence[-1]


def test_piece_of_fifteen_places_is_refused():
    with pytest.raises(array.ArrayError, match="2 to 14"):
        array.cut(list(range(30)), 15)
    sequence = array.pair_sequence(list(CELLS))
    with pytest.raises(array.ArrayError, match="15 places"):
        array.check_pieces([sequence[:15]] + array.cut(sequence[14:]), CELLS)


def test_piece_of_fourteen_places_passes():
    sequence = array.pair_sequence(list(CELLS))
    array.check_pieces([sequence[:14]] + array.cut(sequence[13:]), CELLS)


def test_sequence_with_one_pair_missing_fails():
    cells = ["a", "b", "c"]
    sequence = array.pair_sequence(cells)
    # Drop the last place, so its pair with the one before is gone
    with pytest.raises(array.ArrayError, match="missing"):
        array.check_pieces(array.cut(sequence[:-1]), cells)


def test_pair_counted_twice_fails():
    cells = ["a", "b"]
    sequence = array.pair_sequence(cells)
    with pytest.raises(array.ArrayError, match="more than once"):
        array.check_pieces([sequence, sequence[:2]], cells)


def test_stacked_pins_join_on_their_column():
    piece = array.Piece("test", "column", ["slice_inv_x4", "slice_tap", "slice_inv_x4"])
    nets = array.nets(array.placements(piece))
    print("array test:", nets)
    # Inverter A at the upper edge meets the tap's c2p, which meets the upper inverter's Y
    assert nets[("C0", "A")] == nets[("C1", "c2p")] == nets[("C2", "Y")] == "C0_A"
    assert nets[("C0", "Y")] == "C0_Y"
    assert nets[("C2", "A")] == "C2_A"
    assert nets[("C0", "p2c")] == nets[("C1", "p2c")] == nets[("C2", "p2c")]


def test_side_by_side_pins_stay_apart():
    nets = array.nets(array.placements(array.Piece("test", "row", ["slice_inv_x4", "slice_inv_x4"])))
    assert nets[("R0", "A")] != nets[("R1", "A")]


def test_slices_sit_at_the_lef_pitch_not_the_drawn_width(monkeypatch, rules, tmp_path):
    from driverslice import template as module
    original = module.Template.__post_init__

    # Draw every slice 5 nm narrow, as the off-pitch fault does
    def narrow(self):
        original(self)
        self.width = round(self.width - 0.005, 3)

    monkeypatch.setattr(module.Template, "__post_init__", narrow)
    template = module.build_template(rules)
    build.generate(["slice_rail", "slice_tap"], str(tmp_path))
    layout, top, instances = array.draw_piece(array.Piece("test", "row", ["slice_rail", "slice_tap", "slice_rail"]),
                                              {"slice_rail": template, "slice_tap": template}, str(tmp_path))
    offsets = sorted(round(inst.dcplx_trans.disp.x, 3) for inst in top.each_inst())
    print("array test: x offsets", offsets)
    assert offsets == [0.0, 80.0, 160.0]


def committed_config():
    with open(os.path.join(ROOT, "signoff", "driverslice.toml"), "rb") as handle:
        config = tomllib.load(handle)
    with open(os.path.join(ROOT, array.CONFIG), "rb") as handle:
        pieces = tomllib.load(handle)
    return config, pieces


def test_committed_schematics_and_config_follow_the_sequence():
    config, pieces = committed_config()
    with open(os.path.join(ROOT, array.CONFIG)) as handle:
        assert handle.read() == array.config(list(CELLS))
    assert array.CONFIG in config["include"]
    names = [piece.name for piece in array.pieces_of(list(CELLS))]
    assert [cell for cell in config["library"]["cells"] if cell.startswith(array.NAME)] == names
    assert [cell["name"] for cell in pieces["cell"]] == names
    for piece, cell in zip(array.pieces_of(list(CELLS)), pieces["cell"]):
        with open(os.path.join(ROOT, "cells", f"{piece.name}.cdl")) as handle:
            committed = handle.read()
        assert committed == array.schematic(piece, os.path.join(ROOT, "cells"))
        ports = re.search(rf"^\.SUBCKT {piece.name} (.*)$", committed, re.M).group(1)
        assert cell["ports"] == ports
        assert cell["vectors"] == array.vectors(array.placements(piece))


def test_row_nand2s_see_all_four_input_pairs():
    pieces = [piece for piece in array.pieces_of(list(CELLS)) if piece.direction == "row"]
    checked = 0
    for piece in pieces:
        for (name, cell), seen in array.nand2_pairs(piece).items():
            assert seen == array.ALL_PAIRS, f"{piece.name} {name} {cell} sees {sorted(seen)}"
            checked += 1
    print(f"array test: {checked} row NAND2 instances see all four pairs")
    assert checked >= 2


def test_column_nand2_below_another_misses_a_pair(capsys):
    # The lower NAND2 takes A from the upper one, whose output is never 0 while B is 0
    piece = array.Piece("test", "column", ["slice_nand2_x2", "slice_nand2_x2"])
    pairs = array.nand2_pairs(piece)
    print("array test:", pairs)
    assert pairs[("C0", "slice_nand2_x2")] != array.ALL_PAIRS
    assert pairs[("C1", "slice_nand2_x2")] == array.ALL_PAIRS


def test_nand2_type_without_a_complete_row_instance_stops(capsys, monkeypatch):
    row = array.Piece("test_row", "row", ["slice_nand2_x2", "slice_tap"])
    column = array.Piece("test_column", "column", ["slice_nand2_x2", "slice_nand2_x2"])

    # Vectors that never give the row NAND2 (0, 0)
    levels = ((1, 0), (1, 1), (0, 1))
    monkeypatch.setattr(array, "VECTOR_LEVELS", levels)
    pairs = [(row, array.nand2_pairs(row)), (column, array.nand2_pairs(column))]
    with pytest.raises(array.ArrayError, match="no row instance of slice_nand2_x2"):
        array.check_nand2_pairs(pairs, ["slice_nand2_x2", "slice_tap"])
    printed = capsys.readouterr().out
    assert "test_row R0 slice_nand2_x2 sees A B 01 10 11" in printed


def test_nand2_type_with_a_complete_row_instance_passes(capsys):
    row = array.Piece("test_row", "row", ["slice_tap", "slice_nand2_x2"])
    array.check_nand2_pairs([(row, array.nand2_pairs(row))], ["slice_nand2_x2", "slice_tap"])
    assert "test_row R1 slice_nand2_x2 sees A B 00 01 10 11" in capsys.readouterr().out


@pytest.mark.parametrize("line", ["R0_A=2", "R0_A", "R0_A=x"])
def test_garbled_vector_fails(line):
    piece = array.Piece("test", "row", ["slice_inv_x4"])
    with pytest.raises(array.ArrayError, match="not NET=0"):
        array.evaluate(array.placements(piece), line)


def test_vector_without_an_input_fails():
    piece = array.Piece("test", "row", ["slice_inv_x4"])
    with pytest.raises(array.ArrayError, match="no level settles on R0_Y"):
        array.evaluate(array.placements(piece), "R0_c2p_en=1 R0_p2c=0")


def test_vectors_name_every_input_and_no_output():
    instances = array.placements(array.Piece("test", "column", ["slice_inv_x4", "slice_rail", "slice_nand2_x2"]))
    found = array.inputs(instances)
    for line in array.vectors(instances):
        assert [item.split("=")[0] for item in line.split()] == list(found)
    assert not any(net.endswith("_Y") for net in found)


def test_oen_above_a_nand2_drives_its_b_from_oe():
    # EN reaches the pad edge of slice_oen, where B of the NAND2 below runs on
    instances = array.placements(array.Piece("test", "column", ["slice_nand2_x2", "slice_oen"]))
    net_of = array.nets(instances)
    assert net_of[("C0", "B")] == net_of[("C1", "EN")]
    assert net_of[("C0", "A")] == net_of[("C1", "Y")]
    found = array.inputs(instances)
    print("array test: inputs", found)
    assert sorted(found.values()) == ["A", "OE", "p2c"]
    for line in array.vectors(instances):
        levels = array.evaluate(instances, line)
        oe, a = levels[net_of[("C1", "OE")]], levels[net_of[("C1", "A")]]
        assert levels[net_of[("C0", "B")]] == oe
        assert levels[net_of[("C0", "Y")]] == 1 - (a & oe)


def test_oen_enable_takes_the_enable_levels():
    instances = array.placements(array.Piece("test", "row", ["slice_oen"]))
    lines = array.vectors(instances)
    assert [dict(item.split("=") for item in line.split())["R0_OE"] for line in lines] == [
        str(enable) for enable, _other in array.VECTOR_LEVELS]


def test_rxbuf_drives_the_pad_of_the_rxbuf_above():
    # Z reaches the core edge on the p2c column, where PAD of the next one starts
    instances = array.placements(array.Piece("test", "column", ["slice_rxbuf", "slice_inv_x4", "slice_rxbuf"]))
    net_of = array.nets(instances)
    assert net_of[("C0", "Z")] == net_of[("C1", "p2c")] == net_of[("C2", "PAD")]
    assert net_of[("C0", "PAD")] != net_of[("C0", "Z")]
    found = array.inputs(instances)
    print("array test: inputs", found)
    assert "PAD" in found.values() and "Z" not in found.values()
    for line in array.vectors(instances):
        levels = array.evaluate(instances, line)
        assert levels[net_of[("C2", "Z")]] == levels[net_of[("C0", "PAD")]]


def test_rxbuf_in_a_row_keeps_its_pins_apart():
    instances = array.placements(array.Piece("test", "row", ["slice_rxbuf", "slice_rxbuf"]))
    net_of = array.nets(instances)
    assert len({net_of[(name, pin)] for name in ("R0", "R1") for pin in ("PAD", "Z")}) == 4


def test_padres_is_held_low_while_the_other_inputs_switch():
    piece = next(piece for piece in array.pieces_of(list(CELLS)) if "slice_esd2" in piece.cells)
    levels = {}
    for line in array.vectors(array.placements(piece)):
        for item in line.split():
            net, _, value = item.partition("=")
            levels.setdefault(net, set()).add(value)
    held = sorted(net for net in levels if net.endswith("_padres"))
    print(f"array test: {piece.name} holds {held}")
    assert held and all(levels[net] == {"0"} for net in held)
    assert any(levels[net] == {"0", "1"} for net in levels if not net.endswith("_padres"))


def test_a_piece_without_a_logic_slice_stops():
    with pytest.raises(array.ArrayError, match="piece 2 holds no slice with an output"):
        array.check_logic([["slice_inv_x4", "slice_tap"], ["slice_tap", "slice_rail", "slice_decap"]])
    array.check_logic([["slice_tap", "slice_inv_x4"], ["slice_inv_x4", "slice_rail"]])


def test_the_walk_deals_the_slices_without_logic_between_the_others():
    order = array.walk_order(list(CELLS))
    print("array test: walk order", order)
    assert sorted(order) == sorted(CELLS)
    assert order[:4] == ["slice_inv_x2", "slice_tap", "slice_inv_x4", "slice_rail"]

    # Walked in the registry's order, the last pieces would hold no logic slice
    with pytest.raises(array.ArrayError, match="holds no slice with an output"):
        array.check_logic(array.cut(array.pair_sequence(list(CELLS))))


def spine_pieces(path, cell, box):
    """Merged Metal4 of a cell inside box (um), as its polygons' (bottom, top) in um, lowest first."""
    layout = db.Layout()
    layout.read(path)
    top = layout.cell(cell)
    index = layout.find_layer(*kit.layers()["metal4"])
    region = db.Region(top.begin_shapes_rec(index)).merged() & db.Region(db.DBox(*box).to_itype(layout.dbu))
    return sorted((round(p.bbox().bottom * layout.dbu, 3), round(p.bbox().top * layout.dbu, 3)) for p in region.each())


def cut_spine(path, net, template, short):
    """Shorten the Metal4 spine of net in a built slice by short um at its upper edge, as the random draw did."""
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    left, right = template.spine_box(net)
    spine = db.DBox(left, 0, right, template.height).to_itype(layout.dbu)
    shapes = top.shapes(layout.find_layer(*kit.layers()["metal4"]))
    found = [shape for shape in shapes.each() if shape.is_box() and shape.box == spine]
    assert len(found) == 1, f"no single {net} spine box in {path}"
    found[0].box = db.DBox(left, 0, right, round(template.height - short, 3)).to_itype(layout.dbu)
    layout.write(path)


@pytest.fixture(scope="module")
def built_oen(tmp_path_factory):
    folder = str(tmp_path_factory.mktemp("oen"))
    return build.generate(["slice_oen"], folder)[0]


@pytest.mark.parametrize("short", [0, 0.05])
def test_a_spine_cut_in_the_built_slice_reaches_the_column(tmp_path, monkeypatch, template, built_oen, short):
    # The array reads the built GDS, so a change made to it after the
    # generator ran must show in the column that stacks two such slices
    monkeypatch.chdir(ROOT)
    gds = str(tmp_path / "gds")
    os.makedirs(gds)
    shutil.copy(built_oen, gds)
    cut_spine(os.path.join(gds, "slice_oen.gds"), "VSS", template, short)
    array.generate(["slice_oen"], gds, str(tmp_path / "cdl"), str(tmp_path / "verilog"))
    left, right = template.spine_box("VSS")
    height = template.height
    found = spine_pieces(os.path.join(gds, "slice_array_column1.gds"), "slice_array_column1",
                         (left, 0, right, 2 * height))
    print(f"array test: VSS spine {short} um short gives Metal4 {found} in the column of two slice_oen")
    if short:
        assert found == [(0, round(height - short, 3)), (height, round(2 * height - short, 3))]
    else:
        assert found == [(0, 2 * height)]


def test_a_missing_built_slice_stops_the_array(tmp_path, template):
    piece = array.Piece("test", "row", ["slice_oen", "slice_oen"])
    with pytest.raises(array.ArrayError, match="slice_oen.gds not found"):
        array.draw_piece(piece, {"slice_oen": template}, str(tmp_path))


def test_a_garbled_built_slice_stops_the_array(tmp_path, template):
    (tmp_path / "slice_oen.gds").write_text("not a layout\n")
    piece = array.Piece("test", "row", ["slice_oen", "slice_oen"])
    with pytest.raises(array.ArrayError, match="cannot read GDS"):
        array.draw_piece(piece, {"slice_oen": template}, str(tmp_path))


def test_a_built_file_without_its_cell_stops_the_array(tmp_path, template):
    layout = db.Layout()
    layout.create_cell("other")
    layout.write(str(tmp_path / "slice_oen.gds"))
    piece = array.Piece("test", "row", ["slice_oen", "slice_oen"])
    with pytest.raises(array.ArrayError, match="holds no cell slice_oen"):
        array.draw_piece(piece, {"slice_oen": template}, str(tmp_path))
