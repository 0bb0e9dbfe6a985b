#!/usr/bin/env python3
"""Compares the back end's codes of two converter runs, conversion by conversion."""
import argparse
import sys

# DOUT = 2048 + sum x 512 / 441.5 with the sum in quarter counts, and one LSB of
# the 10-bit converter is four DOUT counts
LSB_PER_QUARTER_COUNT = 512 / 441.5 / 4
DEFAULT_LIMIT_LSB = 0.25


class CodeError(Exception):
    pass


def read_codes(path):
    codes = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            if fields[0] != "code" or len(fields) != 4:
                raise CodeError(f"{path}:{number}: unparsed line {line.strip()!r}")
            try:
                index, instant, value = int(fields[1]), float(fields[2]), int(fields[3])
            except ValueError:
                raise CodeError(f"{path}:{number}: unparsed line {line.strip()!r}")
            if index in codes:
                raise CodeError(f"{path}:{number}: conversion {index} appears twice")
            codes[index] = (instant, value)
    if not codes:
        raise CodeError(f"{path}: no codes")
    return codes


def compare(reference, other):
    """Rows of (conversion, time in ns, reference sum, other sum, difference in LSB)."""
    if sorted(reference) != sorted(other):
        missing = sorted(set(reference) ^ set(other))
        raise CodeError(f"the runs differ in their conversions: {missing[:8]}")
    rows = []
    for index in sorted(reference):
        instant, first = reference[index]
        _, second = other[index]
        rows.append((index, instant, first, second, (second - first) * LSB_PER_QUARTER_COUNT))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("reference", help="codes.log of the run at the deck's tolerances")
    parser.add_argument("other", help="codes.log of the run to compare")
    parser.add_argument("--limit", type=float, default=DEFAULT_LIMIT_LSB, help="largest allowed move, LSB")
    options = parser.parse_args(argv)

    try:
        rows = compare(read_codes(options.reference), read_codes(options.other))
    except (OSError, CodeError) as problem:
        print(f"slice_compare: {problem}", file=sys.stderr)
        return 2

    print("conversion  time_ns  reference  other  move_lsb")
    for index, instant, first, second, move in rows:
        print(f"{index:10d} {instant:8.3f} {first:10d} {second:6d} {move:9.3f}")
    worst = max(abs(row[4]) for row in rows)
    print(f"largest_move_lsb = {worst:.3f}")
    print(f"conversions = {len(rows)}")
    if worst > options.limit:
        print(f"slice_compare: a code moved by {worst:.3f} LSB, more than {options.limit} LSB", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
