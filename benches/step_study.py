#!/usr/bin/env python3
# Time-step study of the timing benches
import argparse
import json
import math
import os
import shlex
import shutil
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Started as a script, Python puts benches/ on the path and not the project root
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from benches import timing  # noqa: E402

CONFIG = "signoff/driverslice.toml"
LIMITS = "signoff/driverslice.limits.toml"
DOC = "doc/bench_resolution.rst"
WORK = "build/step_study"
STUDY_CORNERS = ("tt", "ss")
LEVELS = {"nominal": 0.0, "raised": timing.STEP_MV / 1000}

# A figure passes within SHARE of the reference's figure, or of its row's bar where that is larger
SHARE = 0.01
CAP_SECONDS = 20.0

REFERENCE = timing.Transient(step_ps=0.25, options=("reltol=1e-5",))
CANDIDATES = {
    "forced_1ps": timing.Transient(step_ps=1.0),
    "forced_1p5ps": timing.Transient(step_ps=1.5),
    "forced_2ps": timing.Transient(step_ps=2.0),
    "forced_2ps_reltol_1e-4": timing.Transient(step_ps=2.0, options=("reltol=1e-4",)),
    "tmax_20ps": timing.Transient(step_ps=1.0, max_step_ps=20.0),
    "tmax_20ps_reltol_1e-4": timing.Transient(step_ps=1.0, max_step_ps=20.0, options=("reltol=1e-4",)),
    "tmax_20ps_reltol_1e-5": timing.Transient(step_ps=1.0, max_step_ps=20.0, options=("reltol=1e-5",)),
    "tmax_20ps_reltol_1e-4_trtol_0p2": timing.Transient(step_ps=1.0, max_step_ps=20.0,
                                                        options=("reltol=1e-4", "trtol=0.2")),
    "tmax_20ps_reltol_1e-5_trtol_1": timing.Transient(step_ps=1.0, max_step_ps=20.0,
                                                      options=("reltol=1e-5", "trtol=1")),
    "tmax_20ps_reltol_1e-5_trtol_0p5": timing.Transient(step_ps=1.0, max_step_ps=20.0,
                                                        options=("reltol=1e-5", "trtol=0.5")),
    "tmax_20ps_reltol_1e-5_trtol_0p2": timing.Transient(step_ps=1.0, max_step_ps=20.0,
                                                        options=("reltol=1e-5", "trtol=0.2")),
    "tmax_20ps_reltol_1e-5_trtol_0p1": timing.Transient(step_ps=1.0, max_step_ps=20.0,
                                                        options=("reltol=1e-5", "trtol=0.1")),
    "tmax_5ps_reltol_1e-5_trtol_1": timing.Transient(step_ps=1.0, max_step_ps=5.0,
                                                     options=("reltol=1e-5", "trtol=1")),
}


class StudyError(Exception):
    pass


def number(value, name):
    """A figure as a finite float; anything else stops the judging."""
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise StudyError(f"figure {name} reads {value!r}, not a number")
    if not math.isfinite(value):
        raise StudyError(f"figure {name} reads {value!r}, not a finite number")
    return float(value)


def bar_of(name, bars):
    """The specification's bar that a printed figure is held to, or None for a figure without one."""
    if name.endswith("mismatch_pct"):
        key = "mismatch_pct"
    elif name.endswith("_kit_ratio"):
        key = name
    else:
        return None
    if key not in bars:
        raise StudyError(f"figure {name} needs the row of {key}, which the specification does not give")
    return bars[key]


def tolerance(reference, bar):
    """SHARE of the reference's figure, or of the bar where that is larger."""
    return SHARE * max(abs(reference), 0.0 if bar is None else abs(bar))


def error_shares(reference, candidate, bars):
    """Each figure's difference from the reference as a share of its tolerance."""
    extra = sorted(set(candidate) - set(reference))
    if extra:
        raise StudyError(f"the candidate prints {', '.join(extra)}, which the reference does not")
    if not reference:
        raise StudyError("the reference has no figure")
    shares = {}
    for name, expected in reference.items():
        if name not in candidate:
            raise StudyError(f"figure {name} is missing from the candidate")
        expected = number(expected, name)
        limit = tolerance(expected, bar_of(name, bars))
        if limit == 0:
            raise StudyError(f"figure {name} is zero in the reference and has no bar, so it has no tolerance")
        shares[name] = abs(number(candidate[name], name) - expected) / limit
    return shares


def largest(shares):
    """The figure with the largest error share, and that share."""
    if not shares:
        raise StudyError("no error share to take the largest of")
    return max(shares.items(), key=lambda item: item[1])


def passes(share):
    return share <= 1.0


def cheapest(costs):
    """The candidate whose dearest deck costs least; costs holds the passing candidates only."""
    if not costs:
        return None
    return min(costs.items(), key=lambda item: item[1])[0]


def bench_cells(config=CONFIG):
    """Slice and kit cell of each timing bench, from the sign-off configuration."""
    with open(config, "rb") as handle:
        entries = tomllib.load(handle).get("bench", [])
    result = {}
    for entry in entries:
        words = shlex.split(entry.get("command", ""))
        if words[1:2] == ["benches/timing.py"]:
            result[entry["name"]] = (words[2], words[3])
    if not result:
        raise StudyError(f"{config} lists no timing bench")
    return result


def read_limits(limits=LIMITS):
    with open(limits, "rb") as handle:
        return tomllib.load(handle)


def corner_settings(limits, corner):
    """Supply and process of a corner of the specification."""
    for entry in limits.get("corner", []):
        if entry["name"] == corner:
            return float(entry["vdd"]), entry["process"]
    raise StudyError(f"the specification has no corner {corner}")


def bench_bars(limits, bench):
    """Bars of the bench's mismatch row and of its kit ratio rows, by printed figure."""
    bars = {}
    for row in limits.get("spec", []):
        owner, _, figure = row["figure"].partition(".")
        if owner == bench and (figure == "mismatch_pct" or figure.endswith("_kit_ratio")) and "max" in row:
            bars[figure] = float(row["max"])
    if "mismatch_pct" not in bars:
        raise StudyError(f"the specification has no mismatch row for {bench}")
    return bars


def fetch(bench, corner, folder, config=CONFIG):
    """Header, slice netlist and start-up file that signoff gives the bench, from signoff sim."""
    print(f"step study: signoff sim {bench} --corner {corner}", flush=True)
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner], capture_output=True, text=True)
    if result.returncode != 0:
        raise StudyError(f"signoff sim {bench} --corner {corner} failed:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    name = os.path.splitext(os.path.basename(config))[0]
    sim = os.path.join("build", "signoff", f"{name}.sim.{bench}")
    os.makedirs(folder, exist_ok=True)
    for path in (os.path.join(sim, "spec", bench, corner, "header.spice"),
                 os.path.join(sim, "spec", bench, corner, "cells.spice"),
                 os.path.join(sim, "spice", ".spiceinit")):
        shutil.copy(path, folder)


def inputs(bench, corner, root, may_fetch):
    folder = os.path.join(root, bench, corner)
    files = [os.path.join(folder, name) for name in ("header.spice", "cells.spice", ".spiceinit")]
    if not all(os.path.isfile(path) for path in files):
        if not may_fetch:
            raise StudyError(f"{folder} lacks the header, netlist or .spiceinit of signoff sim; run with --fetch")
        fetch(bench, corner, folder)
    return files


def run(folder, text, spiceinit):
    """One ngspice run with one thread in its own folder: its output and the core seconds it took."""
    os.makedirs(folder, exist_ok=True)
    deck_path = os.path.join(folder, "deck.sp")
    log_path = os.path.join(folder, "deck.log")
    record_path = os.path.join(folder, "run.json")

    # Reuse a finished run of exactly the same deck
    if os.path.isfile(record_path) and os.path.isfile(deck_path):
        with open(deck_path) as handle:
            same = handle.read() == text
        if same:
            with open(record_path) as handle:
                record = json.load(handle)
            if record["returncode"] == 0:
                with open(log_path) as handle:
                    return handle.read(), record["core_seconds"], True

    with open(deck_path, "w") as handle:
        handle.write(text)
    shutil.copy(spiceinit, os.path.join(folder, ".spiceinit"))
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    with open(log_path, "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=environment)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    seconds = usage.ru_utime + usage.ru_stime
    with open(record_path, "w") as handle:
        json.dump({"returncode": process.returncode, "core_seconds": seconds}, handle)
    if process.returncode != 0:
        raise StudyError(f"ngspice exited with {process.returncode} on {deck_path}")
    with open(log_path) as handle:
        return handle.read(), seconds, False


def bench_figures(outputs, kind):
    """Every figure that the bench prints, from the outputs of its six runs, through the bench's own functions."""
    names = timing.measures(kind)
    runs = {key: timing.parse(text, names) for key, text in outputs.items()}
    return timing.sweep_figures(runs, kind)


def study(args, settings):
    limits = read_limits()
    cells = bench_cells()
    benches = args.benches or list(cells)
    kit_root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")

    # Write every deck of every bench, corner and setting
    jobs = []
    for bench in benches:
        slice_cell, kit_cell = cells[bench]
        netlists = timing.kit_netlists(slice_cell, kit_cell)
        for corner in args.corners:
            header, netlist, spiceinit = inputs(bench, corner, os.path.join(WORK, "inputs"), args.fetch)
            supply, process = corner_settings(limits, corner)
            for name, transient in settings.items():
                for index, edge in enumerate(timing.SOURCE_EDGES_PS, 1):
                    for level, offset in LEVELS.items():
                        text = timing.deck(slice_cell, kit_cell, header, [netlist] + netlists, kit_root,
                                           supply + offset, timing.IOVDD[process], edge, transient)
                        folder = os.path.join(WORK, "runs", bench, corner, name, f"e{index}_{level}")
                        jobs.append(((bench, corner, name), f"e{index}_{level}", folder, text, spiceinit))

    # Run them on the pool, the reference's long decks first
    def task(job):
        group, key, folder, text, spiceinit = job
        try:
            output, seconds, reused = run(folder, text, spiceinit)
        except StudyError as error:
            print(f"step study: {' '.join(group)} {key} failed: {error}", flush=True)
            return job, None, None, str(error), False
        print(f"step study: {' '.join(group)} {key} {seconds:.1f} s{' (reused)' if reused else ''}", flush=True)
        return job, output, seconds, None, reused

    jobs.sort(key=lambda job: job[0][2] != "reference")
    print(f"step study: {len(jobs)} decks on {args.workers} workers", flush=True)
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        finished = list(pool.map(task, jobs))

    # Gather each group's outputs and costs
    groups = {}
    for (group, key, _, _, _), output, seconds, error, _ in finished:
        entry = groups.setdefault(group, {"outputs": {}, "seconds": [], "errors": []})
        if error is None:
            entry["outputs"][key] = output
            entry["seconds"].append(seconds)
        else:
            entry["errors"].append(f"{key}: {error}")
    for (bench, corner, name), entry in groups.items():
        entry["figures"] = None
        if not entry["errors"]:
            try:
                entry["figures"] = bench_figures(entry["outputs"], timing.kind_of(cells[bench][0]))
            except timing.BenchError as error:
                entry["errors"].append(str(error))
    return benches, groups, limits, sum(reused for *_, reused in finished)


def judge(benches, corners, groups, limits, candidates):
    """Largest error share of each candidate's group against the reference, and each candidate's verdict."""
    rows, verdicts = [], {}
    for name in candidates:
        verdicts[name] = {"passes": True, "share": 0.0, "figure": None, "seconds": {}}
    for bench in benches:
        bars = bench_bars(limits, bench)
        for corner in corners:
            reference = groups[(bench, corner, "reference")]
            if reference["errors"]:
                raise StudyError(f"the reference of {bench} at {corner} failed: {'; '.join(reference['errors'])}")
            for name in ["reference", *candidates]:
                entry = groups[(bench, corner, name)]
                row = {"bench": bench, "corner": corner, "candidate": name, "share": None, "figure": None,
                       "greatest": max(entry["seconds"], default=None),
                       "mean": sum(entry["seconds"]) / len(entry["seconds"]) if entry["seconds"] else None,
                       "error": "; ".join(entry["errors"]) or None}
                if name != "reference" and row["error"] is None:
                    try:
                        row["figure"], row["share"] = largest(error_shares(reference["figures"], entry["figures"], bars))
                    except StudyError as error:
                        row["error"] = str(error)
                rows.append(row)
                if name == "reference":
                    continue
                verdict = verdicts[name]
                if row["error"] is not None or not passes(row["share"]):
                    verdict["passes"] = False
                if row["share"] is not None and row["share"] > verdict["share"]:
                    verdict["share"], verdict["figure"] = row["share"], f"{bench} {corner} {row['figure']}"
                if row["greatest"] is not None:
                    verdict["seconds"][corner] = max(verdict["seconds"].get(corner, 0.0), row["greatest"])
                    verdict.setdefault("decks", []).append((row["greatest"], bench, corner))
    return rows, verdicts


def git(*words):
    result = subprocess.run(["git", *words], capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else ""


def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    for line in result.stdout.splitlines():
        if "ngspice-" in line:
            return line.strip("* ").split(":")[0].strip()
    return "ngspice"


def settings_text(transient):
    return " ".join(f"``{line}``" for line in transient.lines("STOP"))


def figure_text(value, digits=3):
    return "" if value is None else f"{value:.{digits}g}" if value < 10 else f"{value:.1f}"


def figure_place(place):
    """A bench, corner and figure as the page prints them."""
    if not place:
        return ""
    bench, corner, figure = place.split()
    return f"``{bench}`` {corner} ``{figure}``"


def rst_table(header, rows):
    widths = [max(len(str(cell)) for cell in column) for column in zip(header, *rows)]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(str(cell).ljust(width) for cell, width in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(str(cell).ljust(width) for cell, width in zip(row, widths)).rstrip() for row in rows]
    return lines + [rule]


def write_doc(path, command, benches, corners, rows, verdicts, candidates, workers, load, reused=0):
    commit = git("rev-parse", "--short", "HEAD")
    changed = git("status", "--porcelain", "--", "benches/timing.py", "benches/step_study.py")
    state = f"commit {commit}" + (" with local changes to the study or the bench" if changed else "")
    passing = {name: max(verdict["seconds"].values()) for name, verdict in verdicts.items()
               if verdict["passes"] and verdict["seconds"]}
    chosen = cheapest(passing)
    within = {name: cost for name, cost in passing.items() if cost <= CAP_SECONDS}
    bench_list = ", ".join(f"``{bench}``" for bench in benches)
    corner_list = " and ".join(corners)

    lines = ["Time step of the timing benches", "=" * 31, "",
             f"The timing benches ({bench_list}) write one ngspice deck for each source edge at the supply and"
             " 10 mV above it. The transient settings of every deck are one value, ``TRANSIENT`` in"
             " ``benches/timing.py``, and this study chooses them. It writes the benches' own decks with each"
             " candidate setting and with one fixed reference, computes every figure that the bench prints with the"
             " bench's own functions, and compares them.", "",
             "The reference is the same deck at a largest step of 0.25 ps with ``reltol=1e-5``. Every candidate"
             " is judged against it, so a candidate with tighter tolerances than the default is never judged by a"
             " looser run.", "",
             f"Every figure on this page comes from ``{command}`` on {state} ({ngspice_version()}), with the headers"
             " and slice netlists that ``signoff sim signoff/driverslice.toml BENCH --corner CORNER`` gives each"
             f" bench. The decks ran {workers} at a time beside other work on the machine, whose load average was"
             f" {load[0]:.1f} at the start of the study and {load[1]:.1f} at its end."
             + (f" {reused} decks were not run again, because an earlier run of exactly the same deck had"
                " finished, and their costs are that run's." if reused else "")
             + " The page is written by that script, so you change the script and run it again rather than edit"
             " the page.", "",
             "Tolerance", "---------", "",
             f"A candidate passes when every printed figure (input transitions, delays, mismatch, delay per mV,"
             " mean delay, skew, the ``B`` arrival of a NAND2, each kit ratio, at every source edge, and the worst"
             f" of the sweep) lies within {SHARE:.0%} of the reference's figure, or within {SHARE:.0%} of its row's"
             f" bar where that is larger, in every bench at {corner_list}. The bars are the maxima of the"
             " specification's rows:", ""]
    lines += rst_table(["Figure", "Bar", "Tolerance"], [
        ["``*mismatch_pct``, every edge and the worst", "the bench's ``*_mismatch`` row (8%)",
         f"{SHARE:.0%} of the reference, at least {SHARE * 8:g} points"],
        ["``*_kit_ratio``", "the ratio's row (1.0)", f"{SHARE:.0%} of the reference, at least {SHARE * 1:g}"],
        ["every other figure", "none", f"{SHARE:.0%} of the reference"]])
    lines += ["", "The error share of a figure is its difference from the reference over its tolerance, so a"
              " candidate passes where no share exceeds 1. A bar keeps a small figure, such as a mismatch of a few"
              " tenths of a percent, from being judged on noise that no row could see.", "",
              "The delay change per mV comes from two decks 10 mV apart. With a forced step both decks take"
              " nearly the same time points, so the interpolation errors of their measures cancel. A deck that"
              " lengthens its step places its points anew in each run, so it needs tighter tolerances than its"
              " delays alone would.", "",
              "A deck's cost is the user and system time of its ngspice process (one thread), in core seconds. A"
              f" deck may cost at most {CAP_SECONDS:g} s, and of the candidates that pass, the one whose dearest"
              " deck over all benches and corners costs least is used.", "",
              "Candidates", "----------", ""]
    lines += rst_table(["Candidate", "Settings"],
                       [["reference", settings_text(REFERENCE)]]
                       + [[f"``{name}``", settings_text(candidates[name])] for name in candidates])
    lines += ["", "A ``.tran`` line without a fourth value forces its first value as the largest step. With"
              " a fourth value (TMAX), ngspice lengthens its step between edges up to TMAX, and the tolerances set"
              " how closely it follows an edge.", "",
              "Results", "-------", "",
              "Each row gives the largest error share over the bench's figures with the figure that sets it, and"
              " the greatest and mean cost of the bench's six decks.", ""]
    table = []
    for row in rows:
        if row["error"] is not None:
            outcome, figure = "failed", row["error"].splitlines()[0][:100]
        elif row["candidate"] == "reference":
            outcome, figure = "", ""
        else:
            outcome, figure = f"{row['share']:.3f}", f"``{row['figure']}``"
        table.append([f"``{row['bench']}``", row["corner"],
                      "reference" if row["candidate"] == "reference" else f"``{row['candidate']}``",
                      outcome, figure, figure_text(row["greatest"]), figure_text(row["mean"])])
    lines += rst_table(["Bench", "Corner", "Candidate", "Share", "Set by", "Greatest (s)", "Mean (s)"], table)
    lines += ["", "Over all benches and corners:", ""]
    summary = []
    for name in candidates:
        verdict = verdicts[name]
        seconds = [figure_text(verdict["seconds"].get(corner)) for corner in corners]
        summary.append([f"``{name}``", "yes" if verdict["passes"] else "no", f"{verdict['share']:.3f}",
                        figure_place(verdict["figure"]), *seconds])
    lines += rst_table(["Candidate", "Passes", "Largest share", "Set by",
                        *[f"Greatest at {corner} (s)" for corner in corners]], summary)
    lines += ["", "Choice", "------", ""]
    if chosen is None:
        lines += ["No candidate passes, so the benches keep their settings and the step stands open."]
    else:
        verdict = verdicts[chosen]
        lines += [f"The benches use ``{chosen}`` ({settings_text(candidates[chosen])}), the cheapest candidate that"
                  f" passes. Its largest error share is {verdict['share']:.3f} ({figure_place(verdict['figure'])}),"
                  " and its dearest"
                  f" deck costs {passing[chosen]:.1f} core seconds."]
        if chosen in within:
            lines[-1] += f" Every deck of it stays within the cap of {CAP_SECONDS:g} s."
        else:
            over = sorted({(bench, corner) for seconds, bench, corner in verdict.get("decks", [])
                           if seconds > CAP_SECONDS})
            lines[-1] += (f" No candidate passes within the cap of {CAP_SECONDS:g} s, and the decks of "
                          + ", ".join(f"``{bench}`` at {corner}" for bench, corner in over)
                          + " exceed it, which is a listed miss.")
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    return chosen, passing


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/step_study.py")
    parser.add_argument("--workers", type=int, required=True, help="ngspice runs at a time")
    parser.add_argument("--benches", nargs="+", help="timing benches to study (default: every one)")
    parser.add_argument("--corners", nargs="+", default=list(STUDY_CORNERS))
    parser.add_argument("--candidates", nargs="+", choices=list(CANDIDATES), default=list(CANDIDATES))
    parser.add_argument("--doc", default=DOC, help=f"page to write (default: {DOC})")
    parser.add_argument("--fetch", action="store_true", help="run signoff sim for inputs that are not there yet")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    os.chdir(ROOT)
    command = " ".join(["python3 benches/step_study.py", *(shlex.quote(word) for word in (argv or sys.argv[1:]))])
    candidates = {name: CANDIDATES[name] for name in args.candidates}
    try:
        unknown = sorted(set(args.benches or []) - set(bench_cells()))
        if unknown:
            parser.error(f"no timing bench {', '.join(unknown)}")
        start_load = os.getloadavg()[0]
        benches, groups, limits, reused = study(args, {"reference": REFERENCE, **candidates})
        rows, verdicts = judge(benches, args.corners, groups, limits, candidates)
        chosen, passing = write_doc(args.doc, command, benches, args.corners, rows, verdicts, candidates,
                                    args.workers, (start_load, os.getloadavg()[0]), reused)
    except (StudyError, timing.BenchError, OSError, KeyError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, verdict in verdicts.items():
        print(f"step study: {name} {'passes' if verdict['passes'] else 'fails'}, largest share"
              f" {verdict['share']:.3f} ({verdict['figure']}), dearest deck"
              f" {max(verdict['seconds'].values(), default=0):.1f} s")
    print(f"step study: wrote {args.doc}")
    if chosen is None:
        print("step study: no candidate passes", file=sys.stderr)
        return 1
    print(f"step study: chosen {chosen}, dearest deck {passing[chosen]:.1f} s"
          f"{'' if passing[chosen] <= CAP_SECONDS else f', over the cap of {CAP_SECONDS:g} s'}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
