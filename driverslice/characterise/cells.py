# Functions and arcs of the slices
import os
import re
from dataclasses import dataclass, field

from driverslice.characterise import CharacteriseError

SUPPLIES = ("VDD", "VSS")


@dataclass
class Arc:
    related: str
    pin: str
    sense: str
    sides: list = field(default_factory=lambda: [{}])

    @property
    def name(self):
        return f"{self.related}->{self.pin}"


# A side state holds the other logic inputs where the related pin switches
# the output. Inputs that no side state names, feedthroughs among them, stay at 0.
INVERTER = {
    "functions": {"Y": "!A"},
    "arcs": [Arc("A", "Y", "negative_unate")],
}
NAND2 = {
    "functions": {"Y": "!(A & B)"},
    "arcs": [
        Arc("A", "Y", "negative_unate", [{"B": 1}]),
        Arc("B", "Y", "negative_unate", [{"A": 1}]),
    ],
}
BUFFER_PAIR = {
    "functions": {"Y": "A", "EN": "OE"},
    "arcs": [Arc("A", "Y", "positive_unate"), Arc("OE", "EN", "positive_unate")],
}
# drivers names an input that a pad circuit drives in use, so that its
# capacitance is taken as that circuit sees it
BUFFER = {
    "functions": {"Z": "PAD"},
    "arcs": [Arc("PAD", "Z", "positive_unate")],
    "drivers": {"PAD": "sg13g2_LevelDown"},
}
CELLS = {
    "slice_inv_x2": INVERTER,
    "slice_inv_x4": INVERTER,
    "slice_inv_x8": INVERTER,
    "slice_nand2_x2": NAND2,
    "slice_nand2_x4": NAND2,
    "slice_oen": BUFFER_PAIR,
    "slice_rxbuf": BUFFER,
    "slice_tap": {"functions": {}, "arcs": []},
    "slice_rail": {"functions": {}, "arcs": []},
    "slice_decap": {"functions": {}, "arcs": []},
    "slice_esd2": {"functions": {}, "arcs": [], "directions": {"padres": "inout"}},
}


@dataclass
class Cell:
    name: str
    netlist: str
    subckt: str
    ports: list
    functions: dict
    arcs: list
    drivers: dict = field(default_factory=dict)
    directions: dict = field(default_factory=dict)

    @property
    def outputs(self):
        return [port for port in self.ports if port in self.functions]

    @property
    def inputs(self):
        return [port for port in self.ports if port not in SUPPLIES and port not in self.functions]

    @property
    def logic_inputs(self):
        """Inputs that some function reads, in port order."""
        named = {word for function in self.functions.values() for word in re.findall(r"[A-Za-z_]\w*", function)}
        return [port for port in self.inputs if port in named]

    def rest_level(self, pin):
        """Level of an input while another input switches: its side level in the arcs, else 0."""
        for arc in self.arcs:
            for side in arc.sides:
                if pin in side:
                    return side[pin]
        return 0


def read_subckt(path):
    """(name, ports) of the first .subckt of a netlist."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise CharacteriseError(f"cannot read the netlist {path}: {error.strerror}") from None
    for line in re.sub(r"\n\+", " ", text).splitlines():
        words = line.split()
        if len(words) > 1 and words[0].lower() == ".subckt":
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            return words[1], ports
    raise CharacteriseError(f"{path} holds no .subckt")


def load_cell(name, netlist):
    if name not in CELLS:
        raise CharacteriseError(f"{name}: no arc table in the characteriser (known: {', '.join(CELLS)})")
    subckt, ports = read_subckt(netlist)
    table = CELLS[name]
    cell = Cell(name, os.path.abspath(netlist), subckt, ports, table["functions"], table["arcs"], table.get("drivers", {}),
                table.get("directions", {}))

    # Check the table against the ports
    needed = set(SUPPLIES) | set(cell.functions) | set(cell.drivers) | set(cell.directions)
    for arc in cell.arcs:
        needed |= {arc.related, arc.pin} | {pin for side in arc.sides for pin in side}
    missing = sorted(needed - set(ports))
    if missing:
        raise CharacteriseError(f"{name}: the netlist {netlist} has no port {', '.join(missing)}")
    return cell
