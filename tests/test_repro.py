# Reproducibility check tests
import os

from driverslice.checks.repro import compare, main


def write(path, data, stamp=1_000_000_000):
    path.write_bytes(data)
    os.utime(path, (stamp, stamp))
    return str(path)


def test_equal_files_pass(tmp_path):
    first = write(tmp_path / "first.gds", b"\x00\x06\x00\x02\x02\x58")
    second = write(tmp_path / "second.gds", b"\x00\x06\x00\x02\x02\x58")
    print(f"compare: {first} {second}")
    assert compare(first, second) == ""


def test_different_files_fail(tmp_path):
    # Same size and time stamp, so only a byte compare tells them apart
    first = write(tmp_path / "first.gds", b"\x00\x06\x00\x02\x02\x58")
    second = write(tmp_path / "second.gds", b"\x00\x06\x00\x02\x02\x59")
    print(f"compare: {first} {second}")
    assert "differ" in compare(first, second)


def test_missing_file_fails(tmp_path):
    first = write(tmp_path / "first.gds", b"\x00\x06\x00\x02\x02\x58")
    missing = str(tmp_path / "second.gds")
    print(f"compare: {first} {missing}")
    assert compare(first, missing) == f"{missing} is missing"
    assert compare(missing, first) == f"{missing} is missing"


def test_rail_generates_the_same_bytes_twice():
    # An array of slices without logic holds no output, so an inverter goes with the rail
    print("repro: slice_inv_x2 and slice_rail")
    assert main(["slice_inv_x2", "slice_rail"]) == 0


def test_failed_generation_fails():
    print("repro: slice_rail with the kit's own prefix")
    assert main(["--prefix", "sg13g2_", "slice_rail"]) == 1
