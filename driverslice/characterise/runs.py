# ngspice runs in a worker pool
import math
import os
import queue
import re
import shutil
import subprocess
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass

from driverslice.characterise import CharacteriseError
from driverslice.kit import KIT, kit_file

NUMBER = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
VALUE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")
FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I)
ERROR = re.compile(r"^\s*(?:error|fatal)\b|simulation\(s\) aborted|interrupted due to error|timestep too small|"
                   r"no such command|is not a valid .* line, ignored|^\s*undefined parameter|unable to open|"
                   r"^\s*too (?:few|many) parameters for subcircuit|^\s*unknown subckt", re.I)


@dataclass
class Run:
    name: str
    cell: str
    arc: str
    point: str
    deck: str
    measures: dict
    windows: dict


def read_measures(text, measures):
    """{measure: value} for every expected measure of an ngspice log, or the first problem as text."""
    failed = {(match.group(1) or match.group(2)).lower() for match in map(FAILED.match, text.splitlines()) if match}
    printed = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if match:
            printed.setdefault(match.group(1).lower(), []).append(match.group(2))
    values = {}
    for name, where in measures.items():
        if name in failed:
            return None, f"{where}: measure {name} failed"
        if name not in printed:
            return None, f"{where}: measure {name} is missing"
        text = printed[name][-1]
        if not NUMBER.fullmatch(text) or not math.isfinite(float(text)):
            return None, f"{where}: measure {name} reads {text!r}, which is no number"
        values[name] = float(text)
    return values, None


def errors(text):
    return [line.strip() for line in text.splitlines() if ERROR.search(line) and not FAILED.match(line)]


def environment(folder):
    """One thread a run, the kit's start-up file from the run folder, and the kit named for it."""
    env = dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=folder)
    env.update(OMP_NUM_THREADS="1", OPENBLAS_NUM_THREADS="1", MKL_NUM_THREADS="1")
    return env


def run_one(run, folder):
    deck = os.path.join(folder, f"{run.name}.sp")
    log = os.path.join(folder, f"{run.name}.log")
    with open(deck, "w") as handle:
        handle.write(run.deck)
    try:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment(folder),
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise CharacteriseError(f"{run.cell} {run.arc}, {run.point}: cannot start ngspice: {error.strerror}") from None
    with open(log, "w") as handle:
        handle.write(result.stdout)

    # Judge the log
    where = f"{run.cell} {run.arc}, {run.point}"
    found = errors(result.stdout)
    if result.returncode != 0 or found:
        said = found[0] if found else f"exit code {result.returncode}"
        raise CharacteriseError(f"{where}: ngspice failed ({said}); see {log}")
    values, problem = read_measures(result.stdout, run.measures)
    if problem:
        raise CharacteriseError(f"{where}, {problem}; see {log}")
    return values


def run_all(runs, folder, workers, say=print):
    """{run name: {measure: value}}. The first failing run stops every run not yet started."""
    spiceinit = kit_file("libs.tech", "ngspice", ".spiceinit")
    shutil.rmtree(folder, ignore_errors=True)
    folders = queue.Queue()
    for index in range(workers):
        path = os.path.join(folder, f"worker{index}")
        os.makedirs(path, exist_ok=True)
        shutil.copy(spiceinit, os.path.join(path, ".spiceinit"))
        folders.put(path)

    def task(run):
        path = folders.get()
        try:
            return run_one(run, path)
        finally:
            folders.put(path)

    results, started = {}, time.monotonic()
    with ThreadPoolExecutor(max_workers=workers) as pool:
        pending = {pool.submit(task, run): run for run in runs}
        while pending:
            done, _ = wait(pending, return_when=FIRST_COMPLETED)
            for future in done:
                run = pending.pop(future)
                if future.exception():
                    for other in pending:
                        other.cancel()
                    raise future.exception()
                results[run.name] = future.result()
                say(f"  [{len(results)}/{len(runs)}] {run.cell} {run.arc}, {run.point} ({time.monotonic() - started:.1f} s)")
    return results
