# Characterisation command
import argparse
import sys

from driverslice.characterise import CharacteriseError
from driverslice.characterise.corners import CORNERS
from driverslice.characterise.library import characterise
from driverslice.kit import KitError


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m driverslice.characterise")
    parser.add_argument("--corner", required=True, choices=list(CORNERS))
    parser.add_argument("--netlists", default="build/extracted", help="folder of CELL.spice from signoff extract")
    parser.add_argument("--out", required=True, help="Liberty file to write")
    parser.add_argument("--prefix", default="", help="prefix of every cell name in the library")
    parser.add_argument("--workers", type=int, help="ngspice processes at once (default: the core count)")
    parser.add_argument("--max-runs", type=int, help="stop before running when the plan needs more ngspice runs")
    parser.add_argument("cells", nargs="+", metavar="CELL")
    args = parser.parse_args(argv)
    try:
        characterise(args.cells, args.corner, args.netlists, args.out, args.prefix, args.workers, args.max_runs,
                     say=lambda text: print(text, flush=True))
    except (CharacteriseError, KitError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
