# Rail via check tests
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import case
from driverslice import kit
from driverslice import array
from driverslice.build import CELLS, generate
from driverslice.checks import rail_vias
from driverslice.template import RAIL_VIA_PITCH, VIA_ROWS

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TABLE = case("rail_vias.csv")
INVERTER = "slice_inv_x4"


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    """The inverter alone, the one cell whose counts the cases change."""
    folder = tmp_path_factory.mktemp("build")
    print(f"rail vias test: building {INVERTER} in {folder}")
    return {INVERTER: generate([INVERTER], str(folder))[0]}


@pytest.fixture(scope="module")
def inverter_table(tmp_path_factory):
    """The committed table's header and the inverter's rows."""
    path = tmp_path_factory.mktemp("table") / "rail_vias_inverter.csv"
    with open(TABLE) as handle:
        lines = [line for line in handle if line.startswith(("cell,", f"{INVERTER},"))]
    assert lines[0].startswith("cell,") and len(lines) > 1
    path.write_text("".join(lines))
    print(f"rail vias test: {len(lines) - 1} rows of {INVERTER} from {TABLE}")
    return str(path)


def run_check(capsys, paths, table=TABLE):
    code = rail_vias.main(["--table", table] + list(paths))
    out, err = capsys.readouterr()
    print(out + err)
    return code, out + err


def edited_copy(built, folder, change):
    """Copy every built GDS and apply change to the inverter's copy."""
    paths = []
    for cell, path in built.items():
        target = str(folder / os.path.basename(path))
        shutil.copy(path, target)
        paths.append(target)
        if cell == INVERTER:
            layout = db.Layout()
            layout.read(target)
            change(layout, layout.top_cell(), kit.layers())
            layout.write(target)
    return paths


def to_box(layout, x1, y1, x2, y2):
    return db.DBox(x1, y1, x2, y2).to_itype(layout.dbu)


def erase_one(layout, cell, layer, box):
    shapes = cell.shapes(layout.layer(*layer))
    for shape in shapes.each():
        if box.contains(shape.bbox().p1) and box.contains(shape.bbox().p2):
            print(f"rail vias test: erasing {shape.bbox().to_dtype(layout.dbu)}")
            shapes.erase(shape)
            return
    raise AssertionError(f"no shape of {layer} inside {box}")


def test_clean_build_passes(tmp_path):
    cells = sorted(cell for cell in {key[0] for key in rail_vias.read_table(TABLE)} if not cell.startswith(array.NAME))
    print(f"rail vias test: building {', '.join(cells)} and the pieces of their array in {tmp_path}")
    paths = generate(cells, str(tmp_path / "gds"))
    paths += array.generate(list(CELLS), str(tmp_path / "gds"), str(tmp_path / "cdl"), str(tmp_path / "verilog"))
    command = [sys.executable, "-m", "driverslice.checks.rail_vias", "--table", TABLE] + paths
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert result.stdout.splitlines()[-1].startswith("rail vias: PASS")
    assert "FAIL" not in result.stdout


def test_one_via1_fewer_fails(built, inverter_table, template, tmp_path, capsys):
    def change(layout, cell, layers):
        bottom, top = template.strap("VSS")
        erase_one(layout, cell, layers["via1"], to_box(layout, 0, bottom, template.width, top))

    code, text = run_check(capsys, edited_copy(built, tmp_path, change), inverter_table)
    assert code == 1
    assert f"{INVERTER} rail VSS 0.000 0.240 80.000 1.140 via1 77/78 via2 78/78 FAIL" in text


def test_one_via1_more_fails(built, inverter_table, template, tmp_path, capsys):
    def change(layout, cell, layers):
        sites = template.rail_via_sites()
        x = (sites[0] + sites[1]) / 2
        y = sum(template.rail("VSS")) / 2
        half = template.rules["V1.a"] / 2
        cell.shapes(layout.layer(*layers["via1"])).insert(to_box(layout, x - half, y - half, x + half, y + half))
        print(f"rail vias test: added a Via1 cut at {x:.3f}, {y:.3f}")

    code, text = run_check(capsys, edited_copy(built, tmp_path, change), inverter_table)
    assert code == 1
    assert f"{INVERTER} rail VSS 0.000 0.240 80.000 1.140 via1 79/78 via2 78/78 FAIL" in text


def test_deleted_tap_contact_fails(built, inverter_table, template, tmp_path, capsys):
    def change(layout, cell, layers):
        side = template.side["ptap"].value
        erase_one(layout, cell, layers["cont"],
                  to_box(layout, side, template.y["ptap"], template.width - side, template.y["ptap_top"]))

    code, text = run_check(capsys, edited_copy(built, tmp_path, change), inverter_table)
    assert code == 1
    assert f"{INVERTER} ptap VSS 0.185 0.860 79.815 1.160 cont 233/234 FAIL" in text


def test_missing_gds_fails(built, tmp_path, capsys):
    code, text = run_check(capsys, [str(tmp_path / "no_such.gds")])
    assert code == 1
    assert "no_such.gds not found" in text


def test_empty_gds_fails(tmp_path, capsys):
    layout = db.Layout()
    layout.create_cell(INVERTER)
    path = str(tmp_path / "empty.gds")
    layout.write(path)
    code, text = run_check(capsys, [path])
    assert code == 1
    assert "holds no shapes" in text


def test_unreadable_gds_fails(tmp_path, capsys):
    path = tmp_path / "text.gds"
    path.write_text("not a GDS stream\n")
    code, text = run_check(capsys, [str(path)])
    assert code == 1
    assert "cannot read GDS" in text


def test_gds_without_labels_fails(built, tmp_path, capsys):
    def change(layout, cell, layers):
        cell.shapes(layout.layer(*layers["metal3_text"])).clear()

    code, text = run_check(capsys, edited_copy(built, tmp_path, change))
    assert code == 1
    assert "no VDD or VSS label on metal3_text" in text


@pytest.mark.parametrize("name, message", [
    ("no_such.csv", "cannot read table"),
    ("rail_vias_empty.csv", "holds no rows"),
    ("rail_vias_garbled.csv", "line 4 does not parse"),
    ("rail_vias_count.csv", "a count is not an integer"),
    ("rail_vias_columns.csv", "has 10 columns, not 11"),
])
def test_bad_table_fails(built, capsys, name, message):
    code, text = run_check(capsys, built.values(), case(name))
    assert code == 1
    assert message in text
    assert "PASS" not in text


def test_blank_table_fails(built, tmp_path, capsys):
    path = tmp_path / "blank.csv"
    path.write_text("")
    code, text = run_check(capsys, built.values(), str(path))
    assert code == 1
    assert "is empty" in text


def test_inverter_counts_agree(built, template, capsys):
    layout = db.Layout()
    layout.read(built[INVERTER])
    top = layout.top_cell()
    layers = kit.layers()
    cuts = {key: db.Region(top.begin_shapes_rec(layout.layer(*layers[key]))) for key in ("via1", "via2", "via3", "cont")}

    # Build the boxes from the template
    width = template.width
    boxes = []
    for net in ("VSS", "VDD"):
        bottom = max(template.rail(net)[0], template.strap(net)[0])
        top_edge = min(template.rail(net)[1], template.strap(net)[1])
        boxes.append(("rail", net, (0, bottom, width, top_edge)))
        left, right = template.spine_box(net)
        boxes.append(("spine", net, (left, bottom, right, top_edge)))
    for kind, net in (("ptap", "VSS"), ("ntap", "VDD")):
        side = template.side[kind].value
        boxes.append((kind, net, (side, template.y[kind], width - side, template.y[kind + "_top"])))

    # Count again with plain Region queries
    _, found = rail_vias.measure(built[INVERTER])
    lines = []
    for kind, net, box in boxes:
        area = db.Region(to_box(layout, *box))
        again = tuple((cuts[key] & area).count() if key in rail_vias.SHOWN[kind] else 0 for key in rail_vias.COUNTS)
        key = (INVERTER, kind, net, tuple(rail_vias.grid_steps(value) for value in box))
        assert key in found, f"the check found no {kind} {net} at {box}"
        assert found[key] == again
        shown = " ".join(f"{name} {found[key][index]}" for index, name in enumerate(rail_vias.COUNTS)
                         if name in rail_vias.SHOWN[kind])
        lines.append(f"{INVERTER} {kind} {net} {rail_vias.box_text(key[3])} {shown} (Region count agrees)")
    assert len(found) == len(boxes)

    # Count 40 stack sites at 2 um across 80 um, less the one under c2p_en.
    # The c2p and p2c columns fall between sites.
    rail_cuts = (int(width / RAIL_VIA_PITCH) - 1) * VIA_ROWS
    assert rail_cuts == 78
    for net in ("VSS", "VDD"):
        key = next(key for key in found if key[1] == "rail" and key[2] == net)
        assert found[key][:2] == (rail_cuts, rail_cuts)

    with capsys.disabled():
        print()
        for line in lines:
            print(line)
        print(f"{INVERTER} rail stack cuts by hand: (80 / 2 - 1) x {VIA_ROWS} = {rail_cuts} per via layer")


@pytest.mark.parametrize("above, ptap_rows", [(0.855, 1), (0.865, 0)])
def test_above_clips_crossings_and_keeps_only_whole_taps(built, above, ptap_rows):
    # The ptap strip of slice_inv_x4 starts at y = 0.86 um, so it counts just below that line and not just above
    cell, found = rail_vias.measure(built[INVERTER], above)
    taps = [key for key in found if key[1] == "ptap"]
    rails = {(key[2], key[3][1]): counts[:2] for key, counts in found.items() if key[1] == "rail"}
    print(f"rail vias test: above {above}: {len(taps)} ptap rows, rail crossings {rails}")
    assert len(taps) == ptap_rows

    # The VSS rail's upper row of cuts spans y = 0.79 to 0.98 um, across both lines, so no cut counts
    assert rails.pop(("VDD", rail_vias.grid_steps(4.92))) == (78, 78)
    assert all(counts == (0, 0) for counts in rails.values())


@pytest.mark.parametrize("above, window", [
    (None, "# build of slice_inv_x4.\n"),
    (0.855, "# build of slice_inv_x4, read only at and above y = 0.855 um (--above 0.855).\n"),
])
def test_written_table_names_its_window_and_reads_back(built, tmp_path, above, window):
    table = str(tmp_path / "written.csv")
    arguments = ["--table", table, "--write", built[INVERTER]] + ([] if above is None else ["--above", str(above)])
    assert rail_vias.main(arguments) == 0
    text = open(table).read()
    print(text)
    assert text.splitlines(keepends=True)[2] == window
    assert rail_vias.main(["--table", table, built[INVERTER]] + ([] if above is None else ["--above", str(above)])) == 0


def test_a_kit_diode_is_no_tap_but_bare_diffusion_is(tmp_path):
    path = generate(["slice_esd2"], str(tmp_path))[0]
    cell, found = rail_vias.measure(path)
    taps = sorted(key[1] for key in found if key[1] in ("ptap", "ntap"))
    print(f"rail vias test: {cell} taps {taps}")
    assert taps == ["ntap", "ptap"]

    # Take the diode's recognition layer away, so its Activ reads as a bare tap
    layout = db.Layout()
    layout.read(path)
    layout.clear_layer(layout.layer(*kit.layers()["diode"]))
    bare = str(tmp_path / "bare.gds")
    layout.write(bare)
    with pytest.raises(rail_vias.RailViaError, match="neither ptap nor ntap"):
        rail_vias.measure(bare)
