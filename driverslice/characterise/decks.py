# ngspice decks of the characterisation runs
import itertools
import re

from driverslice.characterise import CharacteriseError
from driverslice.characterise.corners import header
from driverslice.characterise.leveldown import DIODES, LEVEL_DOWN, NAME as LEVEL_DOWN_COPY, diode_capacitance, leveldown, number
from driverslice.characterise.thresholds import EDGES, ramp_time
from driverslice.kit import kit_file

START = 0.1e-9

# Leave a quiet gap between a window's end and the next edge. The standing
# current is read at the window's end, and at a ramp's first corner it would
# already hold the charging current of that ramp.
GAP = 0.1e-9

# Use the tolerances of signoff's own arc runs. Their chgtol lets femtocoulomb
# charges set the time step, which ngspice's default would not.
OPTIONS = "noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15"

OTHER = {"rise": "fall", "fall": "rise"}

# In a transient run each kit antenna diode of a cell stands as its depletion
# capacitance over the run's swing, as in the pad's LevelDown copy. With the
# kit's dantenna ngspice stalls on slice_esd2's pin ramp at ss (at 125 C the
# lone diode's 0 to 1.2 V ramp had not passed 0.3 ns after 20 s, at every
# integration method and tolerance tried). The capacitor is taken at the
# models' nominal temperature and leaves out the diode's leakage and its
# transit-time charge: against AC runs of the kit's diode across its bias it is
# 0.8% low at tt and 9.5% low at ss, 1.8% of slice_esd2's padres at ss. The
# leakage runs keep the diode.
KIT_DIODES = ("dantenna", "dpantenna")


def settle_time(load):
    """Time after an input edge for the output to reach its rail: 2 ns and 25 ps a femtofarad."""
    return 2e-9 + 25e3 * load


def pwl(level, edges, vdd):
    """A source that starts at level and makes each edge (start, ramp) in turn."""
    points = [(0.0, level * vdd)]
    for start, ramp in edges:
        points += [(start, level * vdd), (start + ramp, (1 - level) * vdd)]
        level = 1 - level
    return "pwl(" + " ".join(f"{time:.9g} {volts:.6g}" for time, volts in points) + ")"


def read_netlist(cell):
    try:
        with open(cell.netlist) as handle:
            return handle.read()
    except OSError as error:
        raise CharacteriseError(f"cannot read the netlist {cell.netlist}: {error.strerror}") from None


def netlist_lines(cell, swing, kit_name=None):
    """The cell's netlist for a transient run: its include, or a copy with each kit diode as a capacitor."""
    text = read_netlist(cell)
    if not set(text.lower().split()) & set(KIT_DIODES):
        return [f'.include "{cell.netlist}"']
    diodes_path = kit_file(*DIODES, kit=kit_name)
    try:
        with open(diodes_path) as handle:
            diodes_text = handle.read()
    except OSError as error:
        raise CharacteriseError(f"cannot read {diodes_path}: {error.strerror}") from None
    lines = [f"* {cell.netlist} with each kit diode as its depletion capacitance from 0 to {swing:g} V"]
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        device = next((word for word in words[1:] if "=" not in word and word.lower() in KIT_DIODES), None)
        if device is None:
            lines.append(line)
            continue
        sizes = {key.lower(): value for key, value in (word.split("=", 1) for word in words if "=" in word)}
        if "l" not in sizes or "w" not in sizes:
            raise CharacteriseError(f"{cell.netlist}: the diode {words[0]} gives no l and w")
        farads = diode_capacitance(diodes_text, device, number(sizes["l"]), number(sizes["w"]), swing, diodes_path)
        lines.append(f"C{words[0]} {words[1]} {words[2]} {farads:.6g}")
    return lines


def circuit(cell, corner, title, sources, drivers=None, transient=True):
    """Title, models, the cell, its supplies and a source on every input, or on the input of its driver."""
    drivers = drivers or {}
    cell_lines = netlist_lines(cell, corner.vdd) if transient else [f'.include "{cell.netlist}"']
    lines = [f"* {title}", header(corner).rstrip(), *cell_lines]
    lines.append(f"xdut {' '.join(cell.ports)} {cell.subckt}")
    lines += [f"vVDD VDD 0 {corner.vdd:g}", "vVSS VSS 0 0"]
    for pin in cell.inputs:
        if pin in drivers:
            lines += driven_input(pin, drivers[pin], sources[pin], corner)
        else:
            lines.append(f"v{pin} {pin} 0 {sources[pin]}")
    return lines


def driven_input(pin, driver, source, corner):
    """The pad's LevelDown on an input: its pad node takes the source, and v{pin} carries the pin's current.

    v{pin} runs from the pin to the LevelDown's output, with its plus node on
    the pin as an input's own source has it, so its current reads the same way.
    """
    if driver != LEVEL_DOWN:
        raise CharacteriseError(f"{pin} is driven by {driver}, which the characteriser cannot place")
    return [*leveldown(corner.iovdd).splitlines(),
            f"vIOVDD IOVDD 0 {corner.iovdd:g}",
            ".global sub!", "vSUB sub! 0 0",
            f"x{pin}_driver VDD VSS IOVDD VSS {pin}_pad {pin}_out {LEVEL_DOWN_COPY}",
            f"v{pin}_pad {pin}_pad 0 {source}",
            f"v{pin} {pin} {pin}_out 0"]


def held_levels(cell, arc, side):
    """{input: level} of every input that stays put while the arc's related pin switches."""
    return {pin: side.get(pin, 0) for pin in cell.inputs if pin != arc.related}


def timing_deck(cell, corner, thresholds, arc, side, transition, loads):
    """Both edges of one arc at one input transition, over every load.

    Returns (deck, {measure: where}, {output edge: its window in seconds}).
    """
    vdd = corner.vdd
    ramps = {edge: ramp_time(transition, thresholds, edge) for edge in EDGES}
    settle = settle_time(max(loads))
    first = (START, START + ramps["rise"] + settle)
    second = (first[1] + GAP, first[1] + GAP + ramps["fall"] + settle)
    outputs = {"rise": "fall" if arc.sense == "negative_unate" else "rise"}
    outputs["fall"] = OTHER[outputs["rise"]]

    # Ramp the related pin up and down
    held = held_levels(cell, arc, side)
    sources = {pin: f"{level * vdd:g}" for pin, level in held.items()}
    sources[arc.related] = pwl(0, [(first[0], ramps["rise"]), (second[0], ramps["fall"])], vdd)
    lines = circuit(cell, corner, f"{cell.name} {arc.name} at transition {transition * 1e9:g} ns", sources)
    # Return the loads to ground rather than VSS, so that a falling output's charge passes through vVSS
    lines += [f"c{pin} {pin} 0 {loads[0]:.6g}" for pin in cell.outputs]
    step = (max(ramps.values()) + settle) / 50
    lines += [f".option {OPTIONS}", ".control", "set num_threads=1"]

    measures = {}
    for index, load in enumerate(loads):
        lines += [f"alter c{arc.pin} = {load:.6g}", f"tran {step / 10:.6g} {second[1] + GAP:.9g} 0 {step:.6g}"]
        for edge, (begin, end) in zip(EDGES, (first, second)):
            out = outputs[edge]
            middle = thresholds[f"output_threshold_pct_{out}"] / 100 * vdd
            lower = thresholds[f"slew_lower_threshold_pct_{out}"] / 100 * vdd
            upper = thresholds[f"slew_upper_threshold_pct_{out}"] / 100 * vdd
            trigger = thresholds[f"input_threshold_pct_{edge}"] / 100 * vdd
            start, finish = (lower, upper) if out == "rise" else (upper, lower)
            kinds = ("delay", "slew", "start", "level")
            names = [f"{kind}_{out}_{index}" for kind in kinds]
            lines += [
                f"meas tran {names[0]} trig v({arc.related}) val={trigger:.6g} {edge}=1"
                f" targ v({arc.pin}) val={middle:.6g} {out}=1",
                f"meas tran {names[1]} trig v({arc.pin}) val={start:.6g} {out}=1 targ v({arc.pin}) val={finish:.6g} {out}=1",
                f"meas tran {names[2]} find v({arc.pin}) at={begin:.9g}",
                f"meas tran {names[3]} find v({arc.pin}) at={end:.9g}",
            ]

            # Integrate each rail and each held input over the window
            for source, charge, current in charge_measures(held, out, index):
                lines += [f"meas tran {charge} integ i(v{source}) from={begin:.9g} to={end:.9g}",
                          f"meas tran {current} find i(v{source}) at={end:.9g}"]
                names += [charge, current]
            measures.update(dict.fromkeys(names, f"load {load * 1e12:g} pF, output {out}"))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    windows = {outputs[edge]: end - begin for edge, (begin, end) in zip(EDGES, (first, second))}
    return "\n".join(lines) + "\n", measures, windows


def charge_measures(held, out, index):
    """(source, charge measure, current measure) of the rails and the held inputs at one edge and load."""
    found = [(rail, f"{rail.lower()}_charge_{out}_{index}", f"{rail.lower()}_current_{out}_{index}")
             for rail in ("VDD", "VSS")]
    found += [(pin, f"held_charge_{pin.lower()}_{out}_{index}", f"held_current_{pin.lower()}_{out}_{index}")
              for pin in held]
    return found


def pins_deck(cell, corner, thresholds, transition, load):
    """Each input in turn leaves its rest level and comes back.

    Returns (deck, {measure: where}, {pin_edge: its window in seconds}).
    """
    vdd = corner.vdd
    settle = settle_time(load)
    sources, measures, windows, meas, time = {}, {}, {}, [], START
    for pin in cell.inputs:
        level = cell.rest_level(pin)
        edges = ["fall", "rise"] if level else ["rise", "fall"]
        ramps = []
        for edge in edges:
            ramp = ramp_time(transition, thresholds, edge)
            ramps.append((time, ramp))
            name = f"{pin.lower()}_{edge}"
            meas += [
                f"meas tran charge_{name} integ i(v{pin}) from={time:.9g} to={time + ramp + settle:.9g}",
                f"meas tran current_{name} find i(v{pin}) at={time + ramp + settle:.9g}",
            ]
            measures.update(dict.fromkeys([f"charge_{name}", f"current_{name}"], f"pin {pin} {edge}"))
            windows[name] = ramp + settle
            time += ramp + settle + GAP
        # Give a driven pin's pad node the same ramp at the pad's swing; the
        # driver's own output stage then sets the edge at the pin
        sources[pin] = pwl(level, ramps, corner.iovdd if pin in cell.drivers else vdd)

    lines = circuit(cell, corner, f"{cell.name} pin capacitance", sources, cell.drivers)
    lines += [f"c{pin} {pin} VSS {load:.6g}" for pin in cell.outputs]
    step = settle / 50
    lines += [f".option {OPTIONS}", ".control", "set num_threads=1", f"tran {step / 10:.6g} {time:.9g} 0 {step:.6g}"]
    lines += meas + ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", measures, windows


def leakage_states(cell):
    """Every combination of the logic inputs, as {pin: level}."""
    pins = cell.logic_inputs
    return [dict(zip(pins, levels)) for levels in itertools.product((0, 1), repeat=len(pins))]


def leakage_deck(cell, corner):
    """Operating point of each input state, and the power that all sources deliver. Returns (deck, {measure: where}, {})."""
    vdd = corner.vdd
    lines = circuit(cell, corner, f"{cell.name} leakage", dict.fromkeys(cell.inputs, "0"), transient=False)
    lines += [".control", "set num_threads=1"]
    measures = {}
    for index, state in enumerate(leakage_states(cell)):
        lines += [f"alter v{pin} = {level * vdd:g}" for pin, level in state.items()]
        terms = [f"{vdd:g} * i(vVDD)"] + [f"{vdd:g} * i(v{pin})" for pin, level in state.items() if level]
        lines += ["op", f"let power_{index} = -({' + '.join(terms)})", f"print power_{index}"]
        where = " ".join(f"{pin}={level}" for pin, level in state.items()) or "inputs at 0"
        measures[f"power_{index}"] = f"state {where}"
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", measures, {}
