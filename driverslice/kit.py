# Kit paths and layers
import os
import re

KIT = "ihp-sg13g2"

KIT_LIBRARIES = ("sg13g2_stdcell", "sg13g2_io", "sg13g2_pr", "sg13g2_sram")


class KitError(Exception):
    pass


def kit_root(kit=None):
    kit = kit or KIT
    if kit != KIT:
        raise KitError(f"kit {kit!r} is not supported; driverslice is drawn for {KIT}")
    base = os.environ.get("PDK_ROOT")
    if not base:
        raise KitError("PDK_ROOT is not set")
    root = os.path.join(base, kit)
    if not os.path.isdir(root):
        raise KitError(f"kit {kit} not found under {base}")
    return root


def kit_file(*parts, kit=None):
    path = os.path.join(kit_root(kit), *parts)
    if not os.path.exists(path):
        raise KitError(f"kit file missing: {path}")
    return path


def io_lef(kit=None):
    return kit_file("libs.ref", "sg13g2_io", "lef", "sg13g2_io.lef", kit=kit)


def io_gds(kit=None):
    return kit_file("libs.ref", "sg13g2_io", "gds", "sg13g2_io.gds", kit=kit)


def library_gds(library, kit=None):
    return kit_file("libs.ref", library, "gds", f"{library}.gds", kit=kit)


# The .map beside it lists only the routing layers, so the front-end layers
# are read from the layer properties file, which names every layer.
def layer_table(kit=None):
    path = kit_file("libs.tech", "klayout", "tech", "sg13g2.lyp", kit=kit)
    with open(path) as handle:
        text = handle.read()
    table = {}
    for name, source in re.findall(r"<name>([^<]+)</name>\s*<source>(\d+/\d+)", text):
        layer, datatype = source.split("/")
        table[name] = (int(layer), int(datatype))
    if not table:
        raise KitError(f"no layers read from {path}")
    return table


LAYER_NAMES = {
    "activ": "Activ.drawing",
    "gatpoly": "GatPoly.drawing",
    "cont": "Cont.drawing",
    "nwell": "NWell.drawing",
    "psd": "pSD.drawing",
    "metal1": "Metal1.drawing",
    "metal1_pin": "Metal1.pin",
    "metal1_text": "Metal1.text",
    "via1": "Via1.drawing",
    "metal2": "Metal2.drawing",
    "metal2_pin": "Metal2.pin",
    "metal2_text": "Metal2.text",
    "via2": "Via2.drawing",
    "metal3": "Metal3.drawing",
    "metal3_pin": "Metal3.pin",
    "metal3_text": "Metal3.text",
    "via3": "Via3.drawing",
    "metal4": "Metal4.drawing",
    "metal4_pin": "Metal4.pin",
    "metal4_text": "Metal4.text",
    "diode": "Recog.diode",
    "boundary": "prBoundary.boundary",
}


def layers(kit=None):
    table = layer_table(kit)
    missing = [name for name in LAYER_NAMES.values() if name not in table]
    if missing:
        raise KitError("layers missing from the kit's layer table: " + ", ".join(missing))
    return {key: table[name] for key, name in LAYER_NAMES.items()}
