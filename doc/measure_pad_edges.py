# Pad edge measurement
import os
import sys

# Put the repository root on the path, so the script runs from a checkout
# without the package being installed.
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))

import klayout.db as db

from driverslice import kit, pads, rules, template

FAR = 1e4


def layer_label(names, layer):
    name = names.get(layer, "").replace(".drawing", "")
    return f"{layer[0]}/{layer[1]} {name}".strip()


def edge_windows(width, height):
    return {
        "x = 0": (db.DBox(-FAR, -FAR, 0, FAR), "left", True),
        f"x = {width:g}": (db.DBox(width, -FAR, FAR, FAR), "right", True),
        f"y = {height:g}": (db.DBox(-FAR, height, FAR, FAR), "top", False),
        "y = 0": (db.DBox(-FAR, -FAR, FAR, 0), "bottom", False),
    }


def reach_past_boundary(layout, cell, width, height):
    """Rows of (edge, layer, reach, span along the edge) for shapes outside the LEF size."""
    dbu = layout.dbu
    rows = []
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        shapes = db.Region(cell.begin_shapes_rec(index))
        if shapes.is_empty():
            continue
        for edge, (window, side, along_y) in edge_windows(width, height).items():
            outside = shapes & db.Region(window.to_itype(dbu))
            if outside.is_empty():
                continue
            box = outside.bbox().to_dtype(dbu)
            reach = {"left": -box.left, "right": box.right - width,
                     "top": box.top - height, "bottom": -box.bottom}[side]
            span = (box.bottom, box.top) if along_y else (box.left, box.right)
            rows.append((edge, (info.layer, info.datatype), round(reach, 4),
                         (round(span[0], 4), round(span[1], 4))))
    return rows


# Read the pads from the LEF
lef_path = kit.io_lef()
print(f"reading {lef_path}")
macros = pads.parse_lef(lef_path)
pad_names = sorted(pads.pad_macros(macros))
pitch, height = pads.pad_pitch(macros)
print(f"{len(pad_names)} pads, pitch {pitch:g} um, height {height:g} um")

# Read the pad layouts
gds_path = kit.io_gds()
print(f"reading {gds_path}")
layout = db.Layout()
layout.read(gds_path)
layer_names = {layer: name for name, layer in kit.layer_table().items()}

# Measure shapes past the LEF boundary
print()
print("Shapes past the LEF boundary (pad coordinates)")
print(f"{'pad':<24} {'edge':<8} {'layer':<16} {'reach um':>9}  span along the edge")
for name in pad_names:
    width, pad_height = macros[name].size
    rows = reach_past_boundary(layout, layout.cell(name), width, pad_height)
    if not rows:
        print(f"{name:<24} none")
    for edge, layer, reach, span in rows:
        print(f"{name:<24} {edge:<8} {layer_label(layer_names, layer):<16} {reach:>9.3f}"
              f"  {span[0]:g} to {span[1]:g}")

# Collect the shapes near the core-side edge
print()
print(f"reading the shapes within {pads.EDGE_BAND_UM:g} um of the core-side edge")
edges = pads.edge_shapes(gds_path, pad_names, height)
highest = {}
for shape in edges:
    highest.setdefault(shape.layer, {}).setdefault(shape.box[3], set()).add(shape.pad)

# List the highest point of each pad layer in the band
print("Highest point of each pad layer in the band (slice coordinates, y = 0 is the pad edge)")
print(f"{'layer':<24} {'top um':>7}  pads")
for layer in sorted(highest):
    top = max(highest[layer])
    names = sorted(highest[layer][top])
    print(f"{layer_label(layer_names, layer):<24} {top:>7.3f}  {', '.join(names)}")

# Derive the template's setbacks from these shapes
rule_table = rules.load_rules()
print()
print("Setbacks at the lower and upper slice edges (template.edge_setbacks)")
print(f"{'slice layer':<12} {'um':>6}  {'rule':<7} source")
for layer, setback in template.edge_setbacks(rule_table, edges).items():
    print(f"{layer:<12} {setback.value:>6.3f}  {setback.rule:<7} {setback.source}")

print()
print("Setbacks at the left and right slice edges (template.side_setbacks)")
print(f"{'slice layer':<12} {'um':>6}  {'rule':<7} source")
for layer, setback in template.side_setbacks(rule_table).items():
    print(f"{layer:<12} {setback.value:>6.3f}  {setback.rule:<7} {setback.source}")
