#!/usr/bin/env python3
# Timing bench against the kit counterpart
import argparse
import os
import re
import subprocess
import sys

STEP_MV = 10.0

# The pads' own supply at each process corner, as the kit's sg13g2_io Liberty files name it
IOVDD = {"tt": 3.3, "ss": 3.0, "ff": 3.6, "sf": 3.3, "fs": 3.3}
IO_SPICE = ("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")

# How each cell sits in the bench: its port order with the bench's nets.
# The enable input of a slice (c2p_en, or B of the NAND2) is held high, so the
# pad decoder passes the data, and the NAND2 gate is open. The p2c feedthrough
# is held low, as the pad would drive it.
WIRING = {
    "slice_inv_x4": "drive {out} vdd vss vdd vss",
    "slice_nand2_x2": "drive vdd {out} vss vdd vss",
    "sg13g2_inv_4": "{out} drive vdd vss",
    "sg13g2_nand2_2": "{out} drive vdd vdd vss",
}
KIT_CELLS = ("sg13g2_buf_2", "sg13g2_buf_4")


class BenchError(Exception):
    pass


def mismatch_pct(rise, fall):
    """Magnitude of the rise and fall delay difference over their mean, in percent."""
    mean = (abs(rise) + abs(fall)) / 2
    if mean == 0:
        raise BenchError("both delays are zero")
    return abs(rise - fall) / mean * 100


def larger(first, second):
    """The larger of two figures by magnitude, as a magnitude."""
    return max(abs(first), abs(second))


def slope_ps_per_mv(low, high, step_mv=STEP_MV):
    """Delay change per mV between two supplies, signed: negative when the higher supply is faster."""
    return (high - low) / step_mv


def ratio(own, kit):
    """The slice's figure over the kit cell's, both as magnitudes."""
    if kit == 0:
        raise BenchError("the kit cell's figure is zero, so no ratio can be taken")
    return abs(own) / abs(kit)


def deck(slice_cell, kit_cell, header, slice_netlist, kit_root, supply, iovdd):
    """The bench deck at one supply: slice and kit cell, each driven by one sg13g2_buf_2 and loaded by a pad decoder."""
    lines = [f"* timing bench: {slice_cell} and {kit_cell} at {supply:.4f} V",
             f".include {header}",
             f".include {slice_netlist}"]
    for cell in (kit_cell,) + KIT_CELLS:
        lines.append(f".include build/extracted/{cell}.spice")
    missing = [cell for cell in (kit_cell,) + KIT_CELLS if not os.path.isfile(f"build/extracted/{cell}.spice")]
    if missing:
        raise BenchError(f"no extracted netlist of {', '.join(missing)}; run make extract")
    lines += [f".include {os.path.join(kit_root, *IO_SPICE)}",
              f".param supply={supply:.4f}",
              "Vdd vdd 0 {supply}",
              "Vss vss 0 0",
              f"Viovdd iovdd 0 {iovdd}",
              "Vin in 0 pulse(0 {supply} 0.5n 50p 50p 2n 4n)",
              "",
              "* Driver and the two cells",
              "Xdriver drive in vdd vss sg13g2_buf_2",
              f"Xslice {WIRING[slice_cell].format(out='c2p_slice')} {slice_cell}",
              f"Xkit {WIRING[kit_cell].format(out='c2p_kit')} {kit_cell}",
              "",
              "* Pad decoders as the loads, enabled",
              "Xdecode_slice vdd vss iovdd c2p_slice vdd ngate_slice pgate_slice sg13g2_GateDecode",
              "Xdecode_kit vdd vss iovdd c2p_kit vdd ngate_kit pgate_kit sg13g2_GateDecode",
              "",
              "* Enable path, the same for both until slice_oen exists",
              "Xenable c2p_en drive vdd vss sg13g2_buf_4",
              "Xdecode_enable vdd vss iovdd vss c2p_en ngate_enable pgate_enable sg13g2_GateDecode",
              "",
              ".tran 1p 4.5n"]
    half = f"{supply / 2:.4f}"
    for node, tag in (("c2p_slice", "slice"), ("c2p_kit", "kit")):
        lines.append(f".meas tran {tag}_fall trig v(drive) val={half} rise=1 targ v({node}) val={half} fall=1")
        lines.append(f".meas tran {tag}_rise trig v(drive) val={half} fall=1 targ v({node}) val={half} rise=1")
    lines.append(f".meas tran enable_rise trig v(drive) val={half} rise=1 targ v(c2p_en) val={half} rise=1")
    lines.append(f".meas tran enable_fall trig v(drive) val={half} fall=1 targ v(c2p_en) val={half} fall=1")
    lines.append(".end")
    return "\n".join(lines) + "\n"


MEASURES = ("slice_rise", "slice_fall", "kit_rise", "kit_fall", "enable_rise", "enable_fall")


def parse(text):
    """Measured delays in ps; a missing or failed measure stops the bench."""
    found = {}
    for name in MEASURES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if match is None:
            raise BenchError(f"measure {name} is missing from the ngspice output")
        try:
            found[name] = float(match.group(1)) * 1e12
        except ValueError:
            raise BenchError(f"measure {name} reads {match.group(1)!r}, not a number") from None
    return found


def simulate(folder, name, text):
    path = os.path.join(folder, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write(text)
    environment = dict(os.environ, OMP_NUM_THREADS="1")
    result = subprocess.run(["ngspice", "-b", path], cwd=os.getcwd(), capture_output=True, text=True, env=environment)
    with open(os.path.join(folder, f"{name}.log"), "w") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"ngspice exited with {result.returncode} on {path}")
    return parse(result.stdout)


def figures(low, high):
    """Every printed figure from the delays at the supply and 10 mV above it."""
    result = {}
    for tag in ("slice", "kit"):
        rise, fall = low[f"{tag}_rise"], low[f"{tag}_fall"]
        result[f"{tag}_rise_ps"] = rise
        result[f"{tag}_fall_ps"] = fall
        result[f"{tag}_mismatch_pct"] = mismatch_pct(rise, fall)
        result[f"{tag}_dvdd_ps_per_mv"] = larger(slope_ps_per_mv(rise, high[f"{tag}_rise"]),
                                                 slope_ps_per_mv(fall, high[f"{tag}_fall"]))
        # Skew against the enable path, for the input's rising and falling edge
        result[f"{tag}_skew_ps"] = larger(fall - low["enable_rise"], rise - low["enable_fall"])
        result[f"{tag}_rise_raised_ps"] = high[f"{tag}_rise"]
        result[f"{tag}_fall_raised_ps"] = high[f"{tag}_fall"]
    result["enable_rise_ps"] = low["enable_rise"]
    result["enable_fall_ps"] = low["enable_fall"]
    result["mismatch_pct"] = result["slice_mismatch_pct"]
    result["mismatch_kit_ratio"] = ratio(result["slice_mismatch_pct"], result["kit_mismatch_pct"])
    result["dvdd_ps_per_mv"] = result["slice_dvdd_ps_per_mv"]
    result["dvdd_kit_ratio"] = ratio(result["slice_dvdd_ps_per_mv"], result["kit_dvdd_ps_per_mv"])
    result["skew_kit_ratio"] = ratio(result["slice_skew_ps"], result["kit_skew_ps"])
    result["delay_kit_ratio"] = ratio(low["slice_rise"] + low["slice_fall"], low["kit_rise"] + low["kit_fall"])
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(prog="benches/timing.py")
    parser.add_argument("slice_cell", choices=[cell for cell in WIRING if cell.startswith("slice_")])
    parser.add_argument("kit_cell", choices=[cell for cell in WIRING if cell.startswith("sg13g2_")])
    args = parser.parse_args(argv)
    try:
        folder = os.environ["SIGNOFF_DIR"]
        supply = float(os.environ["SIGNOFF_VDD"])
        iovdd = IOVDD[os.environ["SIGNOFF_PROCESS"]]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        kit_root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    except (KeyError, ValueError) as error:
        print(f"error: the bench needs the sign-off's environment: {error}", file=sys.stderr)
        return 1

    # Run at the supply and 10 mV above it
    try:
        low = simulate(folder, "nominal", deck(args.slice_cell, args.kit_cell, header, netlist, kit_root,
                                               supply, iovdd))
        high = simulate(folder, "raised", deck(args.slice_cell, args.kit_cell, header, netlist, kit_root,
                                               supply + STEP_MV / 1000, iovdd))
        result = figures(low, high)
    except BenchError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
