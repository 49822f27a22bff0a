# Liberty figures from measured values
from driverslice.characterise import CharacteriseError

# Hold the output within 0.01% of VDD of its rails at both ends of a window.
# The standing current is read at the window's end, so a load still moving
# there is taken for leakage over the whole window. An ss run of
# sg13g2_nand2_2 into 0.36 pF that ended 0.08% of VDD short read 28% low.
SETTLED = 1e-4


def worst(records):
    """The record of the slowest side state: the largest delay, the first of equals."""
    chosen = records[0]
    for record in records[1:]:
        if record["delay"] > chosen["delay"]:
            chosen = record
    return chosen


def edge_figures(values, out, index, load, window, vdd, derate, held, where):
    """Delay, slew and internal energy of one output edge at one load, in seconds and joules.

    held is {input: level} of the inputs that stay put while the related pin switches.
    """
    def measured(kind):
        name = f"{kind}_{out}_{index}"
        if name not in values:
            raise CharacteriseError(f"{where}: no measure {name}")
        return values[name]

    # Check that the output leaves one rail and settles at the other
    start, level = measured("start"), measured("level")
    final = vdd if out == "rise" else 0.0
    if abs(start - (vdd - final)) > SETTLED * vdd:
        raise CharacteriseError(f"{where}: the output starts at {start:.4g} V, off its rail; the window before is too short")
    if abs(level - final) > SETTLED * vdd:
        raise CharacteriseError(f"{where}: the output ends at {level:.4g} V, short of its rail; the window is too short")

    # Take each rail's charge beyond its standing current. i(vVDD) is negative
    # while VDD delivers, and i(vVSS) positive while charge flows into VSS.
    drawn = -(measured("vdd_charge") - measured("vdd_current") * window)
    returned = measured("vss_charge") - measured("vss_current") * window

    # Count a held input's source with the rail at its level. Its charge
    # crosses the gate capacitance while the output switches, and no power
    # tool pays for it elsewhere, because the held net never toggles.
    for pin, high in held.items():
        moved = measured(f"held_charge_{pin.lower()}") - measured(f"held_current_{pin.lower()}") * window
        if high:
            drawn -= moved
        else:
            returned += moved

    # Take the mean of the two sides, less the load's part. The load's charge
    # C times its swing passes through VDD on a rise and VSS on a fall, so the
    # mean holds half of it on either edge. The swing is measured, because a
    # window that ends early holds only part of it.
    swing = abs(level - start)
    energy = vdd * (drawn + returned) / 2 - load * vdd * swing / 2

    # Refuse a negative edge, which points to a broken measure
    if energy < 0:
        raise CharacteriseError(f"{where}: internal energy {energy * 1e15:.4g} fJ is below zero (VDD side drew"
                                f" {drawn * 1e15:.4g} fC, VSS side took {returned * 1e15:.4g} fC, load {load * 1e15:.4g} fF"
                                f" over {swing:.4g} V)")
    return {"delay": measured("delay"), "slew": measured("slew") / derate, "energy": energy}


def capacitance(rise, fall):
    """Rise, fall and pin capacitance; the pin's is the larger of the two."""
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}


def pin_charge(values, pin, edge, window, vdd):
    """Charge that the pin's source delivered over its swing, less its standing current."""
    name = f"{pin.lower()}_{edge}"
    return abs(values[f"charge_{name}"] - values[f"current_{name}"] * window) / vdd


def leakage(powers):
    """Cell leakage: the mean over the states."""
    if not powers:
        raise CharacteriseError("no leakage state to take the mean of")
    return sum(powers) / len(powers)


def max_capacitance(loads):
    return max(loads)
