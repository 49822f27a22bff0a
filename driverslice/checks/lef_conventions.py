# Slice LEF conventions
import argparse
import os
import sys
from dataclasses import dataclass, field

from driverslice.kit import KitError
from driverslice.pads import PadError
from driverslice.rules import RuleError, load_rules
from driverslice.slices import PORT_COLUMNS, home_pad
from driverslice.template import TemplateError, build_template

POWER_USES = ("POWER", "GROUND")
POWER_LAYER = "Metal3"
SIGNAL_LAYER = "Metal2"
STATEMENTS = ("VERSION", "BUSBITCHARS", "DIVIDERCHAR", "NAMESCASESENSITIVE", "CLASS", "ORIGIN",
              "FOREIGN", "SYMMETRY", "SITE", "DIRECTION", "SHAPE")


class LefFormatError(Exception):
    pass


@dataclass
class Pin:
    name: str
    use: str = "SIGNAL"
    shapes: list = field(default_factory=list)


@dataclass
class Macro:
    name: str
    size: tuple = None
    pins: dict = field(default_factory=dict)


def nm(value):
    return round(value * 1000)


def read_lef(path):
    """The one macro of a slice LEF, read strictly: any line not understood stops."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise LefFormatError(f"cannot read: {error.strerror}") from None
    except UnicodeDecodeError:
        raise LefFormatError("cannot read: not a text file") from None
    if not text.strip():
        raise LefFormatError("the file is empty")

    macros = []
    blocks = []
    pin = layer = None
    for number, raw in enumerate(text.splitlines(), 1):
        words = raw.split("#", 1)[0].replace(";", " ; ").split()
        if not words:
            continue
        head = words[0]
        inside = blocks[-1] if blocks else None
        try:
            # Open and close blocks
            if head == "MACRO" and len(words) == 2 and not blocks:
                macros.append(Macro(words[1]))
                blocks.append("MACRO")
            elif head == "PIN" and len(words) == 2 and inside == "MACRO" and words[1] not in macros[-1].pins:
                pin = macros[-1].pins[words[1]] = Pin(words[1])
                blocks.append("PIN")
            elif words == ["PORT"] and inside == "PIN" or words == ["OBS"] and inside == "MACRO":
                blocks.append(head)
                layer = None
            elif words == ["END"] and inside in ("PORT", "OBS"):
                blocks.pop()
            elif words == ["END", getattr(pin, "name", None)] and inside == "PIN":
                blocks.pop()
                pin = None
            elif words == ["END", macros[-1].name if macros else None] and inside == "MACRO":
                blocks.pop()
            elif words == ["END", "LIBRARY"] and not blocks:
                continue

            # Read statements
            elif words[-1] != ";":
                raise ValueError
            elif head == "SIZE" and len(words) == 5 and words[2] == "BY" and inside == "MACRO":
                macros[-1].size = (float(words[1]), float(words[3]))
            elif head == "USE" and len(words) == 3 and inside == "PIN":
                pin.use = words[1]
            elif head == "LAYER" and len(words) == 3 and inside in ("PORT", "OBS"):
                layer = words[1]
            elif head == "RECT" and len(words) == 6 and inside in ("PORT", "OBS") and layer:
                box = tuple(float(word) for word in words[1:5])
                if inside == "PORT":
                    pin.shapes.append((layer, box))
            elif head in STATEMENTS:
                continue
            else:
                raise ValueError
        except ValueError:
            raise LefFormatError(f"line {number}: cannot parse {raw.strip()!r}") from None

    if blocks:
        raise LefFormatError(f"ends inside an open {blocks[-1]} block")
    if not macros:
        raise LefFormatError("holds no MACRO")
    if len(macros) > 1:
        raise LefFormatError(f"holds {len(macros)} MACROs, a slice LEF holds one")
    if macros[0].size is None:
        raise LefFormatError(f"macro {macros[0].name} has no SIZE")
    return macros[0]


def check_pin(pin, template, column):
    """Problem with one pin, or an empty string."""
    layers = sorted({layer for layer, _ in pin.shapes})
    if not layers:
        return "has no shape"
    if pin.use in POWER_USES:
        if column is not None:
            return f"is the signal port on column {column} but has USE {pin.use}"
        if layers != [POWER_LAYER]:
            return f"power pin on {', '.join(layers)}, must be on {POWER_LAYER} only"
        return ""
    if column is None:
        return "is not a port of this slice"
    if layers != [SIGNAL_LAYER]:
        return f"signal pin on {', '.join(layers)}, must be on {SIGNAL_LAYER} only"
    left, right = (nm(x) for x in template.column_box(column))
    top = nm(template.height)
    for _, (x1, y1, x2, y2) in pin.shapes:
        if (nm(x1), nm(x2)) == (left, right) and (nm(y1) == 0 or nm(y2) == top):
            return ""
    return f"no rect spans x = {left / 1000:.3f}..{right / 1000:.3f} to an edge"


def check_lef(path, template, prefix=""):
    """Print one line a pin and a verdict, and return True when the LEF passes.

    template is the template of the slices, or a function from a slice's name
    to the template of the pad that it is drawn for.
    """
    print(f"{path}:")
    try:
        macro = read_lef(path)
    except LefFormatError as error:
        print(f"FAIL {path}: {error}")
        return False

    # Match the macro to its slice
    problems = 0
    slice_name = macro.name[len(prefix):] if macro.name.startswith(prefix) else None
    ports = PORT_COLUMNS.get(slice_name)
    if ports is None:
        print(f"  {macro.name}: FAIL macro is not {prefix!r} plus a slice of PORT_COLUMNS")
        problems += 1
        ports = {}
    if callable(template):
        template = template(slice_name)

    # Compare the size
    width, height = macro.size
    expected = (template.width, template.height)
    if (nm(width), nm(height)) != (nm(expected[0]), nm(expected[1])):
        print(f"  SIZE: FAIL {width:.3f} x {height:.3f}, must be {expected[0]:.3f} x {expected[1]:.3f}")
        problems += 1
    else:
        print(f"  SIZE: ok {width:.3f} x {height:.3f}")

    # Check every pin
    for pin in macro.pins.values():
        column = ports.get(pin.name)
        problem = check_pin(pin, template, column)
        where = pin.use.lower() if pin.use in POWER_USES else column or "no column"
        if problem:
            print(f"  {pin.name} ({where}): FAIL {problem}")
            problems += 1
        else:
            print(f"  {pin.name} ({where}): ok")

    # List missing ports
    for port, column in ports.items():
        if port not in macro.pins:
            print(f"  {port} ({column}): FAIL missing from the LEF")
            problems += 1

    print(f"{'PASS' if not problems else 'FAIL'} {path}: macro {macro.name}, {problems} problem(s)")
    return not problems


def main(argv=None):
    parser = argparse.ArgumentParser(prog="driverslice-lef-conventions")
    parser.add_argument("--prefix", default=os.environ.get("PREFIX", ""))
    parser.add_argument("lefs", nargs="+", metavar="LEF")
    args = parser.parse_args(argv)

    # Read the template of every pad that a slice is drawn for
    templates = {}
    try:
        rules = load_rules()
        for pad in sorted({home_pad(name) for name in PORT_COLUMNS}):
            templates[pad] = build_template(rules, pad)
    except (KitError, PadError, RuleError, TemplateError) as error:
        print(f"error: cannot read the kit: {error}", file=sys.stderr)
        return 1
    for pad, template in templates.items():
        print(f"lef conventions: {pad} SIZE {template.width:.3f} x {template.height:.3f} um")
        for name in sorted(template.columns):
            left, right = template.column_box(name)
            print(f"lef conventions: {pad} column {name} x = {left:.3f}..{right:.3f}")
    results = [check_lef(path, lambda name: templates[home_pad(name)], args.prefix) for path in args.lefs]
    failed = results.count(False)
    print(f"lef conventions: {len(results) - failed} of {len(results)} file(s) pass")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
