#!/usr/bin/env python3
"""Largest gate-source, gate-drain and drain-source voltage of every sg13_lv device in a run."""
import argparse
import os
import re
import sys

# the kit's sg13_lv subcircuits each hold one PSP device of these models
MODELS = ("sg13g2_lv_nmos_psp", "sg13g2_lv_pmos_psp")
LISTED = re.compile(r"^\s*\d+\s*:\s*(\S.*)$")
MARK = "device_voltage"
COUNT = "device_voltage_count"
SHOWN = 5


class VoltageError(Exception):
    pass


def read_devices(path):
    """Each kit device of an ngspice 'listing expand' as (name, drain, gate, source)."""
    devices = []
    with open(path) as handle:
        for line in handle:
            match = LISTED.match(line)
            if not match:
                continue
            fields = match.group(1).split()
            if not fields[0].lower().startswith("n.") or len(fields) < 6:
                continue
            if fields[5].split(":")[-1].lower() not in MODELS:
                continue
            # n.x1.xm1.nsg13_lv_nmos is the kit's device inside instance x1.xm1
            name = fields[0][2:].rsplit(".", 1)[0]
            devices.append((name, fields[1], fields[2], fields[3]))
    if not devices:
        raise VoltageError(f"{path}: no sg13_lv device in the listing")
    names = [device[0] for device in devices]
    if len(set(names)) != len(names):
        raise VoltageError(f"{path}: a device is listed twice")
    return devices


def node(name):
    return "0" if name == "0" else f"v({name})"


def commands(devices):
    """ngspice control lines that echo each device's three largest voltages."""
    lines = ["* written by scripts/device_voltages.py from the run's expanded listing", ".control"]
    for name, drain, gate, source in devices:
        d, g, s = node(drain), node(gate), node(source)
        lines.append(f"let vgs = vecmax(abs({g} - {s}))")
        lines.append(f"let vgd = vecmax(abs({g} - {d}))")
        lines.append(f"let vds = vecmax(abs({d} - {s}))")
        lines.append(f'echo "{MARK} {name} $&vgs $&vgd $&vds"')
    lines.append(f'echo "{COUNT} {len(devices)}"')
    lines.append(".endc")
    return "\n".join(lines) + "\n"


def read_log(path):
    """The devices' voltages that the run echoed, checked against the count it listed."""
    voltages = {}
    count = None
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0] not in (MARK, COUNT):
                continue
            try:
                if fields[0] == COUNT and len(fields) == 2:
                    count = int(fields[1])
                    continue
                if len(fields) != 5:
                    raise ValueError
                values = tuple(float(field) for field in fields[2:])
            except ValueError:
                raise VoltageError(f"{path}:{number}: unparsed line {line.strip()!r}")
            if fields[1] in voltages:
                raise VoltageError(f"{path}:{number}: device {fields[1]} given twice")
            voltages[fields[1]] = values
    if count is None:
        raise VoltageError(f"{path}: no device count, so the measurement did not finish")
    if count == 0 or len(voltages) != count:
        raise VoltageError(f"{path}: {len(voltages)} devices measured of {count} listed")
    return voltages


def evaluate(voltages):
    figures = {}
    for index, kind in enumerate(("vgs", "vgd", "vds")):
        figures[f"{kind}_v"] = max(values[index] for values in voltages.values())
    figures["largest_v"] = max(figures.values())
    return figures


def worst(voltages, shown=SHOWN):
    return sorted(voltages.items(), key=lambda item: -max(item[1]))[:shown]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    sub = parser.add_subparsers(dest="step", required=True)
    write = sub.add_parser("commands", help="control lines for the devices of an expanded listing")
    write.add_argument("listing")
    write.add_argument("output")
    report = sub.add_parser("report", help="figures from the run's log")
    report.add_argument("log", nargs="?", default=os.path.join(os.environ.get("SIGNOFF_DIR", "."), "run.log"))
    args = parser.parse_args(argv)
    try:
        if args.step == "commands":
            text = commands(read_devices(args.listing))
            with open(args.output, "w") as handle:
                handle.write(text)
            return 0
        voltages = read_log(args.log)
    except (OSError, VoltageError) as error:
        print(f"device_voltages: {error}", file=sys.stderr)
        return 1
    print(f"devices: {len(voltages)} sg13_lv devices measured")
    for name, (vgs, vgd, vds) in worst(voltages):
        print(f"highest: {name} vgs {vgs:.3f} V, vgd {vgd:.3f} V, vds {vds:.3f} V")
    for name, value in evaluate(voltages).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
