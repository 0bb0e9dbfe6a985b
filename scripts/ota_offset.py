#!/usr/bin/env python3
"""Input-referred offset of each OTA-A input pair from the closed DC loop of ota_offset."""
import argparse
import os
import sys

HEADER = ["pair", "input_v", "output_v", "output_cm_v"]
PAIRS = ("a", "b")
VCM = 0.6

# A loop that closed leaves the output within the offset's reach of zero and its
# common mode at VCM. A railed amplifier or a lost CMFB hold leaves neither.
OUTPUT_LIMIT_V = 0.05
COMMON_MODE_LIMIT_V = 0.05


class OffsetError(Exception):
    pass


def read_pairs(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header != HEADER:
            raise OffsetError(f"{path}: header is not {' '.join(HEADER)}, got {header}")
        pairs = {}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(HEADER) or fields[0] not in PAIRS:
                raise OffsetError(f"{path}:{number}: unparsed line {line.strip()!r}")
            if fields[0] in pairs:
                raise OffsetError(f"{path}:{number}: pair {fields[0]} given twice")
            try:
                pairs[fields[0]] = tuple(float(field) for field in fields[1:])
            except ValueError:
                raise OffsetError(f"{path}:{number}: unparsed line {line.strip()!r}")
    missing = [pair for pair in PAIRS if pair not in pairs]
    if missing:
        raise OffsetError(f"{path}: no line for pair {', '.join(missing)}")
    return pairs


# The offset is the differential input that the amplifier needs for zero output,
# with its sign reversed, as in ota_ac. The unity loop leaves it short by
# 1/(1 + A), which is 0.1 % at 60 dB.
def evaluate(path):
    figures = {}
    for pair, (differential_in, differential_out, common_out) in read_pairs(path).items():
        if abs(differential_out) > OUTPUT_LIMIT_V:
            raise OffsetError(f"pair {pair}: output {differential_out:.4g} V, the loop did not close")
        if abs(common_out - VCM) > COMMON_MODE_LIMIT_V:
            raise OffsetError(f"pair {pair}: output common mode {common_out:.4g} V, not at VCM")
        figures[f"offset_{pair}_mv"] = -differential_in * 1e3
    return {name: figures[name] for name in sorted(figures)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--data", default="ota_offset.txt")
    options = parser.parse_args(argv)
    try:
        figures = evaluate(os.path.join(options.dir, options.data))
    except (OSError, OffsetError) as problem:
        print(f"ota_offset: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
