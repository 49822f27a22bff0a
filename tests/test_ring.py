# Pad junction check tests
import hashlib
import os
import shutil
import subprocess
import sys

import klayout.db as db
import pytest

from conftest import case, load_demo
from driverslice import kit
from driverslice.checks import ring

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def compose_checked(paths, target):
    """Flat top cell checked with the cells stacked in name order, 60 um apart, as signoff lays them out."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell(ring.CHECKED)
    y = 0
    for name in sorted(paths):
        source = db.Layout()
        source.read(paths[name])
        cell = layout.create_cell(name)
        cell.copy_tree(source.cell(name))
        box = cell.bbox()
        shift = (y - box.bottom) // 1000 * 1000
        print(f"ring test: placing {name} at y = {shift / 1000} um in {ring.CHECKED}")
        top.insert(db.CellInstArray(cell.cell_index(), db.Trans(0, shift)))
        y += box.height() + ring.APART_NM
    top.flatten(True)
    layout.write(target)


@pytest.fixture(scope="module")
def built(tmp_path_factory, demo_build):
    folder = tmp_path_factory.mktemp("ring")
    compose_checked(demo_build, str(folder / "checked.gds"))
    return folder, demo_build


def signoff_folder(built, tmp_path, report, databases=None):
    """A sign-off folder with report.json from a case, its input hashes filled in, and the marker databases."""
    folder, paths = built
    target = tmp_path / "signoff"
    drc = target / "drc"
    drc.mkdir(parents=True)
    text = open(case(report)).read()
    for path in paths.values():
        with open(path, "rb") as handle:
            text = text.replace(f"sha256 of {os.path.basename(path)}", hashlib.sha256(handle.read()).hexdigest())
    (target / "report.json").write_text(text)
    for name in ring.DATABASES:
        source = (databases or {}).get(name, "ring_clean.lyrdb")
        if source:
            shutil.copy(case(source), drc / f"{name}.lyrdb")
    shutil.copy(folder / "checked.gds", drc / "checked.gds")
    print(f"ring test: sign-off folder {target} from {report}")
    return str(target / "report.json")


def keep_columns(layout, top, count):
    """Drop every pad and slice right of the first count columns, and the top cell's shapes there."""
    pads = sorted({inst.trans.disp.x for inst in top.each_inst() if inst.cell.name.startswith("sg13g2_IOPad")})
    if count >= len(pads):
        return
    right = pads[count]
    print(f"ring test: keeping the first {count} of {len(pads)} columns, left of x = {right / 1000} um")
    for inst in list(top.each_inst()):
        if inst.trans.disp.x >= right:
            inst.delete()
    bounds = top.bbox()
    kept = db.Box(bounds.left, bounds.bottom, right, bounds.top)
    for index in layout.layer_indexes():
        shapes = top.shapes(index)
        texts = [shape.text for shape in shapes.each(db.Shapes.STexts) if kept.contains(shape.text.position())]
        region = db.Region(shapes) & db.Region(kept)
        shapes.clear()
        shapes.insert(region)
        for text in texts:
            shapes.insert(text)
    layout.cleanup()


def edited_ring(built, tmp_path, edits):
    """A copy of the built ring with the edits of a case file applied to its top cell."""
    layout = db.Layout()
    layout.read(built[1][ring.RING])
    top = layout.cell(ring.RING)
    layers = kit.layers()
    with open(case(edits)) as handle:
        for line in handle:
            words = line.split("#")[0].split()
            if not words:
                continue
            if words[0] == "columns":
                keep_columns(layout, top, int(words[1]))
                continue
            if words[0] == "cut":
                # Cut a box out of one layer of a subcell, in the subcell's own coordinates
                cell = layout.cell(words[1])
                shapes = cell.shapes(layout.layer(*layers[words[2]]))
                print(f"ring test: cutting {' '.join(words[3:])} out of {words[2]} of {words[1]}")
                kept = db.Region(shapes) - db.Region(db.DBox(*map(float, words[3:7])).to_itype(layout.dbu))
                shapes.clear()
                shapes.insert(kept)
                continue
            shapes = top.shapes(layout.layer(*layers[words[1]]))
            if words[0] == "delete":
                print(f"ring test: deleting {shapes.size()} shapes on {words[1]} of the top cell")
                shapes.clear()
            else:
                print(f"ring test: adding a box on {words[1]} at {' '.join(words[2:])}")
                shapes.insert(db.DBox(*map(float, words[2:6])))
    path = str(tmp_path / f"{ring.RING}.gds")
    layout.write(path)
    return path


def run_check(capsys, report, gds):
    code = ring.main(["--report", report, "--gds", gds])
    out, err = capsys.readouterr()
    print(out + err)
    return code, out + err


def test_clean_ring_passes(built, tmp_path):
    report = signoff_folder(built, tmp_path, "ring_report.json")
    command = [sys.executable, "-m", "driverslice.checks.ring", "--report", report, "--gds", built[1][ring.RING]]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(result.stdout + result.stderr)
    assert result.returncode == 0
    assert "ring: 0 markers in ring_segment and 0 in pad_row" in result.stdout
    assert "ring: trace PASS" in result.stdout
    assert "ring: column 0 sg13g2_IOPadInOut4mA (slice_inv_x4, slice_tap) ok" in result.stdout
    assert "ring: column 2 sg13g2_IOPadAnalog (slice_esd2) ok, 1 slice net, padres joined to the pad" in result.stdout
    assert ("ring: column 5 sg13g2_IOPadInOut16mA (slice_nand2_x2, slice_tap) ok, 4 slice nets, "
            "c2p c2p_en p2c joined to the pad") in result.stdout
    assert ("ring: column 6 sg13g2_IOPadInOut16mA (slice_inv_x2, slice_tap) ok, 4 slice nets, "
            "c2p c2p_en p2c joined to the pad") in result.stdout
    assert ("ring: column 7 sg13g2_IOPadInOut16mA (slice_inv_x8, slice_tap) ok, 4 slice nets, "
            "c2p c2p_en p2c joined to the pad") in result.stdout
    assert ("ring: column 8 sg13g2_IOPadInOut16mA (slice_nand2_x4, slice_tap) ok, 4 slice nets, "
            "c2p c2p_en p2c joined to the pad") in result.stdout
    assert ("ring: column 9 sg13g2_IOPadInOut16mA (slice_oen, slice_tap) ok, 5 slice nets, "
            "c2p c2p_en p2c joined to the pad") in result.stdout
    assert ("ring: column 10 sg13g2_IOPadInOut16mA (slice_rxbuf, slice_tap) ok, 4 slice nets, "
            "c2p c2p_en p2c joined to the pad") in result.stdout
    assert "ring: trace PASS, 11 columns and 4 supplies" in result.stdout
    assert "31 core-edge probes" in result.stdout
    assert result.stdout.splitlines()[-1].startswith("ring: PASS")
    assert "FAIL" not in result.stdout


def test_markers_judged(built, tmp_path):
    report = signoff_folder(built, tmp_path, "ring_report_markers.json", {"back": "ring_markers.lyrdb"})
    lines, failures = ring.check_markers(report, built[1][ring.RING])
    print("\n".join(lines))
    text = "\n".join(lines)
    assert failures == 2
    assert "ring: 3 markers in ring_segment and 3 in pad_row" in text
    assert ("ring: marker M1.b (30.000, 176.000; 30.500, 177.900) in back.lyrdb: "
            "ok, twin in pad_row, 2.100 um from the nearest slice") in text
    assert ("ring: marker M1.b (40.000, 176.000; 40.500, 178.100) in back.lyrdb: "
            "FAIL (1.900 um from slice_inv_x4 at 0.000, 180.000)") in text
    assert "ring: marker M1.b (5.000, 100.000; 5.500, 100.500) in back.lyrdb: FAIL (no twin in pad_row)" in text


def test_marker_count_must_match_report(built, tmp_path, capsys):
    report = signoff_folder(built, tmp_path, "ring_report.json", {"back": "ring_markers.lyrdb"})
    code, text = run_check(capsys, report, built[1][ring.RING])
    assert code == 1
    assert "the marker databases give pad_row {'M1.b': 3}, the report no marker" in text


@pytest.mark.parametrize("report, message", [
    ("no_such.json", "not found"),
    ("ring_report_no_drc.json", "has no drc check"),
    ("ring_report_drc_error.json", "did not run to its end"),
    ("ring_report_one_cell.json", "has no item for pad_row"),
    ("ring_report_garbled.json", "cannot read report"),
])
def test_bad_report_fails(built, tmp_path, capsys, report, message):
    if os.path.exists(case(report)):
        path = signoff_folder(built, tmp_path, report)
    else:
        path = str(tmp_path / report)
    code, text = run_check(capsys, path, built[1][ring.RING])
    assert code == 1
    assert message in text
    assert "PASS" not in text


@pytest.mark.parametrize("databases, message", [
    ({"extra": None}, "extra.lyrdb not found"),
    ({"front": "ring_report_garbled.json"}, "cannot read marker database"),
    ({"back": "ring_unparsed.lyrdb"}, "item 1 (M1.b): value 'edge-pair: (30,416;30.5,416)|(30.5,417.9;30,zz)' does not parse"),
])
def test_bad_database_fails(built, tmp_path, capsys, databases, message):
    report = signoff_folder(built, tmp_path, "ring_report.json", databases)
    code, text = run_check(capsys, report, built[1][ring.RING])
    assert code == 1
    assert message in text


def test_stale_report_fails(built, tmp_path, capsys):
    report = signoff_folder(built, tmp_path, "ring_report.json")
    gds = edited_ring(built, tmp_path, "ring_short.txt")
    shutil.copy(built[1][ring.BARE], tmp_path / f"{ring.BARE}.gds")
    code, text = run_check(capsys, report, gds)
    assert code == 1
    assert "was written for another ring_segment.gds" in text


def test_open_ties_fail(built, template, tmp_path):
    lines, failures = ring.trace(edited_ring(built, tmp_path, "ring_open.txt"), template)
    print("\n".join(lines))
    text = "\n".join(lines)
    assert failures > 0
    assert lines[-1].startswith("ring: trace FAIL")
    columns = [line for line in lines if line.startswith("ring: column ")]
    assert len(columns) == 11
    assert all(") FAIL, " in line for line in columns)
    assert "ring: supply vdd FAIL" in text
    assert "ring: supply vss FAIL" in text
    assert "ring: supply iovdd ok" in text
    assert "open: VDD of slice_inv_x4 at 40.000, 186.330 on Metal3.text is apart from the pads' vdd" in text


# A c2p joined to the c2p_en of its column, PAD of slice_rxbuf joined to its
# Z, and padres of slice_esd2 joined to VSS, each with the column that it
# fails and a neighbour that stays clean
SHORTS = [
    ("ring_short.txt",
     "short: sg13g2_IOPadInOut4mA c2p in column 0 and sg13g2_IOPadInOut4mA c2p_en in column 0 on one net",
     "ring: column 0 sg13g2_IOPadInOut4mA (slice_inv_x4, slice_tap) FAIL, 1 finding",
     "ring: column 1 sg13g2_IOPadIn (slice_tap, slice_rail) ok"),
    ("ring_rxbuf_short.txt",
     "short: column 10 slice_rxbuf Z in row 0 and sg13g2_IOPadInOut16mA p2c in column 10 on one net",
     "ring: column 10 sg13g2_IOPadInOut16mA (slice_rxbuf, slice_tap) FAIL, 1 finding",
     "ring: column 9 sg13g2_IOPadInOut16mA (slice_oen, slice_tap) ok"),
    ("ring_esd2_short.txt",
     "short: sg13g2_IOPadAnalog padres in column 2 and the pads' vss on one net",
     "ring: column 2 sg13g2_IOPadAnalog (slice_esd2) FAIL, 1 finding",
     "ring: column 1 sg13g2_IOPadIn (slice_tap, slice_rail) ok"),
]


@pytest.mark.parametrize("case, short, column, neighbour", SHORTS,
                         ids=["c2p_to_c2p_en", "rxbuf_pad_to_z", "esd2_padres_to_vss"])
def test_short_fails(built, template, tmp_path, case, short, column, neighbour):
    lines, failures = ring.trace(edited_ring(built, tmp_path, case), template)
    print("\n".join(lines))
    text = "\n".join(lines)
    assert failures == 1
    assert lines[-1].startswith("ring: trace FAIL, 0 opens and 1 short")
    assert short in text
    assert column in text
    assert neighbour in text


@pytest.mark.parametrize("edits, column, pin, pad_pin", [
    ("ring_pin_open.txt", "column 0 sg13g2_IOPadInOut4mA (slice_inv_x4, slice_tap)",
     "Y of slice_inv_x4", "sg13g2_IOPadInOut4mA c2p in column 0"),
    ("ring_esd2_padres_open.txt", "column 2 sg13g2_IOPadAnalog (slice_esd2)",
     "padres of slice_esd2", "sg13g2_IOPadAnalog padres in column 2"),
], ids=["inv_x4_y", "esd2_padres"])
def test_slice_pin_that_misses_its_pad_pin_fails(built, template, tmp_path, edits, column, pin, pad_pin):
    lines, failures = ring.trace(edited_ring(built, tmp_path, edits), template)
    print("\n".join(lines))
    text = "\n".join(lines)
    assert failures > 0
    assert f"ring: {column} FAIL" in text
    assert "ring: column 1 sg13g2_IOPadIn (slice_tap, slice_rail) ok" in text
    assert f"open: {pin}" in text and f"apart from {pad_pin}" in text


@pytest.mark.parametrize("edits, column, cell, pin, pad_pin", [
    ("ring_nand2_b_open.txt", 5, "slice_nand2_x2", "B", "c2p_en"),
    ("ring_nand2_y_open.txt", 5, "slice_nand2_x2", "Y", "c2p"),
    ("ring_oen_en_open.txt", 9, "slice_oen", "EN", "c2p_en"),
    ("ring_oen_y_open.txt", 9, "slice_oen", "Y", "c2p"),
    ("ring_rxbuf_pad_open.txt", 10, "slice_rxbuf", "PAD", "p2c"),
    ("ring_rxbuf_c2p_open.txt", 10, "slice_rxbuf", "c2p", "c2p"),
    ("ring_rxbuf_c2p_en_open.txt", 10, "slice_rxbuf", "c2p_en", "c2p_en"),
])
def test_logic_pin_that_misses_its_pad_pin_fails(built, template, tmp_path, edits, column, cell, pin, pad_pin):
    lines, failures = ring.trace(edited_ring(built, tmp_path, edits), template)
    print("\n".join(lines))
    text = "\n".join(lines)
    assert failures > 0
    assert lines[-1].startswith("ring: trace FAIL")
    assert f"ring: column {column} sg13g2_IOPadInOut16mA ({cell}, slice_tap) FAIL" in text
    assert "ring: column 0 sg13g2_IOPadInOut4mA (slice_inv_x4, slice_tap) ok" in text
    assert f"open: {pin} of {cell}" in text
    assert f"apart from sg13g2_IOPadInOut16mA {pad_pin} in column {column}" in text


@pytest.mark.parametrize("edits, message, failing", [
    ("ring_rxbuf_z_open.txt",
     "open: Z of slice_rxbuf at 859.975, 185.750 on Metal2.text is apart from column 10 slice_rxbuf Z in row 0", [10]),
    ("ring_tap_p2c_top_open.txt",
     "open: p2c of slice_tap at the core edge, 859.975, 195.960 on Metal2 lies on no metal of its layer",
     [0, 1, 3, 5, 6, 7, 8, 9, 10]),
])
def test_rxbuf_z_that_misses_the_core_edge_fails(built, template, tmp_path, edits, message, failing):
    lines, failures = ring.trace(edited_ring(built, tmp_path, edits), template)
    print("\n".join(lines))
    assert failures == len(failing)
    assert lines[-1].startswith("ring: trace FAIL")
    assert f"ring:   {message}" in lines
    columns = [line for line in lines if line.startswith("ring: column ")]
    assert [index for index, line in enumerate(columns) if ") FAIL, " in line] == failing


# Listed misses: the trace follows labels, so a cut between a pin's label and
# its devices leaves every label on its net. Both stand in signoff/pending
# under miss:check-ring, with what catches them instead
@pytest.mark.xfail(strict=True, reason="the trace reads labels and not the devices behind them")
@pytest.mark.parametrize("edits", ["ring_rxbuf_z_inner_open.txt", "ring_rxbuf_pad_inner_open.txt"])
def test_rxbuf_pin_cut_from_its_devices_fails(built, tmp_path, edits):
    lines, failures = ring.trace(edited_ring(built, tmp_path, edits))
    print("\n".join(lines))
    assert failures > 0


def test_repeated_pads_get_their_own_nets():
    demo = load_demo()
    labels = demo.column_labels()
    print("ring test: column labels", labels)
    assert len(labels) == len(demo.RING) == 11
    assert len(set(labels)) == len(labels)
    assert labels[:6] == ["inout4ma", "in", "analog", "vdd", "vss", "inout16ma"]
    assert labels[6:] == ["inout16ma_2", "inout16ma_3", "inout16ma_4", "inout16ma_5", "inout16ma_6"]


def test_a_net_inside_a_repeated_cell_is_one_net_for_each_instance():
    layout = db.Layout()
    layout.dbu = 0.001
    table = kit.layer_table()
    metal1 = layout.layer(*table["Metal1.drawing"])
    inner = layout.create_cell("inner")
    inner.shapes(metal1).insert(db.Box(0, 0, 1000, 1000))
    top = layout.create_cell(ring.RING)
    for x in (0, 5000):
        top.insert(db.CellInstArray(inner.cell_index(), db.Trans(x, 0)))

    # Probe both instances, then join them in the top cell
    found = []
    for joined in (False, True):
        if joined:
            top.shapes(metal1).insert(db.Box(500, 400, 5500, 600))
        l2n, regions = ring.extract(layout, top, table)
        nets = [ring.probe(l2n, regions["Metal1"], db.Point(x + 500, 500)) for x in (0, 5000)]
        print(f"ring test: {'joined' if joined else 'apart'}: {nets}")
        assert ring.probe(l2n, regions["Metal1"], db.Point(3000, 2000)) is None
        found.append(nets)
    assert found[0][0] != found[0][1]
    assert found[1][0] == found[1][1]
