# Pad load tests
import pytest

from conftest import case
from driverslice.characterise.pad_load import (SMALL_SWING, Instance, Load, PadLoadError, ac_capacitances, ac_deck,
                                               charge_capacitances, charge_deck, parse, run_all, without_wire, wiring)

VDD = 1.2
CASE = Load("pad_load_case", ("vdd", "vss", "core", "en"), "core", "en")

# Hand values of tests/cases/pad_load_case.spi in fF: the 5 fF between the pins
# counts when the other pin is held, and drops out when both pins swing together
HELD = {"core": 25.0, "en": 40.0}
TOGETHER = {"core": 20.0, "en": 35.0}
EXTRA_FF = 10.0

CHARGE = [
    Instance("held", CASE, {"core": (0.0, VDD), "en": 0.0}),
    Instance("small", CASE, {"core": VDD, "en": (0.0, SMALL_SWING)}),
    Instance("together", CASE, {"core": (0.0, VDD), "en": (0.0, VDD)}),
    Instance("extra", CASE, {"core": (0.0, VDD), "en": VDD}, {"core": EXTRA_FF * 1e-15}),
]


def say(text):
    print(text, flush=True)


@pytest.fixture(scope="module")
def runs(tmp_path_factory):
    """Both AC decks and the charge deck of the case, run once."""
    include = [case("pad_load_case.spi")]
    ac = {role: [Instance(f"case_{role}", CASE, {"core": 0.0, "en": 0.0})] for role in HELD}
    decks = {f"ac_{role}": ac_deck(f"case, AC into {role}", include, instances, role) for role, instances in ac.items()}
    decks["charge"] = charge_deck("case, charge", include, CHARGE)
    results = run_all(tmp_path_factory.mktemp("pad_load"), decks, 2, say)
    return ac, results


def close(measured_farads, hand_ff):
    return abs(measured_farads * 1e15 - hand_ff) <= 0.01 * hand_ff


@pytest.mark.parametrize("text, problem", [
    ("c_a = 2.5e-14\n", "c_b is missing"),
    ("c_a = 2.5e-14\nc_b = 2.5e-1x4\n", "no number"),
    ("c_a = 2.5e-14\nc_b = 0\n", "reads zero"),
    ("c_a = 2.5e-14\nError: measure  c_b  :no points\n", "c_b failed"),
])
def test_parse_stops(text, problem):
    say(f"parse: {problem}")
    with pytest.raises(PadLoadError, match=problem):
        parse(text, {"c_a": "first", "c_b": "second"})


def test_wiring_is_read_and_removed():
    text = ".subckt pad c2p c2p_en vss\nCw0 c2p c2p_en 1f\nCw1 c2p vss 2.5e-15\nCw2 c2p_en vss 4f\nRw0 c2p n1 10\n.ends pad\n"
    farads, resistors = wiring(text, "c2p")
    assert farads == pytest.approx(3.5e-15) and resistors == 1
    stripped = without_wire(text, "pad", "c2p", "pad_bare")
    assert ".subckt pad_bare" in stripped and "Cw2" in stripped
    assert wiring(stripped, "c2p")[0] == 0


@pytest.mark.parametrize("role", ["core", "en"])
def test_ac_against_hand(runs, role):
    ac, results = runs
    for (tag, frequency), farads in ac_capacitances(results[f"ac_{role}"], ac[role]).items():
        say(f"ac: {role} at {frequency:g} Hz: {farads * 1e15:.4f} fF, by hand {HELD[role]:g} fF")
        assert close(farads, HELD[role])


def test_charge_against_hand(runs):
    found = charge_capacitances(runs[1]["charge"], CHARGE)
    hand = {}
    for edge in ("rise", "fall"):
        hand[("held", "core", edge)] = HELD["core"]
        hand[("small", "en", edge)] = HELD["en"]
        hand[("together", "core", edge)] = TOGETHER["core"]
        hand[("together", "en", edge)] = TOGETHER["en"]
        hand[("extra", "core", edge)] = HELD["core"] + EXTRA_FF
    assert set(found) == set(hand)
    for key, value in hand.items():
        say(f"charge: {' '.join(key)}: {found[key] * 1e15:.4f} fF, by hand {value:g} fF")
        assert close(found[key], value)
