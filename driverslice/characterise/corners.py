# Corners and model headers
from dataclasses import dataclass

from driverslice.kit import kit_file


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temperature: float
    resistors: str
    capacitors: str
    iovdd: float


# iovdd is the pads' own supply, as the kit's sg13g2_io Liberty files name it
CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 25, "typ", "typ", 3.3),
    "ss": Corner("ss", "ss", 1.08, 125, "wcs", "wcs", 3.0),
    "ff": Corner("ff", "ff", 1.32, -40, "bcs", "bcs", 3.6),
    "sf": Corner("sf", "sf", 1.20, 25, "typ", "typ", 3.3),
    "fs": Corner("fs", "fs", 1.20, 25, "typ", "typ", 3.3),
}


def header(corner):
    """Model sections, seed, temperature and supply, the lines that open signoff's decks at this corner."""
    folder = kit_file("libs.tech", "ngspice", "models")

    # Use dio_tt for sf and fs, since the diode library has no skewed section
    diodes = corner.process if corner.process in ("ss", "ff") else "tt"
    sections = [
        ("cornerMOSlv.lib", f"mos_{corner.process}"),
        ("cornerMOShv.lib", f"mos_{corner.process}"),
        ("cornerRES.lib", f"res_{corner.resistors}"),
        ("cornerCAP.lib", f"cap_{corner.capacitors}"),
        ("cornerHBT.lib", "hbt_typ"),
        ("cornerDIO.lib", f"dio_{diodes}"),
    ]
    lines = [f".lib {folder}/{library} {section}" for library, section in sections]
    lines += [
        f".include {folder}/sg13g2_bondpad.lib",
        ".option seed=1",
        f".temp {corner.temperature:g}",
        f".param vdd={corner.vdd:g}",
    ]
    return "\n".join(lines) + "\n"
