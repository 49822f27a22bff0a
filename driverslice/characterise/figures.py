# Liberty figures from measured values
from driverslice.characterise import CharacteriseError

SETTLED = 0.02


def worst(records):
    """The record of the slowest side state: the largest delay, the first of equals."""
    chosen = records[0]
    for record in records[1:]:
        if record["delay"] > chosen["delay"]:
            chosen = record
    return chosen


def edge_figures(values, out, index, load, window, vdd, derate, where):
    """Delay, slew and internal energy of one output edge at one load, in seconds and joules."""
    def measured(kind):
        name = f"{kind}_{out}_{index}"
        if name not in values:
            raise CharacteriseError(f"{where}: no measure {name}")
        return values[name]

    level = measured("level")
    final = vdd if out == "rise" else 0.0
    if abs(level - final) > SETTLED * vdd:
        raise CharacteriseError(f"{where}: the output ends at {level:.4g} V, short of its rail; the window is too short")

    # Take each rail's charge beyond its standing current. i(vVDD) is negative
    # while VDD delivers, and i(vVSS) positive while charge flows into VSS.
    drawn = -(measured("vdd_charge") - measured("vdd_current") * window)
    returned = measured("vss_charge") - measured("vss_current") * window

    # Take the mean of the two rails, less half the load's CV2. By charge
    # conservation this is V times the charge through the rail that carries the
    # load's (VDD on a rise, VSS on a fall), less CV2, less half V times the
    # charge that the input sources move. The inputs' charge also passes through
    # the rails, and that rail alone would count it as internal energy.
    energy = vdd * (drawn + returned) / 2 - load * vdd**2 / 2

    # Refuse a negative edge, which points to a broken measure
    if energy < 0:
        raise CharacteriseError(f"{where}: internal energy {energy * 1e15:.4g} fJ is below zero (VDD drew"
                                f" {drawn * 1e15:.4g} fC, VSS took {returned * 1e15:.4g} fC, load {load * 1e15:.4g} fF)")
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
