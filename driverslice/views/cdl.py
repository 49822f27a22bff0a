# Schematic views
import argparse
import os
import re
import sys


class CdlError(Exception):
    pass


def read_pininfo(cdl_path, cell):
    """Pin order and directions of a cell in a hand-written CDL."""
    ports = directions = None
    try:
        with open(cdl_path) as handle:
            lines = handle.readlines()
    except OSError as error:
        raise CdlError(f"cannot read {cdl_path}: {error}") from None
    for line in lines:
        words = line.split()
        if len(words) > 1 and words[0].upper() == ".SUBCKT" and words[1] == cell:
            ports = words[2:]
        elif ports is not None and words and words[0].upper() == "*.PININFO":
            directions = dict(word.split(":") for word in words[1:] if ":" in word)
            break
    if ports is None:
        raise CdlError(f"no .SUBCKT {cell} in {cdl_path}")
    if directions is None or set(directions) != set(ports):
        raise CdlError(f"*.PININFO of {cell} in {cdl_path} does not list exactly its ports")
    return ports, directions


def renamed(text, cell, name):
    """The CDL with every use of the cell's name as a word replaced."""
    return re.sub(rf"(?<![A-Za-z0-9_]){re.escape(cell)}(?![A-Za-z0-9_])", name, text)


def write_prefixed(source_dir, out_dir, cells, prefix):
    os.makedirs(out_dir, exist_ok=True)
    paths = []
    for cell in cells:
        source = os.path.join(source_dir, f"{cell}.cdl")
        with open(source) as handle:
            text = handle.read()
        path = os.path.join(out_dir, f"{prefix}{cell}.cdl")
        with open(path, "w") as handle:
            if prefix:
                handle.write(f"* {prefix}{cell}: {source} with the prefix {prefix}, written by driverslice.views.cdl\n")
            handle.write(renamed(text, cell, prefix + cell))
        print(f"cdl: {path}")
        paths.append(path)
    return paths


def main(argv=None):
    parser = argparse.ArgumentParser(prog="driverslice-cdl")
    parser.add_argument("--cdl", default="cells")
    parser.add_argument("--out", default="build/cdl")
    parser.add_argument("--prefix", default=os.environ.get("PREFIX", ""))
    parser.add_argument("cells", nargs="+")
    args = parser.parse_args(argv)
    try:
        write_prefixed(args.cdl, args.out, args.cells, args.prefix)
    except OSError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
