#!/usr/bin/env python3
# Timing bench against the kit counterpart
import argparse
import os
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Started as a script, Python puts benches/ on the path and not the project root
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from driverslice.characterise import CharacteriseError  # noqa: E402
from driverslice.characterise.corners import CORNERS  # noqa: E402
from driverslice.characterise.leveldown import NAME as LEVEL_DOWN, leveldown  # noqa: E402
from driverslice.kit import KitError  # noqa: E402
from driverslice.loads import CORE_LOAD_CELL, CORE_WIRE_FF, CORE_WIRE_UM  # noqa: E402

STEP_MV = 10.0

# Source edges, 0 to 100% in ps. Behind the drivers below they give 20 to 80%
# transitions of about 30 to 120 ps at the cells' inputs at tt and ss, the
# range that a core cell gives a pad-side input. A transition outside
# TRANSITION_PS stops the bench, and so does an input whose transitions do not
# reach below SPAN_PS[0] and above SPAN_PS[1], so that a figure never comes
# from another range or from one end of it.
SOURCE_EDGES_PS = (170.0, 400.0, 650.0)
TRANSITION_PS = (25.0, 135.0)
SPAN_PS = (50.0, 85.0)

# The pads' own supply at each process corner
IOVDD = {corner.process: corner.iovdd for corner in CORNERS.values()}
IO_SPICE = ("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")

# Port order of each cell with the bench's nets: {a} the data input, {b} the
# enable input of a NAND2, {y} the pad pin that the cell drives, and {oe} and
# {en} the enable input and the pad's c2p_en pin of a cell that drives both
# pins. For a receive buffer {a} is the pad's p2c and {y} the net into the
# core. The c2p_en feedthrough of an inverter slice is held high and its p2c
# held low, as the pad would drive it; those of a receive buffer are held as
# the core would hold them, c2p low and c2p_en high.
WIRING = {
    "slice_inv_x2": "{a} {y} vdd vss vdd vss",
    "slice_inv_x4": "{a} {y} vdd vss vdd vss",
    "slice_inv_x8": "{a} {y} vdd vss vdd vss",
    "slice_nand2_x2": "{a} {b} {y} vss vdd vss",
    "slice_nand2_x4": "{a} {b} {y} vss vdd vss",
    "slice_oen": "{a} {oe} {y} {en} vss vdd vss",
    "slice_rxbuf": "{a} {y} vss vdd vdd vss",
    "sg13g2_inv_2": "{y} {a} vdd vss",
    "sg13g2_inv_4": "{y} {a} vdd vss",
    "sg13g2_inv_8": "{y} {a} vdd vss",
    "sg13g2_nand2_2": "{y} {a} {b} vdd vss",
    "sg13g2_buf_4": "{y} {a} vdd vss",
}

# A cell with both paths is compared with one copy of its kit counterpart in
# each path, wired as the data path and then with {a} and {y} on the enable nets
PAIRED = {"sg13g2_buf_4"}

# Receive buffers, each driven by its own copy of the pad's LevelDown from a
# source on the pad node, and the kit cells that they are compared with
RECEIVERS = {"slice_rxbuf"}
BUFFERS = {"sg13g2_buf_4"}

# Copies of the kit counterpart in parallel, on the same nets, where the kit
# has no cell of the slice's drive: it has no NAND2 stronger than sg13g2_nand2_2.
KIT_COPIES = {"slice_nand2_x4": 2}

# Driver of each input of a slice and of its kit counterpart, one for each
# cell, sized for the input's load so that the source edges give every input
# the same range. B of a NAND2 also carries the pad's c2p_en input (about 34 fF).
DRIVERS = {
    "slice_inv_x2": {"a": "sg13g2_inv_1"},
    "slice_inv_x4": {"a": "sg13g2_inv_2"},
    "slice_inv_x8": {"a": "sg13g2_inv_4"},
    "slice_nand2_x2": {"a": "sg13g2_inv_1", "b": "sg13g2_inv_8"},
    "slice_nand2_x4": {"a": "sg13g2_inv_2", "b": "sg13g2_inv_8"},
    "slice_oen": {"a": "sg13g2_inv_1", "oe": "sg13g2_inv_1"},
    "slice_rxbuf": {},
}
ENABLE_PATH = "sg13g2_buf_4"
ENABLE_DRIVER = "sg13g2_inv_1"
TAGS = ("slice", "kit")

# Source timing in ns: the data source pulses first, then the enable source of a NAND2
DATA_START, ENABLE_START, HALF_PERIOD, PHASE = 0.5, 5.0, 2.0, 4.5


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Transient:
    """Transient settings of a deck: the print step, the largest step (the print step when None) and solver options."""
    step_ps: float
    max_step_ps: float | None = None
    options: tuple[str, ...] = ()

    def lines(self, stop):
        lines = [f".options {' '.join(self.options)}"] if self.options else []
        tran = f".tran {self.step_ps:g}p {stop}"
        if self.max_step_ps is not None:
            tran += f" 0 {self.max_step_ps:g}p"
        return lines + [tran]


# Transient settings of every deck. ngspice lengthens its step up to 20 ps
# between edges, and the tight tolerances hold every printed figure within 1%
# of a 0.25 ps reference ("Time step of the timing benches", Choice).
TRANSIENT = Transient(step_ps=1.0, max_step_ps=20.0, options=("reltol=1e-5", "trtol=0.1"))


# Wiring capacitance of the pad's own c2p and c2p_en nets, from the pad's pin
# to its GateDecode, added to the decoder's input in a deck with both paths.
# python3 -m driverslice.characterise.pad_load measured them at tt on the
# extracted sg13g2_IOPadInOut16mA (the 4mA pad gives the same), with the
# driver disabled, as the pad less the same netlist without that net's
# capacitors: by AC at 10 MHz (4.74 and 5.97 fF) and at 1 GHz, and by charge,
# all within 0.6% of the sum of the net's extracted capacitors.
WIRE_FF = {"c2p": 4.74, "c2p_en": 5.97, "p2c": 5.14}

# Load of each net on a slice at tt, the decoder's input and the wiring, by
# charge over swing with both inputs switching together, the mean of the
# rising (33.96 and 40.23 fF) and the falling edge (33.40 and 39.68 fF). The
# kit's GateDecode netlist draws about 7.5 fF more on each pin than the
# decoder in the extracted pad, whose devices carry no allowance for layout,
# so these loads are heavier than the pad's own.
PAD_LOAD_FF = {"c2p": 33.68, "c2p_en": 39.96}



def has_enable_input(cell):
    return "{b}" in WIRING[cell]


def has_both_paths(cell):
    return "{en}" in WIRING[cell] or cell in PAIRED


def kind_of(cell):
    """single: one path and the fixed enable path; nand: B is the enable; pair: the data and enable paths;
    receive: one path from the pad's LevelDown into the core, and the fixed enable path."""
    if cell in RECEIVERS:
        return "receive"
    if has_both_paths(cell):
        return "pair"
    return "nand" if has_enable_input(cell) else "single"


def fits(slice_cell, kit_cell):
    """Whether the kit cell has the inputs and sense of the slice: a receive buffer is compared with a kit buffer."""
    if kind_of(slice_cell) == "receive":
        return kit_cell in BUFFERS
    return kind_of(slice_cell) == kind_of(kit_cell)


def has_enable_path(kind):
    """Whether the deck holds the fixed enable path, the same for both cells."""
    return kind in ("single", "receive")


def mismatch_pct(rise, fall):
    """Magnitude of the rise and fall delay difference over their mean, in percent."""
    mean = (abs(rise) + abs(fall)) / 2
    if mean == 0:
        raise BenchError("both delays are zero")
    return abs(rise - fall) / mean * 100


def worst(values):
    """The largest magnitude of the values, as a magnitude."""
    if not values:
        raise BenchError("no value to take the worst of")
    return max(abs(value) for value in values)


def larger(first, second):
    """The larger of two figures by magnitude, as a magnitude."""
    return worst([first, second])


def slope_ps_per_mv(low, high, step_mv=STEP_MV):
    """Delay change per mV between two supplies, signed: negative when the higher supply is faster."""
    return (high - low) / step_mv


def ratio(own, kit):
    """The slice's figure over the kit cell's, both as magnitudes."""
    if kit == 0:
        raise BenchError("the kit cell's figure is zero, so no ratio can be taken")
    return abs(own) / abs(kit)


def skew(data_rise, data_fall, enable_rise, enable_fall):
    """Largest magnitude of a data arrival less an enable arrival, over the four pairs of edges."""
    return worst([data - enable for data in (data_rise, data_fall) for enable in (enable_rise, enable_fall)])


def edge_skew(data_rise, data_fall, enable_rise, enable_fall):
    """Larger magnitude of a data arrival less the enable arrival of the same edge."""
    return larger(data_rise - enable_rise, data_fall - enable_fall)


def check_transitions(values, where, exempt=()):
    """Stop when a measured input transition lies outside TRANSITION_PS; exempt names inputs left out."""
    low, high = TRANSITION_PS
    for name, value in values.items():
        if "_in_" in name and name.rsplit("_in_", 1)[0] not in exempt and not low <= value <= high:
            raise BenchError(f"{where}: the input transition {name} is {value:.1f} ps,"
                             f" outside {low:g} to {high:g} ps")


# A receive buffer's p2c edge may be slower than the reference copy's, which
# carries the wiring alone, by the cell's input capacitance; at tt the
# slice's is about 1.3 times the reference's. Beyond this the LevelDown is
# loaded by something that the pad does not hold.
RECEIVE_EDGE_RATIO = 2.0


def check_receive_edges(values, where):
    """Stop when a cell's p2c transition exceeds RECEIVE_EDGE_RATIO times the reference copy's of the same edge."""
    for tag in TAGS:
        for edge in ("rise", "fall"):
            own, reference = values[f"{tag}_in_{edge}"], values[f"reference_p2c_{edge}"]
            if reference <= 0 or own > RECEIVE_EDGE_RATIO * reference:
                raise BenchError(f"{where}: the {tag}'s p2c {edge}s in {own:.1f} ps against {reference:.1f} ps"
                                 f" for the reference LevelDown, more than {RECEIVE_EDGE_RATIO:g} times")


def check_span(runs, exempt=()):
    """Stop when an input's transitions over the sweep do not reach both ends of SPAN_PS; exempt names inputs left out."""
    inputs = {}
    for values in runs:
        for name, value in values.items():
            if "_in_" in name and name.rsplit("_in_", 1)[0] not in exempt:
                inputs.setdefault(name.rsplit("_in_", 1)[0], []).append(value)
    if not inputs:
        raise BenchError("no input transition was measured")
    low, high = SPAN_PS
    for name, values in inputs.items():
        if min(values) > low or max(values) < high:
            raise BenchError(f"the input transitions of {name} run from {min(values):.1f} to {max(values):.1f} ps"
                             f" over the sweep, which does not reach below {low:g} and above {high:g} ps")


def measures(kind):
    """Names of every measure of one deck of a cell of this kind."""
    names = []
    extra = {"single": (), "receive": (), "nand": ("b_in", "b_delay", "b_source"),
             "pair": ("oe_in", "oe_delay", "oe_source")}[kind]
    for tag in TAGS:
        names += [f"{tag}_{name}_{edge}" for name in ("in", "delay", "source", *extra) for edge in ("rise", "fall")]
    if has_enable_path(kind):
        names += [f"enable_{name}_{edge}" for name in ("in", "source") for edge in ("rise", "fall")]
    if kind == "receive":
        names += [f"reference_p2c_{edge}" for edge in ("rise", "fall")]
    return names


def transition_measure(name, node, vdd, after):
    low, high = f"{0.2 * vdd:.5g}", f"{0.8 * vdd:.5g}"
    return [f".meas tran {name}_rise trig v({node}) val={low} td={after}n rise=1"
            f" targ v({node}) val={high} td={after}n rise=1",
            f".meas tran {name}_fall trig v({node}) val={high} td={after}n fall=1"
            f" targ v({node}) val={low} td={after}n fall=1"]


def delay_measure(name, start, node, vdd, after, inverting):
    """Delay to each output edge of node from the 50% point of start."""
    half = f"{vdd / 2:.5g}"
    lines = []
    for out, other in (("rise", "fall"), ("fall", "rise")):
        edge = other if inverting else out
        lines.append(f".meas tran {name}_{out} trig v({start}) val={half} td={after}n {edge}=1"
                     f" targ v({node}) val={half} td={after}n {out}=1")
    return lines


def kit_netlists(slice_cell, kit_cell):
    """Extracted netlists of the kit cells in the deck: the counterpart, the drivers and the enable path."""
    cells = {kit_cell, *DRIVERS[slice_cell].values()}
    if has_enable_path(kind_of(slice_cell)):
        cells |= {ENABLE_PATH, ENABLE_DRIVER}
    if kind_of(slice_cell) == "receive":
        cells.add(CORE_LOAD_CELL)
    paths = [os.path.abspath(f"build/extracted/{cell}.spice") for cell in sorted(cells)]
    missing = [path for path in paths if not os.path.isfile(path)]
    if missing:
        raise BenchError(f"no extracted netlist {', '.join(missing)}; run make extract")
    return paths


def cell_lines(tag, cell, count, drivers, kind):
    """A cell and its drivers on the nets of its tag, with the pad's decoder as the load."""
    a, b, y, oe, en = (f"{name}_{tag}" for name in ("a", "b", "c2p", "oe", "c2p_en"))
    lines = ["", f"* {cell}" if count == 1 else f"* {count} {cell} in parallel",
             f"Xdrive_{tag} {a} source vdd vss {drivers['a']}"]
    if kind == "pair" and cell in PAIRED:
        lines += [f"X{tag}_data {WIRING[cell].format(a=a, y=y)} {cell}",
                  f"X{tag}_enable {WIRING[cell].format(a=oe, y=en)} {cell}"]
    else:
        ports = WIRING[cell].format(a=a, b=b, y=y, oe=oe, en=en)
        lines += [f"X{tag}{'' if copy == 0 else copy} {ports} {cell}" for copy in range(count)]
    if kind == "nand":
        lines += [f"Xdrive_b_{tag} {b} source_b vdd vss {drivers['b']}",
                  f"Xdecode_{tag} vdd vss iovdd {y} {b} ngate_{tag} pgate_{tag} sg13g2_GateDecode"]
    elif kind == "pair":
        lines += [f"Xdrive_oe_{tag} {oe} source vdd vss {drivers['oe']}",
                  f"Xdecode_{tag} vdd vss iovdd {y} {en} ngate_{tag} pgate_{tag} sg13g2_GateDecode",
                  f"Cwire_{tag} {y} vss {WIRE_FF['c2p']:g}f",
                  f"Cwire_en_{tag} {en} vss {WIRE_FF['c2p_en']:g}f"]
    else:
        lines.append(f"Xdecode_{tag} vdd vss iovdd {y} vdd ngate_{tag} pgate_{tag} sg13g2_GateDecode")
    return lines


def data_nodes(kind):
    """Names of a cell's input and output nets in the deck, before the tag."""
    return ("p2c", "z") if kind == "receive" else ("a", "c2p")


def receive_lines(tag, cell, wire_ff):
    """A receive buffer behind its own LevelDown, with the pad's p2c wiring, loaded by the core's route and flip-flop."""
    p2c, z = (f"{node}_{tag}" for node in data_nodes("receive"))
    return ["", f"* {cell}",
            f"Xlevel_{tag} vdd vss iovdd vss pad {p2c} {LEVEL_DOWN}",
            f"Cp2c_{tag} {p2c} vss {wire_ff:g}f",
            f"X{tag} {WIRING[cell].format(a=p2c, y=z)} {cell}",
            f"Croute_{tag} {z} vss {CORE_WIRE_FF:g}f",
            f"Xflop_{tag} q_{tag} qn_{tag} vss {z} vdd vdd vss {CORE_LOAD_CELL}"]


def deck(slice_cell, kit_cell, header, netlists, kit_root, supply, iovdd, edge_ps, transient=TRANSIENT):
    """The bench deck at one supply and one source edge; netlists holds the slice's and the kit cells'."""
    kind = kind_of(slice_cell)
    drivers = DRIVERS[slice_cell]
    copies = KIT_COPIES.get(slice_cell, 1)
    ramp = f"{edge_ps:g}p"
    stop = ENABLE_START + PHASE if kind == "nand" else PHASE
    lines = [f"* timing bench: {slice_cell} and {kit_cell} at {supply:.4f} V, source edge {edge_ps:g} ps"]
    if copies > 1:
        lines.append(f"* The kit has no cell of {slice_cell}'s drive, so its counterpart is {copies} {kit_cell} in parallel")
    if kind == "pair":
        lines += [f"* The kit counterpart is one {kit_cell} in each path. Each path's pad net carries the",
                  "* GateDecode input and the wiring capacitance of the pad's own net, measured on the",
                  f"* extracted pad: c2p {WIRE_FF['c2p']:g} fF and c2p_en {WIRE_FF['c2p_en']:g} fF"]
    if kind == "receive":
        lines += ["* The source drives the pad node of each cell's own copy of the pad's LevelDown, whose p2c carries",
                  f"* the wiring capacitance of the pad's own p2c net, {WIRE_FF['p2c']:g} fF, measured on the extracted pad.",
                  f"* Each cell drives the D input of an {CORE_LOAD_CELL} behind a {CORE_WIRE_UM} um route of {CORE_WIRE_FF:g} fF.",
                  "* A third copy with the wiring alone gives the reference p2c from which the delays and arrivals",
                  "* run, so that the LevelDown's own delay, which both cells share, stays out of the kit ratios.",
                  "* The enable path's source is the pad source's copy at the core supply."]
    lines.append(f".include {os.path.abspath(header)}")
    lines += [f".include {os.path.abspath(path)}" for path in netlists]
    lines.append(f".include {os.path.join(kit_root, *IO_SPICE)}")
    if kind == "receive":
        lines += leveldown(iovdd).splitlines()
    lines += [f"Vdd vdd 0 {supply:.4f}",
              "Vss vss 0 0",
              f"Viovdd iovdd 0 {iovdd}",
              f"Vdata source 0 pulse(0 {supply:.4f} {DATA_START}n {ramp} {ramp} {HALF_PERIOD}n {2 * stop}n)"]
    if kind == "nand":
        lines.append(f"Venable source_b 0 pulse(0 {supply:.4f} {ENABLE_START}n {ramp} {ramp} {HALF_PERIOD}n {2 * stop}n)")
    if kind == "receive":
        # Tie the substrate node of the pad's protection resistor to VSS
        lines += [f"Vpad pad 0 pulse(0 {iovdd} {DATA_START}n {ramp} {ramp} {HALF_PERIOD}n {2 * stop}n)",
                  ".global sub!", "Vsub sub! 0 0"]

    # Each cell behind its own drivers, loaded by a pad decoder or the core
    for tag, cell, count in zip(TAGS, (slice_cell, kit_cell), (1, copies)):
        if kind == "receive":
            lines += receive_lines(tag, cell, WIRE_FF["p2c"])
        else:
            lines += cell_lines(tag, cell, count, drivers, kind)
    if kind == "receive":
        lines += ["", "* Reference LevelDown with the wiring alone",
                  f"Xlevel_reference vdd vss iovdd vss pad p2c_reference {LEVEL_DOWN}",
                  f"Cp2c_reference p2c_reference vss {WIRE_FF['p2c']:g}f"]
    if has_enable_path(kind):
        lines += ["", "* Enable path, the same for both cells",
                  f"Xdrive_enable a_enable source vdd vss {ENABLE_DRIVER}",
                  f"Xenable c2p_en a_enable vdd vss {ENABLE_PATH}",
                  "Xdecode_enable vdd vss iovdd vss c2p_en ngate_enable pgate_enable sg13g2_GateDecode"]

    # Measure input transitions, delays from each cell's input and from the source.
    # Batch mode runs the .tran line itself after the control block, so the
    # block holds no run command, which would simulate the deck twice.
    lines += ["", *transient.lines(f"{stop}n"), ".control", "set num_threads=1", ".endc"]
    inverting = kind not in ("pair", "receive")
    source_inverting = inverting != (kind != "receive")
    start = "p2c_reference" if kind == "receive" else "source"
    data_in, data_out = data_nodes(kind)
    for tag in TAGS:
        lines += transition_measure(f"{tag}_in", f"{data_in}_{tag}", supply, 0)
        lines += delay_measure(f"{tag}_delay", f"{data_in}_{tag}", f"{data_out}_{tag}", supply, 0, inverting)
        lines += delay_measure(f"{tag}_source", start, f"{data_out}_{tag}", supply, 0, source_inverting)
        if kind == "nand":
            after = ENABLE_START - 0.1
            lines += transition_measure(f"{tag}_b_in", f"b_{tag}", supply, after)
            lines += delay_measure(f"{tag}_b_delay", f"b_{tag}", f"c2p_{tag}", supply, after, True)
            lines += delay_measure(f"{tag}_b_source", "source_b", f"b_{tag}", supply, after, True)
        elif kind == "pair":
            lines += transition_measure(f"{tag}_oe_in", f"oe_{tag}", supply, 0)
            lines += delay_measure(f"{tag}_oe_delay", f"oe_{tag}", f"c2p_en_{tag}", supply, 0, False)
            lines += delay_measure(f"{tag}_oe_source", "source", f"c2p_en_{tag}", supply, 0, True)
    if has_enable_path(kind):
        lines += transition_measure("enable_in", "a_enable", supply, 0)
        lines += delay_measure("enable_source", "source", "c2p_en", supply, 0, True)
    if kind == "receive":
        lines += transition_measure("reference_p2c", "p2c_reference", supply, 0)
    lines.append(".end")
    return "\n".join(lines) + "\n"


def parse(text, names):
    """Measured values in ps; a missing or failed measure stops the bench."""
    found = {}
    for name in names:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if match is None:
            raise BenchError(f"measure {name} is missing from the ngspice output")
        try:
            found[name] = float(match.group(1)) * 1e12
        except ValueError:
            raise BenchError(f"measure {name} reads {match.group(1)!r}, not a number") from None
    return found


def simulate(folder, name, text, names):
    """One ngspice run with one thread in a folder of its own."""
    folder = os.path.join(folder, name)
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True, env=environment)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {path}")
    print(f"timing: {name} done", file=sys.stderr)
    return parse(result.stdout, names)


def path_figures(low, high, tag, prefix=""):
    """Rise and fall delays of one path from its own input, their mismatch and the larger slope."""
    rise, fall = low[f"{tag}_{prefix}delay_rise"], low[f"{tag}_{prefix}delay_fall"]
    return rise, fall, mismatch_pct(rise, fall), larger(slope_ps_per_mv(rise, high[f"{tag}_{prefix}delay_rise"]),
                                                       slope_ps_per_mv(fall, high[f"{tag}_{prefix}delay_fall"]))


def edge_figures(low, high, kind):
    """Figures of both cells at one source edge, from the runs at the supply and 10 mV above it."""
    result = {}
    for tag in TAGS:
        rise, fall, mismatch, slope = path_figures(low, high, tag)
        result[f"{tag}_rise_ps"] = rise
        result[f"{tag}_fall_ps"] = fall
        result[f"{tag}_mismatch_pct"] = mismatch
        result[f"{tag}_dvdd_ps_per_mv"] = slope
        result[f"{tag}_delay_ps"] = (low[f"{tag}_source_rise"] + low[f"{tag}_source_fall"]) / 2
        for edge in ("rise", "fall"):
            result[f"{tag}_input_{edge}_ps"] = low[f"{tag}_in_{edge}"]

        # In a NAND2 column the enable is B, so the skew is the B to Y delay,
        # and B arrives at the pad's c2p_en one driver after the source
        if kind == "nand":
            result[f"{tag}_skew_ps"] = larger(low[f"{tag}_b_delay_rise"], low[f"{tag}_b_delay_fall"])
            result[f"{tag}_enable_arrival_ps"] = larger(low[f"{tag}_b_source_rise"], low[f"{tag}_b_source_fall"])
            for edge in ("rise", "fall"):
                result[f"{tag}_b_input_{edge}_ps"] = low[f"{tag}_b_in_{edge}"]

        # With both paths each figure is the worse path's, and the skew pairs
        # the data and enable arrivals of the same edge
        elif kind == "pair":
            result[f"{tag}_data_mismatch_pct"] = mismatch
            rise, fall, mismatch, slope = path_figures(low, high, tag, "oe_")
            result[f"{tag}_en_rise_ps"] = rise
            result[f"{tag}_en_fall_ps"] = fall
            result[f"{tag}_enable_mismatch_pct"] = mismatch
            result[f"{tag}_mismatch_pct"] = larger(result[f"{tag}_mismatch_pct"], mismatch)
            result[f"{tag}_dvdd_ps_per_mv"] = larger(result[f"{tag}_dvdd_ps_per_mv"], slope)
            arrivals = [low[f"{tag}_{name}_{edge}"] for name in ("source", "oe_source") for edge in ("rise", "fall")]
            result[f"{tag}_delay_ps"] = sum(arrivals) / len(arrivals)
            result[f"{tag}_skew_ps"] = edge_skew(*arrivals)
            for edge in ("rise", "fall"):
                result[f"{tag}_oe_input_{edge}_ps"] = low[f"{tag}_oe_in_{edge}"]
        else:
            result[f"{tag}_skew_ps"] = skew(low[f"{tag}_source_rise"], low[f"{tag}_source_fall"],
                                            low["enable_source_rise"], low["enable_source_fall"])
    if has_enable_path(kind):
        for edge in ("rise", "fall"):
            result[f"enable_input_{edge}_ps"] = low[f"enable_in_{edge}"]
    return result


SWEPT = ("mismatch_pct", "dvdd_ps_per_mv", "delay_ps", "skew_ps", "enable_arrival_ps",
         "data_mismatch_pct", "enable_mismatch_pct")


def figures(edges):
    """Every printed figure from the figures of each source edge: the worst of each cell over the sweep, and the ratios."""
    result = {}
    for index, edge in enumerate(edges, 1):
        result.update({f"e{index}_{name}": value for name, value in edge.items()})
    for tag in TAGS:
        for name in SWEPT:
            if f"{tag}_{name}" in edges[0]:
                result[f"{tag}_{name}"] = worst([edge[f"{tag}_{name}"] for edge in edges])
    result["mismatch_pct"] = result["slice_mismatch_pct"]
    result["mismatch_kit_ratio"] = ratio(result["slice_mismatch_pct"], result["kit_mismatch_pct"])
    result["dvdd_ps_per_mv"] = result["slice_dvdd_ps_per_mv"]
    result["dvdd_kit_ratio"] = ratio(result["slice_dvdd_ps_per_mv"], result["kit_dvdd_ps_per_mv"])
    result["skew_abs_ps"] = result["slice_skew_ps"]
    result["skew_kit_ratio"] = ratio(result["slice_skew_ps"], result["kit_skew_ps"])
    result["delay_kit_ratio"] = ratio(result["slice_delay_ps"], result["kit_delay_ps"])
    return result


def sweep_figures(runs, kind):
    """Every printed figure from the six runs by name: each cell's figures at every edge, then the worst over the sweep."""
    nominal = [runs[f"e{index}_nominal"] for index in range(1, len(SOURCE_EDGES_PS) + 1)]

    # A receive buffer's input edge is set by the LevelDown's output stage
    # and its load, not by a core cell, so it is held to the reference copy's
    # rather than to the core's range; the sweep is that of the pad node
    exempt = TAGS if kind == "receive" else ()
    check_span(nominal, exempt)
    edges = []
    for index, edge in enumerate(SOURCE_EDGES_PS, 1):
        check_transitions(runs[f"e{index}_nominal"], f"source edge {edge:g} ps", exempt)
        if kind == "receive":
            check_receive_edges(runs[f"e{index}_nominal"], f"source edge {edge:g} ps")
        edges.append(edge_figures(runs[f"e{index}_nominal"], runs[f"e{index}_raised"], kind))
    return figures(edges)


# signoff starts one bench run a core, up to the bench runs of its
# configuration (8 benches together on 8 cores and 2 on 2 cores, seen in
# sign-off runs of commits fe00e68 and be0984d), so a bench's pool takes its
# share of the cores
CONFIG = "signoff/driverslice.toml"


def bench_runs(path=CONFIG):
    """Bench runs that one signoff run of the configuration starts: its benches times its corners."""
    found = {"bench": set(), "corner": set()}
    pending = [path]
    seen = set()
    while pending:
        current = pending.pop()
        if current in seen:
            continue
        seen.add(current)
        try:
            with open(current, "rb") as handle:
                config = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise BenchError(f"cannot read the sign-off configuration {current}: {error}") from None
        included = config.get("include", [])
        pending += [included] if isinstance(included, str) else list(included)
        # A corner may stand in two files, the limits and the Liberty of the build
        for key in found:
            found[key] |= {entry.get("name", "") for entry in config.get(key, [])}
    if not found["bench"] or not found["corner"]:
        raise BenchError(f"{path} and its includes give {len(found['bench'])} benches"
                         f" and {len(found['corner'])} corners")
    return len(found["bench"]) * len(found["corner"])


def pool_size(cores, runs):
    """ngspice runs at a time for one bench, so that the benches started together hold no more than cores."""
    if cores < 1 or runs < 1:
        raise BenchError(f"no pool for {cores} cores and {runs} bench runs")
    return max(1, cores // min(cores, runs))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/timing.py")
    parser.add_argument("slice_cell", choices=[cell for cell in WIRING if cell.startswith("slice_")])
    parser.add_argument("kit_cell", choices=[cell for cell in WIRING if cell.startswith("sg13g2_")])
    parser.add_argument("--workers", type=int,
                        help="ngspice runs at a time (default: this bench's share of the cores of this process)")
    args = parser.parse_args(argv)
    if args.workers is not None and args.workers < 1:
        parser.error("--workers must be 1 or more")
    try:
        workers = args.workers or pool_size(len(os.sched_getaffinity(0)), bench_runs())
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
        iovdd = IOVDD[os.environ["SIGNOFF_PROCESS"]]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        kit_root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    except (KeyError, ValueError) as error:
        print(f"error: the bench needs the sign-off's environment: {error}", file=sys.stderr)
        return 1
    kind = kind_of(args.slice_cell)
    if not fits(args.slice_cell, args.kit_cell):
        print(f"error: {args.slice_cell} and {args.kit_cell} do not have the same inputs", file=sys.stderr)
        return 1
    names = measures(kind)

    # Run each source edge at the supply and 10 mV above it
    supplies = {"nominal": supply, "raised": supply + STEP_MV / 1000}
    try:
        netlists = [netlist] + kit_netlists(args.slice_cell, args.kit_cell)
        decks = {f"e{index}_{name}": deck(args.slice_cell, args.kit_cell, header, netlists, kit_root, level, iovdd, edge)
                 for index, edge in enumerate(SOURCE_EDGES_PS, 1) for name, level in supplies.items()}
        print(f"timing: {len(decks)} decks on {workers} worker(s)", file=sys.stderr)
        with ThreadPoolExecutor(max_workers=min(workers, len(decks))) as pool:
            futures = {name: pool.submit(simulate, folder, name, text, names) for name, text in decks.items()}
            runs = {name: future.result() for name, future in futures.items()}

        result = sweep_figures(runs, kind)
    except (BenchError, CharacteriseError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    copies = KIT_COPIES.get(args.slice_cell, 1)
    if copies > 1:
        print(f"timing: the kit counterpart of {args.slice_cell} is {copies} {args.kit_cell} in parallel,"
              " because the kit has no cell of that drive", file=sys.stderr)
    result["kit_copies"] = copies
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
