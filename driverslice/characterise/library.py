# Library of one corner
import os
import tempfile
import time

from driverslice.characterise import CharacteriseError
from driverslice.characterise.cells import load_cell
from driverslice.characterise.corners import CORNERS
from driverslice.characterise.liberty import library_text
from driverslice.characterise.plan import LOADS, TRANSITIONS, cell_figures, plan
from driverslice.characterise.runs import run_all
from driverslice.characterise.thresholds import read_thresholds
from driverslice.rules import load_rules
from driverslice.template import build_template


def check_index(name, values):
    if len(values) < 2 or any(later <= earlier for earlier, later in zip(values, values[1:])) or values[0] <= 0:
        raise CharacteriseError(f"the {name} index must hold two or more positive values that rise: {list(values)}")


def characterise(cells, corner, netlists, out, prefix="", workers=None, max_runs=None,
                 transitions=TRANSITIONS, loads=LOADS, work=None, say=print):
    """Write the Liberty library of the cells at a corner. Returns the number of ngspice runs."""
    started = time.monotonic()
    if corner not in CORNERS:
        raise CharacteriseError(f"unknown corner {corner}; the corners are {', '.join(CORNERS)}")
    corner = CORNERS[corner]
    check_index("transition", transitions)
    check_index("load", loads)
    if workers is None:
        workers = len(os.sched_getaffinity(0))
    if workers < 1:
        raise CharacteriseError("the worker count must be 1 or more")
    if len(set(cells)) != len(cells):
        raise CharacteriseError(f"a cell is named twice: {' '.join(cells)}")

    # Read the cells, the kit's thresholds and the slice size
    say(f"characterise: corner {corner.name} ({corner.process}, {corner.vdd:g} V, {corner.temperature:g} C),"
        f" {len(cells)} cells")
    loaded = [load_cell(cell, os.path.join(netlists, f"{cell}.spice")) for cell in cells]
    thresholds = read_thresholds()
    template = build_template(load_rules())
    area = round(template.width * template.height, 4)

    # Plan every run, and stop before any when there are too many
    runs = plan(loaded, corner, thresholds, transitions, loads)
    for cell in loaded:
        count = sum(run.cell == cell.name for run in runs)
        arcs = ", ".join(arc.name for arc in cell.arcs) or "no arcs"
        say(f"  {cell.name}: {arcs}; {len(cell.inputs)} inputs; {count} runs")
    say(f"plan: {len(runs)} ngspice runs, {len(transitions)} by {len(loads)} tables, {workers} workers")
    if max_runs is not None and len(runs) > max_runs:
        raise CharacteriseError(f"the plan needs {len(runs)} ngspice runs, more than the limit of {max_runs};"
                                " nothing was run")

    # Run, then write the library in one piece
    work = work or os.path.join(os.path.dirname(os.path.abspath(out)), "characterise", corner.name)
    results = run_all(runs, work, workers, say)
    figures = []
    for cell in loaded:
        figure = cell_figures(cell, corner, thresholds, transitions, loads, runs, results)
        figures.append(dict(figure, name=prefix + cell.name, area=area))
    text = library_text(f"driverslice_{corner.name}", corner, thresholds, transitions, loads, figures)
    folder = os.path.dirname(os.path.abspath(out))
    os.makedirs(folder, exist_ok=True)
    handle, partial = tempfile.mkstemp(prefix=".lib_", dir=folder)
    with os.fdopen(handle, "w") as stream:
        stream.write(text)
    os.replace(partial, out)
    say(f"library: {out}")
    say(f"done: {len(runs)} ngspice runs on {workers} workers, wall time {time.monotonic() - started:.1f} s")
    return len(runs)
