#!/usr/bin/env python3
"""Differential coupling of the stage-1 summing nodes in an extracted netlist."""
import argparse
import os
import re
import sys

SUMMING_NODES = ("x1p", "x1n")

# Net pairs that carry the other stage's residue differentially while stage 1
# amplifies: OTA-A's outputs, the bootstrapped gates that follow them, and
# stage 2's bottom plates.
RESIDUE_PAIRS = (
    ("oap", "oan"),
    ("ga1p", "ga1n"),
    ("ga2p", "ga2n"),
    ("b2pa", "b2na"),
    ("b2pb", "b2nb"),
    ("b2pf", "b2nf"),
)

VALUE = re.compile(r"^([0-9.+-]+(?:e[+-]?\d+)?)([a-z]*)$", re.IGNORECASE)
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


class NetlistError(Exception):
    pass


def parse_value(text):
    match = VALUE.match(text)
    if not match:
        raise NetlistError(f"unparsed capacitance {text!r}")
    suffix = match.group(2).lower()
    if suffix.endswith("f") and suffix != "f":
        suffix = suffix[:-1]
    if suffix not in SCALE:
        raise NetlistError(f"unknown unit in {text!r}")
    return float(match.group(1)) * SCALE[suffix]


def read_couplings(path, subckt):
    """Capacitance between each pair of nets inside SUBCKT, in F, keyed by a sorted pair."""
    couplings = {}
    inside = False
    found = False
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            keyword = fields[0].lower()
            if keyword == ".subckt":
                inside = len(fields) > 1 and fields[1].lower() == subckt
                found = found or inside
                continue
            if keyword == ".ends":
                inside = False
                continue
            if not inside or not keyword.startswith("c"):
                continue
            if len(fields) < 4:
                raise NetlistError(f"{path}:{number}: capacitor with too few fields")
            try:
                value = parse_value(fields[3])
            except NetlistError as problem:
                raise NetlistError(f"{path}:{number}: {problem}")
            pair = tuple(sorted((fields[1].lower(), fields[2].lower())))
            couplings[pair] = couplings.get(pair, 0.0) + value
    if not found:
        raise NetlistError(f"{path}: no .subckt {subckt}")
    return couplings


def coupling(couplings, first, second):
    return couplings.get(tuple(sorted((first, second))), 0.0)


def differential_couplings(couplings):
    """For each summing node, the largest |C(node, a) - C(node, b)| over the residue pairs, in fF, with its pair."""
    nets = {net for pair in couplings for net in pair}
    for node in SUMMING_NODES:
        if node not in nets:
            raise NetlistError(f"net {node} has no capacitance in the netlist")
    result = {}
    for node in SUMMING_NODES:
        worst = None
        for plus, minus in RESIDUE_PAIRS:
            difference = abs(coupling(couplings, node, plus) - coupling(couplings, node, minus)) * 1e15
            if worst is None or difference > worst[0]:
                worst = (difference, plus, minus)
        result[node] = worst
    return result


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--netlist", default=os.environ.get("SIGNOFF_NETLIST"))
    parser.add_argument("--subckt", default="core12")
    args = parser.parse_args(argv)
    if not args.netlist:
        print("coupling: no netlist (--netlist or SIGNOFF_NETLIST)", file=sys.stderr)
        return 2
    try:
        couplings = read_couplings(args.netlist, args.subckt.lower())
        result = differential_couplings(couplings)
    except (OSError, NetlistError) as problem:
        print(f"coupling: {problem}", file=sys.stderr)
        return 1
    for node, (difference, plus, minus) in result.items():
        for net_plus, net_minus in RESIDUE_PAIRS:
            print(f"{node}_to_{net_plus}_ff = {coupling(couplings, node, net_plus) * 1e15:.6g}")
            print(f"{node}_to_{net_minus}_ff = {coupling(couplings, node, net_minus) * 1e15:.6g}")
        print(f"# {node}: largest difference between {plus} and {minus}")
        print(f"{node}_differential_ff = {difference:.6g}")
    print(f"differential_ff = {max(value[0] for value in result.values()):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
