# LevelDown copy tests
import os
import shutil
import subprocess

import numpy
import pytest

from driverslice.characterise import CharacteriseError
from driverslice.characterise.leveldown import DIODES, IO_SPICE, NAME, leveldown, number
from driverslice.kit import KIT, kit_file

from conftest import case

SWING = 3.3


def kit_subcircuit(name):
    """Ports and device lines of one subcircuit of the kit's sg13g2_io netlist, read here apart from the module."""
    with open(kit_file(*IO_SPICE)) as handle:
        lines = handle.read().splitlines()
    start = next(index for index, line in enumerate(lines) if line.split()[:2] == [".subckt", name])
    end = next(index for index in range(start, len(lines)) if lines[index].startswith(".ends"))
    body = [line for line in lines[start + 1:end] if line.strip() and not line.startswith("*")]
    return lines[start].split()[2:], body


def copy_lines(text):
    """Ports and device lines of the written subcircuit."""
    lines = text.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith(f".subckt {NAME} "))
    end = lines.index(f".ends {NAME}")
    return lines[start].split()[2:], lines[start + 1:end]


def protection_on_leveldown_nets():
    """Device lines of the kit's protection with its ports renamed to the LevelDown's nets."""
    _, body = kit_subcircuit("sg13g2_LevelDown")
    instance = next(line.split() for line in body if line.split()[-1] == "sg13g2_SecondaryProtection")
    ports, protection = kit_subcircuit("sg13g2_SecondaryProtection")
    nets = dict(zip(ports, instance[1:-1]))
    return [" ".join(nets.get(word, word) for word in line.split()) for line in protection]


def capacitors(text):
    """{name: (nets, farads)} of the capacitors of the written subcircuit."""
    return {words[0]: ({words[1], words[2]}, float(words[3]))
            for words in (line.split() for line in copy_lines(text)[1]) if words[0].startswith("C")}


@pytest.fixture(scope="module")
def leveldown_copy():
    text = leveldown(SWING)
    print(text)
    return text


def test_copy_keeps_the_kit_transistors(leveldown_copy):
    kit_ports, body = kit_subcircuit("sg13g2_LevelDown")
    ports, lines = copy_lines(leveldown_copy)
    transistors = [line for line in body if line.split()[-1] != "sg13g2_SecondaryProtection"]
    assert len(transistors) == 4
    assert ports == kit_ports
    for line in transistors:
        assert line in lines


def test_copy_keeps_the_protection_resistor_on_its_nets(leveldown_copy):
    resistors = [line for line in protection_on_leveldown_nets() if " rppd " in line]
    print("leveldown test: kit resistor", resistors)
    assert resistors == ["XR pad padres sub! rppd l=2.0um w=1.0um"]
    assert resistors[0] in copy_lines(leveldown_copy)[1]


def test_copy_holds_no_diode_instance(leveldown_copy):
    for line in copy_lines(leveldown_copy)[1]:
        assert not {"dantenna", "dpantenna"} & set(line.lower().split()), line


def test_copy_has_one_capacitor_per_diode_on_its_nets(leveldown_copy):
    diodes = [line.split() for line in protection_on_leveldown_nets() if "antenna" in line]
    found = capacitors(leveldown_copy)
    print("leveldown test: diodes", diodes, "capacitors", found)
    assert len(diodes) == 2
    assert sorted(sorted(nets) for nets, _ in found.values()) == sorted(sorted(words[1:3]) for words in diodes)
    assert all(farads > 0 for _, farads in found.values())


def test_dantenna_against_a_hand_calculation(leveldown_copy):
    # dantenna sizes its darea diode by l w in um2 and its dperim diode by 2 (l + w) in um
    length, width = 3.1, 0.64
    area, perimeter = length * width, 2 * (length + width)
    assert (area, perimeter) == (pytest.approx(1.984), pytest.approx(7.48))

    # Depletion charge from 0 V to V of reverse bias: cj vj / (1 - m) ((1 + V / vj)^(1 - m) - 1), per um2 or um
    area_charge = 9.371e-16 * 0.696 / (1 - 0.3036) * ((1 + SWING / 0.696) ** (1 - 0.3036) - 1)
    perimeter_charge = 1.821e-17 * 0.598 / (1 - 0.01923) * ((1 + SWING / 0.598) ** (1 - 0.01923) - 1)
    expected = (area * area_charge + perimeter * perimeter_charge) / SWING
    written = capacitors(leveldown_copy)["CDN"][1] * 1e15
    print(f"leveldown test: dantenna {written:.4f} fF, by hand {expected * 1e15:.4f} fF")
    assert written == pytest.approx(expected * 1e15, rel=0.01)


def test_dantenna_against_an_ngspice_ac_sweep(tmp_path, leveldown_copy):
    # Read the kit's dantenna at 1 MHz from 0 to 3.3 V of reverse bias in 0.1 V steps
    readings = tmp_path / "capacitance.txt"
    deck = f"""* dantenna small-signal capacitance over its reverse bias
.include {kit_file(*DIODES)}
Vbias cathode 0 dc 0 ac 1
Xdiode 0 cathode dantenna l=3.1u w=0.64u
.control
set num_threads=1
let step = 0
while step < 34
  let bias = step / 10
  alter vbias dc = bias
  ac lin 1 1meg 1meg
  let capacitance = -imag(i(vbias)) / (2 * pi * 1e6)
  echo "$&bias $&capacitance" >> {readings}
  let step = step + 1
end
.endc
.end
"""
    path = tmp_path / "dantenna.sp"
    path.write_text(deck)
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True,
                            env=dict(os.environ, OMP_NUM_THREADS="1"))
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]
    bias, capacitance = numpy.loadtxt(readings, unpack=True)
    assert len(bias) == 34 and bias[-1] == pytest.approx(SWING)
    simulated = numpy.trapezoid(capacitance, bias) / SWING * 1e15

    # The AC capacitance also holds the model's 0.7 us transit time times its
    # soft-breakdown conductance, about a fifth of the depletion capacitance at
    # 3.3 V. The sweep therefore reads about 6% above the copy, which it meets
    # within 0.1% once tt is set to 0, and is held within 10%.
    written = capacitors(leveldown_copy)["CDN"][1] * 1e15
    print(f"leveldown test: dantenna {written:.4f} fF, by AC sweep {simulated:.4f} fF"
          f" ({capacitance[0] * 1e15:.3f} fF at 0 V, {capacitance[-1] * 1e15:.3f} fF at 3.3 V)")
    assert written == pytest.approx(simulated, rel=0.1)


@pytest.mark.parametrize("text, value", [("3.1um", 3.1e-6), ("2.193E+005", 2.193e5), ("1.5meg", 1.5e6),
                                         ("2k", 2e3), (".5p", 0.5e-12), ("0.7", 0.7)])
def test_spice_number_with_its_scale(text, value):
    assert number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["3.1.4um", "..", "um", "-", ""])
def test_garbled_spice_number_fails(text):
    with pytest.raises(CharacteriseError, match="not a SPICE number"):
        number(text)


def fake_kit(root, io, diodes):
    """A kit under root that holds the given sg13g2_io netlist and diode library."""
    for parts, source in ((IO_SPICE, io), (DIODES, diodes)):
        path = root.joinpath(KIT, *parts)
        path.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy(source, path)


def test_fake_kit_with_the_kit_lines_writes_the_same_copy(tmp_path, monkeypatch, leveldown_copy):
    fake_kit(tmp_path, case("leveldown_io.spi"), kit_file(*DIODES))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    assert copy_lines(leveldown(SWING)) == copy_lines(leveldown_copy)


@pytest.mark.parametrize("io, diodes, message", [
    ("leveldown_garbled_number.spi", None, "'3.1.4um' is not a SPICE number"),
    ("leveldown_no_leveldown.spi", None, "no subcircuit sg13g2_LevelDown"),
    ("leveldown_io.spi", "leveldown_no_dperim.lib", "dantenna uses the diode model dperim"),
    ("leveldown_guard_device.spi", None, "sg13g2_GuardRing_P576W948HFF holds devices"),
])
def test_missing_or_garbled_kit_input_fails(tmp_path, monkeypatch, io, diodes, message):
    fake_kit(tmp_path, case(io), case(diodes) if diodes else kit_file(*DIODES))
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CharacteriseError, match=message):
        leveldown(SWING)
