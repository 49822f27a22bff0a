# Cell-name check
import glob
import os

import klayout.db as db

from driverslice import kit

KIT_STEM = "sg13g2_"


class CellNameError(ValueError):
    pass


def check_prefix(prefix):
    if prefix.lower().startswith(KIT_STEM):
        raise CellNameError(f"prefix {prefix!r} starts with {KIT_STEM!r}, the kit's own namespace")
    if prefix and not all(ch.isalnum() or ch == "_" for ch in prefix):
        raise CellNameError(f"prefix {prefix!r} holds a character other than letters, digits and _")


def kit_cell_names(kit_name=None):
    """Every cell name in the kit's four GDS libraries, lower case."""
    found = set()
    for library in kit.KIT_LIBRARIES:
        folder = os.path.join(kit.kit_root(kit_name), "libs.ref", library, "gds")
        paths = sorted(glob.glob(os.path.join(folder, "*.gds")))
        if not paths:
            raise kit.KitError(f"no GDS found for {library} in {folder}")
        for path in paths:
            layout = db.Layout()
            layout.read(path)
            found.update(cell.name.lower() for cell in layout.each_cell())
    return found


def check_names(written, kit_name=None, kit_names=None):
    kit_names = kit_cell_names(kit_name) if kit_names is None else kit_names
    clashes = sorted(name for name in written if name.lower() in kit_names)
    if clashes:
        raise CellNameError("written name equals a kit cell: " + ", ".join(clashes))
