# Slice template
from dataclasses import dataclass, field

from driverslice import pads as pad_reader
from driverslice.geometry import cut_edges, snap, snap_up
from driverslice.primitives import rail_via_stack, single_tap_size, tap_strip, via_pad_size
from driverslice.rules import via_to_rail_keepout

TRACK = 0.42
MAX_TRACKS = 24

# Slice layer, pad layer (GDS layer and datatype), governing rule.
# A pad NWell is taken as another net (NW.b1) because the kit's netlist is not read.
PAD_PAIRS = (
    ("nwell", (31, 0), "NW.b1"),
    ("nwell", (1, 0), "NW.d"),
    ("ptap", (31, 0), "NW.f"),
    ("nactiv", (31, 0), "NW.d"),
    ("activ", (1, 0), "Act.b"),
    ("activ", (5, 0), "Gat.d"),
    ("psd", (14, 0), "pSD.b"),
    ("psd", (1, 0), "pSD.d"),
    ("gatpoly", (5, 0), "Gat.b"),
    ("gatpoly", (1, 0), "Gat.d"),
    ("cont", (6, 0), "Cnt.b"),
    ("metal1", (8, 0), "M1.e"),
    ("metal2", (10, 0), "M2.e"),
    ("metal3", (30, 0), "M3.e"),
    ("via1", (19, 0), "V1.b"),
    ("via2", (29, 0), "V2.b"),
)

# Rule whose half sets the setback between two slices of the library.
STACK_RULES = {
    "nwell": "NW.b1", "ptap": "Act.b", "nactiv": "Act.b", "activ": "Act.b",
    "psd": "pSD.b", "gatpoly": "Gat.b", "cont": "Cnt.b", "metal1": "M1.e",
    "metal2": "M2.e", "metal3": "M3.e", "via1": "V1.b", "via2": "V2.b",
}

# Rule whose half sets the setback at the left and right edges.
SIDE_RULES = {
    "nwell": "NW.b", "psd": "pSD.b", "activ": "Act.b", "gatpoly": "Gat.b",
    "cont": "Cnt.b", "metal1": "M1.e", "metal2": "M2.e", "via1": "V1.b", "via2": "V2.b",
}

SPINE_WIDTH = 1.0
SPINE_CENTRES = {"VSS": 10.0, "VDD": 70.0}
RAIL_VIA_PITCH = 2.0
VIA_ROWS = 2


class TemplateError(Exception):
    pass


@dataclass
class Setback:
    value: float
    rule: str
    source: str


@dataclass
class Template:
    rules: object
    pads: object
    nmos_row: float = 1.0
    pmos_row: float = 1.5
    width: float = 0.0
    height: float = 0.0
    tracks: int = 0
    edge: dict = field(default_factory=dict)
    side: dict = field(default_factory=dict)
    y: dict = field(default_factory=dict)
    columns: dict = field(default_factory=dict)
    keepout: float = 0.0

    def __post_init__(self):
        self.width = self.pads.pitch
        self.columns = dict(self.pads.columns)
        self.keepout = via_to_rail_keepout(self.rules)
        self.edge = edge_setbacks(self.rules, self.pads.edges)
        self.side = side_setbacks(self.rules)
        self._stack_rows()

    def _stack_rows(self):
        r = self.rules
        s = {name: item.value for name, item in self.edge.items()}
        y = self.y
        tap = snap(r["Cnt.a"] + 2 * r["Cnt.c"])

        # VSS rail and ptap at the pad edge
        y["ptap"] = max(s["ptap"], s["activ"])
        y["ptap_top"] = snap(y["ptap"] + tap)
        y["vss_bottom"] = s["metal1"]
        y["vss_top"] = snap(y["ptap_top"] - r["Cnt.c"] + r["M1.c1"])
        pad_height = via_pad_size(r, VIA_ROWS)[1]
        if y["vss_top"] - y["vss_bottom"] < pad_height:
            y["vss_top"] = snap(y["vss_bottom"] + pad_height)

        # nmos row above the ptap, clear of its implant, its Activ and the rail
        y["nmos"] = max(snap(y["ptap_top"] + r["Act.b"]),
                        snap(y["ptap_top"] + r["pSD.c1"] + r["pSD.d"]),
                        snap(y["ptap_top"] + r["Gat.d"] + r["Gat.c"]),
                        snap(y["vss_top"] + r["M1.e"] - r["Cnt.c"] + r["M1.c1"]))
        y["nmos_top"] = snap(y["nmos"] + self.nmos_row)

        # Lowest nmos gate edge, clear of the ptap implant by pSD.j
        y["nmos_gate"] = max(y["nmos"], snap(y["ptap_top"] + r["pSD.c1"] + r["pSD.j"]))

        # Gate bar between the rows
        y["bar"] = snap(y["nmos_top"] + r["Gat.c"])
        y["bar_top"] = snap(y["bar"] + r["Cnt.a"] + 2 * r["Cnt.d"])

        # pmos row in the NWell
        y["pmos"] = max(snap(y["bar_top"] + r["Gat.c"]),
                        snap(y["nmos_top"] + r["NW.d"] + r["NW.c"]),
                        snap(y["nmos_top"] + 2 * max(r["pSD.j"], r["pSD.d"], r["pSD.i"])))
        y["pmos_top"] = snap(y["pmos"] + self.pmos_row)
        y["nwell"] = snap(y["pmos"] - r["NW.c"])

        # ntap and VDD rail under the top edge
        psd_top = snap(y["pmos_top"] + max(r["pSD.c"], r["pSD.i"]))
        y["ntap"] = max(snap(y["pmos_top"] + r["Act.b"]),
                        snap(psd_top + r["pSD.d1"]),
                        snap(y["pmos_top"] + r["Gat.c"] + r["Gat.d"]))
        y["ntap_top"] = snap(y["ntap"] + tap)
        y["nwell_top"] = snap(y["ntap_top"] + r["NW.e"])
        y["vdd_bottom"] = snap(y["ntap"] + r["Cnt.c"] - r["M1.c1"])

        need = max(snap(y["nwell_top"] + s["nwell"]),
                   snap(y["vdd_bottom"] + pad_height + s["metal1"]))
        self.tracks = int(snap_up(need / TRACK, 1.0) + 1e-9)
        if self.tracks > MAX_TRACKS:
            raise TemplateError(f"the slice needs {self.tracks} tracks, more than {MAX_TRACKS}")
        self.height = snap(self.tracks * TRACK)
        y["vdd_top"] = snap(self.height - s["metal1"])

        # Straps over the rails, inside the Metal3 setback
        y["vss_strap"] = max(y["vss_bottom"], s["metal3"])
        y["vss_strap_top"] = y["vss_top"]
        y["vdd_strap"] = y["vdd_bottom"]
        y["vdd_strap_top"] = min(y["vdd_top"], snap(self.height - s["metal3"]))

    def widest(self, device):
        """Widest finger that a device row holds."""
        if device == "sg13_lv_nmos":
            return snap(self.y["nmos_top"] - self.y["nmos_gate"])
        return self.pmos_row

    def rail(self, net):
        key = net.lower()
        return self.y[f"{key}_bottom"], self.y[f"{key}_top"]

    def strap(self, net):
        key = net.lower()
        return self.y[f"{key}_strap"], self.y[f"{key}_strap_top"]

    def column_box(self, name):
        centre, width = self.columns[name]
        return snap(centre - width / 2), snap(centre + width / 2)

    def spine_box(self, net):
        centre = SPINE_CENTRES[net]
        return snap(centre - SPINE_WIDTH / 2), snap(centre + SPINE_WIDTH / 2)

    def rail_via_sites(self):
        """x centres of the rail via stacks, clear of every pin column."""
        pad_width = via_pad_size(self.rules, VIA_ROWS)[0]
        margin = self.side["metal2"].value + pad_width / 2
        sites = []
        x = snap(margin + RAIL_VIA_PITCH / 2)
        while x + pad_width / 2 <= self.width - margin:
            clear = True
            for name in self.columns:
                left, right = self.column_box(name)
                if x + pad_width / 2 + self.rules["M2.b"] > left and x - pad_width / 2 - self.rules["M2.b"] < right:
                    clear = False
            if clear:
                sites.append(x)
            x = snap(x + RAIL_VIA_PITCH)
        return sites


def edge_setbacks(rules, edges):
    """Setback of each slice layer from the lower edge, and the same from the upper one."""
    result = {}
    for layer, rule in STACK_RULES.items():
        result[layer] = Setback(snap_up(rules[rule] / 2), rule, "half the rule between two slices")
    for layer, pad_layer, rule in PAD_PAIRS:
        for shape in edges:
            if shape.layer != pad_layer:
                continue
            need = snap_up(shape.box[3] + rules[rule])
            if need > result[layer].value:
                result[layer] = Setback(need, rule, f"{shape.pad} {pad_layer[0]}/{pad_layer[1]} to y = {shape.box[3]}")
    return result


def side_setbacks(rules):
    result = {layer: Setback(snap_up(rules[rule] / 2), rule, "half the rule") for layer, rule in SIDE_RULES.items()}
    result["ntap"] = Setback(snap(result["nwell"].value + rules["NW.e"]), "NW.e", "inside the NWell setback")
    result["ptap"] = Setback(max(result["activ"].value, snap(result["psd"].value + rules["pSD.c1"])),
                             "pSD.c1", "inside the pSD setback")
    return result


NTAP_STYLES = ("strip", "row", "contact")


def draw_template(drawing, template, feedthroughs=(), labels=True, ntap="strip"):
    """Rails, straps, spines, taps, NWell and the full-height pin columns named.

    ntap "strip" draws the NWell over the pmos row and the ntap strip, "row"
    over the ntap strip alone, and "contact" over a single-contact ntap.
    """
    if ntap not in NTAP_STYLES:
        raise TemplateError(f"unknown ntap {ntap}; expected one of {', '.join(NTAP_STYLES)}")
    t = template
    r = t.rules
    w = t.width

    # Rails and straps, edge to edge
    for net in ("VSS", "VDD"):
        bottom, top = t.rail(net)
        drawing.box("metal1", 0, bottom, w, top)
        bottom, top = t.strap(net)
        drawing.box("metal3", 0, bottom, w, top)
        if labels:
            drawing.box("metal3_pin", 0, bottom, w, top)
            drawing.label("metal3_text", net, snap(w / 2), snap((bottom + top) / 2))

    # Taps and NWell
    ptap = t.side["ptap"].value
    tap_strip(drawing, r, "ptap1", ptap, snap(w - ptap), t.y["ptap"])
    if ntap == "contact":
        draw_single_ntap(drawing, t)
    else:
        side = t.side["ntap"].value
        tap_strip(drawing, r, "ntap1", side, snap(w - side), t.y["ntap"])
        nwell = t.side["nwell"].value
        bottom = t.y["nwell"] if ntap == "strip" else snap(t.y["ntap"] - r["NW.e"])
        drawing.box("nwell", nwell, bottom, snap(w - nwell), t.y["nwell_top"])

    # Rail via stacks
    for net in ("VSS", "VDD"):
        bottom, top = t.rail(net)
        for x in t.rail_via_sites():
            rail_via_stack(drawing, r, x, snap((bottom + top) / 2), "metal3", VIA_ROWS)

    # Spines, each tied to its own strap
    for net in ("VSS", "VDD"):
        left, right = t.spine_box(net)
        drawing.box("metal4", left, 0, right, t.height)
        bottom, top = t.strap(net)
        size = r["V3.a"]
        enclosure = r["V3.c1"]
        for x in cut_edges(left + enclosure, right - enclosure, size, r["V3.b"]):
            for yy in cut_edges(bottom + enclosure, top - enclosure, size, r["V3.b"]):
                drawing.box("via3", x, yy, x + size, yy + size)

    # Feedthrough columns
    for name in feedthroughs:
        pin_column(drawing, t, name, name, 0, t.height, labels)


def draw_single_ntap(drawing, template):
    """One-contact ntap at the middle of the VDD rail, in the least NWell that the rules allow."""
    t = template
    r = t.rules
    width, height = single_tap_size(r)

    # Keep the NWell's top edge where the strip's is
    left = snap(t.width / 2 - width / 2)
    right = snap(left + width)
    bottom = snap(t.y["ntap_top"] - height)
    tap_strip(drawing, r, "ntap1", left, right, bottom, t.y["ntap_top"])
    drawing.box("nwell", snap(left - r["NW.e"]), snap(bottom - r["NW.e"]),
                snap(right + r["NW.e"]), t.y["nwell_top"])


def pin_column(drawing, template, column, net, bottom, top, labels=True):
    left, right = template.column_box(column)
    drawing.box("metal2", left, bottom, right, top)
    if labels:
        drawing.box("metal2_pin", left, bottom, right, top)
        drawing.label("metal2_text", net, snap((left + right) / 2), snap((bottom + top) / 2))


def build_template(rules, pad="sg13g2_IOPadInOut4mA", kit_name=None):
    return Template(rules, pad_reader.read_pads(pad, kit_name))
