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
    level = values[f"level_{out}_{index}"]
    rail = vdd if out == "rise" else 0.0
    if abs(level - rail) > SETTLED * vdd:
        raise CharacteriseError(f"{where}: the output ends at {level:.4g} V, short of its rail; the window is too short")

    # Take supply energy beyond leakage, less the load's CV2 when charging
    charge, current = values[f"charge_{out}_{index}"], values[f"current_{out}_{index}"]
    drawn = -vdd * (charge - current * window)
    energy = drawn - load * vdd**2 if out == "rise" else drawn
    return {"delay": values[f"delay_{out}_{index}"], "slew": values[f"slew_{out}_{index}"] / derate, "energy": energy}


def capacitance(rise, fall):
    """Rise, fall and pin capacitance; the pin's is the larger of the two."""
    return {"rise_capacitance": rise, "fall_capacitance": fall, "capacitance": max(rise, fall)}


def pin_charge(values, pin, edge, window, vdd):
    """Charge that the pin's source delivered over its swing, less its standing current."""
    name = f"{pin.lower()}_{edge}"
    return abs(values[f"charge_{name}"] - values[f"current_{name}"] * window) / vdd


def leakage(powers):
    """Cell leakage: the largest state's."""
    return max(powers)


def max_capacitance(loads):
    return max(loads)
