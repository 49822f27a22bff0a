# Runs of a corner and the figures they give
from driverslice.characterise.decks import held_levels, leakage_deck, leakage_states, pins_deck, timing_deck
from driverslice.characterise.figures import capacitance, edge_figures, leakage, max_capacitance, pin_charge, worst
from driverslice.characterise.runs import Run

# Index values in ns and pF. A slice's input is driven by core cells, from
# strong buffers (10 ps) to weak gates on long nets (1 ns). Its output drives
# the pad's core-side pin (c2p 27.6 fF, c2p_en 25.3 fF in the kit's typical
# sg13g2_io Liberty) and some wiring, so the loads run from a bare pin (2 fF)
# to a long route (160 fF), with points at 30 and 50 fF about the pad pin.
TRANSITIONS = (0.01, 0.025, 0.05, 0.1, 0.2, 0.45, 1.0)
LOADS = (0.002, 0.006, 0.015, 0.03, 0.05, 0.09, 0.16)

# Take pin capacitance from a 50 ps edge into the lightest load
CAPACITANCE_TRANSITION = 0.05


def side_text(side):
    return "".join(f", {pin}={level}" for pin, level in side.items())


def timing_name(cell, arc, side_index, index):
    return f"{cell.name}.{arc.related}-{arc.pin}.side{side_index}.t{index}"


def plan(cells, corner, thresholds, transitions, loads):
    """Every ngspice run that the cells need at this corner."""
    farads = [load * 1e-12 for load in loads]
    runs = []
    for cell in cells:
        for arc in cell.arcs:
            for side_index, side in enumerate(arc.sides):
                for index, transition in enumerate(transitions):
                    deck, measures, windows = timing_deck(cell, corner, thresholds, arc, side, transition * 1e-9, farads)
                    point = f"transition {transition:g} ns{side_text(side)}"
                    name = timing_name(cell, arc, side_index, index)
                    runs.append(Run(name, cell.name, arc.name, point, deck, measures, windows))
        deck, measures, windows = pins_deck(cell, corner, thresholds, CAPACITANCE_TRANSITION * 1e-9, farads[0])
        point = f"transition {CAPACITANCE_TRANSITION:g} ns"
        runs.append(Run(f"{cell.name}.pins", cell.name, "pins", point, deck, measures, windows))
        deck, measures, windows = leakage_deck(cell, corner)
        runs.append(Run(f"{cell.name}.leakage", cell.name, "leakage", "operating points", deck, measures, windows))
    return runs


def cell_figures(cell, corner, thresholds, transitions, loads, runs, results):
    """One cell's Liberty data: leakage, pins, and each arc's tables in seconds and joules."""
    vdd, derate = corner.vdd, thresholds["slew_derate_from_library"]
    by_name = {run.name: run for run in runs}

    # Read leakage of each state
    values = results[f"{cell.name}.leakage"]
    states = leakage_states(cell)
    powers = [values[f"power_{index}"] for index in range(len(states))]
    whens = ["&".join(pin if level else f"!{pin}" for pin, level in state.items()) for state in states]
    written = [(when, watts) for when, watts in zip(whens, powers) if when]

    # Give a cell without logic inputs its one state and no leakage group, as the kit's tie and decap cells have
    figures = {"cell_leakage": leakage([watts for _, watts in written] or powers), "leakage": written}

    # Take input capacitance
    run = by_name[f"{cell.name}.pins"]
    pins = {}
    for pin in cell.inputs:
        charges = [pin_charge(results[run.name], pin, edge, run.windows[f"{pin.lower()}_{edge}"], vdd)
                   for edge in ("rise", "fall")]
        pins[pin] = {"name": pin, "direction": cell.directions.get(pin, "input"), "capacitance": capacitance(*charges)}

    # Fill each arc's tables
    for pin in cell.outputs:
        pins[pin] = {"name": pin, "direction": "output", "function": cell.functions[pin],
                     "max_capacitance": max_capacitance(loads) * 1e-12, "timing": []}
    for arc in cell.arcs:
        tables = {edge: {kind: [[0.0] * len(loads) for _ in transitions] for kind in ("delay", "slew", "energy")}
                  for edge in ("rise", "fall")}
        for index in range(len(transitions)):
            for position, load in enumerate(loads):
                for edge in ("rise", "fall"):
                    records = []
                    for side_index, side in enumerate(arc.sides):
                        run = by_name[timing_name(cell, arc, side_index, index)]
                        where = f"{cell.name} {arc.name}, {run.point}, load {load:g} pF, output {edge}"
                        records.append(edge_figures(results[run.name], edge, position, load * 1e-12, run.windows[edge],
                                                    vdd, derate, held_levels(cell, arc, side), where))
                    chosen = worst(records)
                    for kind in ("delay", "slew", "energy"):
                        tables[edge][kind][index][position] = chosen[kind]
        pins[arc.pin]["timing"].append({"related": arc.related, "sense": arc.sense, "tables": tables})
    figures["pins"] = [pins[port] for port in cell.ports if port in pins]
    return figures
