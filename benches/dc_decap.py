#!/usr/bin/env python3
# Decap bench against sg13g2_decap_8
import os
import re
import subprocess
import sys
from dataclasses import dataclass

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# Started as a script, Python puts benches/ on the path and not the project root
if ROOT not in sys.path:
    sys.path.insert(0, ROOT)

from driverslice.characterise.runs import errors, read_measures  # noqa: E402
from driverslice.characterise.well import WellError, measure, number  # noqa: E402
from driverslice.kit import KIT, KitError, kit_file, library_gds  # noqa: E402
from driverslice.pads import PadError, parse_lef  # noqa: E402

SLICE = "slice_decap"
KIT_CELL = "sg13g2_decap_8"
TAGS = ("slice", "kit")
WELL_MODEL = "dsub_2kv_mod"

# Capacitance at 10 MHz. The extracted netlists hold no resistors and the
# kit's PSP model is quasi-static, so the figure reads the same from 100 kHz
# to 1 GHz, and at 10 MHz each cell's susceptance is over 750 times the
# conductance of its gate leakage.
FREQUENCY_HZ = 10e6

# Ports of each cell in the deck. The feedthroughs of the slice sit on VSS,
# as a core driver holds them at AC.
WIRING = {
    SLICE: ("c2p c2p_en p2c VDD VSS", "vss vss vss {vdd} vss"),
    KIT_CELL: ("VDD VSS", "{vdd} vss"),
}

SUBCKT = re.compile(r"^\.subckt\s+(\S+)\s+(.*)$", re.I | re.M)


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Cell:
    """One cell of the deck: its tag, name, netlist, area from its LEF SIZE and merged NWell."""
    tag: str
    name: str
    netlist: str
    area_um2: float
    well_area_um2: float
    well_perimeter_um: float


def slice_files():
    """Built GDS and LEF of the slice, beside the netlist that signoff extracted."""
    return os.path.join(ROOT, "build", "gds", f"{SLICE}.gds"), os.path.join(ROOT, "build", "lef", f"{SLICE}.lef")


def kit_files():
    """The kit cell's extracted netlist, and the kit's GDS and LEF of its standard cells."""
    netlist = os.path.join(ROOT, "build", "extracted", f"{KIT_CELL}.spice")
    lef = kit_file("libs.ref", "sg13g2_stdcell", "lef", "sg13g2_stdcell.lef")
    return netlist, library_gds("sg13g2_stdcell"), lef


def lef_area(path, cell):
    """Width times height of a macro's SIZE in a LEF file, in um2."""
    if not os.path.isfile(path):
        raise BenchError(f"no LEF {path}; run make lef")
    try:
        macros = parse_lef(path)
    except PadError as error:
        raise BenchError(str(error)) from None
    if cell not in macros:
        raise BenchError(f"LEF {path} holds no macro {cell}")
    width, height = macros[cell].size
    if width <= 0 or height <= 0:
        raise BenchError(f"macro {cell} in {path} has SIZE {width:g} BY {height:g}")
    return width * height


def check_ports(path, cell):
    """Stop unless the netlist defines the cell with the ports that the deck wires."""
    if not os.path.isfile(path):
        raise BenchError(f"no netlist {path}; run make extract")
    with open(path) as handle:
        found = {name: ports.split() for name, ports in SUBCKT.findall(handle.read())}
    if cell not in found:
        raise BenchError(f"netlist {path} defines no {cell}")
    expected = WIRING[cell][0].split()
    if [port.lower() for port in found[cell]] != [port.lower() for port in expected]:
        raise BenchError(f"{cell} in {path} has ports {' '.join(found[cell])}, not {' '.join(expected)}")


def cell(tag, name, netlist, gds, lef, gds_cell=None):
    check_ports(netlist, name)
    try:
        well_area, well_perimeter = measure(gds, gds_cell)
    except (WellError, KitError) as error:
        raise BenchError(str(error)) from None
    return Cell(tag, name, netlist, lef_area(lef, name), well_area, well_perimeter)


def deck(header, cells, supply):
    """Both cells, each on its own supply source, with an operating point and one AC point."""
    lines = [f"* dc_decap: {' and '.join(item.name for item in cells)} at {supply:.4f} V",
             f".include {os.path.abspath(header)}"]
    lines += [f".include {os.path.abspath(item.netlist)}" for item in cells]
    lines.append("Vss vss 0 0")
    for item in cells:
        lines += ["", f"* {item.name}",
                  f"V{item.tag} vdd_{item.tag} 0 dc {supply:.4f} ac 1",
                  f"X{item.tag} {WIRING[item.name][1].format(vdd=f'vdd_{item.tag}')} {item.name}"]

    # Well junctions sized from the GDS
    lines += ["", "* Magic extracts no well diode, so each cell gets its NWell over the substrate",
              "* in the kit's dsub_2kv_mod, sized by the merged NWell area and perimeter"]
    lines += [f"Dwell_{item.tag} vss vdd_{item.tag} {WELL_MODEL} area={number(item.well_area_um2)}"
              f" pj={number(item.well_perimeter_um)}" for item in cells]
    lines += ["", "* Lower gmin, because ngspice's 1 pS across each well junction would add",
              "* 1.2 pA at 1.2 V, 0.2% of the kit cell's leakage at tt",
              ".option gmin=1e-18"]

    # Leakage at the operating point, capacitance from the susceptance
    lines += ["", ".control", "set num_threads=1", "op"]
    for item in cells:
        lines += [f"let {item.tag}_leakage_na = -i(V{item.tag}) * 1e9", f"print {item.tag}_leakage_na"]
    lines.append(f"ac lin 1 {FREQUENCY_HZ:g} {FREQUENCY_HZ:g}")
    for item in cells:
        lines += [f"let {item.tag}_cap_ff = -imag(i(V{item.tag})) / (2 * pi * {FREQUENCY_HZ:g}) * 1e15",
                  f"print {item.tag}_cap_ff"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def measures():
    return {f"{tag}_{name}": f"dc_decap {tag}" for tag in TAGS for name in ("leakage_na", "cap_ff")}


def simulate(folder, text):
    """One ngspice run with one thread; any error or unread figure stops the bench."""
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "dc_decap.sp")
    log = os.path.join(folder, "dc_decap.log")
    with open(path, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, PDK=KIT, OMP_NUM_THREADS="1")
    try:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, env=environment,
                                stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, errors="replace")
    except OSError as error:
        raise BenchError(f"cannot start ngspice: {error.strerror}") from None
    with open(log, "w") as handle:
        handle.write(result.stdout)
    found = errors(result.stdout)
    if result.returncode != 0 or found:
        raise BenchError(f"ngspice failed ({found[0] if found else f'exit code {result.returncode}'}); see {log}")
    return parse(result.stdout, log)


def parse(text, where):
    values, problem = read_measures(text, measures())
    if problem:
        raise BenchError(f"{problem}; see {where}")
    return values


def ratio(own, kit):
    if kit <= 0:
        raise BenchError("the kit cell's figure is not positive, so no ratio can be taken")
    return own / kit


def figures(values, areas):
    """Printed figures from the measured values and the cell areas, both by tag."""
    result = {}
    for tag in TAGS:
        capacitance, leakage, area = values[f"{tag}_cap_ff"], values[f"{tag}_leakage_na"], areas[tag]
        if capacitance <= 0 or leakage <= 0 or area <= 0:
            raise BenchError(f"the {tag} cell reads {capacitance:g} fF, {leakage:g} nA and {area:g} um2;"
                             " each must be positive")
        result[f"{tag}_cap_ff"] = capacitance
        result[f"{tag}_area_um2"] = area
        result[f"{tag}_density_ff_per_um2"] = capacitance / area
        result[f"{tag}_leakage_na"] = leakage
        result[f"{tag}_leakage_pa_per_pf"] = leakage * 1e6 / capacitance
    result["cap_density_kit_ratio"] = ratio(result["slice_density_ff_per_um2"], result["kit_density_ff_per_um2"])
    result["leakage_per_pf_kit_ratio"] = ratio(result["slice_leakage_pa_per_pf"], result["kit_leakage_pa_per_pf"])
    return result


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except (KeyError, ValueError) as error:
        print(f"error: the bench needs the sign-off's environment: {error}", file=sys.stderr)
        return 1

    # Read both cells
    try:
        slice_gds, slice_lef = slice_files()
        kit_netlist, kit_gds, kit_lef = kit_files()
        cells = (cell("slice", SLICE, netlist, slice_gds, slice_lef),
                 cell("kit", KIT_CELL, kit_netlist, kit_gds, kit_lef, KIT_CELL))
        for item in cells:
            print(f"dc_decap: {item.name} {item.area_um2:.4f} um2, NWell {number(item.well_area_um2)} um2"
                  f" and {number(item.well_perimeter_um)} um", file=sys.stderr)

        # Simulate and take the ratios
        if not os.path.isfile(header):
            raise BenchError(f"no model header {header}")
        values = simulate(folder, deck(header, cells, supply))
        result = figures(values, {item.tag: item.area_um2 for item in cells})
    except (BenchError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"dc_decap: done at {supply:g} V", file=sys.stderr)
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
