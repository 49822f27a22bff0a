# Datasheet writer
import argparse
import csv
import hashlib
import json
import os
import re
import subprocess
import sys
import tomllib

import klayout.db as db

from benches import timing
from driverslice.characterise.cells import CELLS as CHARACTERISED
from driverslice.characterise.well import WellError, measure
from driverslice.kit import KitError, kit_file
from driverslice.loads import CORE_LOAD_CELL, CORE_LOAD_PIN, CORE_WIRE_FF, CORE_WIRE_UM
from driverslice.rules import load_rules
from driverslice.slices import PORT_COLUMNS, PORT_EDGES
from driverslice.template import build_template
from driverslice.views import verilog
from driverslice.views.cdl import CdlError, read_pininfo
from driverslice.views.liberty import LibertyError, find_cell, read_liberty
from driverslice.views.picture import render

CORNERS = ("tt", "ss")
DIRECTIONS = {"I": "input", "O": "output", "B": "inout"}
EDGES = 3

# The kit's standard-cell Liberty at each corner, for the input capacitance of the kit cell
KIT_LIBERTY = {
    "tt": ("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib"),
    "ss": ("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_slow_1p08V_125C.lib"),
}

# What the datasheet says of each slice, and the kit cell of its bench
INVERTER_SKEW = ("An inverter slice passes the enable through its `c2p_en` feedthrough, so the skew is taken from "
                 "the source against an `sg13g2_buf_4` enable path behind its own `sg13g2_inv_1`, the same for both "
                 "cells. It is the largest difference between a data arrival and an enable arrival over the four "
                 "pairs of edges. Because the enable path is fixed, a slower cell can show less skew, so read it "
                 "beside the mean delay. `slice_oen` is the slice whose two paths are matched.")
NAND_SKEW = ("In a NAND2 column the enable is `B` itself, so the skew row holds the `B` to `Y` delay, the "
             "larger of its two edges, with `A` high. `B` also carries the pad's `c2p_en` input, so it has a "
             "stronger driver than `A`. The time at which `B` reaches the pad's `c2p_en` is printed beside "
             "the kit cell's, so that a cell whose `B` is quick to switch the output but slow to arrive shows "
             "there. The runs for mismatch and delay change hold `B` high.")
NAND_LABELS = {"skew_ps": "Skew, the `B` to `Y` delay, larger edge (ps)"}
INVERTER_ROLE = "drives the pad's `c2p` pin with the inverse of `A`"
OEN_SKEW = ("Both paths of each cell switch from the one source, so the skew is the arrival of `Y` at the pad's "
            "`c2p` less the arrival of `EN` at its `c2p_en`, for the rising and for the falling edge, the larger "
            "magnitude. The kit's skew comes from two `sg13g2_buf_4` of the same size on the same two loads, so it "
            "shows what the difference between the loads alone does. Mismatch and delay change per mV are the "
            "worse of the two paths. The cell stands alone in its column, because a data slice above it would add "
            "its own delay to the data path only.")
OEN_ROLE = ("drives the pad's `c2p` pin from `A` and its `c2p_en` pin from `OE`, through two paths of the same "
            "structure that are sized for the loads of those pins")
OEN_LABELS = {
    "input_rise_ps": "A input transition, rise (ps)",
    "input_fall_ps": "A input transition, fall (ps)",
    "rise_ps": "A to Y rise delay (ps)",
    "fall_ps": "A to Y fall delay (ps)",
    "mismatch_pct": "Rise and fall mismatch, worse path (%)",
    "dvdd_ps_per_mv": "Delay change, worse path and edge (ps/mV)",
    "delay_ps": "Mean delay from the source, both paths (ps)",
    "skew_ps": "Skew, Y less EN arrival, larger edge (ps)",
}
NAND_ROLE = "drives the pad's `c2p` pin with `A` gated by `B`, which also runs on to the pad's `c2p_en` pin"


def inverter(drive, kit, driver, devices=(14, 23)):
    return {"kit": kit, "bench": f"timing_inv_x{drive}", "rows": f"inv_x{drive}_", "function": "Y = !A",
            "role": INVERTER_ROLE, "drivers": f"an `{driver}`", "skew": INVERTER_SKEW, "devices": devices}


def nand2(drive, a_driver, b_driver, copies=1, devices=(14, 23)):
    return {"kit": "sg13g2_nand2_2", "copies": copies, "bench": f"timing_nand2_x{drive}", "rows": f"nand2_x{drive}_",
            "function": "Y = !(A & B)", "role": NAND_ROLE,
            "drivers": f"an `{a_driver}` on `A` and an `{b_driver}` on `B`", "labels": NAND_LABELS,
            "skew": NAND_SKEW, "devices": devices}


def oen():
    return {"kit": "sg13g2_buf_4", "paths": {"A": "Y", "OE": "EN"}, "bench": "timing_oen", "rows": "oen_",
            "function": "Y = A, EN = OE", "role": OEN_ROLE,
            "drivers": "an `sg13g2_inv_1` on `A` and an `sg13g2_inv_1` on `OE`", "labels": OEN_LABELS,
            "skew": OEN_SKEW, "devices": (14, 26)}


RXBUF_ROLE = "takes the pad's `p2c` from its `sg13g2_LevelDown` on `PAD` and drives it into the core on `Z`"
RXBUF_SKEW = ("A receive buffer has no enable of its own, so the skew is taken as for an inverter slice, against an "
              "`sg13g2_buf_4` enable path behind its own `sg13g2_inv_1`, the same for both cells, whose source is a "
              "1.2 V copy of the pad source. `Z`'s arrival runs from the reference `p2c`, so the row is the cell's "
              "delay against a fixed arrival, and a faster cell shows more skew. Read it beside the mean delay.")
RXBUF_LABELS = {
    "input_rise_ps": "p2c transition, rise (ps)",
    "input_fall_ps": "p2c transition, fall (ps)",
    "rise_ps": "PAD to Z rise delay (ps)",
    "fall_ps": "PAD to Z fall delay (ps)",
    "delay_ps": "Mean delay from the reference p2c (ps)",
    "skew_ps": "Skew to the enable path (ps)",
}


def rxbuf():
    return {"kit": "sg13g2_buf_4", "bench": "timing_rxbuf", "rows": "rxbuf_", "function": "Z = PAD",
            "role": RXBUF_ROLE, "labels": RXBUF_LABELS, "skew": RXBUF_SKEW, "pins": {"PAD": "A"},
            "devices": (53, 61)}


# copies: kit cells in parallel on the same nets, where the kit has no cell of the slice's drive.
# paths: the input of each path, where the counterpart is one kit cell in each path.
# pins: a slice pin beside a kit pin of another name.
# devices: the x range in um of the picture of the devices.
SLICES = {
    "slice_inv_x2": inverter(2, "sg13g2_inv_2", "sg13g2_inv_1"),
    "slice_inv_x4": inverter(4, "sg13g2_inv_4", "sg13g2_inv_2"),
    "slice_inv_x8": inverter(8, "sg13g2_inv_8", "sg13g2_inv_4", devices=(11, 23)),
    "slice_nand2_x2": nand2(2, "sg13g2_inv_1", "sg13g2_inv_8"),
    "slice_nand2_x4": nand2(4, "sg13g2_inv_2", "sg13g2_inv_8", copies=2, devices=(11, 23)),
    "slice_oen": oen(),
    "slice_rxbuf": rxbuf(),
}


def counterpart(facts):
    """The kit counterpart as the datasheet names it."""
    if "paths" in facts:
        return f"one `{facts['kit']}` in each path"
    if facts.get("copies", 1) == 1:
        return f"`{facts['kit']}`"
    return f"{facts['copies']} `{facts['kit']}` in parallel"


# Printed bench figures shown beside the kit cell's, with their labels. Only
# the figures that the bench takes the worst of have a worst column.
BENCH_FIGURES = (
    ("input_rise_ps", "Input transition, rise (ps)"),
    ("input_fall_ps", "Input transition, fall (ps)"),
    ("rise_ps", "Rise delay from the input (ps)"),
    ("fall_ps", "Fall delay from the input (ps)"),
    ("mismatch_pct", "Rise and fall mismatch (%)"),
    ("dvdd_ps_per_mv", "Delay change, larger edge (ps/mV)"),
    ("delay_ps", "Mean delay from the source (ps)"),
    ("skew_ps", "Skew to the enable path (ps)"),
)
OEN_FIGURES = (
    ("oe_input_rise_ps", "OE input transition, rise (ps)"),
    ("oe_input_fall_ps", "OE input transition, fall (ps)"),
    ("en_rise_ps", "OE to EN rise delay (ps)"),
    ("en_fall_ps", "OE to EN fall delay (ps)"),
    ("data_mismatch_pct", "A to Y mismatch (%)"),
    ("enable_mismatch_pct", "OE to EN mismatch (%)"),
)
NAND_FIGURES = (
    ("b_input_rise_ps", "B input transition, rise (ps)"),
    ("b_input_fall_ps", "B input transition, fall (ps)"),
    ("enable_arrival_ps", "B at the pad's c2p_en from the source, larger edge (ps)"),
)
SWEPT = ("mismatch_pct", "dvdd_ps_per_mv", "delay_ps", "skew_ps", "enable_arrival_ps", "data_mismatch_pct",
         "enable_mismatch_pct")


class DatasheetError(Exception):
    pass


def read_figures(path):
    """Figures that a command bench printed as name = value."""
    if not os.path.isfile(path):
        raise DatasheetError(f"bench output {path} not found; run signoff first")
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise DatasheetError(f"{path}: {line.strip()!r} is not a number") from None
    if not figures:
        raise DatasheetError(f"{path} holds no figure")
    return figures


def read_values(path):
    """Row values of the last spec run, by row and corner."""
    if not os.path.isfile(path):
        raise DatasheetError(f"spec values {path} not found; run signoff first")
    values = {}
    with open(path, newline="") as handle:
        for row in csv.DictReader(handle):
            try:
                values[(row["row"], row["where"])] = float(row["value"])
            except (KeyError, ValueError):
                raise DatasheetError(f"{path}: a row does not parse: {row}") from None
    return values


def read_limits(path):
    try:
        with open(path, "rb") as handle:
            return {row["name"]: row for row in tomllib.load(handle).get("spec", [])}
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise DatasheetError(f"cannot read limits {path}: {error}") from None


def status(value, row):
    """Met or missed against the row's bounds; a stretch row only informs."""
    met = ("max" not in row or value <= row["max"]) and ("min" not in row or value >= row["min"])
    word = "met" if met else "missed"
    return f"{word} (stretch)" if row.get("stretch") else word


def number(value, digits=3):
    return f"{value:.{digits}g}" if abs(value) < 1000 else f"{value:.0f}"


def ports_table(cell, cdl_path):
    ports, directions = read_pininfo(cdl_path, cell)
    lines = ["| Port | Direction | Column | Edge |", "|---|---|---|---|"]
    for port in ports:
        if port in ("VDD", "VSS"):
            lines.append(f"| {port} | supply | Metal3 strap and Metal4 spine | left to right, bottom to top |")
            continue
        edge = {"upper": "core", "lower": "pad"}.get(PORT_EDGES.get(cell, {}).get(port), "pad to core")
        lines.append(f"| {port} | {DIRECTIONS[directions[port]]} | `{PORT_COLUMNS[cell][port]}` | {edge} |")
    return lines


def liberty_table(cell, libraries, load):
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    columns = {}
    for corner, (path, library) in libraries.items():
        found = find_cell(library, cell, path)
        figures = {}
        for pin in found.children("pin"):
            if "capacitance" in pin.attributes:
                figures[f"{pin.names[0]} capacitance (fF)"] = float(pin.attributes["capacitance"]) * 1000
        for source, output, rise, fall in verilog.delays(library, cell, path, load):
            figures[f"{source} to {output} rise delay (ps)"] = rise * 1000
            figures[f"{source} to {output} fall delay (ps)"] = fall * 1000
        figures["Leakage, mean over the input states (pW)"] = float(found.attributes["cell_leakage_power"])
        columns[corner] = figures
    for name in columns[CORNERS[0]]:
        lines.append(f"| {name} | " + " | ".join(number(columns[corner][name]) for corner in CORNERS) + " |")
    return lines


def capacitance_table(cell, kit, libraries, kit_libraries, copies=1, paths=None, pins_map=None):
    """Input capacitance of each logic input of the slice beside the same pin of the kit counterpart.

    A counterpart of several kit cells in parallel has the sum of their capacitances. With one kit
    cell in each path, every input of the slice stands beside the kit cell's one input. pins_map
    pairs a slice pin with a kit pin of another name.
    """
    name = kit if copies == 1 else f"{copies} {kit}"
    lines = ["| Pin | " + " | ".join(f"{cell} {corner} | {name} {corner}" for corner in CORNERS) + " |",
             "|---|" + "---|---|" * len(CORNERS)]
    kit_pins = {}
    for corner in CORNERS:
        path, library = kit_libraries[corner]
        kit_pins[corner] = {pin.names[0]: pin for pin in find_cell(library, kit, path).children("pin")}
    pins = [name for name in kit_pins[CORNERS[0]] if "capacitance" in kit_pins[CORNERS[0]][name].attributes]
    if not pins:
        raise DatasheetError(f"{kit} has no input pin with a capacitance in the kit's Liberty")
    if pins_map:
        pairs = list(pins_map.items())
    elif paths:
        if len(pins) != 1:
            raise DatasheetError(f"{kit} has {len(pins)} input pins, so it cannot stand in each path")
        pairs = [(pin, pins[0]) for pin in paths]
    else:
        pairs = [(pin, pin) for pin in pins]
    for name, kit_name in pairs:
        cells = []
        for corner in CORNERS:
            path, library = libraries[corner]
            pin = find_cell(library, cell, path).child("pin", name)
            if pin is None or "capacitance" not in pin.attributes:
                raise DatasheetError(f"{path}: {cell} has no capacitance on pin {name}")
            if "capacitance" not in kit_pins[corner][kit_name].attributes:
                raise DatasheetError(f"{kit_libraries[corner][0]}: {kit} has no capacitance on pin {kit_name}")
            cells += [number(float(pin.attributes["capacitance"]) * 1000),
                      number(copies * float(kit_pins[corner][kit_name].attributes["capacitance"]) * 1000)]
        lines.append(f"| {name} (fF) | " + " | ".join(cells) + " |")
    return lines


def bench_tables(cell, kit, bench, printed, labels=None):
    """For each corner, every bench figure at each source edge and the worst over them, slice beside kit."""
    figures = BENCH_FIGURES
    for extra in (NAND_FIGURES, OEN_FIGURES):
        figures += extra if f"e1_slice_{extra[0][0]}" in printed[CORNERS[0]] else ()
    figures = [(key, (labels or {}).get(key, label)) for key, label in figures]
    lines = []
    for corner in CORNERS:
        header = [f"edge {index} {side}" for index in range(1, EDGES + 1) for side in ("slice", "kit")]
        lines += ["", f"At {corner}:", "",
                  "| Figure | " + " | ".join(header) + " | worst slice | worst kit |",
                  "|---|" + "---|" * (len(header) + 2)]
        for key, label in figures:
            names = [f"e{index}_{side}_{key}" for index in range(1, EDGES + 1) for side in ("slice", "kit")]
            names += [f"{side}_{key}" for side in ("slice", "kit")] if key in SWEPT else []
            cells = []
            for name in names:
                if name not in printed[corner]:
                    raise DatasheetError(f"{bench} at {corner} printed no {name}")
                cells.append(number(printed[corner][name]))
            cells += [""] * (len(header) + 2 - len(cells))
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
    return lines


def pad_pins(cell, loads):
    """The load of each output as the datasheet names it: a pad pin's capacitance, or the core's load."""
    named = []
    for output, value in loads.items():
        if PORT_EDGES.get(cell, {}).get(output) == "upper":
            named.append(f"`{output}` into the core, {value * 1000:.1f} fF, the receive bench's "
                         f"{CORE_WIRE_UM} um route and the `{CORE_LOAD_PIN}` input of an `{CORE_LOAD_CELL}`")
        else:
            named.append(f"`{output}` on the pad's `{PORT_COLUMNS[cell][output]}` pin, {value * 1000:.1f} fF in the "
                         f"kit's Liberty")
    return ", ".join(named)


def bench_text(cell, facts, named):
    """How the bench drives and loads the cells."""
    if timing.kind_of(cell) == "receive":
        return (f"The bench `{facts['bench']}` drives `PAD` of `{cell}` and `A` of {named} each from its own copy "
                f"of the pad's `sg13g2_LevelDown`, whose pad node takes one source at the corner's pad supply "
                f"(3.3 V at tt, 3.0 V at ss) with its edge swept over three values (edges 1 to 3). Each copy's "
                f"`p2c` carries {timing.WIRE_FF['p2c']:g} fF, the wiring of the pad's own `p2c` net measured on the "
                f"extracted pad. In the copies each protection diode of the pad's `sg13g2_SecondaryProtection` is "
                f"its depletion capacitance, because the kit's diode model stops ngspice after every fall of the "
                f"pad node. Each cell drives the `{CORE_LOAD_PIN}` input of an `{CORE_LOAD_CELL}` behind "
                f"{CORE_WIRE_FF:g} fF, a {CORE_WIRE_UM} um route at the OpenROAD flow's signal wire capacitance "
                f"for the kit, lumped at the output. A pad's input net runs from the ring across the core's "
                f"margin to a synchroniser, about that far in a small core. The `p2c` transitions are measured "
                f"from 20 to 80% and printed. They follow the LevelDown's output stage rather than the source, so "
                f"they are held within twice those of a third copy, the reference, which carries the wiring alone. "
                f"Mismatch and delay change per mV run from `p2c` to `Z`. The mean delay runs from the reference's "
                f"`p2c`, so that the LevelDown's own delay, which both cells share, stays out of the ratio while a "
                f"cell's input capacitance still slows its own copy. The delay change per mV comes from runs at "
                f"VDD and 10 mV above, with the LevelDown on the raised supply too. A row of the specification "
                f"takes the worst of each cell over the three edges, and a kit ratio is the slice's worst over the "
                f"kit cell's worst.")
    return (f"The bench `{facts['bench']}` drives each input of `{cell}` and of {named} from a driver of its own "
            f"({facts['drivers']}, the same for both cells), all from one source whose edge is swept over three "
            f"values (edges 1 to 3), and loads each cell with the pad's own `sg13g2_GateDecode`{wiring(cell)}. The input "
            f"transitions are measured at the cells' inputs from 20 to 80%. Mismatch and delay change per mV run "
            f"from the cell's input to the pad pin. The mean delay "
            f"runs from the source, so that a cell with more input capacitance pays for it through its driver. "
            f"The delay change per mV comes from runs at VDD and 10 mV above. A row of the specification takes "
            f"the worst of each cell over the three edges, and a kit ratio is the slice's worst over the kit "
            f"cell's worst.")


def wiring(cell):
    """What the bench adds to the decoder's inputs, where it adds anything."""
    if timing.kind_of(cell) != "pair":
        return ""
    return (f", `Y` on its `core` input and `EN` on its `en` input, each net with the wiring capacitance of the "
            f"pad's own net ({timing.WIRE_FF['c2p']:g} fF on `c2p` and {timing.WIRE_FF['c2p_en']:g} fF on "
            f"`c2p_en`, measured on the extracted pad). The two nets then load the slice with "
            f"{timing.PAD_LOAD_FF['c2p']:g} fF and {timing.PAD_LOAD_FF['c2p_en']:g} fF at tt, by charge over swing "
            f"with both inputs switching together. The kit's `sg13g2_GateDecode` netlist draws about 7.5 fF more on "
            f"each pin than the decoder in the extracted pad, so these loads are heavier than the pad's own")


def check_current(report):
    """Stop when a file that the run read has changed since."""
    for path, digest in report.get("inputs", {}).items():
        if not os.path.isfile(path):
            continue
        with open(path, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                raise DatasheetError(f"{path} has changed since the sign-off run; run signoff again")


def run_name(report_path):
    """Which run made the figures: the sign-off version and the commit whose files it read."""
    try:
        commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True,
                                check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], capture_output=True,
                               text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"cannot name the commit: {error}") from None
    try:
        with open(report_path) as handle:
            report = json.load(handle)
        version = report["version"]
    except (OSError, ValueError, KeyError) as error:
        raise DatasheetError(f"cannot read the sign-off report {report_path}: {error}") from None
    check_current(report)
    changes = ", with uncommitted changes" if dirty else ""
    return (f"the run of `signoff run signoff/driverslice.toml` (signoff {version}) whose inputs equal the files "
            f"of commit {commit}{changes}")


def spec_rows(facts, limits, values):
    """The table of the bench's rows at each corner, and the misses as text."""
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Status |", "|---|---|" + "---|" * len(CORNERS) + "---|"]
    misses = []
    for name, row in limits.items():
        if not name.startswith(facts["rows"]) or not row["figure"].startswith(facts["bench"] + "."):
            continue
        found = []
        for corner in CORNERS:
            if (name, corner) not in values:
                raise DatasheetError(f"row {name} has no value at {corner} in the spec values")
            found.append(values[(name, corner)])
        verdicts = {status(value, row) for value in found}
        verdict = "missed" if any(word.startswith("missed") for word in verdicts) else "met"
        verdict += " (stretch)" if row.get("stretch") else ""
        bound = f"at most {row['max']:g}" if "max" in row else f"at least {row['min']:g}"
        lines.append(f"| `{name}` | {bound} | " + " | ".join(number(value, 4) for value in found) + f" | {verdict} |")
        if verdict.startswith("missed"):
            misses.append(f"`{name}` ({row['about']})")
    if len(lines) == 2:
        raise DatasheetError(f"no row of the specification reads {facts['bench']}")
    return lines, misses


def datasheet(cell, signoff_dir, libraries, kit_libraries, limits, loads, height, tracks, run):
    facts = SLICES[cell]
    kit = facts["kit"]
    named = counterpart(facts)
    left, right = facts["devices"]
    values = read_values(os.path.join(signoff_dir, "spec", "values.csv"))
    printed = {corner: read_figures(os.path.join(signoff_dir, "spec", facts["bench"], corner, "command.log"))
               for corner in CORNERS}

    lines = [f"# {cell}", "",
             f"`{cell}` {facts['role']} (`{facts['function']}`). It is one pad pitch wide and abuts the "
             f"core-side edge of `sg13g2_IOPadInOut4mA`, the other slices of its column and the slices of "
             f"the neighbouring pads. Its kit counterpart in the timing bench is {named}."]
    if facts.get("copies", 1) > 1:
        lines[-1] += " The kit has no cell of this drive, so the bench puts the kit cells on the same nets."
    lines += ["", f"![Layout of {cell}]({cell}.png)", "",
              f"![Devices of {cell}, between x = {left} and {right} um]({cell}_devices.png)", "",
             "## Ports", ""]
    lines += ports_table(cell, os.path.join("cells", f"{cell}.cdl"))
    lines += ["", "## Size", "",
              "| Width (um) | Height (um) | Tracks of 0.42 um | Area (um2) |", "|---|---|---|---|",
              f"| 80.000 | {height:.3f} | {tracks} | {80 * height:.1f} |", "",
              "## Liberty", "",
              "The delays are the entries of `lib/driverslice_CORNER.lib` at 0.1 ns input transition and the load "
              f"nearest each output's load ({pad_pins(cell, loads)}), as in the Verilog model.", ""]
    lines += liberty_table(cell, libraries, loads)

    # Bench figures beside the kit cell's
    lines += ["", f"## Against {kit}", "", bench_text(cell, facts, named), "", facts["skew"], ""]
    lines += capacitance_table(cell, kit, libraries, kit_libraries, facts.get("copies", 1), facts.get("paths"),
                               facts.get("pins"))
    source = "the kit cell's" if facts.get("copies", 1) == 1 else f"the kit cells', {facts['copies']} times one cell's pin,"
    lines += ["", f"The slice's input capacitance comes from `lib/driverslice_CORNER.lib` and {source} from "
              "the kit's `sg13g2_stdcell` Liberty at the same corner."]
    for pin, driver in CHARACTERISED[cell].get("drivers", {}).items():
        lines[-1] += (f" `{pin}`'s capacitance is the charge that a copy of the pad's `{driver}` hands into it over "
                      f"its swing, as the pad drives it in use.")
    lines += bench_tables(cell, kit, facts["bench"], printed, facts.get("labels"))

    # Rows of the specification
    rows, misses = spec_rows(facts, limits, values)
    lines += [""] + rows
    lines += ["", "Misses: " + ("; ".join(misses) if misses else "none") + ".", "",
              f"Every figure on this page comes from {run}. This page was written by `driverslice.views.datasheet`."]
    return "\n".join(lines) + "\n"


# Slices without logic, each with its DC bench; devices: the x range in um of the picture of the devices
DECAP_TEXT = ("`slice_decap` decouples the column's supply. Its nmos gates are tied to VDD and its pmos gates to "
              "VSS, so both stacks sit in inversion at the supply, and the stacks fill the slice from side to side "
              "under the three feedthroughs, which pass `c2p`, `c2p_en` and `p2c` from edge to edge as in "
              "`slice_tap`. The devices use Metal1 and below, so each feedthrough keeps the capacitance that it has "
              "in the other slices. The pmos row takes most of the height, because for the same capacitance a pmos "
              "gate leaks about a sixth of what an nmos gate leaks.")
DECAP_BENCH = ("The bench `dc_decap` puts the extracted `slice_decap` and `sg13g2_decap_8` in one deck, each on "
               "its own supply source at the corner's VDD. Magic extracts no well diode, so each cell also gets "
               "its NWell over the substrate in the kit's `dsub_2kv_mod`, sized by the merged NWell that "
               "`driverslice.characterise.well` measures on the built GDS and on the kit's GDS. The capacitance is "
               "the susceptance of an AC run at 10 MHz, which reads the same from 100 kHz to 1 GHz, and the "
               "leakage is the supply current at the operating point. Each cell's area is its LEF size. The kit's "
               "transistor models are quasi-static and the extracted netlists hold no resistors, so the figures "
               "say nothing of the channel's resistance. By hand, a pmos finger of 1.75 by 3.0 um has about "
               "33 kOhm of channel at ss, which with its 70 fF rolls the finger off near 0.9 GHz, where the kit "
               "cell's 1 um gates reach about 7 GHz.")
CLAMP_TEXT = ("`slice_esd2` is a secondary clamp for the `padres` pin of `sg13g2_IOPadAnalog`, the pad node "
              "behind the pad's own `rppd` and protection diodes. It is drawn for that pad's pin column, so it "
              "abuts the pad's `padres` pin and offers `padres` to the core at its upper edge. A grounded-gate "
              "`sg13_lv_nmos` and a `dantenna` run from `padres` to VSS. Both are thin-oxide 1.2 V devices, so the "
              "signal on `padres` must stay between 0 and 1.2 V. The nmos carries almost all of the clamp current "
              "when `padres` falls below VSS, because its drain then acts as its source with the gate above it. "
              "The diode adds a clamp to VSS that does not rest on the nmos gate.")
CLAMP_BENCH = ("The bench `dc_esd2` holds the extracted `slice_esd2` with VDD at the corner's supply. It sets "
               "`padres` to 1.2 V and reads the current into the node (leakage), then sets it 0.8 V below VSS and "
               "reads the current that the cell returns into the node (clamp current).")
CLAMP_LIMITS = ("The positive event is not simulated. A grounded-gate nmos conducts above its supply only by "
                "snapback, which the kit's transistor models do not hold, so no figure here tells how much "
                "positive current the clamp carries. `signoff` does not judge voltages across devices either, so "
                "nothing here checks that a device stays within its rated voltage. Keep the node within 0 to 1.2 V "
                "in normal operation. The SG13G2 Process Specification gives the drain breakdown of a thin-oxide "
                "nmos (BVDSSN013) as at least 2.0 V, while the pad's own secondary protection holds `padres` only "
                "near its `iovdd` plus a diode drop, so a level between the two can break the clamp's nmos down.\n\n"
                "The leakage row holds at the corners of the specification, which never put fast silicon at 125 C. "
                "An ngspice run of the extracted netlist at `mos_ff`, 1.32 V and 125 C gives 122 nA into `padres` at "
                "1.2 V, above the 100 nA of `esd2_leakage`, and 29 nA at `mos_tt` and 125 C. With fewer fingers the "
                "clamp current at ss and -40 C falls below 2 mA (2.30 mA with 20 fingers), so no finger count meets "
                "both figures at both of those corners.")
DC_SLICES = {
    "slice_decap": {"bench": "dc_decap", "rows": "decap_", "kit": "sg13g2_decap_8", "text": DECAP_TEXT,
                    "bench_text": DECAP_BENCH, "devices": (0, 9), "pad": "sg13g2_IOPadInOut4mA"},
    "slice_esd2": {"bench": "dc_esd2", "rows": "esd2_", "text": CLAMP_TEXT, "bench_text": CLAMP_BENCH,
                   "limits": CLAMP_LIMITS, "devices": (45, 63), "pad": "sg13g2_IOPadAnalog"},
}
DECAP_FIGURES = (
    ("cap_ff", "VDD to VSS capacitance (fF)"),
    ("density_ff_per_um2", "Capacitance per area (fF/um2)"),
    ("leakage_na", "Supply leakage (nA)"),
    ("leakage_pa_per_pf", "Leakage per capacitance (pA/pF)"),
)
CLAMP_FIGURES = (
    ("leakage_na", "Current into padres at 1.2 V (nA)"),
    ("clamp_ma", "Current returned with padres 0.8 V below VSS (mA)"),
)


def devices_table(cell, cdl_path):
    """Devices of the hand-written schematic, grouped by model and size."""
    groups = {}
    try:
        with open(cdl_path) as handle:
            lines = handle.read().splitlines()
    except OSError as error:
        raise DatasheetError(f"cannot read {cdl_path}: {error.strerror}") from None
    for line in lines:
        words = line.split()
        if not words or words[0][0].upper() not in "MX" or words[0].startswith("*"):
            continue
        sizes = dict(word.lower().split("=", 1) for word in words if "=" in word)
        model = next(word for word in reversed(words) if "=" not in word)
        if "w" not in sizes or "l" not in sizes:
            raise DatasheetError(f"{cdl_path}: {words[0]} gives no w and l")
        key = (model, sizes["w"].rstrip("u"), sizes["l"].rstrip("u"), " ".join(words[1:3]))
        groups[key] = groups.get(key, 0) + 1
    if not groups:
        raise DatasheetError(f"{cdl_path} holds no device")
    table = ["| Device | Terminals | Count | W (um) | L (um) | Area (um2) |", "|---|---|---|---|---|---|"]
    for (model, width, length, nodes), count in sorted(groups.items()):
        area = count * float(width) * float(length)
        table.append(f"| `{model}` | {nodes} | {count} | {width} | {length} | {number(area, 4)} |")
    return table


def dc_bench_table(cell, facts, printed):
    """Bench figures at each corner; the decap bench's beside the kit cell's."""
    if cell == "slice_decap":
        header = " | ".join(f"{cell} {corner} | {facts['kit']} {corner}" for corner in CORNERS)
        lines = [f"| Figure | {header} |", "|---|" + "---|---|" * len(CORNERS)]
        for key, label in DECAP_FIGURES:
            cells = []
            for corner in CORNERS:
                for side in ("slice", "kit"):
                    name = f"{side}_{key}"
                    if name not in printed[corner]:
                        raise DatasheetError(f"{facts['bench']} at {corner} printed no {name}")
                    cells.append(number(printed[corner][name], 4))
            lines.append(f"| {label} | " + " | ".join(cells) + " |")
        return lines
    lines = ["| Figure | " + " | ".join(CORNERS) + " |", "|---|" + "---|" * len(CORNERS)]
    for key, label in CLAMP_FIGURES:
        for corner in CORNERS:
            if key not in printed[corner]:
                raise DatasheetError(f"{facts['bench']} at {corner} printed no {key}")
        lines.append(f"| {label} | " + " | ".join(number(printed[corner][key], 4) for corner in CORNERS) + " |")
    return lines


def dc_datasheet(cell, signoff_dir, libraries, limits, height, tracks, well, run):
    facts = DC_SLICES[cell]
    left, right = facts["devices"]
    values = read_values(os.path.join(signoff_dir, "spec", "values.csv"))
    output = "command.log" if cell == "slice_decap" else "run.log"
    printed = {corner: read_figures(os.path.join(signoff_dir, "spec", facts["bench"], corner, output))
               for corner in CORNERS}

    lines = [f"# {cell}", "", facts["text"], "",
             f"It is one pad pitch wide and abuts the core-side edge of `{facts['pad']}`, the other slices of its "
             "column and the slices of the neighbouring pads. It has no logic, so its DC bench stands in for the "
             "logic check.", "",
             f"![Layout of {cell}]({cell}.png)", "",
             f"![Devices of {cell}, between x = {left} and {right} um]({cell}_devices.png)", "",
             "## Ports", ""]
    lines += ports_table(cell, os.path.join("cells", f"{cell}.cdl"))
    lines += ["", "## Size and devices", "",
              "| Width (um) | Height (um) | Tracks of 0.42 um | Area (um2) | NWell (um2) |", "|---|---|---|---|---|",
              f"| 80.000 | {height:.3f} | {tracks} | {80 * height:.1f} | {number(well, 5)} |", ""]
    lines += devices_table(cell, os.path.join("cells", f"{cell}.cdl"))
    lines += ["", "## Liberty", "", "The figures come from `lib/driverslice_CORNER.lib`.", ""]
    lines += liberty_table(cell, libraries, {})

    # Bench figures and rows
    title = f"Against {facts['kit']}" if "kit" in facts else "DC bench"
    lines += ["", f"## {title}", "", facts["bench_text"], ""]
    lines += dc_bench_table(cell, facts, printed)
    rows, misses = spec_rows(facts, limits, values)
    lines += [""] + rows
    lines += ["", "Misses: " + ("; ".join(misses) if misses else "none") + "."]
    if "limits" in facts:
        lines += ["", "## Not covered", "", facts["limits"]]
    lines += ["", f"Every figure on this page comes from {run}. This page was written by `driverslice.views.datasheet`."]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m driverslice.views.datasheet")
    parser.add_argument("--signoff", default="build/signoff/driverslice", help="folder of the last signoff run")
    parser.add_argument("--gds", default="build/gds")
    parser.add_argument("--out", default="doc/datasheets")
    parser.add_argument("cells", nargs="+", choices=list(SLICES) + list(DC_SLICES))
    args = parser.parse_args(argv)
    try:
        template = build_template(load_rules())
        libraries = {}
        for corner in CORNERS:
            path = os.path.join("lib", f"driverslice_{corner}.lib")
            libraries[corner] = (path, read_liberty(path))
        kit_libraries = {}
        for corner in CORNERS:
            path = kit_file(*KIT_LIBERTY[corner])
            kit_libraries[corner] = (path, read_liberty(path))
        limits = read_limits("signoff/driverslice.limits.toml")
        run = run_name(os.path.join(args.signoff, "report.json"))
        pages = {}
        for cell in args.cells:
            if cell in DC_SLICES:
                well_area = measure(os.path.join(args.gds, f"{cell}.gds"), cell)[0]
                pages[cell] = dc_datasheet(cell, args.signoff, libraries, limits, template.height, template.tracks,
                                           well_area, run)
            else:
                pages[cell] = datasheet(cell, args.signoff, libraries, kit_libraries, limits,
                                        verilog.output_loads(cell), template.height, template.tracks, run)
    except (DatasheetError, LibertyError, CdlError, KitError, WellError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    # Write the pages and their pictures
    os.makedirs(args.out, exist_ok=True)
    for cell, text in pages.items():
        path = os.path.join(args.out, f"{cell}.md")
        with open(path, "w") as handle:
            handle.write(text)
        print(f"datasheet: {path}")
        gds = os.path.join(args.gds, f"{cell}.gds")
        render(gds, os.path.join(args.out, f"{cell}.png"), 1200, 180)
        left, right = (SLICES.get(cell) or DC_SLICES[cell])["devices"]
        render(gds, os.path.join(args.out, f"{cell}_devices.png"), round(100 * (right - left)), 800,
               db.DBox(left, 0, right, 8))
    return 0


if __name__ == "__main__":
    sys.exit(main())
