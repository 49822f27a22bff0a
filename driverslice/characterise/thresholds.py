# Delay and slew thresholds of the kit
import re

from driverslice.characterise import CharacteriseError
from driverslice.kit import kit_file

EDGES = ("rise", "fall")
NAMES = tuple(f"{kind}_threshold_pct_{edge}" for kind in ("input", "output", "slew_lower", "slew_upper") for edge in EDGES)
NAMES += ("slew_derate_from_library",)


def stdcell_liberty():
    return kit_file("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")


def read_thresholds(path=None):
    """{attribute: value} from the library header of the kit's typical stdcell Liberty."""
    path = path or stdcell_liberty()
    with open(path) as handle:
        text = handle.read()
    header = re.split(r"\n\s*cell\s*\(", text, maxsplit=1)[0]
    found = {}
    for name in NAMES:
        match = re.search(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", header, re.M)
        if not match:
            raise CharacteriseError(f"{path} states no {name}")
        found[name] = float(match.group(1))
    for edge in EDGES:
        if not 0 <= found[f"slew_lower_threshold_pct_{edge}"] < found[f"slew_upper_threshold_pct_{edge}"] <= 100:
            raise CharacteriseError(f"{path}: the {edge} slew thresholds are not a rising pair within 0 to 100")
    return found


def ramp_time(transition, thresholds, edge):
    """Time of a straight 0 to 100% input ramp with this table transition."""
    span = thresholds[f"slew_upper_threshold_pct_{edge}"] - thresholds[f"slew_lower_threshold_pct_{edge}"]
    return transition * thresholds["slew_derate_from_library"] * 100 / span
