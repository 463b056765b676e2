#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# bitstream.py   triangular-weighted bitstream mean and BS settling
# ----------------------------------------------------------------------------
"""Reads the bitstream that a modulator bench samples once a clock period and
prints the DC code figures.

The mean is weighted by a triangle over the measured cycles, and the same
estimator is used for the model and the transistors.
"""

import argparse
import math
import os
import sys


class BitstreamError(Exception):
    pass


# ----------------------------------------------------------------------------
# Samples
# ----------------------------------------------------------------------------

def read_samples(path):
    """Time and value pairs from an ngspice wrdata file."""
    samples = []
    try:
        with open(path) as handle:
            for number, line in enumerate(handle, 1):
                fields = line.split()
                if not fields:
                    continue
                if len(fields) != 2:
                    raise BitstreamError(f"{path}:{number}: expected time and value")
                try:
                    time, value = float(fields[0]), float(fields[1])
                except ValueError:
                    raise BitstreamError(f"{path}:{number}: not a number") from None
                if not (math.isfinite(time) and math.isfinite(value)):
                    raise BitstreamError(f"{path}:{number}: not finite")
                samples.append((time, value))
    except OSError as error:
        raise BitstreamError(f"{path}: {error.strerror}") from None
    if not samples:
        raise BitstreamError(f"{path}: no samples")
    return samples


def to_bits(samples, start, count, vdd, period=1e-6):
    """Bits of `count` cycles from the first sample at or after `start`.

    A sample more than 10% of vdd away from either rail is an undecided bit
    and fails, and so does a missing cycle.
    """
    times = [time for time, _ in samples]
    first = next((index for index, time in enumerate(times) if time >= start - period * 1e-3), None)
    if first is None or first + count > len(samples):
        raise BitstreamError(f"fewer than {count} samples after {start:g} s")
    bits = []
    for index in range(first, first + count):
        time, value = samples[index]
        expected = samples[first][0] + (index - first) * period
        if abs(time - expected) > period * 1e-3:
            raise BitstreamError(f"sample at {time:g} s is off the {period:g} s grid")
        if value > 0.9 * vdd:
            bits.append(1)
        elif value < 0.1 * vdd:
            bits.append(0)
        else:
            raise BitstreamError(f"undecided bit {value:.3f} V at {time:g} s")
    return bits


# ----------------------------------------------------------------------------
# Estimators
# ----------------------------------------------------------------------------

def triangle(count):
    """Triangular weights that sum to one."""
    if count < 2:
        raise BitstreamError("a triangle needs at least two cycles")
    weights = [min(index + 1, count - index) for index in range(count)]
    total = sum(weights)
    return [weight / total for weight in weights]


def triangular_mean(bits):
    """Mean of the bitstream in +-1 form under a triangular window."""
    for bit in bits:
        if bit not in (0, 1):
            raise BitstreamError(f"not a bit: {bit!r}")
    return sum(weight * (2 * bit - 1) for weight, bit in zip(triangle(len(bits)), bits))


def settling_cycles(bits, target, window=64, band=0.1):
    """First cycle from which every later boxcar mean over `window` cycles lies
    within `band` of `target`."""
    if len(bits) < window:
        raise BitstreamError(f"fewer than {window} bits")
    means = []
    for start in range(len(bits) - window + 1):
        means.append(sum(2 * bit - 1 for bit in bits[start:start + window]) / window)
    settled = len(means)
    for start in range(len(means) - 1, -1, -1):
        if abs(means[start] - target) > band:
            break
        settled = start
    if settled == len(means):
        raise BitstreamError("the boxcar mean never settles")
    return settled


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("mode", choices=["code", "dc"])
    parser.add_argument("--file", default="bits.txt")
    parser.add_argument("--b", type=float, help="B applied (mode code)")
    parser.add_argument("--start", type=float, required=True,
                        help="first conversion sample in s (mode dc: of the B = +0.5 half)")
    parser.add_argument("--start-negative", type=float, help="first sample of the B = -0.5 half")
    parser.add_argument("--skip", type=int, default=32)
    parser.add_argument("--count", type=int, default=256)
    parser.add_argument("--vdd", type=float, default=None)
    args = parser.parse_args(argv)

    vdd = args.vdd if args.vdd is not None else float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not math.isfinite(vdd) or vdd <= 0:
        raise BitstreamError("no supply voltage (SIGNOFF_VDD or --vdd)")
    folder = os.environ.get("SIGNOFF_DIR", ".")
    samples = read_samples(os.path.join(folder, args.file))
    period = 1e-6

    if args.mode == "code":
        if args.b is None:
            raise BitstreamError("mode code needs --b")
        bits = to_bits(samples, args.start, args.skip + args.count, vdd, period)
        mean = triangular_mean(bits[args.skip:])
        print(f"mean = {mean:.6f}")
        print(f"error = {mean - args.b:.6f}")
        print(f"bs_settle_cycles = {settling_cycles(bits, args.b)}")
    else:
        if args.start_negative is None:
            raise BitstreamError("mode dc needs --start-negative")
        positive = to_bits(samples, args.start, args.skip + args.count, vdd, period)
        negative = to_bits(samples, args.start_negative, args.skip + args.count, vdd, period)
        mean_pos = triangular_mean(positive[args.skip:])
        mean_neg = triangular_mean(negative[args.skip:])
        print(f"mean_pos = {mean_pos:.6f}")
        print(f"mean_neg = {mean_neg:.6f}")
        print(f"diff = {mean_pos - mean_neg:.6f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except BitstreamError as error:
        print(f"bitstream: {error}", file=sys.stderr)
        sys.exit(1)
