# Pad load tests
import pytest

from conftest import case
from driverslice.characterise.pad_load import (SMALL_SWING, SPREAD_PCT, Instance, Load, PadLoadError, Receiver,
                                               ac_capacitances, ac_deck, charge_capacitances, charge_deck, check_spread,
                                               measure_p2c, p2c_wiring, parse, receivers, run_all, wire_charge_deck,
                                               with_probe, without_wire, wiring)

VDD = 1.2
CASE = Load("pad_load_case", ("vdd", "vss", "core", "en"), "core", "en")

# Hand values of tests/cases/pad_load_case.spi in fF: the 5 fF between the pins
# counts when the other pin is held, and drops out when both pins swing together
HELD = {"core": 25.0, "en": 40.0}
TOGETHER = {"core": 20.0, "en": 35.0}
EXTRA_FF = 10.0

# Hand values of tests/cases/pad_load_p2c_case.spi in fF
P2C_CELLS = {"case": "pad_load_p2c_case"}
P2C_WIRE = 4.0
P2C_DEVICES = 3.0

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


@pytest.fixture(scope="module")
def p2c(tmp_path_factory):
    """Every p2c figure of the case, from its AC and charge runs."""
    return measure_p2c({"case": case("pad_load_p2c_case.spi")}, tmp_path_factory.mktemp("p2c"), 2, say, P2C_CELLS)


def test_p2c_wire_is_taken_from_its_own_net(p2c):
    wire = {name: value for name, value in p2c.items() if name.startswith("case_p2c_wire_")}
    wire["case_p2c_netlist_wire_ff"] = p2c["case_p2c_netlist_wire_ff"]
    assert len(wire) == 10
    for name, value in wire.items():
        say(f"p2c: {name} = {value:.4f} fF, by hand {P2C_WIRE:g} fF")
        assert value == pytest.approx(P2C_WIRE, rel=0.01)
    for point in ("pad_low", "pad_high"):
        assert p2c[f"case_p2c_devices_at_{point}_ff"] == pytest.approx(P2C_DEVICES, rel=0.01)
    assert p2c["case_p2c_resistor_count"] == 1


@pytest.mark.parametrize("net, point, name", [
    ("p2c", "pad_low", "case_p2c_wire_charge_pad_high_fall_ff"),
    ("p2c", "pad_low", "case_p2c_netlist_wire_ff"),
    ("c2p", "c2p_low", "case_c2p_wire_charge_rise_ff"),
])
def test_spread_just_past_the_limit(net, point, name):
    figures = {f"case_{net}_wire_at_{point}_ff": 5.0, f"case_{net}_netlist_wire_ff": 5.0, name: 5.0}
    figures[name] = 5.0 * (1 + (SPREAD_PCT - 0.01) / 100)
    check_spread("case", net, figures, point)
    figures[name] = 5.0 * (1 + (SPREAD_PCT + 0.01) / 100)
    say(f"spread: {name} at {figures[name]:.4f} fF against 5 fF")
    with pytest.raises(PadLoadError, match=name):
        check_spread("case", net, figures, point)


def test_spread_needs_a_reference():
    say("spread: reference of 0 fF")
    with pytest.raises(PadLoadError, match="no spread"):
        check_spread("case", "p2c", {"case_p2c_wire_at_pad_low_ff": 0.0, "case_p2c_netlist_wire_ff": 5.0}, "pad_low")


@pytest.mark.parametrize("text, problem", [
    (".subckt pad_load_p2c_case vss p2c pad\nCw0 p2c vss 2..0f\n.ends\n", "cannot read the number"),
    (".subckt pad_load_p2c_case vss p2c pad\nCw0 p2c_drive vss 2f\n.ends\n", "no capacitance on p2c"),
])
def test_p2c_wiring_stops(tmp_path, text, problem):
    path = tmp_path / "pad.spice"
    path.write_text(text)
    say(f"p2c wiring: {problem}")
    with pytest.raises(PadLoadError, match=problem):
        p2c_wiring({"case": path}, say)


def test_p2c_probe_stops():
    text = ".subckt pad vss p2c pad\nCw0 p2c vss 2f\n.ends pad\n"
    say("probe: a missing cell and a net without capacitors")
    assert "Cw0 p2c_wire vss 2f" in with_probe(text, "pad", "p2c", "pad_probed")
    with pytest.raises(PadLoadError, match="no .subckt other"):
        with_probe(text, "other", "p2c", "other_probed")
    with pytest.raises(PadLoadError, match="no capacitor on c2p"):
        with_probe(text, "pad", "c2p", "pad_probed")


def test_p2c_needs_its_port_and_probe(tmp_path):
    path = tmp_path / "pad.spice"
    path.write_text(".subckt pad_load_p2c_case vss vdd c2p pad\nCw0 c2p vss 2f\n.ends\n")
    say("p2c: a pad without the port and a charge run without the probe")
    with pytest.raises(PadLoadError, match="no port p2c"):
        receivers({"case": path}, tmp_path, P2C_CELLS)
    bare = Receiver("bare", "pad_load_p2c_case", ("vss", "vdd", "p2c", "pad"), "p2c", 0.0)
    with pytest.raises(PadLoadError, match="no probe"):
        wire_charge_deck("case, no probe", [], [bare])
