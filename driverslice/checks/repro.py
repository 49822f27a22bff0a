# GDS reproducibility check
import argparse
import filecmp
import os
import subprocess
import sys
import tempfile

from driverslice.array import pieces_of
from driverslice.slices import SLICES


def compare(first, second):
    """Problem with a pair of GDS files, or an empty string when they hold the same bytes."""
    for path in (first, second):
        if not os.path.isfile(path):
            return f"{path} is missing"
    if not filecmp.cmp(first, second, shallow=False):
        return f"{first} ({os.path.getsize(first)} bytes) and {second} ({os.path.getsize(second)} bytes) differ"
    return ""


def main(argv=None):
    parser = argparse.ArgumentParser(prog="driverslice-repro")
    parser.add_argument("--prefix", default=os.environ.get("PREFIX", ""))
    parser.add_argument("--demo", help="also run this demonstrator script twice, as python3 SCRIPT --out FOLDER")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    unknown = [cell for cell in args.cells if cell not in SLICES]
    if unknown:
        parser.error("unknown slice: " + ", ".join(unknown))

    with tempfile.TemporaryDirectory(prefix="repro_") as root:
        folders = [os.path.join(root, "first"), os.path.join(root, "second")]

        # Generate twice, each run in a fresh interpreter, so that a new
        # string hash seed shows any output that follows set or hash order
        for folder in folders:
            print(f"repro: generating {len(args.cells)} slice(s) and the pieces of their array into {folder}", flush=True)
            commands = [[sys.executable, "-m", "driverslice.build", "--array", "--out", os.path.join(folder, "gds"),
                         "--cdl", os.path.join(folder, "cdl"), "--verilog", os.path.join(folder, "verilog"),
                         "--prefix", args.prefix] + args.cells]
            if args.demo:
                commands.append([sys.executable, args.demo, "--out", os.path.join(folder, "gds")])
            for command in commands:
                result = subprocess.run(command, capture_output=True, text=True)
                if result.returncode != 0:
                    print(result.stdout + result.stderr)
                    print(f"FAIL repro: {' '.join(command[1:3])} into {folder} exited with {result.returncode}")
                    return 1

        # Compare each pair
        names = sorted(set(os.listdir(os.path.join(folders[0], "gds"))) | set(os.listdir(os.path.join(folders[1], "gds"))))
        expected = [f"{args.prefix}{cell}.gds" for cell in list(args.cells)]
        expected += [f"{args.prefix}{piece.name}.gds" for piece in pieces_of(args.cells)]
        if args.demo:
            expected += ["ring_segment.gds", "pad_row.gds"]
        failed = 0
        for name in sorted(set(names) | set(expected)):
            problem = compare(*(os.path.join(folder, "gds", name) for folder in folders))
            if problem:
                print(f"  {name}: FAIL {problem}")
                failed += 1
            else:
                print(f"  {name}: identical, {os.path.getsize(os.path.join(folders[0], 'gds', name))} bytes")

    total = len(set(names) | set(expected))
    print(f"{'FAIL' if failed else 'PASS'} repro: {total - failed} of {total} GDS file(s) identical")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
