# Pad LevelDown for transient runs
import re

from driverslice.characterise import CharacteriseError
from driverslice.kit import kit_file

IO_SPICE = ("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")
DIODES = ("libs.tech", "ngspice", "models", "diodes.lib")
LEVEL_DOWN = "sg13g2_LevelDown"
PROTECTION = "sg13g2_SecondaryProtection"
NAME = "leveldown_bench"

# The protection diodes of the kit's LevelDown stop ngspice 45 in every
# transient that takes the pad node from iovdd back to 0 V: about 0.6 ns after
# the fall, the dantenna area diode (transit time 0.7 us, series resistance
# and soft breakdown together) gives "Timestep too small" at any tolerance or
# integration method, with ideal or resistive sources. The IHP Open PDK's
# issue "SG13G2_IOPad ngspice transient trouble with diode instance" is the
# same failure and stands open. The copy here keeps every device of the kit's
# LevelDown and SecondaryProtection and puts in place of each diode its
# depletion capacitance, charge over swing from 0 V to iovdd of reverse bias,
# at the models' nominal temperature. It leaves out the diodes' leakage and
# the charge that ngspice adds by the transit time on reverse bias, about 6%
# of the dantenna's over 0 to 3.3 V.
SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
            "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}


def number(text):
    """A SPICE number with an optional scale suffix."""
    pattern = r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*"
    match = re.fullmatch(pattern, text.strip().lower())
    if match is None:
        raise CharacteriseError(f"{text!r} is not a SPICE number")
    return float(match[1]) * SUFFIXES.get(match[2], 1.0)


def joined(text):
    return re.sub(r"\n\+", " ", text)


def subcircuit(text, name, where):
    """(ports, body lines) of one .subckt in a netlist."""
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s+([^\n]*)\n(.*?)^\.ends", joined(text), re.M | re.S | re.I)
    if match is None:
        raise CharacteriseError(f"{where} has no subcircuit {name}")
    return match[1].split(), [line for line in match[2].splitlines() if line.strip() and not line.startswith("*")]


def parameters(words):
    """{name: value text} of the name=value words."""
    found = {}
    for word in words:
        if "=" in word:
            key, value = word.split("=", 1)
            found[key.lower()] = value
    return found


def models(text, where):
    """{model name: {parameter: value}} of the .MODEL D cards."""
    found = {}
    for match in re.finditer(r"^\.model\s+(\S+)\s+d\s*\(([^)]*)\)", joined(text), re.M | re.I):
        words = re.sub(r"\s*=\s*", "=", match[2]).split()
        found[match[1].lower()] = {key: number(value) for key, value in parameters(words).items()}
    if not found:
        raise CharacteriseError(f"{where} has no diode model")
    return found


def evaluate(expression, values):
    """A .params expression of l and w, as the kit's diode subcircuits write them."""
    text = expression
    for name, value in values.items():
        text = re.sub(rf"\b{name}\b", repr(value), text, flags=re.I)
    text = re.sub(r"(\d+(?:\.\d+)?)([fpnum])\b", lambda match: repr(number(match[0])), text)
    if not re.fullmatch(r"[-+*/(). 0-9e]+", text):
        raise CharacteriseError(f"cannot evaluate {expression!r}")
    return float(eval(text))


def depletion_charge(model, bias):
    """Depletion charge per unit area of a junction at a reverse bias."""
    cj0 = model.get("cj0", model.get("cj", 0.0))
    vj, grading = model.get("vj", 1.0), model.get("m", 0.5)
    return cj0 * vj / (1 - grading) * ((1 + bias / vj) ** (1 - grading) - 1)


def diode_capacitance(diodes_text, device, length, width, swing, where="the kit's diodes.lib"):
    """Charge over swing of a kit diode subcircuit from 0 V to swing of reverse bias, in farads."""
    cards = models(diodes_text, where)
    _, body = subcircuit(diodes_text, device, where)
    values = {"l": length, "w": width}
    for line in body:
        if line.lower().startswith(".param"):
            for key, value in parameters(re.sub(r"\s*=\s*", "=", line).split()[1:]).items():
                values[key] = evaluate(value, values) if key not in ("l", "w") else values[key]
    total = 0.0
    for line in body:
        words = line.split()
        if not words[0].lower().startswith("d"):
            continue
        model = words[3].lower()
        if model not in cards:
            raise CharacteriseError(f"{where}: {device} uses the diode model {words[3]}, which it does not define")
        area = evaluate(parameters(words[4:]).get("area", "1"), values)
        total += area * depletion_charge(cards[model], swing)
    if total <= 0:
        raise CharacteriseError(f"{where}: {device} gives no depletion charge")
    return total / swing


def leveldown(iovdd, kit_name=None):
    """Netlist of NAME: the kit's LevelDown with each protection diode replaced by its capacitance."""
    io_path, diodes_path = kit_file(*IO_SPICE, kit=kit_name), kit_file(*DIODES, kit=kit_name)
    try:
        with open(io_path) as handle:
            io_text = handle.read()
        with open(diodes_path) as handle:
            diodes_text = handle.read()
    except OSError as error:
        raise CharacteriseError(f"cannot read {error.filename}: {error.strerror}") from None
    ports, body = subcircuit(io_text, LEVEL_DOWN, io_path)
    protection_ports, protection = subcircuit(io_text, PROTECTION, io_path)

    lines = [f"* {LEVEL_DOWN} of {io_path}, with each protection diode of its {PROTECTION}",
             f"* as its depletion capacitance from 0 to {iovdd:g} V of reverse bias, from {diodes_path}",
             f".subckt {NAME} {' '.join(ports)}"]
    for line in body:
        words = line.split()
        if words[-1] != PROTECTION:
            lines.append(line)
            continue

        # Inline the protection on the LevelDown's nets
        nets = dict(zip(protection_ports, words[1:-1]))
        for inner in protection:
            parts = inner.split()
            terminals = [word for word in parts[1:] if "=" not in word]
            device, nodes = terminals[-1], [nets.get(node, node) for node in terminals[:-1]]
            sizes = parameters(parts[1:])
            if device.lower() in ("dantenna", "dpantenna"):
                farads = diode_capacitance(diodes_text, device, number(sizes["l"]), number(sizes["w"]), iovdd)
                lines.append(f"C{parts[0][1:]} {nodes[0]} {nodes[1]} {farads:.6g}")
            elif device.startswith("sg13g2_GuardRing"):
                if subcircuit(io_text, device, io_path)[1]:
                    raise CharacteriseError(f"{io_path}: {device} holds devices, which the copy would leave out")
            else:
                lines.append(" ".join([parts[0], *nodes, device, *(word for word in parts[1:] if "=" in word)]))
    lines.append(f".ends {NAME}")
    return "\n".join(lines) + "\n"
