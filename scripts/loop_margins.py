#!/usr/bin/env python3
"""Loop gains of ota_ac by double injection, with crossovers, margins and the booster window."""
import argparse
import cmath
import math
import os
import sys

MDAC = "mdac"
CMFB = "cm"
BOOST = "boost"
BOOST_CM = "boost_cm"
HELD = "held"
VCN = "vcn"
LOOPS = (MDAC, CMFB, BOOST, BOOST_CM, HELD, VCN)

# the unboosted loop's second pole is where it has lost 45 degrees beyond its first pole
SECOND_POLE_PHASE = -135.0


class LoopError(Exception):
    pass


def read_table(path):
    """Frequencies and complex columns of an ngspice wrdata table (wr_singlescale, wr_vecnames)."""
    with open(path) as handle:
        header = handle.readline().split()
        if len(header) < 3 or header[0] != "frequency" or len(header) % 2 != 1:
            raise LoopError(f"{path}: header is not 'frequency' and pairs of columns, got {header}")
        names = header[1::2]
        if names != header[2::2]:
            raise LoopError(f"{path}: columns are not real and imaginary pairs: {header}")
        if len(set(names)) != len(names):
            raise LoopError(f"{path}: repeated column in {names}")
        frequencies = []
        columns = {name: [] for name in names}
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(header):
                raise LoopError(f"{path}:{number}: {len(fields)} columns, header has {len(header)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise LoopError(f"{path}:{number}: unparsed line {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise LoopError(f"{path}:{number}: value that is not finite")
            frequencies.append(values[0])
            for index, name in enumerate(names):
                columns[name].append(complex(values[1 + 2 * index], values[2 + 2 * index]))
    if len(frequencies) < 10:
        raise LoopError(f"{path}: {len(frequencies)} frequencies, too few for a loop")
    if any(later <= earlier for earlier, later in zip(frequencies, frequencies[1:])) or frequencies[0] <= 0:
        raise LoopError(f"{path}: frequencies are not positive and rising")
    return frequencies, columns


# Each loop is broken by a voltage source whose negative side is the loop's return
# side, and by a current source into the return side. The voltage run gives the
# return side's voltage for 1 V injected, and the current run the voltage source's
# current for 1 A injected, in ngspice's sign (into its positive side).
def loop_gain(voltage, current):
    """T = (Tv Ti - 1)/(Tv + Ti + 2), after Middlebrook."""
    gains = []
    for v_return, i_source in zip(voltage, current):
        i_forward = -i_source
        if v_return == -1 or i_forward == 0:
            raise LoopError("injection with no forward side")
        t_voltage = -v_return / (v_return + 1)
        t_current = (1 - i_forward) / i_forward
        gains.append((t_voltage * t_current - 1) / (t_voltage + t_current + 2))
    return gains


def unwrapped_phase(gains):
    phases = []
    for gain in gains:
        phase = math.degrees(cmath.phase(gain))
        if phases:
            phase += 360 * round((phases[-1] - phase) / 360)
        phases.append(phase)
    return phases


def interpolate(frequencies, values, index, share):
    return values[index] + share * (values[index + 1] - values[index])


def log_share(frequencies, index, frequency):
    low, high = math.log(frequencies[index]), math.log(frequencies[index + 1])
    return (math.log(frequency) - low) / (high - low)


def crossover(frequencies, gains):
    """Last falling crossing of |T| = 1 and the phase there, both interpolated in log frequency."""
    levels = [20 * math.log10(abs(gain)) if gain != 0 else -400.0 for gain in gains]
    if levels[-1] >= 0:
        raise LoopError(f"loop gain is still {levels[-1]:.1f} dB at {frequencies[-1]:.3g} Hz")
    found = None
    for index in range(len(levels) - 1):
        if levels[index] >= 0 > levels[index + 1]:
            found = index
    if found is None:
        raise LoopError("loop gain never crosses 0 dB")
    share = levels[found] / (levels[found] - levels[found + 1])
    frequency = math.exp(interpolate(frequencies, [math.log(f) for f in frequencies], found, share))
    phase = interpolate(frequencies, unwrapped_phase(gains), found, log_share(frequencies, found, frequency))
    return frequency, phase


def phase_crossing(frequencies, gains, level):
    """First frequency where the unwrapped phase falls through level (degrees)."""
    phases = unwrapped_phase(gains)
    for index in range(len(phases) - 1):
        if phases[index] > level >= phases[index + 1]:
            share = (phases[index] - level) / (phases[index] - phases[index + 1])
            low, high = math.log(frequencies[index]), math.log(frequencies[index + 1])
            return math.exp(low + share * (high - low))
    raise LoopError(f"phase never falls through {level:g} degrees")


def read_loop(folder, loop):
    volt_frequencies, volt = read_table(os.path.join(folder, f"loop_{loop}_volt.txt"))
    curr_frequencies, curr = read_table(os.path.join(folder, f"loop_{loop}_curr.txt"))
    if volt_frequencies != curr_frequencies:
        raise LoopError(f"loop {loop}: voltage and current runs have different frequencies")
    if sorted(volt) != sorted(curr):
        raise LoopError(f"loop {loop}: voltage run has {sorted(volt)}, current run {sorted(curr)}")
    gains = {}
    for column in volt:
        name = column[len("loop_"):] if column.startswith("loop_") else column
        try:
            gains[name] = loop_gain(volt[column], curr[column])
        except LoopError as problem:
            raise LoopError(f"loop {loop}, {name}: {problem}")
    return volt_frequencies, gains


def margins(frequencies, gains, loop):
    result = {}
    for name, gain in gains.items():
        try:
            frequency, phase = crossover(frequencies, gain)
        except LoopError as problem:
            raise LoopError(f"loop {loop}, {name}: {problem}")
        result[name] = (frequency, 180 + phase)
    return result


def evaluate(folder):
    loops = {loop: read_loop(folder, loop) for loop in LOOPS}
    amplifiers = sorted(loops[MDAC][1])
    for loop in (CMFB, BOOST, BOOST_CM, HELD):
        if sorted(loops[loop][1]) != amplifiers:
            raise LoopError(f"loop {loop} has {sorted(loops[loop][1])}, the MDAC loop {amplifiers}")

    main = margins(*loops[MDAC], MDAC)
    common = margins(*loops[CMFB], CMFB)
    boost = margins(*loops[BOOST], BOOST)
    boost_common = margins(*loops[BOOST_CM], BOOST_CM)
    vcn = margins(*loops[VCN], VCN)
    held_frequencies, held = loops[HELD]

    figures = {}
    windows_low, windows_high = [], []
    for name in amplifiers:
        try:
            second_pole = phase_crossing(held_frequencies, held[name], SECOND_POLE_PHASE)
        except LoopError as problem:
            raise LoopError(f"loop {HELD}, {name}: {problem}")
        figures[f"pm_deg_{name}"] = main[name][1]
        figures[f"fu_mhz_{name}"] = main[name][0] / 1e6
        figures[f"boost_pm_deg_{name}"] = boost[name][1]
        figures[f"boost_fu_mhz_{name}"] = boost[name][0] / 1e6
        figures[f"boost_cm_pm_deg_{name}"] = boost_common[name][1]
        figures[f"boost_cm_fu_mhz_{name}"] = boost_common[name][0] / 1e6
        figures[f"pole2_mhz_{name}"] = second_pole / 1e6
        figures[f"boost_over_loop_{name}"] = boost[name][0] / main[name][0]
        figures[f"pole2_over_boost_{name}"] = second_pole / boost[name][0]
        windows_low.append(figures[f"boost_over_loop_{name}"])
        windows_high.append(figures[f"pole2_over_boost_{name}"])
    for name in amplifiers:
        figures[f"cm_pm_deg_{name}"] = common[name][1]
        figures[f"cm_fu_mhz_{name}"] = common[name][0] / 1e6
    for name in sorted(vcn):
        figures[f"vcn_pm_deg_{name}"] = vcn[name][1]
        figures[f"vcn_fu_mhz_{name}"] = vcn[name][0] / 1e6

    figures["pm_deg"] = min(margin for _, margin in main.values())
    figures["cm_pm_deg"] = min(margin for _, margin in common.values())
    figures["boost_pm_deg"] = min([margin for _, margin in boost.values()]
                                  + [margin for _, margin in boost_common.values()])
    figures["boost_over_loop"] = min(windows_low)
    figures["pole2_over_boost"] = min(windows_high)
    figures["vcn_pm_deg"] = min(margin for _, margin in vcn.values())
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    options = parser.parse_args(argv)
    try:
        figures = evaluate(options.dir)
    except (OSError, LoopError) as problem:
        print(f"loop_margins: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
