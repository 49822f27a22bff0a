#!/usr/bin/env python3
# Worst logic column of ring_dc
import argparse
import math
import os
import re
import sys

STATES = ("high", "low")


class PostError(Exception):
    pass


def read_fractions(path, prefixes):
    """High and low fraction of each column prefix, each printed exactly once as 'NAME = number'."""
    try:
        with open(path) as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise PostError(f"cannot read {path}: {error}")

    columns = {}
    for prefix in prefixes:
        pair = []
        for state in STATES:
            name = f"{prefix}_{state}_frac"
            pattern = re.compile(rf"\s*{re.escape(name)}\s*=\s*(\S+)\s*")
            found = [match[1] for match in map(pattern.fullmatch, lines) if match]
            if len(found) != 1:
                raise PostError(f"{path} prints {name} {len(found)} times, not once")
            try:
                value = float(found[0])
            except ValueError:
                value = math.nan
            if not math.isfinite(value):
                raise PostError(f"{path}: {name} = {found[0]} is not a number")
            pair.append(value)
        columns[prefix] = tuple(pair)
    return columns


def pick(columns):
    """The least high fraction and the greatest low fraction, each with its column."""
    if not columns:
        raise PostError("no column to pick from")
    least = min(columns, key=lambda prefix: columns[prefix][0])
    greatest = max(columns, key=lambda prefix: columns[prefix][1])
    return (columns[least][0], least), (columns[greatest][1], greatest)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="ring_dc_post.py")
    parser.add_argument("prefixes", nargs="+", help="prefix of each logic column's pair PREFIX_high_frac, PREFIX_low_frac")
    parser.add_argument("--log", help="the deck's output; default $SIGNOFF_DIR/run.log")
    args = parser.parse_args(argv)
    try:
        if len(set(args.prefixes)) != len(args.prefixes):
            raise PostError(f"a column is named twice in {' '.join(args.prefixes)}")
        path = args.log
        if path is None:
            folder = os.environ.get("SIGNOFF_DIR")
            if not folder:
                raise PostError("SIGNOFF_DIR is not set and no --log is given")
            path = os.path.join(folder, "run.log")
        print(f"ring_dc_post: reading {', '.join(args.prefixes)} from {path}")
        (least, least_column), (greatest, greatest_column) = pick(read_fractions(path, args.prefixes))
    except PostError as error:
        print(f"ring_dc_post: FAIL, {error}", file=sys.stderr)
        return 1
    print(f"ring_dc_post: least high from {least_column}, greatest low from {greatest_column}")
    print(f"least_high_frac = {least:.10e}")
    print(f"greatest_low_frac = {greatest:.10e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
