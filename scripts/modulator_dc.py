#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# modulator_dc.py   both DC halves as two side-by-side simulations
# ----------------------------------------------------------------------------
"""Runs the B = +0.5 and B = -0.5 halves of modulator_dc as two ngspice
processes at once and prints diff, mean_pos and mean_neg.
"""

import argparse
import math
import os
import re
import shlex
import signal
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bitstream  # noqa: E402
from bitstream import BitstreamError  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))

# X and Y differential inputs in V, at X + Y = 0.4 V
HALVES = {
    "positive": (0.3, 0.1),
    "negative": (0.1, 0.3),
}

# ngspice can end a run early and still exit 0
FAILURES = re.compile(r"^\s*error\b|timestep too small|simulation\(s\) aborted|fatal",
                      re.IGNORECASE | re.MULTILINE)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def write_deck(folder, template, header, netlist, xdiff, ydiff):
    """The half's deck: signoff's header and cells, then the bench."""
    with open(template) as handle:
        lines = handle.read().splitlines()
    if not lines or not lines[0].startswith("*"):
        raise BitstreamError(f"{template}: no title line")

    body = "\n".join(lines[1:]).replace("$ROOT", ROOT)
    deck = "\n".join([
        lines[0],
        f".include {header}",
        f".include {netlist}",
        f".param xdiff = {xdiff}  ydiff = {ydiff}",
        body,
        "",
    ])
    os.makedirs(folder, exist_ok=True)
    path = os.path.join(folder, "run.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    return path


# ----------------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------------

def simulate(decks, simulator):
    """Starts every deck at once and waits for all of them."""
    runs = {}
    for name, deck in decks.items():
        folder = os.path.dirname(deck)
        log = open(os.path.join(folder, "run.log"), "w")
        process = subprocess.Popen(shlex.split(simulator) + [deck], cwd=folder,
                                   stdout=log, stderr=subprocess.STDOUT)
        runs[name] = (process, log)

    failed = []
    try:
        statuses = {name: process.wait() for name, (process, _) in runs.items()}
    finally:
        # a time-out must not leave the other half running
        for process, log in runs.values():
            if process.poll() is None:
                process.kill()
                process.wait()
            log.close()

    for name, (process, log) in runs.items():
        status = statuses[name]
        with open(log.name, errors="replace") as handle:
            text = handle.read()
        match = FAILURES.search(text)
        if status != 0:
            failed.append(f"{name}: ngspice exited with {status}")
        elif match:
            failed.append(f"{name}: {match.group(0).strip()} (see {log.name})")
    if failed:
        raise BitstreamError("; ".join(failed))


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--deck", default=os.path.join(ROOT, "benches", "modulator_dc.sp"))
    parser.add_argument("--simulator", default="ngspice -b")
    parser.add_argument("--start", type=float, default=5e-6, help="first conversion sample in s")
    parser.add_argument("--skip", type=int, default=32)
    parser.add_argument("--count", type=int, default=256)
    args = parser.parse_args(argv)

    environment = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        if not os.environ.get(key):
            raise BitstreamError(f"{key} is not set")
        environment[key] = os.environ[key]
    vdd = float(environment["SIGNOFF_VDD"])
    if not math.isfinite(vdd) or vdd <= 0:
        raise BitstreamError(f"bad supply voltage {environment['SIGNOFF_VDD']}")

    decks = {}
    for name, (xdiff, ydiff) in HALVES.items():
        folder = os.path.join(environment["SIGNOFF_DIR"], name)
        bits = os.path.join(folder, "bits.txt")
        if os.path.exists(bits):
            os.remove(bits)
        decks[name] = write_deck(folder, args.deck, environment["SIGNOFF_HEADER"],
                                 environment["SIGNOFF_NETLIST"], xdiff, ydiff)
    simulate(decks, args.simulator)

    means = {}
    for name, deck in decks.items():
        samples = bitstream.read_samples(os.path.join(os.path.dirname(deck), "bits.txt"))
        bits = bitstream.to_bits(samples, args.start, args.skip + args.count, vdd)
        means[name] = bitstream.triangular_mean(bits[args.skip:])

    print(f"mean_pos = {means['positive']:.6f}")
    print(f"mean_neg = {means['negative']:.6f}")
    print(f"diff = {means['positive'] - means['negative']:.6f}")
    return 0


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    try:
        sys.exit(main())
    except BitstreamError as error:
        print(f"modulator_dc: {error}", file=sys.stderr)
        sys.exit(1)
