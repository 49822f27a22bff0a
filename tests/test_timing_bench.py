# Timing bench figure tests
import os
import subprocess
import sys

import pytest

from benches import timing

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("rise, fall", [(100.0, 110.0), (110.0, 100.0)])
def test_mismatch_is_a_magnitude_over_the_mean(rise, fall):
    # 10 ps over a mean of 105 ps
    assert timing.mismatch_pct(rise, fall) == pytest.approx(10 / 105 * 100)


@pytest.mark.parametrize("first, second", [(-3.0, 2.0), (2.0, -3.0), (3.0, -2.0), (-2.0, 3.0)])
def test_larger_edge_is_picked_by_magnitude(first, second):
    assert timing.larger(first, second) == 3.0


def test_slope_keeps_its_sign_and_the_figure_does_not():
    # Faster at the higher supply: 50 ps falls to 49 ps over 10 mV
    slope = timing.slope_ps_per_mv(50.0, 49.0)
    assert slope == pytest.approx(-0.1)
    assert timing.larger(slope, timing.slope_ps_per_mv(53.0, 52.5)) == pytest.approx(0.1)


@pytest.mark.parametrize("own, kit, expected", [(2.0, 4.0, 0.5), (4.0, 2.0, 2.0), (-2.0, 4.0, 0.5), (2.0, -4.0, 0.5)])
def test_kit_ratio_of_magnitudes_in_both_orders(own, kit, expected):
    assert timing.ratio(own, kit) == pytest.approx(expected)


def test_zero_kit_figure_stops():
    with pytest.raises(timing.BenchError, match="zero"):
        timing.ratio(1.0, 0.0)


def test_figures_against_a_hand_calculation():
    low = {"slice_rise": 49.921, "slice_fall": 53.218, "kit_rise": 50.214, "kit_fall": 53.501,
           "enable_rise": 117.07, "enable_fall": 91.16}
    high = {"slice_rise": 49.0, "slice_fall": 52.718, "kit_rise": 49.714, "kit_fall": 52.0,
            "enable_rise": 117.0, "enable_fall": 91.0}
    result = timing.figures(low, high)
    print("timing test:", result)

    # Slope of the larger edge: the rise moves 0.921 ps and the fall 0.5 ps over 10 mV
    assert result["dvdd_ps_per_mv"] == pytest.approx(0.0921)
    # Kit: rise 0.5 ps and fall 1.501 ps over 10 mV
    assert result["dvdd_kit_ratio"] == pytest.approx(0.0921 / 0.1501)
    # Mismatch 3.297 ps over a mean of 51.5695 ps
    assert result["mismatch_pct"] == pytest.approx(3.297 / 51.5695 * 100)
    # Skew: the output falls 117.07 - 53.218 ps before the enable rises, and rises 91.16 - 49.921 ps before it falls
    assert result["slice_skew_ps"] == pytest.approx(117.07 - 53.218)
    assert result["delay_kit_ratio"] == pytest.approx((49.921 + 53.218) / (50.214 + 53.501))


def test_missing_measure_stops():
    with pytest.raises(timing.BenchError, match="enable_fall is missing"):
        timing.parse("slice_rise = 5e-11\nslice_fall = 5e-11\nkit_rise = 5e-11\nkit_fall = 5e-11\n"
                     "enable_rise = 1e-10\n")


def test_failed_measure_stops():
    with pytest.raises(timing.BenchError, match="not a number"):
        timing.parse("slice_rise = failed\n")


def test_failing_ngspice_run_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".garbage line that ngspice refuses\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_PROCESS="tt",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    result = subprocess.run([sys.executable, "benches/timing.py", "slice_inv_x4", "sg13g2_inv_4"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_bench_without_the_signoff_environment_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/timing.py", "slice_inv_x4", "sg13g2_inv_4"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "environment" in result.stderr
