# Pad reader
import re
from dataclasses import dataclass, field

import klayout.db as db

from driverslice import kit

PAD_CLASSES = ("PAD INPUT", "PAD OUTPUT", "PAD INOUT", "PAD POWER")
EDGE_BAND_UM = 2.0
PIN_LAYER = "Metal2"


class PadError(Exception):
    pass


@dataclass
class Macro:
    name: str
    macro_class: str = ""
    size: tuple = None
    pins: dict = field(default_factory=dict)


def parse_lef(path):
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise PadError(f"cannot read LEF {path}: {error}") from None

    macros = {}
    macro = pin = layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.replace(";", " ; ").split()
        if not words:
            continue
        head = words[0]
        try:
            if head == "MACRO":
                macro = Macro(words[1])
                macros[macro.name] = macro
            elif macro is None:
                continue
            elif head == "CLASS" and pin is None:
                macro.macro_class = " ".join(w for w in words[1:] if w != ";")
            elif head == "SIZE":
                macro.size = (float(words[1]), float(words[3]))
            elif head == "PIN":
                pin = words[1]
                macro.pins[pin] = []
            elif head == "LAYER" and pin is not None:
                layer = words[1]
            elif head == "RECT" and pin is not None:
                numbers = [float(w) for w in words[1:5]]
                macro.pins[pin].append((layer, tuple(numbers)))
            elif head == "END" and len(words) > 1:
                if pin is not None and words[1] == pin:
                    pin = layer = None
                elif words[1] == macro.name:
                    macro = pin = layer = None
        except (IndexError, ValueError):
            raise PadError(f"{path}:{number}: cannot parse {raw.strip()!r}") from None

    if not macros:
        raise PadError(f"no MACRO found in {path}")
    for macro in macros.values():
        if macro.size is None:
            raise PadError(f"macro {macro.name} in {path} has no SIZE")
    return macros


def pad_macros(macros):
    return {name: m for name, m in macros.items() if m.macro_class in PAD_CLASSES}


def pad_pitch(macros):
    pads = pad_macros(macros)
    if not pads:
        raise PadError("the LEF holds no pad of class " + ", ".join(PAD_CLASSES))
    widths = {}
    for name, macro in sorted(pads.items()):
        widths.setdefault(macro.size[0], []).append(name)
    if len(widths) != 1:
        listing = "; ".join(f"{w} um: {', '.join(names)}" for w, names in sorted(widths.items()))
        raise PadError(f"the pads disagree on the pitch ({listing})")
    heights = {macro.size[1] for macro in pads.values()}
    if len(heights) != 1:
        raise PadError(f"the pads disagree on their height: {sorted(heights)}")
    return next(iter(widths)), next(iter(heights))


def pin_columns(macros, pad):
    """Centres of the pad's Metal2 pins that reach its core-side edge."""
    if pad not in macros:
        raise PadError(f"pad {pad} is not in the LEF")
    macro = macros[pad]
    top = macro.size[1]
    columns = {}
    for pin, rects in macro.pins.items():
        for layer, (x1, y1, x2, y2) in rects:
            if layer == PIN_LAYER and abs(y2 - top) < 1e-6:
                columns[pin] = (round((x1 + x2) / 2, 4), round(x2 - x1, 4))
    return columns


@dataclass
class PadEdge:
    pad: str
    layer: tuple
    box: tuple


def edge_shapes(gds_path, pads, height, band=EDGE_BAND_UM):
    """Merged shapes of each pad within the band below its core-side edge.

    Boxes are in slice coordinates: y = 0 is the pad's core-side edge.
    """
    layout = db.Layout()
    try:
        layout.read(gds_path)
    except RuntimeError as error:
        raise PadError(f"cannot read pad GDS {gds_path}: {error}") from None
    dbu = layout.dbu
    window = db.DBox(-band, height - band, 1e4, height + 1e3).to_itype(dbu)

    shapes = []
    for pad in pads:
        cell = layout.cell(pad)
        if cell is None:
            raise PadError(f"pad {pad} is not in {gds_path}")
        for index in layout.layer_indexes():
            info = layout.get_info(index)
            region = db.Region(cell.begin_shapes_rec(index)) & db.Region(window)
            region.merge()
            for polygon in region.each():
                box = polygon.bbox().to_dtype(dbu)
                shapes.append(PadEdge(pad, (info.layer, info.datatype),
                                      (round(box.left, 4), round(box.bottom - height, 4),
                                       round(box.right, 4), round(box.top - height, 4))))
    return shapes


@dataclass
class PadFacts:
    pitch: float
    height: float
    pad: str
    columns: dict
    edges: list


def read_pads(pad="sg13g2_IOPadInOut4mA", kit_name=None, lef_path=None, gds_path=None):
    lef_path = lef_path or kit.io_lef(kit_name)
    macros = parse_lef(lef_path)
    pitch, height = pad_pitch(macros)
    columns = pin_columns(macros, pad)
    gds_path = gds_path or kit.io_gds(kit_name)
    edges = edge_shapes(gds_path, sorted(pad_macros(macros)), height)
    return PadFacts(pitch, height, pad, columns, edges)
