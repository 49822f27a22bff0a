# Drawing helpers
import os

import klayout.db as db

DBU = 0.001
GRID_DBU = 5


class GridError(Exception):
    pass


def to_dbu(value):
    steps = round(value / DBU)
    if abs(steps * DBU - value) > 1e-7:
        raise GridError(f"{value} um is not on the database unit")
    if steps % GRID_DBU:
        raise GridError(f"{value} um is off the {GRID_DBU * DBU} um grid")
    return steps


class Drawing:
    """A cell and the kit's layers, drawn in um."""

    def __init__(self, layout, cell, layers):
        self.layout = layout
        self.cell = cell
        self.index = {key: layout.layer(*pair) for key, pair in layers.items()}

    def box(self, layer, x1, y1, x2, y2):
        left, right = sorted((to_dbu(x1), to_dbu(x2)))
        bottom, top = sorted((to_dbu(y1), to_dbu(y2)))
        if left == right or bottom == top:
            raise GridError(f"empty box on {layer}: {x1}, {y1}, {x2}, {y2}")
        self.cell.shapes(self.index[layer]).insert(db.Box(left, bottom, right, top))

    def label(self, layer, text, x, y):
        self.cell.shapes(self.index[layer]).insert(db.Text(text, db.Trans(to_dbu(x), to_dbu(y))))

    def region(self, layer):
        return db.Region(self.cell.begin_shapes_rec(self.index[layer]))

    def drop_covered(self):
        """Erase every box that lies wholly inside another box of its layer, and all but one of equal boxes.

        Such a box is drawn twice in effect, and deleting it changes no
        merged shape, so no check could see the deletion. Returns the count.
        """
        dropped = 0
        for index in self.layout.layer_indexes():
            shapes = self.cell.shapes(index)
            kept = set()
            covered = []
            for shape in list(shapes.each()):
                if not shape.is_box():
                    continue
                box = shape.box
                around = [other.box for other in shapes.each_overlapping(box) if other.is_box() and other != shape]
                if any(outer != box and outer.contains(box.p1) and outer.contains(box.p2) for outer in around) \
                        or (box in around and str(box) in kept):
                    covered.append(shape)
                else:
                    kept.add(str(box))
            for shape in covered:
                shapes.erase(shape)
            dropped += len(covered)
        return dropped


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def cut_edges(start, stop, size, space):
    """Lower edges of as many cuts as fit between start and stop, centred on the grid."""
    pitch = size + space
    count = int((stop - start + space) / pitch + 1e-9)
    if count < 1:
        return []
    used = count * size + (count - 1) * space
    first = snap_down(start + (stop - start - used) / 2)
    return [round(first + index * pitch, 6) for index in range(count)]


def snap(value, grid=GRID_DBU * DBU):
    return round(round(value / grid) * grid, 6)


def snap_down(value, grid=GRID_DBU * DBU):
    steps = value / grid
    return round(int(steps + 1e-6) * grid, 6) if steps >= 0 else -snap_up(-value, grid)


def snap_up(value, grid=GRID_DBU * DBU):
    steps = value / grid
    whole = int(steps)
    if steps - whole > 1e-6:
        whole += 1
    return round(whole * grid, 6)


def write_gds(layout, cell, path):
    options = db.SaveLayoutOptions()
    options.format = "GDS2"
    # Keep the output byte-identical between runs
    options.gds2_write_timestamps = False
    options.select_cell(cell.cell_index())
    os.makedirs(os.path.dirname(path) or ".", exist_ok=True)
    layout.write(path, options)


def read_layout(path, error):
    """A GDS file read whole; a missing or unreadable file raises the caller's error."""
    if not os.path.isfile(path):
        raise error(f"GDS {path} not found")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as problem:
        raise error(f"cannot read GDS {path}: {problem}") from None
    return layout
