# Rule table tests
import pytest

from conftest import case
from driverslice.rules import TABLE, RuleError, Rules, load_rules, via_to_rail_keepout


def test_every_rule_comes_from_the_deck(rules):
    assert set(rules.values) == set(TABLE)
    assert rules["M1.b"] == 0.18
    assert rules["NW.b1"] == 1.8
    assert rules.section("NW.b1") == "5.1 NWell"


def test_missing_file_stops():
    with pytest.raises(RuleError, match="not found"):
        load_rules(case("no_such_rules.json"))


def test_garbled_file_stops():
    with pytest.raises(RuleError, match="cannot be parsed"):
        load_rules(case("garbled_rules.json"))


def test_missing_rule_stops():
    with pytest.raises(RuleError, match=r"rule NW\.b \(NW_b\) is missing"):
        load_rules(case("few_rules.json"))


def test_text_value_stops():
    table = {"grid": ("grid", "3.1"), "M1.b": ("M1_b", "5.16 Metal1")}
    with pytest.raises(RuleError, match="not a number"):
        load_rules(case("text_rule.json"), table)


def test_keepout_against_hand_calculation(rules):
    # Metal2: M2.b 0.21 + endcap 0.05 = 0.26 um, larger than Metal1's 0.18 + 0.05 = 0.23 um
    assert via_to_rail_keepout(rules) == pytest.approx(0.26)


@pytest.mark.parametrize("metal1, metal2, expected", [(0.30, 0.21, 0.35), (0.18, 0.30, 0.35)])
def test_keepout_takes_the_larger_metal_in_either_order(metal1, metal2, expected):
    values = {"grid": 0.005, "M1.b": metal1, "V1.c1": 0.05, "M2.b": metal2, "V2.c1": 0.05}
    assert via_to_rail_keepout(Rules(values, "case")) == pytest.approx(expected)
