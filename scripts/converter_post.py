#!/usr/bin/env python3
"""Converter record against an ideal 10-bit quantizer, with the calibration results."""
import argparse
import math
import os
import sys

FULL_SCALE_V = 0.8
BITS = 10


class RecordError(Exception):
    pass


def read_wave(path):
    with open(path) as handle:
        header = handle.readline().split()
        if header[:1] != ["time"] or len(header) != 4:
            raise RecordError(f"{path}: header is not 'time vin gate vcap', got {header}")
        rows = []
        for number, line in enumerate(handle, start=2):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RecordError(f"{path}:{number}: unparsed line {line.strip()!r}")
            if len(values) != len(header):
                raise RecordError(f"{path}:{number}: {len(values)} columns, header has {len(header)}")
            rows.append(values)
    if len(rows) < 2:
        raise RecordError(f"{path}: no waveform")
    times = [row[0] for row in rows]
    if any(later < earlier for earlier, later in zip(times, times[1:])):
        raise RecordError(f"{path}: time runs backwards")
    return times, [row[1] for row in rows], [row[2] for row in rows], [row[3] for row in rows]


def read_log(path):
    samples = []
    named = {}
    with open(path) as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields or fields[0].startswith("#"):
                continue
            try:
                if fields[0] == "sample" and len(fields) == 4:
                    samples.append((int(fields[1]), float(fields[2]), int(fields[3])))
                elif len(fields) == 2:
                    named[fields[0]] = float(fields[1])
                elif len(fields) == 3:
                    named[f"{fields[0]}_{fields[1]}"] = float(fields[2])
                else:
                    raise ValueError
            except ValueError:
                raise RecordError(f"{path}:{number}: unparsed line {line.strip()!r}")
    return samples, named


def falling_crossings(times, values, level):
    found = []
    for index in range(1, len(times)):
        before, after = values[index - 1], values[index]
        if before >= level > after:
            share = (before - level) / (before - after)
            found.append(times[index - 1] + share * (times[index] - times[index - 1]))
    return found


def value_at(times, values, instant):
    low, high = 0, len(times) - 1
    if not times[0] <= instant <= times[-1]:
        raise RecordError(f"instant {instant:.4e} s lies outside the waveform")
    while high - low > 1:
        middle = (low + high) // 2
        if times[middle] <= instant:
            low = middle
        else:
            high = middle
    span = times[high] - times[low]
    share = 0.0 if span == 0 else (instant - times[low]) / span
    return values[low] + share * (values[high] - values[low])


def tracking_delay(times, vin, vcap, instants, span=1e-9):
    """Delay of the sampling network: the voltage held on stage 1's capacitors
    against the pins, regressed on the input slope as lag = offset + delay x slope."""
    lags, slopes = [], []
    for instant in instants:
        lags.append(value_at(times, vin, instant) - value_at(times, vcap, instant))
        slopes.append((value_at(times, vin, instant + span) - value_at(times, vin, instant - span)) / (2 * span))
    count = len(lags)
    mean_slope = sum(slopes) / count
    mean_lag = sum(lags) / count
    spread = sum((slope - mean_slope) ** 2 for slope in slopes)
    if spread == 0:
        raise RecordError("the input does not move, so no tracking delay can be measured")
    return sum((slope - mean_slope) * (lag - mean_lag) for slope, lag in zip(slopes, lags)) / spread


def ideal_code(vin):
    lsb = FULL_SCALE_V / 2**BITS
    return min(max(math.floor(vin / lsb) + 2 ** (BITS - 1), 0), 2**BITS - 1)


def best_fit_error(codes, ideal):
    """Largest |ideal - (gain * code + offset)| after a least-squares fit, in LSB."""
    count = len(codes)
    mean_code = sum(codes) / count
    mean_ideal = sum(ideal) / count
    spread = sum((code - mean_code) ** 2 for code in codes)
    if spread == 0:
        raise RecordError("every output code is the same")
    gain = sum((code - mean_code) * (target - mean_ideal) for code, target in zip(codes, ideal)) / spread
    offset = mean_ideal - gain * mean_code
    errors = [target - (gain * code + offset) for code, target in zip(codes, ideal)]
    return max(abs(error) for error in errors), gain, offset


def sine_amplitude(values, cycles):
    count = len(values)
    in_phase = sum(v * math.cos(2 * math.pi * cycles * k / count) for k, v in enumerate(values))
    quadrature = sum(v * math.sin(2 * math.pi * cycles * k / count) for k, v in enumerate(values))
    return 2 * math.hypot(in_phase, quadrature) / count


def sine_fit(values, cycles):
    """Least-squares sine at the record's own bin, with offset. Returns the amplitude,
    the RMS of what the sine leaves, and the SNDR in dB."""
    count = len(values)
    mean = sum(values) / count
    angles = [2 * math.pi * cycles * k / count for k in range(count)]
    cosine = 2 * sum((v - mean) * math.cos(a) for v, a in zip(values, angles)) / count
    sine = 2 * sum((v - mean) * math.sin(a) for v, a in zip(values, angles)) / count
    fitted = [mean + cosine * math.cos(a) + sine * math.sin(a) for a in angles]
    rms = math.sqrt(sum((v - f) ** 2 for v, f in zip(values, fitted)) / count)
    amplitude = math.hypot(cosine, sine)
    if rms == 0:
        raise RecordError("the record fits a sine exactly, which no quantized record can")
    return amplitude, rms, 20 * math.log10(amplitude / math.sqrt(2) / rms)


def evaluate(wave_path, log_path, vdd, cycles, length, amplitude):
    times, vin, gate, vcap = read_wave(wave_path)
    samples, named = read_log(log_path)
    if len(samples) < length:
        raise RecordError(f"{log_path}: {len(samples)} valid outputs, the record needs {length}")
    instants = falling_crossings(times, gate, vdd / 2)
    record = samples[:length]
    indices = [index for index, _, _ in record]
    if indices != list(range(indices[0], indices[0] + length)):
        raise RecordError("the record's sample indices are not consecutive")

    opening, codes = [], []
    for _, start_ns, dout in record:
        later = [instant for instant in instants if instant > start_ns * 1e-9]
        if not later:
            raise RecordError(f"no stage-1 sampling edge after {start_ns} ns")
        opening.append(later[0])
        codes.append(dout / 4.0)

    # The record is sampled when the summing nodes open, less the tracking delay
    # of the switches and capacitors; what that delay does not explain is error.
    delay = tracking_delay(times, vin, vcap, opening)
    sampled = [value_at(times, vin, instant - delay) for instant in opening]

    measured_amplitude = sine_amplitude(sampled, cycles)
    if abs(measured_amplitude - amplitude) > 0.05 * amplitude:
        raise RecordError(
            f"the sampled input is no {amplitude:.4f} V sine at {cycles} of {length} "
            f"(fitted amplitude {measured_amplitude:.4f} V)")

    error, gain, _ = best_fit_error(codes, [ideal_code(value) for value in sampled])
    if gain <= 0:
        raise RecordError("the output code falls as the input rises")
    _, rms, sndr = sine_fit(codes, cycles)
    figures = {"error_lsb": error, "rms_lsb": rms, "sndr_db": sndr, "fit_gain": gain, "aperture_ps": delay * 1e12,
               "record_first_sample": indices[0]}
    figures.update(named)
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--dir", default=os.environ.get("SIGNOFF_DIR", "."))
    parser.add_argument("--wave", default="converter_wave.txt")
    parser.add_argument("--log", default="backend.log")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--cycles", type=int, required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--amplitude", type=float, required=True, help="differential peak, V")
    options = parser.parse_args(argv)

    vdd = options.vdd if options.vdd is not None else os.environ.get("SIGNOFF_VDD")
    if vdd is None:
        print("converter_post: no supply voltage (--vdd or SIGNOFF_VDD)", file=sys.stderr)
        return 2
    try:
        figures = evaluate(os.path.join(options.dir, options.wave), os.path.join(options.dir, options.log),
                           float(vdd), options.cycles, options.samples, options.amplitude)
    except (OSError, RecordError) as problem:
        print(f"converter_post: {problem}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
