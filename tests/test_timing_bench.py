# Timing bench figure tests
import os
import subprocess
import sys

import pytest

from benches import timing
from driverslice.characterise.leveldown import NAME as LEVEL_DOWN, leveldown
from driverslice.kit import kit_file

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("rise, fall", [(100.0, 110.0), (110.0, 100.0)])
def test_mismatch_is_a_magnitude_over_the_mean(rise, fall):
    # 10 ps over a mean of 105 ps
    assert timing.mismatch_pct(rise, fall) == pytest.approx(10 / 105 * 100)


@pytest.mark.parametrize("first, second", [(-3.0, 2.0), (2.0, -3.0), (3.0, -2.0), (-2.0, 3.0)])
def test_larger_edge_is_picked_by_magnitude(first, second):
    assert timing.larger(first, second) == 3.0


@pytest.mark.parametrize("values", [[1.0, 3.0, 2.0], [3.0, 1.0, 2.0], [2.0, 1.0, -3.0], [-3.0, 2.0, 1.0]])
def test_worst_over_the_sweep_in_any_order(values):
    assert timing.worst(values) == 3.0


def test_worst_of_nothing_stops():
    with pytest.raises(timing.BenchError, match="no value"):
        timing.worst([])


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


def edge(slice_mismatch, kit_mismatch, slice_delay=60.0, kit_delay=60.0):
    """Figures of one source edge with the given mismatches and mean delays."""
    figures = {}
    for tag, mismatch, delay in (("slice", slice_mismatch, slice_delay), ("kit", kit_mismatch, kit_delay)):
        figures.update({f"{tag}_mismatch_pct": mismatch, f"{tag}_dvdd_ps_per_mv": 0.1,
                        f"{tag}_delay_ps": delay, f"{tag}_skew_ps": 10.0})
    return figures


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_kit_ratio_is_worst_over_worst_in_both_orders(order):
    # The slice is worst at one edge (6%) and the kit at another (4%), so the
    # ratio is 6 / 4, never an edge-by-edge ratio (6 / 1 or 1 / 4)
    edges = [edge(6.0, 1.0), edge(2.0, 2.0), edge(1.0, 4.0)]
    result = timing.figures([edges[index] for index in order])
    assert result["mismatch_pct"] == 6.0
    assert result["kit_mismatch_pct"] == 4.0
    assert result["mismatch_kit_ratio"] == pytest.approx(1.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_delay_ratio_takes_the_slowest_edge_of_each_cell(order):
    edges = [edge(1.0, 1.0, slice_delay=50.0, kit_delay=80.0), edge(1.0, 1.0, slice_delay=90.0, kit_delay=60.0)]
    result = timing.figures([edges[index] for index in order])
    assert result["delay_kit_ratio"] == pytest.approx(90.0 / 80.0)


@pytest.mark.parametrize("value", [timing.TRANSITION_PS[0] + 0.1, timing.TRANSITION_PS[1] - 0.1])
def test_transition_just_inside_the_range_passes(value):
    timing.check_transitions({"slice_in_rise": value, "kit_b_in_fall": value, "slice_delay_rise": 500.0}, "test")


@pytest.mark.parametrize("value", [timing.TRANSITION_PS[0] - 0.1, timing.TRANSITION_PS[1] + 0.1])
def test_transition_just_outside_the_range_stops(value):
    with pytest.raises(timing.BenchError, match="slice_in_fall"):
        timing.check_transitions({"slice_in_rise": 60.0, "slice_in_fall": value}, "test")


def test_missing_transition_measure_stops():
    names = timing.measures(kind="single")
    text = "".join(f"{name} = 5e-11\n" for name in names if name != "kit_in_rise")
    with pytest.raises(timing.BenchError, match="kit_in_rise is missing"):
        timing.parse(text, names)


def test_failed_measure_stops():
    with pytest.raises(timing.BenchError, match="not a number"):
        timing.parse("slice_in_rise = failed\n", ["slice_in_rise"])


def inverter_runs():
    low = {"slice_in_rise": 40.0, "slice_in_fall": 35.0, "kit_in_rise": 38.0, "kit_in_fall": 33.0,
           "slice_delay_rise": 49.921, "slice_delay_fall": 53.218, "kit_delay_rise": 50.214, "kit_delay_fall": 53.501,
           "slice_source_rise": 80.0, "slice_source_fall": 84.0, "kit_source_rise": 81.0, "kit_source_fall": 86.0,
           "enable_in_rise": 30.0, "enable_in_fall": 28.0, "enable_source_rise": 117.07, "enable_source_fall": 91.16}
    high = dict(low, slice_delay_rise=49.0, slice_delay_fall=52.718, kit_delay_rise=49.714, kit_delay_fall=52.0)
    return low, high


def test_inverter_edge_against_a_hand_calculation():
    low, high = inverter_runs()
    result = timing.edge_figures(low, high, kind="single")
    print("timing test:", result)

    # Mismatch 3.297 ps over a mean of 51.5695 ps
    assert result["slice_mismatch_pct"] == pytest.approx(3.297 / 51.5695 * 100)
    # Slope of the larger edge: the rise moves 0.921 ps and the fall 0.5 ps over 10 mV
    assert result["slice_dvdd_ps_per_mv"] == pytest.approx(0.0921)
    assert result["kit_dvdd_ps_per_mv"] == pytest.approx(0.1501)
    # Mean delay from the source
    assert result["slice_delay_ps"] == pytest.approx(82.0)
    # Data arrives at 80 and 84 ps, the enable at 117.07 and 91.16 ps: the worst pair is 80 against 117.07
    assert result["slice_skew_ps"] == pytest.approx(37.07)
    assert result["enable_input_fall_ps"] == 28.0


@pytest.mark.parametrize("data, enable", [((80.0, 84.0), (117.07, 91.16)), ((84.0, 80.0), (91.16, 117.07)),
                                          ((117.07, 91.16), (80.0, 84.0))])
def test_skew_is_the_worst_of_four_pairs_in_any_order(data, enable):
    assert timing.skew(*data, *enable) == pytest.approx(37.07)


def sweep(values):
    """Nominal runs of the sweep, each with the given transition at slice_in_rise."""
    return [{"slice_in_rise": value, "kit_in_rise": 60.0 + index, "slice_delay_rise": 500.0}
            for index, value in enumerate(values)]


@pytest.mark.parametrize("values", [(timing.SPAN_PS[0], 70.0, timing.SPAN_PS[1]),
                                    (timing.SPAN_PS[1], 70.0, timing.SPAN_PS[0])])
def test_span_just_reaching_both_ends_passes(values):
    runs = sweep(values)
    runs[0]["kit_in_rise"], runs[2]["kit_in_rise"] = 40.0, 100.0
    timing.check_span(runs)


@pytest.mark.parametrize("values", [(timing.SPAN_PS[0] + 0.1, 70.0, 100.0), (40.0, 70.0, timing.SPAN_PS[1] - 0.1)])
def test_span_short_of_an_end_stops(values):
    runs = sweep(values)
    runs[0]["kit_in_rise"], runs[2]["kit_in_rise"] = 40.0, 100.0
    with pytest.raises(timing.BenchError, match="slice"):
        timing.check_span(runs)


def test_span_without_transitions_stops():
    with pytest.raises(timing.BenchError, match="no input transition"):
        timing.check_span([{"slice_delay_rise": 50.0}])


def test_nand2_skew_is_its_b_to_y_delay():
    low, high = inverter_runs()
    for tag in timing.TAGS:
        low.update({f"{tag}_b_in_rise": 45.0, f"{tag}_b_in_fall": 40.0, f"{tag}_b_delay_rise": 98.0,
                    f"{tag}_b_delay_fall": 111.0, f"{tag}_b_source_rise": 30.0, f"{tag}_b_source_fall": 26.0})
    low["kit_b_delay_fall"] = 121.0
    low["kit_b_source_fall"] = 33.0
    result = timing.edge_figures(low, high, kind="nand")
    assert result["slice_skew_ps"] == pytest.approx(111.0)
    assert result["kit_skew_ps"] == pytest.approx(121.0)
    assert result["slice_enable_arrival_ps"] == pytest.approx(30.0)
    assert result["kit_enable_arrival_ps"] == pytest.approx(33.0)
    assert result["slice_b_input_rise_ps"] == 45.0


def pair_runs():
    """Runs of a cell with both paths: Y from A and EN from OE, both non-inverting."""
    low = {}
    for tag in timing.TAGS:
        low.update({f"{tag}_in_rise": 40.0, f"{tag}_in_fall": 35.0, f"{tag}_oe_in_rise": 41.0, f"{tag}_oe_in_fall": 36.0,
                    f"{tag}_delay_rise": 90.0, f"{tag}_delay_fall": 92.0, f"{tag}_oe_delay_rise": 89.0,
                    f"{tag}_oe_delay_fall": 95.0, f"{tag}_source_rise": 140.0, f"{tag}_source_fall": 146.0,
                    f"{tag}_oe_source_rise": 141.5, f"{tag}_oe_source_fall": 149.0})
    high = {name: value - 0.5 for name, value in low.items()}
    high["slice_oe_delay_fall"] = 93.0
    return low, high


def test_pair_edge_against_a_hand_calculation():
    low, high = pair_runs()
    result = timing.edge_figures(low, high, kind="pair")
    print("timing test:", result)

    # The enable path is the worse: 6 ps over a mean of 92 ps, against 2 over 91
    assert result["slice_data_mismatch_pct"] == pytest.approx(2 / 91 * 100)
    assert result["slice_enable_mismatch_pct"] == pytest.approx(6 / 92 * 100)
    assert result["slice_mismatch_pct"] == pytest.approx(6 / 92 * 100)
    # The enable fall moves 2 ps over 10 mV, every other edge 0.5 ps
    assert result["slice_dvdd_ps_per_mv"] == pytest.approx(0.2)
    assert result["kit_dvdd_ps_per_mv"] == pytest.approx(0.05)
    # Mean of the four arrivals from the source
    assert result["slice_delay_ps"] == pytest.approx((140.0 + 146.0 + 141.5 + 149.0) / 4)
    # Same-edge pairs: 140 against 141.5 and 146 against 149, never 140 against 149
    assert result["slice_skew_ps"] == pytest.approx(3.0)
    assert result["slice_oe_input_fall_ps"] == 36.0


@pytest.mark.parametrize("arrivals", [(140.0, 146.0, 141.5, 149.0), (146.0, 140.0, 149.0, 141.5),
                                      (141.5, 149.0, 140.0, 146.0)])
def test_pair_skew_takes_the_larger_edge_in_any_order(arrivals):
    assert timing.edge_skew(*arrivals) == pytest.approx(3.0)


@pytest.mark.parametrize("first, second", [((90.0, 92.0), (89.0, 95.0)), ((89.0, 95.0), (90.0, 92.0))])
def test_pair_mismatch_is_the_worse_path_in_either_order(first, second):
    low, high = pair_runs()
    low.update(slice_delay_rise=first[0], slice_delay_fall=first[1], slice_oe_delay_rise=second[0],
               slice_oe_delay_fall=second[1])
    high = dict(low)
    result = timing.edge_figures(low, high, kind="pair")
    assert result["slice_mismatch_pct"] == pytest.approx(6 / 92 * 100)


def test_pair_deck_puts_each_path_on_its_decoder_input_with_its_wiring():
    text = timing.deck("slice_oen", "sg13g2_buf_4", "header.spice", ["netlist.spice"], "/kit", 1.2, 3.3,
                       timing.SOURCE_EDGES_PS[0])
    print(text)
    lines = text.splitlines()
    assert "Xslice a_slice oe_slice c2p_slice c2p_en_slice vss vdd vss slice_oen" in lines
    assert [line for line in lines if line.startswith("Xkit")] == [
        "Xkit_data c2p_kit a_kit vdd vss sg13g2_buf_4", "Xkit_enable c2p_en_kit oe_kit vdd vss sg13g2_buf_4"]
    for tag in timing.TAGS:
        assert f"Xdecode_{tag} vdd vss iovdd c2p_{tag} c2p_en_{tag} ngate_{tag} pgate_{tag} sg13g2_GateDecode" in lines
        assert f"Cwire_{tag} c2p_{tag} vss {timing.WIRE_FF['c2p']:g}f" in lines
        assert f"Cwire_en_{tag} c2p_en_{tag} vss {timing.WIRE_FF['c2p_en']:g}f" in lines
        # Both drivers take the one source
        assert f"Xdrive_oe_{tag} oe_{tag} source vdd vss sg13g2_inv_1" in lines
    assert "Xenable" not in text and "source_b" not in text


def test_pair_kinds_match_only_each_other():
    assert timing.kind_of("slice_oen") == timing.kind_of("sg13g2_buf_4") == "pair"
    assert timing.kind_of("slice_inv_x4") == "single"
    assert timing.kind_of("slice_nand2_x2") == "nand"


def test_nand2_deck_holds_b_high_while_a_switches():
    text = timing.deck("slice_nand2_x2", "sg13g2_nand2_2", "header.spice", ["netlist.spice"], "/kit", 1.2, 3.3,
                       timing.SOURCE_EDGES_PS[-1])
    print(text)
    # The data pulse ends, edges included, before the enable source leaves 0 V (B high)
    last_data_edge = timing.DATA_START + 2 * timing.SOURCE_EDGES_PS[-1] / 1000 + timing.HALF_PERIOD
    assert last_data_edge + 0.5 < timing.ENABLE_START
    assert f"Xdrive_b_slice b_slice source_b vdd vss {timing.DRIVERS['slice_nand2_x2']['b']}" in text
    assert "Xdecode_slice vdd vss iovdd c2p_slice b_slice" in text


def test_nand2_x4_deck_puts_two_kit_cells_on_the_same_nets():
    text = timing.deck("slice_nand2_x4", "sg13g2_nand2_2", "header.spice", ["netlist.spice"], "/kit", 1.2, 3.3,
                       timing.SOURCE_EDGES_PS[0])
    assert "counterpart is 2 sg13g2_nand2_2 in parallel" in text
    kit = [line for line in text.splitlines() if line.endswith(" sg13g2_nand2_2") and line.startswith("Xkit")]
    assert kit == ["Xkit c2p_kit a_kit b_kit vdd vss sg13g2_nand2_2", "Xkit1 c2p_kit a_kit b_kit vdd vss sg13g2_nand2_2"]
    assert len([line for line in text.splitlines() if line.startswith("X") and line.endswith(" slice_nand2_x4")]) == 1


def test_single_kit_cell_elsewhere():
    text = timing.deck("slice_inv_x8", "sg13g2_inv_8", "header.spice", ["netlist.spice"], "/kit", 1.2, 3.3,
                       timing.SOURCE_EDGES_PS[0])
    assert "in parallel" not in text
    assert [line for line in text.splitlines() if line.startswith("Xkit")] == ["Xkit c2p_kit a_kit vdd vss sg13g2_inv_8"]


def test_deck_runs_its_transient_once():
    # ngspice -b runs the .tran line after the control block, so a run command there would simulate twice
    text = timing.deck("slice_inv_x4", "sg13g2_inv_4", "header.spice", ["netlist.spice"], "/kit", 1.2, 3.3,
                       timing.SOURCE_EDGES_PS[0])
    lines = text.splitlines()
    control = lines[lines.index(".control"):lines.index(".endc")]
    assert [line for line in lines if line.startswith(".tran")] == timing.TRANSIENT.lines("4.5n")[-1:]
    assert not [line for line in control if line.split()[:1] in (["run"], ["tran"])]


def test_missing_kit_netlist_stops(tmp_path, monkeypatch):
    monkeypatch.chdir(tmp_path)
    with pytest.raises(timing.BenchError, match="sg13g2_inv_2.spice"):
        timing.kit_netlists("slice_inv_x4", "sg13g2_inv_4")


@pytest.mark.parametrize("slice_cell", ["slice_nand2_x2", "slice_rxbuf"])
def test_mismatched_cells_stop(slice_cell):
    environment = dict(os.environ, SIGNOFF_DIR="/nonexistent", SIGNOFF_VDD="1.2", SIGNOFF_PROCESS="tt",
                       SIGNOFF_HEADER="header.spice", SIGNOFF_NETLIST="netlist.spice")
    result = subprocess.run([sys.executable, "benches/timing.py", slice_cell, "sg13g2_inv_4"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert f"{slice_cell} and sg13g2_inv_4 do not have the same inputs" in result.stderr


def test_failing_ngspice_run_exits_non_zero(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".garbage line that ngspice refuses\n")
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path), SIGNOFF_VDD="1.2", SIGNOFF_PROCESS="tt",
                       SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(tmp_path / "missing.spice"))
    result = subprocess.run([sys.executable, "benches/timing.py", "slice_inv_x4", "sg13g2_inv_4", "--workers", "2"],
                            cwd=ROOT, capture_output=True, text=True, env=environment)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "error:" in result.stderr


def test_bench_without_the_signoff_environment_exits_non_zero():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "benches/timing.py", "slice_inv_x4", "sg13g2_inv_4"], cwd=ROOT,
                            capture_output=True, text=True, env=environment)
    assert result.returncode == 1
    assert "environment" in result.stderr


@pytest.mark.parametrize("cores", [2, 8])
def test_pool_keeps_the_started_benches_within_the_cores(cores):
    # signoff starts one bench run a core, up to the runs of its configuration
    runs = timing.bench_runs()
    together = min(cores, runs)
    print(f"timing test: {runs} bench runs, {together} together on {cores} cores, {timing.pool_size(cores, runs)} each")
    assert together * timing.pool_size(cores, runs) <= cores
    assert timing.pool_size(cores, runs) == 1


@pytest.mark.parametrize("cores, runs, size", [(8, 2, 4), (8, 3, 2), (2, 1, 2), (2, 3, 1), (8, 8, 1), (8, 9, 1)])
def test_pool_takes_a_share_of_the_cores(cores, runs, size):
    assert timing.pool_size(cores, runs) == size
    assert min(cores, runs) * size <= cores


@pytest.mark.parametrize("cores, runs", [(0, 4), (4, 0)])
def test_pool_without_cores_or_runs_stops(cores, runs):
    with pytest.raises(timing.BenchError, match="no pool"):
        timing.pool_size(cores, runs)


def test_bench_runs_count_corners_once_over_the_includes(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n')
    (tmp_path / "main.toml").write_text(f'include = ["{tmp_path / "limits.toml"}"]\n'
                                        '[[bench]]\nname = "one"\n[[bench]]\nname = "two"\n[[bench]]\nname = "three"\n'
                                        '[[corner]]\nname = "tt"\n')
    assert timing.bench_runs(str(tmp_path / "main.toml")) == 6


@pytest.mark.parametrize("text", ["[[bench]\nname = ", '[[bench]]\nname = "one"\n', ""])
def test_garbled_or_empty_configuration_stops(tmp_path, text):
    path = tmp_path / "config.toml"
    path.write_text(text)
    with pytest.raises(timing.BenchError):
        timing.bench_runs(str(path))


def test_missing_configuration_stops(tmp_path):
    with pytest.raises(timing.BenchError, match="cannot read"):
        timing.bench_runs(str(tmp_path / "missing.toml"))


def receive_deck(iovdd=3.0):
    """The receive deck at 1.2 V with the pad at iovdd, which differs from the 3.3 V default so a slip shows."""
    text = timing.deck("slice_rxbuf", "sg13g2_buf_4", "header.spice", ["netlist.spice"], "/kit", 1.2, iovdd,
                       timing.SOURCE_EDGES_PS[0])
    print(text)
    return text.splitlines()


def ports(path, cell):
    """Port names of a cell's subcircuit in a netlist."""
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if len(words) > 1 and words[0].lower() == ".subckt" and words[1] == cell:
                return words[2:]
    raise AssertionError(f"no subcircuit {cell} in {path}")


def connections(lines, name, cell, names):
    """{port: net} of the deck's instance of that name, which must be of that cell with those ports."""
    words = next(line.split() for line in lines if line.split()[:1] == [name])
    assert words[-1] == cell, words
    return dict(zip(names, words[1:-1]))


def kit_ports(cell):
    """Port names of a kit cell, from the pads' netlist or the standard cells'."""
    if cell in ("sg13g2_LevelDown", "sg13g2_GateDecode"):
        return ports(kit_file(*timing.IO_SPICE), cell)
    return ports(kit_file("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice"), cell)


def test_receive_kind_is_compared_with_a_kit_buffer_only():
    assert timing.kind_of("slice_rxbuf") == "receive"
    assert timing.fits("slice_rxbuf", "sg13g2_buf_4")
    assert not timing.fits("slice_rxbuf", "sg13g2_inv_4")


@pytest.mark.parametrize("tag, cell, pins", [("slice", "slice_rxbuf", ("PAD", "Z")),
                                             ("kit", "sg13g2_buf_4", ("A", "X"))])
def test_receive_deck_puts_each_cell_behind_its_own_leveldown(tag, cell, pins):
    lines = receive_deck()
    level = connections(lines, f"Xlevel_{tag}", LEVEL_DOWN, kit_ports("sg13g2_LevelDown"))
    assert level == {"vdd": "vdd", "vss": "vss", "iovdd": "iovdd", "iovss": "vss", "pad": "pad", "core": f"p2c_{tag}"}
    assert f"Cp2c_{tag} p2c_{tag} vss 5.14f" in lines

    # The cell from p2c to Z, then the route and the flip-flop's D, clock low and out of reset
    names = ports(os.path.join(ROOT, "cells", f"{cell}.cdl"), cell) if tag == "slice" else kit_ports(cell)
    nets = connections(lines, f"X{tag}", cell, names)
    assert (nets[pins[0]], nets[pins[1]], nets["VDD"], nets["VSS"]) == (f"p2c_{tag}", f"z_{tag}", "vdd", "vss")
    assert f"Croute_{tag} z_{tag} vss 51.92f" in lines
    flop = connections(lines, f"Xflop_{tag}", "sg13g2_dfrbp_1", kit_ports("sg13g2_dfrbp_1"))
    assert (flop["D"], flop["CLK"], flop["RESET_B"]) == (f"z_{tag}", "vss", "vdd")
    assert (flop["VDD"], flop["VSS"]) == ("vdd", "vss")


def test_receive_deck_holds_one_copy_of_the_leveldown():
    lines = receive_deck()
    subcircuits = [line for line in lines if line.startswith(".subckt")]
    assert subcircuits == [f".subckt {LEVEL_DOWN} vdd vss iovdd iovss pad core"]


def test_receive_deck_holds_the_enable_path_from_a_core_copy_of_the_source():
    lines = receive_deck()
    driver = connections(lines, "Xdrive_enable", "sg13g2_inv_1", kit_ports("sg13g2_inv_1"))
    buffer = connections(lines, "Xenable", "sg13g2_buf_4", kit_ports("sg13g2_buf_4"))
    decoder = connections(lines, "Xdecode_enable", "sg13g2_GateDecode", kit_ports("sg13g2_GateDecode"))
    assert (driver["A"], driver["Y"]) == ("source", "a_enable")
    assert (buffer["A"], buffer["X"]) == ("a_enable", "c2p_en")
    assert (decoder["en"], decoder["core"]) == ("c2p_en", "vss")

    # The core source has the pad source's timing at 1.2 V
    source = next(line for line in lines if line.startswith("Vdata ")).split()
    pad = next(line for line in lines if line.startswith("Vpad ")).split()
    assert source[1:3] == ["source", "0"] and float(source[4]) == 1.2
    assert source[5:] == pad[5:]


@pytest.mark.parametrize("iovdd", [3.0, 3.6])
def test_receive_pad_swings_to_the_iovdd_passed_in(iovdd):
    lines = receive_deck(iovdd)
    pad = next(line for line in lines if line.startswith("Vpad ")).split()
    assert pad[1:3] == ["pad", "0"] and float(pad[4]) == iovdd
    assert f"Viovdd iovdd 0 {iovdd}" in lines

    # The LevelDown's protection capacitance is that of this swing
    assert "\n".join(lines).count(leveldown(iovdd)) == 1


def test_receive_deck_ties_the_substrate_node_to_ground():
    lines = receive_deck()
    assert ".global sub!" in lines
    assert "Vsub sub! 0 0" in lines


def measure(lines, name):
    """Trigger and target of one .meas line, each as (node, level, edge)."""
    words = next(line.split() for line in lines if line.startswith(f".meas tran {name} "))
    sides = []
    for keyword in ("trig", "targ"):
        node, level, _, edge = words[words.index(keyword) + 1:words.index(keyword) + 5]
        sides.append((node[2:-1], float(level.split("=")[1]), edge.split("=")[0]))
    return sides


@pytest.mark.parametrize("tag", timing.TAGS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_receive_delay_from_the_cell_input_is_non_inverting(tag, edge):
    trigger, target = measure(receive_deck(), f"{tag}_delay_{edge}")
    assert trigger == (f"p2c_{tag}", 0.6, edge)
    assert target == (f"z_{tag}", 0.6, edge)


@pytest.mark.parametrize("tag", timing.TAGS)
@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_receive_source_delay_starts_at_the_reference_p2c(tag, edge):
    # The reference copy carries the wiring alone, so the shared LevelDown delay drops out
    trigger, target = measure(receive_deck(3.0), f"{tag}_source_{edge}")
    assert trigger == ("p2c_reference", 0.6, edge)
    assert target == (f"z_{tag}", 0.6, edge)


def test_receive_deck_holds_the_reference_copy():
    lines = receive_deck()
    assert "Xlevel_reference vdd vss iovdd vss pad p2c_reference leveldown_bench" in lines
    assert f"Cp2c_reference p2c_reference vss {timing.WIRE_FF['p2c']:g}f" in lines


def test_receive_deck_measures_every_name_that_is_read():
    lines = receive_deck()
    measured = [line.split()[2] for line in lines if line.startswith(".meas ")]
    assert sorted(measured) == sorted(timing.measures("receive"))


def test_missing_receive_measure_stops():
    names = timing.measures(kind="receive")
    text = "".join(f"{name} = 5e-11\n" for name in names if name != "kit_source_fall")
    with pytest.raises(timing.BenchError, match="kit_source_fall is missing"):
        timing.parse(text, names)


def receive_runs(p2c=(40.0, 70.0, 100.0), enable=(40.0, 70.0, 100.0)):
    """Six runs of a sweep with these p2c (slice_in, kit_in) and enable input transitions at each source edge."""
    runs = {}
    for index, (p2c_value, enable_value) in enumerate(zip(p2c, enable), 1):
        low, high = inverter_runs()
        for run in (low, high):
            run.update({f"{name}_in_{edge}": p2c_value for name in timing.TAGS for edge in ("rise", "fall")})
            run.update({f"enable_in_{edge}": enable_value for edge in ("rise", "fall")})
            run.update({f"reference_p2c_{edge}": p2c_value / 1.5 for edge in ("rise", "fall")})
        runs[f"e{index}_nominal"], runs[f"e{index}_raised"] = low, high
    return runs


def one_receive_edge(slice_in, kit_in, reference):
    values = {f"slice_in_{edge}": slice_in for edge in ("rise", "fall")}
    values.update({f"kit_in_{edge}": kit_in for edge in ("rise", "fall")})
    values.update({f"reference_p2c_{edge}": reference for edge in ("rise", "fall")})
    return values


# Each cell's p2c just past twice the reference's, in both orders, and just within
@pytest.mark.parametrize("slice_in, kit_in, stopped", [(40.1, 30.0, "slice"), (30.0, 40.1, "kit")])
def test_receive_p2c_past_twice_the_reference_stops(slice_in, kit_in, stopped):
    with pytest.raises(timing.BenchError, match=f"the {stopped}'s p2c rises"):
        timing.check_receive_edges(one_receive_edge(slice_in, kit_in, 20.0), "edge 1")


def test_receive_p2c_within_twice_the_reference_passes():
    timing.check_receive_edges(one_receive_edge(39.9, 40.0, 20.0), "edge 1")


def test_receive_reference_of_zero_stops():
    with pytest.raises(timing.BenchError, match="reference LevelDown"):
        timing.check_receive_edges(one_receive_edge(30.0, 30.0, 0.0), "edge 1")


# p2c transitions just past each end of the band at one source edge, and short of each end of the span
P2C_OUTSIDE = [(timing.TRANSITION_PS[0] - 0.1, 70.0, 100.0), (40.0, 70.0, timing.TRANSITION_PS[1] + 0.1),
               (timing.SPAN_PS[0] + 0.1, 70.0, 100.0), (40.0, 70.0, timing.SPAN_PS[1] - 0.1)]


@pytest.mark.parametrize("p2c", P2C_OUTSIDE)
def test_receive_p2c_transitions_outside_the_core_range_pass(p2c):
    result = timing.sweep_figures(receive_runs(p2c=p2c), "receive")
    assert [result[f"e{index}_kit_input_fall_ps"] for index in (1, 2, 3)] == list(p2c)


@pytest.mark.parametrize("p2c", P2C_OUTSIDE)
def test_same_transitions_stop_a_non_receive_run(p2c):
    with pytest.raises(timing.BenchError, match="slice"):
        timing.sweep_figures(receive_runs(p2c=p2c), "single")


@pytest.mark.parametrize("enable", [(timing.SPAN_PS[0] + 0.1, 70.0, 100.0), (40.0, 70.0, timing.SPAN_PS[1] - 0.1)])
def test_receive_enable_input_short_of_the_span_stops(enable):
    with pytest.raises(timing.BenchError, match="transitions of enable run"):
        timing.sweep_figures(receive_runs(enable=enable), "receive")


@pytest.mark.parametrize("enable", [(timing.TRANSITION_PS[0] - 0.1, 70.0, 100.0),
                                    (40.0, 70.0, timing.TRANSITION_PS[1] + 0.1)])
def test_receive_enable_input_outside_the_band_stops(enable):
    with pytest.raises(timing.BenchError, match="input transition enable_in_rise"):
        timing.sweep_figures(receive_runs(enable=enable), "receive")


@pytest.mark.parametrize("enable", [(timing.SPAN_PS[0], 70.0, timing.SPAN_PS[1]),
                                    (timing.TRANSITION_PS[0], 70.0, timing.TRANSITION_PS[1])])
def test_receive_enable_input_at_the_limits_passes(enable):
    timing.sweep_figures(receive_runs(enable=enable), "receive")
