# Rule table
import json
import os

from driverslice.kit import kit_root


class RuleError(Exception):
    pass


# Rule name: (key in the deck's JSON file, section of the SG13G2 Layout Rules).
# Metal2 to Metal4 and Via2 to Via3 share the Mn and Vn entries of the deck.
# The deck's file has no Mn.c1, so a Metal(n) landing on Via(n-1) takes the
# endcap of the via above it (Vn.c1), which the Layout Rules give as the same 0.05 um.
TABLE = {
    "grid": ("grid", "3.1 Grid Rules"),
    "NW.b": ("NW_b", "5.1 NWell"),
    "NW.b1": ("NW_b1", "5.1 NWell"),
    "NW.c": ("NW_c", "5.1 NWell"),
    "NW.d": ("NW_d", "5.1 NWell"),
    "NW.e": ("NW_e", "5.1 NWell"),
    "NW.f": ("NW_f", "5.1 NWell"),
    "Act.a": ("Act_a", "5.5 Activ"),
    "Act.b": ("Act_b", "5.5 Activ"),
    "Act.c": ("Act_c", "5.5 Activ"),
    "Act.d": ("Act_d", "5.5 Activ"),
    "Gat.a": ("Gat_a", "5.8 GatPoly"),
    "Gat.b": ("Gat_b", "5.8 GatPoly"),
    "Gat.c": ("Gat_c", "5.8 GatPoly"),
    "Gat.d": ("Gat_d", "5.8 GatPoly"),
    "pSD.b": ("pSD_b", "5.10 pSD"),
    "pSD.c": ("pSD_c", "5.10 pSD"),
    "pSD.c1": ("pSD_c1", "5.10 pSD"),
    "pSD.d": ("pSD_d", "5.10 pSD"),
    "pSD.d1": ("pSD_d1", "5.10 pSD"),
    "pSD.i": ("pSD_i", "5.10 pSD"),
    "pSD.j": ("pSD_j", "5.10 pSD"),
    "Cnt.a": ("Cnt_a", "5.14 Cont"),
    "Cnt.b": ("Cnt_b", "5.14 Cont"),
    "Cnt.c": ("Cnt_c", "5.14 Cont"),
    "Cnt.d": ("Cnt_d", "5.14 Cont"),
    "Cnt.e": ("Cnt_e", "5.14 Cont"),
    "Cnt.f": ("Cnt_f", "5.14 Cont"),
    "M1.a": ("M1_a", "5.16 Metal1"),
    "M1.b": ("M1_b", "5.16 Metal1"),
    "M1.c1": ("M1_c1", "5.16 Metal1"),
    "M1.d": ("M1_d", "5.16 Metal1"),
    "M1.e": ("M1_e", "5.16 Metal1"),
    "M2.a": ("Mn_a", "5.17 Metal(n=2-5)"),
    "M2.b": ("Mn_b", "5.17 Metal(n=2-5)"),
    "M2.c": ("Mn_c", "5.17 Metal(n=2-5)"),
    "M2.d": ("Mn_d", "5.17 Metal(n=2-5)"),
    "M2.e": ("Mn_e", "5.17 Metal(n=2-5)"),
    "M3.a": ("Mn_a", "5.17 Metal(n=2-5)"),
    "M3.b": ("Mn_b", "5.17 Metal(n=2-5)"),
    "M3.c": ("Mn_c", "5.17 Metal(n=2-5)"),
    "M3.e": ("Mn_e", "5.17 Metal(n=2-5)"),
    "M4.a": ("Mn_a", "5.17 Metal(n=2-5)"),
    "M4.b": ("Mn_b", "5.17 Metal(n=2-5)"),
    "M4.c": ("Mn_c", "5.17 Metal(n=2-5)"),
    "V1.a": ("V1_a", "5.19 Via1"),
    "V1.b": ("V1_b", "5.19 Via1"),
    "V1.c": ("V1_c", "5.19 Via1"),
    "V1.c1": ("V1_c1", "5.19 Via1"),
    "V2.a": ("Vn_a", "5.20 Via(n=2-4)"),
    "V2.b": ("Vn_b", "5.20 Via(n=2-4)"),
    "V2.c": ("Vn_c", "5.20 Via(n=2-4)"),
    "V2.c1": ("Vn_c1", "5.20 Via(n=2-4)"),
    "V3.a": ("Vn_a", "5.20 Via(n=2-4)"),
    "V3.b": ("Vn_b", "5.20 Via(n=2-4)"),
    "V3.c": ("Vn_c", "5.20 Via(n=2-4)"),
    "V3.c1": ("Vn_c1", "5.20 Via(n=2-4)"),
    "LU.d": ("LU_d", "7.2 Latch-up Guidelines"),
}


def deck_json_path(kit=None):
    return os.path.join(kit_root(kit), "libs.tech", "klayout", "tech", "drc",
                        "rule_decks", "sg13g2_tech_default.json")


class Rules:
    def __init__(self, values, source):
        self.values = values
        self.source = source

    def __getitem__(self, name):
        return self.values[name]

    def section(self, name):
        return TABLE[name][1]

    def snap_up(self, value):
        grid = self.values["grid"]
        steps = value / grid
        whole = round(steps)
        if abs(steps - whole) > 1e-6 and whole < steps:
            whole += 1
        return round(whole * grid, 6)


def load_rules(path=None, table=TABLE):
    path = path or deck_json_path()
    if not os.path.isfile(path):
        raise RuleError(f"rule file not found: {path}")
    try:
        with open(path) as handle:
            data = json.load(handle)
    except (ValueError, UnicodeDecodeError) as error:
        raise RuleError(f"rule file {path} cannot be parsed: {error}") from None
    if not isinstance(data, dict) or not isinstance(data.get("drc_rules"), dict):
        raise RuleError(f"rule file {path} has no drc_rules table")
    deck = data["drc_rules"]

    # Take every value from the deck, never a default
    values = {}
    for name, (key, _section) in table.items():
        if key not in deck:
            raise RuleError(f"rule {name} ({key}) is missing from {path}")
        try:
            values[name] = float(deck[key])
        except (TypeError, ValueError):
            raise RuleError(f"rule {name} ({key}) in {path} is not a number: {deck[key]!r}") from None
    return Rules(values, path)


def via_to_rail_keepout(rules):
    """Closest edge of a signal Via1 to a rail edge, on Metal1 and Metal2 alike.

    The via's metal reaches past the cut by the end enclosure, and that metal
    must keep the rail's spacing from the rail on both layers.
    """
    on_metal1 = rules["M1.b"] + rules["V1.c1"]
    on_metal2 = rules["M2.b"] + rules["V2.c1"]
    return rules.snap_up(max(on_metal1, on_metal2))
