# Timing bench against a second simulation
import os
import shutil
import subprocess
from unittest import mock

import numpy
import pytest

from benches import timing
from driverslice.characterise.corners import CORNERS, header
from driverslice.characterise.leveldown import NAME as LEVEL_DOWN, leveldown
from driverslice.kit import KIT, kit_file

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
EXTRACTED = os.path.join(ROOT, "build", "extracted")
CELLS = ("slice_inv_x4", "sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_buf_4", "sg13g2_inv_4")
PAIR_CELLS = ("slice_oen", "sg13g2_inv_1", "sg13g2_buf_4")
RECEIVE_CELLS = ("slice_rxbuf", "sg13g2_buf_4", "sg13g2_dfrbp_1")
EDGE_PS = timing.SOURCE_EDGES_PS[0]


def environment(folder):
    """The kit's start-up file and name, as signoff gives them to a bench."""
    shutil.copy(kit_file("libs.tech", "ngspice", ".spiceinit"), os.path.join(folder, ".spiceinit"))
    return dict(os.environ, PDK=KIT, SPICE_USERINIT_DIR=str(folder), OMP_NUM_THREADS="1")


def crossing(time, volts, level, rising, after=0.0):
    """First time after `after` that volts crosses level in the given sense, by linear interpolation."""
    for index in range(1, len(time)):
        if time[index] <= after:
            continue
        low, high = volts[index - 1], volts[index]
        if (rising and low < level <= high) or (not rising and low > level >= high):
            return time[index - 1] + (level - low) / (high - low) * (time[index] - time[index - 1])
    raise AssertionError(f"no {'rising' if rising else 'falling'} crossing of {level} V")


def waveforms(folder, name, cells, supply, circuit, probes):
    """A deck written apart from the bench: the cells, one source and the circuit, with the probed waveforms."""
    models = os.path.join(folder, "header.spice")
    with open(models, "w") as handle:
        handle.write(header(CORNERS["tt"]))
    waves = os.path.join(folder, f"waves_{name}.txt")
    io = kit_file("libs.ref", "sg13g2_io", "spice", "sg13g2_io.spi")
    includes = "\n".join(f".include {os.path.join(EXTRACTED, cell)}.spice" for cell in cells)
    body = "\n".join(circuit)
    deck = f"""* second run of a timing bench at one edge
.include {models}
{includes}
.include {io}
Vdd vdd 0 {supply}
Vss vss 0 0
Viovdd iovdd 0 3.3
Vsource source 0 pulse(0 {supply} 0.5n {EDGE_PS}p {EDGE_PS}p 2n 10n)
{body}
.control
set num_threads=1
set wr_singlescale
tran 1p 4.5n
wrdata {waves} {' '.join(f"v({probe})" for probe in probes)}
quit
.endc
.end
"""
    path = os.path.join(folder, f"second_{name}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True,
                            env=environment(folder))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    columns = numpy.loadtxt(waves, unpack=True)
    return columns[0], *columns[1:]


def second_run(folder, supply):
    """The slice behind an sg13g2_inv_2 into the pad's decoder, with its waveforms."""
    circuit = ["Xdriver a source vdd vss sg13g2_inv_2", "Xslice a y vdd vss vdd vss slice_inv_x4",
               "Xdecode vdd vss iovdd y vdd ngate pgate sg13g2_GateDecode"]
    time, source, a, y = waveforms(folder, f"{supply * 1000:.0f}", CELLS, supply, circuit, ("source", "a", "y"))

    # Take the source's rise (a falls, y rises) and then its fall
    half = supply / 2
    figures = {}
    rise_start = crossing(time, source, half, True)
    fall_start = crossing(time, source, half, False)
    figures["rise"] = crossing(time, y, half, True) - crossing(time, a, half, False)
    figures["fall"] = crossing(time, y, half, False, fall_start) - crossing(time, a, half, True, fall_start)
    figures["delay"] = (crossing(time, y, half, True) - rise_start
                        + crossing(time, y, half, False, fall_start) - fall_start) / 2
    figures["input_fall"] = (crossing(time, a, 0.2 * supply, False) - crossing(time, a, 0.8 * supply, False))
    figures["input_rise"] = (crossing(time, a, 0.8 * supply, True, fall_start)
                             - crossing(time, a, 0.2 * supply, True, fall_start))
    return {name: value * 1e12 for name, value in figures.items()}


def run_bench(folder, slice_cell, kit_cell, cells):
    """The bench's figures of its first source edge at tt, from its own decks and its own figure code.

    Only the two decks of the first edge are run, at the supply and 10 mV
    above it, because the second run checks that edge alone.
    """
    missing = [cell for cell in cells if not os.path.exists(os.path.join(EXTRACTED, f"{cell}.spice"))]
    if missing:
        pytest.fail(f"no extracted netlist of {', '.join(missing)}; run make extract first")
    bench = folder / "bench"
    bench.mkdir()
    header_path = str(folder / "header.spice")
    with open(header_path, "w") as handle:
        handle.write(header(CORNERS["tt"]))
    kind = timing.kind_of(slice_cell)
    netlists = [os.path.join(EXTRACTED, f"{slice_cell}.spice")] + timing.kit_netlists(slice_cell, kit_cell)
    kit_root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
    runs = {}
    with mock.patch.dict(os.environ, environment(bench)):
        for name, supply in (("nominal", 1.2), ("raised", 1.2 + timing.STEP_MV / 1000)):
            text = timing.deck(slice_cell, kit_cell, header_path, netlists, kit_root, supply, timing.IOVDD["tt"], EDGE_PS)
            print(f"timing second run: bench deck of {slice_cell} at {supply} V, source edge {EDGE_PS:g} ps")
            runs[name] = timing.simulate(str(bench), f"e1_{name}", text, timing.measures(kind))
    return timing.figures([timing.edge_figures(runs["nominal"], runs["raised"], kind)])


def second_pair_run(folder):
    """slice_oen alone into the pad's decoder and wiring, with its waveforms."""
    circuit = ["Xdata a source vdd vss sg13g2_inv_1", "Xenable oe source vdd vss sg13g2_inv_1",
               "Xslice a oe y en vss vdd vss slice_oen",
               "Xdecode vdd vss iovdd y en ngate pgate sg13g2_GateDecode",
               f"Cy y vss {timing.WIRE_FF['c2p']}f", f"Cen en vss {timing.WIRE_FF['c2p_en']}f"]
    time, source, y, en = waveforms(folder, "pair", PAIR_CELLS, 1.2, circuit, ("source", "y", "en"))

    # The source rises, both drivers fall, and Y and EN fall; then the reverse
    half = 0.6
    fall_start = crossing(time, source, half, False)
    arrivals = {"y_fall": crossing(time, y, half, False) - crossing(time, source, half, True),
                "en_fall": crossing(time, en, half, False) - crossing(time, source, half, True),
                "y_rise": crossing(time, y, half, True, fall_start) - fall_start,
                "en_rise": crossing(time, en, half, True, fall_start) - fall_start}
    return {name: value * 1e12 for name, value in arrivals.items()}


@pytest.mark.extracted
def test_first_edge_of_the_pair_bench_against_a_second_run(tmp_path):
    printed = run_bench(tmp_path, "slice_oen", "sg13g2_buf_4", PAIR_CELLS)
    second = tmp_path / "second"
    second.mkdir()
    arrivals = second_pair_run(str(second))
    print("second run:", arrivals)

    # The skew is a few tenths of a ps, so hold it within 0.1 ps; the rise of
    # one path against the fall of the other differs by about 3.6 ps
    skew = max(abs(arrivals["y_rise"] - arrivals["en_rise"]), abs(arrivals["y_fall"] - arrivals["en_fall"]))
    delay = sum(arrivals.values()) / 4
    print(f"timing second run: e1_slice_skew_ps bench {printed['e1_slice_skew_ps']:.3f}, second {skew:.3f}")
    print(f"timing second run: e1_slice_delay_ps bench {printed['e1_slice_delay_ps']:.2f}, second {delay:.2f}")
    assert printed["e1_slice_skew_ps"] == pytest.approx(skew, abs=0.1)
    assert printed["e1_slice_delay_ps"] == pytest.approx(delay, abs=0.2)


@pytest.mark.extracted
def test_first_edge_of_the_inverter_bench_against_a_second_run(tmp_path):
    printed = run_bench(tmp_path, "slice_inv_x4", "sg13g2_inv_4", CELLS)

    # Run the same circuit apart from the bench and measure its waveforms here
    second = tmp_path / "second"
    second.mkdir()
    nominal = second_run(str(second), 1.2)
    raised = second_run(str(second), 1.21)
    print("second run:", nominal, raised)
    slope = max(abs(raised["rise"] - nominal["rise"]), abs(raised["fall"] - nominal["fall"])) / 10

    # Hold every figure of the first edge within 0.1 ps, less than the slice's
    # 0.29 ps between rise and fall, so that swapped edges show; the slope within 10%
    pairs = {"rise_ps": "rise", "fall_ps": "fall", "delay_ps": "delay",
             "input_rise_ps": "input_rise", "input_fall_ps": "input_fall"}
    for name, key in pairs.items():
        print(f"timing second run: e1_slice_{name} bench {printed[f'e1_slice_{name}']:.2f} ps, second {nominal[key]:.2f} ps")
        assert printed[f"e1_slice_{name}"] == pytest.approx(nominal[key], abs=0.1)
    print(f"timing second run: e1_slice_dvdd_ps_per_mv bench {printed['e1_slice_dvdd_ps_per_mv']:.4f}, second {slope:.4f}")
    assert printed["e1_slice_dvdd_ps_per_mv"] == pytest.approx(slope, rel=0.1)


def second_receive_run(folder):
    """slice_rxbuf and sg13g2_buf_4, each behind its own LevelDown copy into a route and a flip-flop's D."""
    circuit = [*leveldown(3.3).splitlines(), ".global sub!", "Vsub sub! 0 0",
               f"Vpad pad 0 pulse(0 3.3 0.5n {EDGE_PS}p {EDGE_PS}p 2n 10n)"]
    cells = {"slice": "Xslice p2c_slice z_slice vss vdd vdd vss slice_rxbuf",
             "kit": "Xkit z_kit p2c_kit vdd vss sg13g2_buf_4"}
    for tag, cell in cells.items():
        circuit += [f"Xlevel_{tag} vdd vss iovdd vss pad p2c_{tag} {LEVEL_DOWN}",
                    f"Cp2c_{tag} p2c_{tag} vss {timing.WIRE_FF['p2c']}f", cell,
                    f"Croute_{tag} z_{tag} vss {timing.CORE_WIRE_FF}f",
                    f"Xflop_{tag} q_{tag} qn_{tag} vss z_{tag} vdd vdd vss sg13g2_dfrbp_1"]
    circuit += [f"Xlevel_ref vdd vss iovdd vss pad p2c_ref {LEVEL_DOWN}", f"Cp2c_ref p2c_ref vss {timing.WIRE_FF['p2c']}f"]
    probes = ("pad", "p2c_ref", "p2c_slice", "z_slice", "p2c_kit", "z_kit")
    time, pad, reference, *nodes = waveforms(folder, "receive", RECEIVE_CELLS, 1.2, circuit, probes)

    # Take the pad's fall at half of its 3.3 V, and the delays from the
    # reference copy's p2c at half of the core's 1.2 V
    fall_start = crossing(time, pad, 1.65, False)
    rise_start = crossing(time, reference, 0.6, True)
    fall_start = crossing(time, reference, 0.6, False, fall_start)
    figures = {}
    for tag, p2c, z in zip(cells, nodes[0::2], nodes[1::2]):
        z_rise, z_fall = crossing(time, z, 0.6, True), crossing(time, z, 0.6, False, fall_start)
        figures[f"{tag}_rise"] = z_rise - crossing(time, p2c, 0.6, True)
        figures[f"{tag}_fall"] = z_fall - crossing(time, p2c, 0.6, False, fall_start)
        figures[f"{tag}_delay"] = (z_rise - rise_start + z_fall - fall_start) / 2
    return {name: float(value) * 1e12 for name, value in figures.items()}


@pytest.mark.extracted
def test_first_edge_of_the_receive_bench_against_a_second_run(tmp_path):
    printed = run_bench(tmp_path, "slice_rxbuf", "sg13g2_buf_4", (*RECEIVE_CELLS, "sg13g2_inv_1"))
    second = tmp_path / "second"
    second.mkdir()
    figures = second_receive_run(str(second))
    print("second run:", figures)

    # Hold every figure within 0.1 ps, and each cell's rise and fall at least
    # 0.2 ps apart (about 1 ps for the slice), so that swapped edges show
    for tag in timing.TAGS:
        assert abs(figures[f"{tag}_rise"] - figures[f"{tag}_fall"]) > 0.2
        for name in ("rise", "fall", "delay"):
            bench, second = printed[f"e1_{tag}_{name}_ps"], figures[f"{tag}_{name}"]
            print(f"timing second run: e1_{tag}_{name}_ps bench {bench:.2f} ps, second {second:.2f} ps")
            assert bench == pytest.approx(second, abs=0.1)
