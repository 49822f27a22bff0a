# Pad load of c2p, c2p_en and p2c
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from driverslice.characterise.corners import CORNERS, header
from driverslice.characterise.runs import environment, errors, read_measures
from driverslice.kit import KitError, kit_file

ROOT = Path(__file__).resolve().parents[2]
FOLDER = Path("build/pad_load")
IO_SPICE = ("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")
IO_GDS = ("libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds")

PADS = {"inout16ma": "sg13g2_IOPadInOut16mA", "inout4ma": "sg13g2_IOPadInOut4mA"}

# Join iovss to vss in the 4mA pad's schematic, as the ring's schematics do.
# signoff finds that pad's iovss and vss labels on one net, the substrate's,
# and writes no netlist for shorted ports.
JOINED = {"sg13g2_IOPadInOut4mA"}

CORNER = CORNERS["tt"]
IOVDD = 3.3  # iovdd at tt, as the kit's sg13g2_io Liberty files name it

ROLES = ("core", "en")
NETS = {"core": "c2p", "en": "c2p_en"}
DECODER = "sg13g2_GateDecode"
DECODER_PORTS = ("vdd", "vss", "iovdd", "core", "en", "ngate", "pgate")
MOS = re.compile(r"\bsg13_(lv|hv)_(nmos|pmos)\b")

# p2c and the kit's cell that drives it
OUTPUT = "p2c"
RECEIVER = "sg13g2_LevelDown"
RECEIVER_PORTS = ("vdd", "vss", "iovdd", "iovss", "pad", "core")
PROBE = "p2c_wire"

# Ports tied to a supply. The pad pin sits on VSS in the decks of c2p and
# c2p_en, since the output driver stays disabled at every point that is run.
SUPPLIES = {"vdd": "vdd", "vss": "vss", "iovss": "vss", "iovdd": "iovdd", "pad": "vss"}

# Operating points by the level of c2p, with c2p_en low throughout
POINTS = {"c2p_low": 0.0, "c2p_high": CORNER.vdd}

# Operating points of p2c by the level of the pad pin
PAD_POINTS = {"pad_low": 0.0, "pad_high": IOVDD}

FREQUENCIES = (1e7, 1e9)
EDGE = 50e-12
START = 0.1e-9
WINDOW = 1.0e-9

# Swing c2p_en only this far in the pad's charge run, below the threshold of
# the inverter that it drives, so that the output stage does not switch
SMALL_SWING = 0.1

# Keep the tolerances tight, since the wire is a fifth of the pin's charge
TRAN_OPTIONS = "method=gear reltol=1e-5 chgtol=1e-17"
TRAN_STEP, TRAN_MAX_STEP = 0.5e-12, 2e-12

# Largest spread of a wire figure over the methods
SPREAD_PCT = 2.0


class PadLoadError(Exception):
    pass


@dataclass(frozen=True)
class Load:
    """A subcircuit in a deck, with the ports that take c2p and c2p_en."""
    subckt: str
    ports: tuple
    core: str
    en: str


@dataclass
class Instance:
    """One load in a deck. levels gives each role's volts, or (from, to) for a role that ramps there and back."""
    tag: str
    load: Load
    levels: dict
    extra: dict = field(default_factory=dict)

    def node(self, role):
        return f"{role}_{self.tag}"

    def lines(self):
        names = {self.load.core: self.node("core"), self.load.en: self.node("en")}
        nodes = [names.get(port) or SUPPLIES.get(port.lower()) or f"{port}_{self.tag}" for port in self.load.ports]
        found = [f"x{self.tag} {' '.join(nodes)} {self.load.subckt}"]
        found += [f"c{role}_{self.tag} {self.node(role)} vss {farads:.6g}" for role, farads in self.extra.items()]
        return found


@dataclass
class Receiver:
    """A pad or a LevelDown in a deck of p2c, its pad pin held at pad volts and c2p, c2p_en low.

    output names the port of p2c. A probed copy has the wire of p2c on the
    port PROBE, which the deck joins to p2c through a source of 0 V.
    """
    tag: str
    subckt: str
    ports: tuple
    output: str
    pad: float
    probed: bool = False

    def node(self):
        return f"p2c_{self.tag}"

    def lines(self):
        names = {self.output: self.node(), "pad": f"pad_{self.tag}", "c2p": "vss", "c2p_en": "vss",
                 PROBE: f"wire_{self.tag}"}
        nodes = [names.get(port) or SUPPLIES.get(port.lower()) or f"{port}_{self.tag}" for port in self.ports]
        found = [f"x{self.tag} {' '.join(nodes)} {self.subckt}", f"vpad_{self.tag} pad_{self.tag} 0 {self.pad:g}"]
        if self.probed:
            found.append(f"vwire_{self.tag} {self.node()} wire_{self.tag} 0")
        return found


# Netlists

def number(word):
    """A SPICE number's value."""
    scales = {"": 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkg]?)[a-z]*", word.lower())
    if match is None:
        raise PadLoadError(f"cannot read the number {word!r}")
    return float(match.group(1)) * scales[match.group(2)]


def joined_lines(text):
    return text.replace("\r", "").replace("\n+", " ").splitlines()


def subcircuit_ports(text, name, where):
    """The ports of .subckt name, in order."""
    for line in joined_lines(text):
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            return tuple(word for word in words[2:] if "=" not in word)
    raise PadLoadError(f"{where} has no .subckt {name}")


def wiring(text, net):
    """Capacitance in F and resistor count on net, over the elements of an extracted netlist."""
    farads, resistors = 0.0, 0
    for line in joined_lines(text):
        words = line.split()
        if len(words) < 4 or words[0][0].upper() not in "CR" or net not in words[1:3]:
            continue
        if words[1] == words[2]:
            continue
        if words[0][0].upper() == "C":
            farads += number(words[3])
        else:
            resistors += 1
    return farads, resistors


def subcircuits(text):
    """{name in lower case: (name, lines)} of every .subckt block."""
    found, current = {}, None
    for line in joined_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt":
            current = [line]
        elif current is not None:
            current.append(line)
            if words and words[0].lower() == ".ends":
                name = current[0].split()[1]
                found[name.lower()] = (name, current)
                current = None
    return found


def decoder_library(kit_text, suffix="", post_layout=False, top=DECODER):
    """sg13g2_GateDecode, or top, and the subcircuits under it, from the kit's netlist.

    With post_layout, every transistor takes pre_layout=0 as the extracted
    netlists do, and each name takes suffix so that both copies fit one deck.
    """
    blocks = subcircuits(kit_text)
    order, pending = [], [top.lower()]
    while pending:
        key = pending.pop()
        if key in order:
            continue
        if key not in blocks:
            raise PadLoadError(f"the kit's sg13g2_io netlist has no .subckt {key}")
        order.append(key)
        for line in blocks[key][1][1:]:
            words = [word for word in line.split() if "=" not in word]
            if words and words[0][0].upper() == "X" and words[-1].lower() in blocks:
                pending.append(words[-1].lower())

    def renamed(line):
        for key in order:
            line = re.sub(rf"(?<![\w!]){re.escape(blocks[key][0])}(?![\w!])", blocks[key][0] + suffix, line)
        if post_layout and MOS.search(line) and not line.lstrip().startswith("."):
            line += " pre_layout=0"
        return line

    lines = []
    for key in reversed(order):
        lines += [renamed(line) for line in blocks[key][1]] + [""]
    return "\n".join(lines)


# Extraction

def signoff_config(kit_spice):
    """A sign-off configuration of the two pads, so that the check pex writes their netlists."""
    lines = ['kind = "analog"', 'kit = "ihp-sg13g2"', ""]
    for name in ("tt", "ss", "ff"):
        corner = CORNERS[name]
        lines += ["[[corner]]", f'name = "{name}"', f'process = "{corner.process}"', f"vdd = {corner.vdd:g}",
                  f"temp = {corner.temperature:g}", f'res = "{corner.resistors}"', f'cap = "{corner.capacitors}"', ""]
    cells = ", ".join(f'"{cell}"' for cell in PADS.values())
    lines += ["[library]", f"cells = [{cells}]", f'layout = "$PDK_ROOT/ihp-sg13g2/{"/".join(IO_GDS)}"',
              f'schematic = "{kit_spice}"', ""]
    for cell in sorted(JOINED):
        lines += ["[[cell]]", f'name = "{cell}"', f'schematic = "{FOLDER / (cell + ".cdl")}"', ""]
    return "\n".join(lines)


def joined_schematic(kit_text, kit_spice, cell):
    """The kit's subcircuit of cell with iovss on vss, ahead of the kit's netlist."""
    block = subcircuits(kit_text).get(cell.lower())
    if block is None:
        raise PadLoadError(f"the kit's sg13g2_io netlist has no .subckt {cell}")
    head, *body = block[1]
    ports = [port for port in head.split()[2:] if port != "iovss"]
    body = [re.sub(r"(?<!\w)iovss(?!\w)", "vss", line) for line in body]
    return "\n".join([f"* {cell} with iovss on vss", f".subckt {cell} {' '.join(ports)}", *body,
                      f".include {kit_spice}", ""])


def extract(cores, say):
    """{pad key: path of its extracted netlist}, written by signoff's check pex."""
    if shutil.which("signoff") is None:
        raise PadLoadError("signoff is not on PATH")

    # Stop on a missing kit file before signoff starts
    kit_text = Path(kit_file(*IO_SPICE)).read_text()
    kit_file(*IO_GDS)

    # Write the configuration and the joined schematic under build/
    kit_spice = "$PDK_ROOT/ihp-sg13g2/" + "/".join(IO_SPICE)
    folder = ROOT / FOLDER
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "pad_load.toml").write_text(signoff_config(kit_spice))
    for cell in JOINED:
        (folder / f"{cell}.cdl").write_text(joined_schematic(kit_text, kit_spice, cell))

    out = FOLDER / "pex"
    command = ["signoff", "run", str(FOLDER / "pad_load.toml"), "--only", "pex", "-j", str(cores), "--out", str(out), "-v"]
    say(f"pad_load: {' '.join(command)}")
    result = subprocess.run(command, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    (folder / "pex.log").write_text(result.stdout)
    if result.returncode != 0:
        tail = " | ".join(result.stdout.strip().splitlines()[-4:])
        raise PadLoadError(f"signoff exited with {result.returncode}: {tail}")

    netlists = {}
    for key, cell in PADS.items():
        path = ROOT / out / "netlists" / f"{cell}.spice"
        if not path.is_file():
            raise PadLoadError(f"signoff wrote no netlist {path}")
        if not path.read_text(errors="replace").startswith(f"* {cell}, extracted by"):
            raise PadLoadError(f"{path} is not a netlist that signoff extracted")
        netlists[key] = path
    return netlists


# Decks

def deck_head(title, includes):
    lines = [f"* {title}", header(CORNER).rstrip()]
    lines += [f'.include "{path}"' for path in includes]
    lines += [f"vvdd vdd 0 {CORNER.vdd:g}", "vvss vss 0 0", f"viovdd iovdd 0 {IOVDD:g}"]
    return lines


def ac_deck(title, includes, instances, role, frequencies=FREQUENCIES):
    """Small-signal capacitance into role of every instance, at each frequency.

    Returns (deck, {measure: where}). A measure c_TAG_N holds the capacitance
    in F at frequencies[N], -Im(I) / (2 pi f) for an AC source of 1 V.
    """
    lines = deck_head(title, includes)
    for instance in instances:
        lines += ["", *instance.lines()]
        for each in ROLES:
            lines.append(f"v{instance.node(each)} {instance.node(each)} 0 dc {instance.levels[each]:g} ac {int(each == role)}")

    lines += ["", ".control", "set num_threads=1"]
    measures = {}
    for index, frequency in enumerate(frequencies):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for instance in instances:
            name = f"c_{instance.tag}_{index}".lower()
            lines += [f"let {name} = -imag(i(v{instance.node(role)})) / (2 * pi * {frequency:g})", f"print {name}"]
            measures[name] = f"{title}, {instance.tag} at {frequency:g} Hz"
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", measures


def edges():
    """{edge: (start, end)} of the integration windows in s."""
    rise = (START, START + EDGE + WINDOW)
    fall = (rise[1], rise[1] + EDGE + WINDOW)
    return {"rise": rise, "fall": fall}


def source(level):
    if not isinstance(level, tuple):
        return f"{level:g}"
    low, high = level
    (rise, _), (fall, _) = edges().values()
    points = [(0, low), (rise, low), (rise + EDGE, high), (fall, high), (fall + EDGE, low)]
    return "pwl(" + " ".join(f"{time:.6g} {volts:g}" for time, volts in points) + ")"


def transient_lines():
    """Options and the transient of a charge deck, over both edges' windows."""
    stop = edges()["fall"][1]
    return ["", f".option {TRAN_OPTIONS}", ".control", "set num_threads=1",
            f"tran {TRAN_STEP:.6g} {stop:.6g} 0 {TRAN_MAX_STEP:.6g}"]


def charge_deck(title, includes, instances):
    """Charge that each ramped role draws over each edge's window.

    Returns (deck, {measure: where}). A measure q_TAG_ROLE_EDGE holds the
    integral of the source's current in C.
    """
    lines = deck_head(title, includes)
    for instance in instances:
        lines += ["", *instance.lines()]
        lines += [f"v{instance.node(role)} {instance.node(role)} 0 {source(instance.levels[role])}" for role in ROLES]

    lines += transient_lines()
    measures = {}
    for instance in instances:
        for role in ROLES:
            if not isinstance(instance.levels[role], tuple):
                continue
            for edge, (begin, end) in edges().items():
                name = f"q_{instance.tag}_{role}_{edge}".lower()
                lines.append(f"meas tran {name} integ i(v{instance.node(role)}) from={begin:.6g} to={end:.6g}")
                measures[name] = f"{title}, {instance.tag} {role} {edge}"
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", measures


def charge_capacitances(values, instances):
    """{(tag, role, edge): F}, the charge drawn over the swing of each ramped role."""
    found = {}
    for instance in instances:
        for role in ROLES:
            level = instance.levels[role]
            if not isinstance(level, tuple):
                continue
            swing = level[1] - level[0]
            for edge, sign in (("rise", 1), ("fall", -1)):
                charge = values[f"q_{instance.tag}_{role}_{edge}".lower()]
                # The source's current flows out of the pin into the source, so it is negated
                found[(instance.tag, role, edge)] = -charge / (sign * swing)
    return found


def ac_capacitances(values, instances, frequencies=FREQUENCIES):
    """{(tag, frequency): F} of one AC deck."""
    return {(instance.tag, frequency): values[f"c_{instance.tag}_{index}".lower()]
            for instance in instances for index, frequency in enumerate(frequencies)}


def p2c_head(title, includes):
    """deck_head with sub! on VSS.

    The rppd of the kit's sg13g2_SecondaryProtection has its substrate on
    sub!, which ngspice keeps local to each instance. Left floating, it makes
    gmin stepping fail, and the operating point of p2c then differs by tens
    of microvolts between a pad and its copy without the wire.
    """
    return deck_head(title, includes) + [".global sub!", "vsub sub! 0 0"]


def p2c_ac_deck(title, includes, receivers, frequencies=FREQUENCIES):
    """Small-signal capacitance of p2c of every receiver, at each frequency.

    Returns (deck, {measure: where}). A measure c_TAG_N holds the capacitance
    in F at frequencies[N], Im(1 / V) / (2 pi f) for an AC current of 1 A.
    """
    lines = p2c_head(title, includes)

    # Feed p2c from a current source with no DC part, so that LevelDown's
    # inverter keeps its operating point. Its output conductance only adds to
    # the real part of the admittance 1 / V.
    for receiver in receivers:
        lines += ["", *receiver.lines(), f"i{receiver.node()} 0 {receiver.node()} dc 0 ac 1"]

    lines += ["", ".control", "set num_threads=1"]
    measures = {}
    for index, frequency in enumerate(frequencies):
        lines.append(f"ac lin 1 {frequency:g} {frequency:g}")
        for receiver in receivers:
            name = f"c_{receiver.tag}_{index}".lower()
            lines += [f"let {name} = imag(1 / v({receiver.node()})) / (2 * pi * {frequency:g})", f"print {name}"]
            measures[name] = f"{title}, {receiver.tag} at {frequency:g} Hz"
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", measures


def p2c_swing(receiver):
    """(from, to) of p2c in a charge run, starting where LevelDown holds it, since p2c follows the pad pin."""
    return (0.0, CORNER.vdd) if receiver.pad < IOVDD / 2 else (CORNER.vdd, 0.0)


def wire_charge_deck(title, includes, receivers):
    """Charge that the wire of p2c takes while a source swings p2c over the rails and back.

    Returns (deck, {measure: where}). A measure q_TAG_N holds the integral of
    the probe's current in C over window N of edges().
    """
    lines = p2c_head(title, includes)

    # Force p2c against LevelDown's inverter, whose current does not pass the probe
    for receiver in receivers:
        if not receiver.probed:
            raise PadLoadError(f"{receiver.tag} has no probe on the wire of p2c")
        lines += ["", *receiver.lines(), f"v{receiver.node()} {receiver.node()} 0 {source(p2c_swing(receiver))}"]

    lines += transient_lines()
    measures = {}
    for receiver in receivers:
        for index, (begin, end) in enumerate(edges().values()):
            name = f"q_{receiver.tag}_{index}".lower()
            lines.append(f"meas tran {name} integ i(vwire_{receiver.tag}) from={begin:.6g} to={end:.6g}")
            measures[name] = f"{title}, {receiver.tag} window {index}"
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", measures


def wire_charges(values, receivers):
    """{(tag, edge of p2c): F}, the probe's charge over the swing of each window."""
    found = {}
    for receiver in receivers:
        low, high = p2c_swing(receiver)
        for index, swing in enumerate((high - low, low - high)):
            edge = "rise" if swing > 0 else "fall"
            found[(receiver.tag, edge)] = values[f"q_{receiver.tag}_{index}".lower()] / swing
    return found


# Runs

def parse(text, measures):
    """{measure: value} of an ngspice log; a missing, failed or garbled measure stops the run."""
    values, problem = read_measures(text, measures)
    if problem:
        raise PadLoadError(problem)
    for name, value in values.items():
        if value == 0:
            raise PadLoadError(f"{measures[name]}: measure {name} reads zero")
    return values


def simulate(folder, name, deck, measures):
    """One ngspice run with one thread, in a run folder of its own."""
    if shutil.which("ngspice") is None:
        raise PadLoadError("ngspice is not on PATH")
    run = Path(folder) / name
    shutil.rmtree(run, ignore_errors=True)
    run.mkdir(parents=True)
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), run / ".spiceinit")
    path = run / f"{name}.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=run, env=environment(str(run)),
                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    log = run / f"{name}.log"
    log.write_text(result.stdout)

    # A second .subckt of one name is ignored by ngspice, so it would measure the first
    found = errors(result.stdout) + [line.strip() for line in result.stdout.splitlines() if "redefinition of .subckt" in line]
    if result.returncode != 0 or found:
        said = found[0] if found else f"exit code {result.returncode}"
        raise PadLoadError(f"{name}: ngspice failed ({said}); see {log}")
    try:
        return parse(result.stdout, measures)
    except PadLoadError as error:
        raise PadLoadError(f"{name}: {error}; see {log}") from None


def run_all(folder, decks, workers, say=print):
    """{run name: {measure: value}} of {run name: (deck, measures)}."""
    def one(name):
        values = simulate(folder, name, *decks[name])
        say(f"pad_load: {name} done")
        return values

    with ThreadPoolExecutor(max_workers=max(1, min(workers, len(decks)))) as pool:
        results = dict(zip(decks, pool.map(one, decks)))
    return results


# Measurement

def without_wire(text, cell, net, name):
    """The extracted netlist of cell as the subcircuit name, without the capacitors on net."""
    lines = []
    for line in joined_lines(text):
        words = line.split()
        if words and words[0].lower() in (".subckt", ".ends") and len(words) > 1 and words[1] == cell:
            line = " ".join([words[0], name, *words[2:]])
        elif len(words) > 3 and words[0][0].upper() == "C" and net in words[1:3] and words[1] != words[2]:
            continue
        lines.append(line)
    return "\n".join(lines) + "\n"


def with_probe(text, cell, net, name):
    """The extracted netlist of cell as the subcircuit name, with the capacitors of net on a new last port PROBE."""
    lines, found, moved = [], False, 0
    for line in joined_lines(text):
        words = line.split()
        if words and words[0].lower() == ".subckt" and len(words) > 1 and words[1] == cell:
            if PROBE in words:
                raise PadLoadError(f"{cell} already has a node {PROBE}")
            line = " ".join([words[0], name, *words[2:], PROBE])
            found = True
        elif words and words[0].lower() == ".ends" and len(words) > 1 and words[1] == cell:
            line = " ".join([words[0], name, *words[2:]])
        elif len(words) > 3 and words[0][0].upper() == "C" and net in words[1:3] and words[1] != words[2]:
            line = " ".join([words[0], *(PROBE if word == net else word for word in words[1:3]), *words[3:]])
            moved += 1
        lines.append(line)
    if not found:
        raise PadLoadError(f"the netlist has no .subckt {cell}")
    if moved == 0:
        raise PadLoadError(f"{cell} has no capacitor on {net} to probe")
    return "\n".join(lines) + "\n"


def loads(netlists, folder):
    """({tag: Load}, [netlist to include]).

    The loads are the extracted pads, each pad without the wire of each net,
    and sg13g2_GateDecode of the kit's netlist and with pre_layout=0.
    """
    kit_text = Path(kit_file(*IO_SPICE)).read_text()
    library = folder / "gatedecode.spi"
    library.write_text("* sg13g2_GateDecode of the kit's netlist, and a copy with pre_layout=0\n"
                       + decoder_library(kit_text) + decoder_library(kit_text, "_post", post_layout=True))
    found = {"kit": Load(DECODER, DECODER_PORTS, "core", "en"),
             "post": Load(DECODER + "_post", DECODER_PORTS, "core", "en")}
    includes = [library]
    for key, path in netlists.items():
        text = Path(path).read_text(errors="replace")
        ports = subcircuit_ports(text, PADS[key], path)
        missing = [net for net in NETS.values() if net not in ports]
        if missing:
            raise PadLoadError(f"{path} has no port {', '.join(missing)}")
        found[key] = Load(PADS[key], ports, "c2p", "c2p_en")
        includes.append(Path(path))
        for net in NETS.values():
            name = f"{PADS[key]}_no_{net}"
            copy = folder / f"{name}.spice"
            copy.write_text(without_wire(text, PADS[key], net, name))
            found[f"{key}_no_{net}"] = Load(name, ports, "c2p", "c2p_en")
            includes.append(copy)
    return found, [str(path) for path in includes]


def receivers(netlists, folder, cells=PADS):
    """({tag: (subckt, ports, output port)}, [netlist to include]) for the decks of p2c.

    The receivers are sg13g2_LevelDown of the kit's netlist and with
    pre_layout=0, the extracted pads, each pad without the wire of p2c, and
    each pad with that wire on a probe.
    """
    kit_text = Path(kit_file(*IO_SPICE)).read_text()
    library = folder / "leveldown.spi"
    library.write_text("* sg13g2_LevelDown of the kit's netlist, and a copy with pre_layout=0\n"
                       + decoder_library(kit_text, top=RECEIVER)
                       + decoder_library(kit_text, "_post", post_layout=True, top=RECEIVER))
    found = {"leveldown": (RECEIVER, RECEIVER_PORTS, "core"), "leveldown_post": (RECEIVER + "_post", RECEIVER_PORTS, "core")}
    includes = [library]
    for key, path in netlists.items():
        text = Path(path).read_text(errors="replace")
        cell = cells[key]
        ports = subcircuit_ports(text, cell, path)
        missing = [port for port in (OUTPUT, "pad") if port not in ports]
        if missing:
            raise PadLoadError(f"{path} has no port {', '.join(missing)}")
        found[key] = (cell, ports, OUTPUT)
        includes.append(Path(path))
        for suffix, copy_text, added in ((f"no_{OUTPUT}", without_wire, ()), ("probed", with_probe, (PROBE,))):
            name = f"{cell}_{suffix}"
            copy = folder / f"{name}.spice"
            copy.write_text(copy_text(text, cell, OUTPUT, name))
            found[f"{key}_{suffix}"] = (name, ports + added, OUTPUT)
            includes.append(copy)
    return found, [str(path) for path in includes]


def femto(farads):
    return farads * 1e15


def hertz(frequency):
    """A frequency as a name: 1ghz, 10mhz."""
    for scale, unit in ((1e9, "ghz"), (1e6, "mhz"), (1e3, "khz")):
        if frequency >= scale:
            return f"{frequency / scale:g}{unit}".replace(".", "p")
    return f"{frequency:g}hz"


def measure(netlists, folder, workers, say=print):
    """Every figure in fF, by name."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    by_tag, includes = loads(netlists, folder)
    figures = {}

    # Read the wiring that the netlists hold
    for key, path in netlists.items():
        text = Path(path).read_text(errors="replace")
        for net in NETS.values():
            farads, resistors = wiring(text, net)
            if farads <= 0:
                raise PadLoadError(f"{path} holds no capacitance on {net}")
            figures[f"{key}_{net}_netlist_wire_ff"] = femto(farads)
            figures[f"{key}_{net}_resistor_count"] = resistors
            say(f"pad_load: {path} holds {femto(farads):.4g} fF and {resistors} resistors on {net}")

    # AC into each pin at each operating point
    decks = {}
    for point, level in POINTS.items():
        for role, net in NETS.items():
            tags = ["kit", "post", *netlists, *(f"{key}_no_{net}" for key in netlists)]
            instances = [Instance(tag, by_tag[tag], {"core": level, "en": 0.0}) for tag in tags]
            decks[f"ac_{net}_at_{point}"] = (ac_deck(f"capacitance into {net}, c2p at {level:g} V, c2p_en low",
                                                     includes, instances, role), instances, (net, point))

    # Charge with the output driver disabled: c2p over its full swing, c2p_en over a small one
    groups = {"gatedecode": ["kit", "post"], **{key: [key, *(f"{key}_no_{net}" for net in NETS.values())] for key in netlists}}
    for group, tags in groups.items():
        instances = []
        for tag in tags:
            if not tag.endswith("_no_c2p_en"):
                instances.append(Instance(f"{tag}_core", by_tag[tag], {"core": (0.0, CORNER.vdd), "en": 0.0}))
            if not tag.endswith("_no_c2p"):
                instances.append(Instance(f"{tag}_en", by_tag[tag], {"core": 0.0, "en": (0.0, SMALL_SWING)}))
        decks[f"charge_{group}"] = (charge_deck(f"{group}: charge of c2p and c2p_en, output driver disabled",
                                                includes, instances), instances, None)

    # Runs of p2c in the same pool
    p2c = p2c_wiring(netlists, say)
    p2c_runs, places = p2c_decks(netlists, folder)
    results = run_all(folder, {**{name: deck for name, (deck, _, _) in decks.items()}, **p2c_runs}, workers, say)

    ac, charge = {}, {}
    for name, (_, instances, place) in decks.items():
        if place:
            net, point = place
            for (tag, frequency), farads in ac_capacitances(results[name], instances).items():
                ac[(tag, net, point, frequency)] = farads
        else:
            for (tag, role, edge), farads in charge_capacitances(results[name], instances).items():
                charge[(tag.rsplit("_", 1)[0], NETS[role], edge)] = farads

    # Figures of the bare sg13g2_GateDecode
    first, second = FREQUENCIES
    for net in NETS.values():
        for tag, name in (("kit", "gatedecode"), ("post", "gatedecode_post")):
            for point in POINTS:
                figures[f"{name}_{net}_at_{point}_ff"] = femto(ac[(tag, net, point, first)])
            for edge in ("rise", "fall"):
                figures[f"{name}_{net}_charge_{edge}_ff"] = femto(charge[(tag, net, edge)])

    # Figures of each pad: the wire is the pad less the pad without the wire's capacitors
    for key in netlists:
        for net in NETS.values():
            bare = f"{key}_no_{net}"
            for point in POINTS:
                pad = ac[(key, net, point, first)]
                figures[f"{key}_{net}_at_{point}_ff"] = femto(pad)
                figures[f"{key}_{net}_devices_at_{point}_ff"] = femto(ac[(bare, net, point, first)])
                figures[f"{key}_{net}_wire_at_{point}_ff"] = femto(pad - ac[(bare, net, point, first)])
                figures[f"{key}_{net}_wire_at_{point}_{hertz(second)}_ff"] = femto(ac[(key, net, point, second)]
                                                                        - ac[(bare, net, point, second)])
                figures[f"{key}_{net}_kit_difference_at_{point}_ff"] = femto(pad - ac[("kit", net, point, first)])
            for edge in ("rise", "fall"):
                pad = charge[(key, net, edge)]
                figures[f"{key}_{net}_charge_{edge}_ff"] = femto(pad)
                figures[f"{key}_{net}_wire_charge_{edge}_ff"] = femto(pad - charge[(bare, net, edge)])
                figures[f"{key}_{net}_kit_difference_charge_{edge}_ff"] = femto(pad - charge[("kit", net, edge)])
            figures[f"{key}_{net}_wire_ff"] = figures[f"{key}_{net}_wire_at_c2p_low_ff"]
            check_spread(key, net, figures)
    p2c = p2c_figures(netlists, results, places, p2c)

    # Totals of a deck: the kit's sg13g2_GateDecode and the wire as one capacitor to VSS
    decks = {}
    for key in netlists:
        extra = {role: figures[f"{key}_{net}_wire_ff"] * 1e-15 for role, net in NETS.items()}
        ramp = (0.0, CORNER.vdd)
        cases = {"together": {"core": ramp, "en": ramp}}
        for other, level in (("other_low", 0.0), ("other_high", CORNER.vdd)):
            cases[f"core_{other}"] = {"core": ramp, "en": level}
            cases[f"en_{other}"] = {"core": level, "en": ramp}
        instances = [Instance(f"{key}_{case}", by_tag["kit"], levels, extra) for case, levels in cases.items()]
        decks[f"deck_{key}"] = (charge_deck(f"{key}: sg13g2_GateDecode and the wire of each pin", includes[:1], instances),
                                instances)
    results = run_all(folder, {name: deck for name, (deck, _) in decks.items()}, workers, say)
    for key in netlists:
        found = charge_capacitances(results[f"deck_{key}"], decks[f"deck_{key}"][1])
        for role, net in NETS.items():
            for edge in ("rise", "fall"):
                figures[f"{key}_deck_{net}_{edge}_together_ff"] = femto(found[(f"{key}_together", role, edge)])
                for other in ("other_low", "other_high"):
                    figures[f"{key}_deck_{net}_{edge}_{other}_ff"] = femto(found[(f"{key}_{role}_{other}", role, edge)])
    figures.update(p2c)
    return figures


def p2c_wiring(netlists, say=print):
    """The figures of the wire of p2c that the netlists hold."""
    figures = {}
    for key, path in netlists.items():
        farads, resistors = wiring(Path(path).read_text(errors="replace"), OUTPUT)
        if farads <= 0:
            raise PadLoadError(f"{path} holds no capacitance on {OUTPUT}")
        figures[f"{key}_{OUTPUT}_netlist_wire_ff"] = femto(farads)
        figures[f"{key}_{OUTPUT}_resistor_count"] = resistors
        say(f"pad_load: {path} holds {femto(farads):.4g} fF and {resistors} resistors on {OUTPUT}")
    return figures


def p2c_decks(netlists, folder, cells=PADS):
    """({run name: (deck, measures)}, {run name: receivers}) of the runs of p2c."""
    by_tag, includes = receivers(netlists, folder, cells)
    decks, places = {}, {}

    # AC into p2c at each level of the pad pin
    for point, level in PAD_POINTS.items():
        tags = ["leveldown", "leveldown_post", *netlists, *(f"{key}_no_{OUTPUT}" for key in netlists)]
        group = [Receiver(tag, *by_tag[tag], level) for tag in tags]
        name = f"ac_{OUTPUT}_at_{point}"
        decks[name] = p2c_ac_deck(f"capacitance of {OUTPUT}, pad pin at {level:g} V, c2p and c2p_en low", includes, group)
        places[name] = group

    # Charge of the wire alone, the pad pin held at each level
    for key in netlists:
        group = [Receiver(f"{key}_{point}", *by_tag[f"{key}_probed"], level, probed=True)
                 for point, level in PAD_POINTS.items()]
        name = f"charge_{OUTPUT}_{key}"
        decks[name] = wire_charge_deck(f"{key}: charge of the wire of {OUTPUT}, pad pin held", includes, group)
        places[name] = group
    return decks, places


def p2c_figures(netlists, results, places, figures):
    """A copy of figures with every figure of p2c from the runs added, in fF; a pad past SPREAD_PCT stops it."""
    figures = dict(figures)
    ac = {}
    for point in PAD_POINTS:
        name = f"ac_{OUTPUT}_at_{point}"
        for (tag, frequency), farads in ac_capacitances(results[name], places[name]).items():
            ac[(tag, point, frequency)] = farads

    # Figures of the bare sg13g2_LevelDown
    first, second = FREQUENCIES
    for tag in ("leveldown", "leveldown_post"):
        for point in PAD_POINTS:
            figures[f"{tag}_{OUTPUT}_at_{point}_ff"] = femto(ac[(tag, point, first)])

    # Figures of each pad: AC of the pad less the pad without the wire, and charge through the probe
    for key in netlists:
        bare = f"{key}_no_{OUTPUT}"
        for point in PAD_POINTS:
            pad = ac[(key, point, first)]
            figures[f"{key}_{OUTPUT}_at_{point}_ff"] = femto(pad)
            figures[f"{key}_{OUTPUT}_devices_at_{point}_ff"] = femto(ac[(bare, point, first)])
            figures[f"{key}_{OUTPUT}_wire_at_{point}_ff"] = femto(pad - ac[(bare, point, first)])
            figures[f"{key}_{OUTPUT}_wire_at_{point}_{hertz(second)}_ff"] = femto(ac[(key, point, second)]
                                                                        - ac[(bare, point, second)])
            figures[f"{key}_{OUTPUT}_kit_difference_at_{point}_ff"] = femto(pad - ac[("leveldown", point, first)])
        name = f"charge_{OUTPUT}_{key}"
        charges = wire_charges(results[name], places[name])
        for point in PAD_POINTS:
            for edge in ("rise", "fall"):
                figures[f"{key}_{OUTPUT}_wire_charge_{point}_{edge}_ff"] = femto(charges[(f"{key}_{point}", edge)])
        figures[f"{key}_{OUTPUT}_wire_ff"] = figures[f"{key}_{OUTPUT}_wire_at_pad_low_ff"]
        check_spread(key, OUTPUT, figures, "pad_low")
    return figures


def measure_p2c(netlists, folder, workers, say=print, cells=PADS):
    """Every figure of p2c in fF, by name, for netlists whose subcircuits cells names."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    figures = p2c_wiring(netlists, say)
    decks, places = p2c_decks(netlists, folder, cells)
    results = run_all(folder, decks, workers, say)
    return p2c_figures(netlists, results, places, figures)


def check_spread(key, net, figures, point="c2p_low"):
    """Stop when a wire figure of net lies more than SPREAD_PCT from the AC figure at point."""
    reference = figures[f"{key}_{net}_wire_at_{point}_ff"]
    if reference <= 0:
        raise PadLoadError(f"{key}_{net}_wire_at_{point}_ff is {reference:.4g} fF, so no spread can be taken")
    others = [name for name in figures if name.startswith(f"{key}_{net}_wire_") and name != f"{key}_{net}_wire_at_{point}_ff"]
    others.append(f"{key}_{net}_netlist_wire_ff")
    for name in others:
        spread = abs(figures[name] - reference) / abs(reference) * 100
        if spread > SPREAD_PCT:
            raise PadLoadError(f"{name} is {figures[name]:.4g} fF, {spread:.1f}% from the AC figure"
                               f" {reference:.4g} fF, more than {SPREAD_PCT:g}%")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m driverslice.characterise.pad_load")
    parser.add_argument("--workers", type=int, help="ngspice runs and signoff cores at once (default: the cores of this process)")
    args = parser.parse_args(argv)
    workers = len(os.sched_getaffinity(0)) if args.workers is None else args.workers
    if workers < 1:
        parser.error("--workers must be 1 or more")

    def say(text):
        print(text, file=sys.stderr, flush=True)

    try:
        if shutil.which("ngspice") is None:
            raise PadLoadError("ngspice is not on PATH")
        netlists = extract(workers, say)
        figures = measure(netlists, ROOT / FOLDER / "runs", workers, say)
    except (PadLoadError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
