# Time-step study judging tests
import math
import os
import re

import pytest

from benches import step_study, timing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BARS = {"mismatch_pct": 8.0, "mismatch_kit_ratio": 1.0, "dvdd_kit_ratio": 1.0}


def share(name, reference, candidate):
    return step_study.error_shares({name: reference}, {name: candidate}, BARS)[name]


@pytest.mark.parametrize("candidate", [100.99, 99.01])
def test_figure_just_inside_one_percent_passes(candidate):
    assert step_study.passes(share("e1_slice_rise_ps", 100.0, candidate))


@pytest.mark.parametrize("candidate", [101.01, 98.99])
def test_figure_just_past_one_percent_fails(candidate):
    assert not step_study.passes(share("e1_slice_rise_ps", 100.0, candidate))


@pytest.mark.parametrize("name, reference, inside, past", [
    # 1% of the 8% row is 0.08 points, far more than 1% of a 0.5% mismatch
    ("e2_slice_mismatch_pct", 0.5, 0.579, 0.581),
    ("kit_mismatch_pct", 0.5, 0.421, 0.419),
    # 1% of the 1.0 row is 0.01, more than 1% of a ratio of 0.2
    ("mismatch_kit_ratio", 0.2, 0.2099, 0.2101),
])
def test_bar_takes_over_where_it_is_larger(name, reference, inside, past):
    assert step_study.passes(share(name, reference, inside))
    assert not step_study.passes(share(name, reference, past))


def test_reference_takes_over_where_it_is_larger_than_the_bar():
    # A kit mismatch of 36.5% is held to 0.365 points, not to the bar's 0.08
    assert step_study.passes(share("kit_mismatch_pct", 36.5, 36.86))
    assert not step_study.passes(share("kit_mismatch_pct", 36.5, 36.87))


@pytest.mark.parametrize("shares", [{"e1_slice_rise_ps": 0.3, "dvdd_kit_ratio": 0.9},
                                    {"dvdd_kit_ratio": 0.9, "e1_slice_rise_ps": 0.3}])
def test_largest_share_in_both_orders(shares):
    assert step_study.largest(shares) == ("dvdd_kit_ratio", 0.9)


@pytest.mark.parametrize("reference", [{"e1_slice_rise_ps": 100.0, "e1_slice_fall_ps": 50.0},
                                       {"e1_slice_fall_ps": 50.0, "e1_slice_rise_ps": 100.0}])
@pytest.mark.parametrize("candidate, expected", [({"e1_slice_rise_ps": 100.5, "e1_slice_fall_ps": 50.4},
                                                  ("e1_slice_fall_ps", 0.8)),
                                                 ({"e1_slice_rise_ps": 100.8, "e1_slice_fall_ps": 50.1},
                                                  ("e1_slice_rise_ps", 0.8))])
def test_largest_error_is_picked_whichever_figure_comes_first(reference, candidate, expected):
    name, value = step_study.largest(step_study.error_shares(reference, candidate, BARS))
    assert (name, value) == (expected[0], pytest.approx(expected[1]))


def test_missing_figure_fails():
    with pytest.raises(step_study.StudyError, match="e3_kit_skew_ps is missing"):
        step_study.error_shares({"e3_kit_skew_ps": 40.0, "e1_slice_rise_ps": 50.0}, {"e1_slice_rise_ps": 50.0}, BARS)


def test_figure_the_reference_lacks_fails():
    with pytest.raises(step_study.StudyError, match="which the reference does not"):
        step_study.error_shares({"e1_slice_rise_ps": 50.0}, {"e1_slice_rise_ps": 50.0, "extra_ps": 1.0}, BARS)


@pytest.mark.parametrize("value", ["failed", None, math.nan, math.inf])
def test_garbled_figure_fails(value):
    with pytest.raises(step_study.StudyError, match="e1_slice_rise_ps"):
        step_study.error_shares({"e1_slice_rise_ps": 50.0}, {"e1_slice_rise_ps": value}, BARS)


def test_ratio_without_its_row_fails():
    with pytest.raises(step_study.StudyError, match="skew_kit_ratio"):
        step_study.error_shares({"skew_kit_ratio": 0.95}, {"skew_kit_ratio": 0.95}, BARS)


@pytest.mark.parametrize("costs", [{"forced_2ps": 18.0, "tmax_20ps": 6.0}, {"tmax_20ps": 6.0, "forced_2ps": 18.0}])
def test_cheapest_in_both_orders(costs):
    assert step_study.cheapest(costs) == "tmax_20ps"


def test_no_passing_candidate_chooses_none():
    assert step_study.cheapest({}) is None


def test_bars_come_from_the_specification():
    bars = step_study.bench_bars(step_study.read_limits(os.path.join(ROOT, step_study.LIMITS)), "timing_nand2_x4")
    print("step study test: bars", bars)
    assert bars == {"mismatch_pct": 8.0, "mismatch_kit_ratio": 1.0, "dvdd_kit_ratio": 1.0,
                    "skew_kit_ratio": 1.0, "delay_kit_ratio": 1.0}


def groups(reference_error=None, candidate_rise=40.2):
    """Groups of one bench at one corner: the reference and one candidate with the given first rise."""
    figures = {"e1_slice_rise_ps": 40.0, "mismatch_pct": 0.7, "dvdd_kit_ratio": 0.98}
    return {("timing_inv_x4", "tt", "reference"): {"figures": figures, "seconds": [70.0, 80.0],
                                                    "errors": [reference_error] if reference_error else []},
            ("timing_inv_x4", "tt", "forced_2ps"): {"figures": dict(figures, e1_slice_rise_ps=candidate_rise),
                                                     "seconds": [12.0, 21.0], "errors": []}}


def test_judge_names_the_figure_and_the_dearest_deck():
    limits = step_study.read_limits(os.path.join(ROOT, step_study.LIMITS))
    rows, verdicts = step_study.judge(["timing_inv_x4"], ["tt"], groups(), limits, ["forced_2ps"])
    assert verdicts["forced_2ps"]["passes"]
    assert verdicts["forced_2ps"]["share"] == pytest.approx(0.5)
    assert verdicts["forced_2ps"]["seconds"] == {"tt": 21.0}
    assert rows[1]["figure"] == "e1_slice_rise_ps"


def test_judge_fails_a_candidate_past_its_tolerance():
    limits = step_study.read_limits(os.path.join(ROOT, step_study.LIMITS))
    _, verdicts = step_study.judge(["timing_inv_x4"], ["tt"], groups(candidate_rise=40.41), limits, ["forced_2ps"])
    assert not verdicts["forced_2ps"]["passes"]


def test_failed_candidate_run_fails_the_candidate():
    limits = step_study.read_limits(os.path.join(ROOT, step_study.LIMITS))
    study = groups()
    study[("timing_inv_x4", "tt", "forced_2ps")].update(figures=None, errors=["e1_raised: ngspice exited with 1"])
    rows, verdicts = step_study.judge(["timing_inv_x4"], ["tt"], study, limits, ["forced_2ps"])
    assert not verdicts["forced_2ps"]["passes"]
    assert "ngspice exited" in rows[1]["error"]


def test_failed_reference_stops_the_study():
    limits = step_study.read_limits(os.path.join(ROOT, step_study.LIMITS))
    with pytest.raises(step_study.StudyError, match="reference"):
        step_study.judge(["timing_inv_x4"], ["tt"], groups(reference_error="e1_nominal: failed"), limits,
                         ["forced_2ps"])


def test_garbled_run_output_stops_the_figures():
    names = timing.measures(kind="single")
    outputs = {f"e{index}_{level}": "".join(f"{name} = 5e-11\n" for name in names)
               for index in (1, 2, 3) for level in ("nominal", "raised")}
    outputs["e2_raised"] = outputs["e2_raised"].replace("slice_delay_fall = 5e-11", "slice_delay_fall = failed")
    with pytest.raises(timing.BenchError, match="slice_delay_fall"):
        step_study.bench_figures(outputs, kind="single")


def test_study_deck_carries_the_settings():
    text = timing.deck("slice_inv_x4", "sg13g2_inv_4", "header.spice", ["netlist.spice"], "/kit", 1.2, 3.3,
                       timing.SOURCE_EDGES_PS[0], step_study.REFERENCE)
    assert ".options reltol=1e-5\n.tran 0.25p 4.5n\n" in text
    adaptive = timing.Transient(step_ps=1.0, max_step_ps=20.0, options=("reltol=1e-4", "trtol=1"))
    assert adaptive.lines("9.5n") == [".options reltol=1e-4 trtol=1", ".tran 1p 9.5n 0 20p"]


def test_bench_uses_the_chosen_candidate():
    with open(os.path.join(ROOT, step_study.DOC)) as handle:
        match = re.search(r"The benches use ``(\S+)``", handle.read())
    assert match is not None, "the study's page names no chosen candidate"
    assert step_study.CANDIDATES[match.group(1)] == timing.TRANSIENT
