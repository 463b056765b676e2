#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# decimator.py   decimator bench, reset test and flow as command benches
# ----------------------------------------------------------------------------
"""usage: decimator.py bench | reset | flow [--cores N]

A figure that misses its row is printed with exit status 0, so that the row
judges it. A tool that fails, or a figure that is missing, repeated or not a
number, gives exit status 1.
"""

import argparse
import math
import os
import re
import shlex
import shutil
import signal
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl", "decimator.sv")
FLOW = os.path.join(ROOT, "flow", "decimator")
DERATE = 0.05

BENCHES = {
    "bench": (os.path.join(ROOT, "benches", "decimator_bench.sv"), "decimator_bench", "failures"),
    "reset": (os.path.join(ROOT, "benches", "decimator_reset.sv"), "decimator_reset", "unknown_bits"),
}
FLOW_FIGURES = ("route_violations", "setup_slack_ns", "hold_slack_ns")
NETLIST_FIGURES = {"bench": "netlist_failures", "reset": "netlist_unknown_bits"}
CELL_MODELS = os.path.join("verilog", "sg13g2_stdcell.v")


class DecimatorError(Exception):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(.*?)\s*$")


def parse_figures(text, names, integer=()):
    """The value of each `name = number` line of `text`, for each of `names`.

    Each name must stand on exactly one line with a finite number; those in
    `integer` must be whole counts of at least 0.
    """
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise DecimatorError(f"{name} printed more than once")
        try:
            number = float(value)
        except ValueError:
            raise DecimatorError(f"{name}: not a number: {value!r}") from None
        if not math.isfinite(number):
            raise DecimatorError(f"{name}: not finite: {value!r}")
        if name in integer:
            if not re.fullmatch(r"\d+", value):
                raise DecimatorError(f"{name}: not a count: {value!r}")
            number = int(value)
        found[name] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise DecimatorError(f"missing {', '.join(missing)}")
    return found


def parse_make_variables(text, names):
    """Values of `make print-NAME` lines ('NAME: value'), each exactly once."""
    found = {}
    for line in text.splitlines():
        name, colon, value = line.partition(":")
        if colon and name in names:
            if name in found:
                raise DecimatorError(f"make printed {name} more than once")
            found[name] = value.split()
    for name in names:
        if not found.get(name):
            raise DecimatorError(f"the flow sets no {name}")
    return found


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def run(command, log_path, cwd=None, environment=None):
    """Runs a command with its output in log_path; returns that output.

    The command runs in a process group of its own, which is ended with
    this script (a time-out must not leave the flow's tools running).
    """
    try:
        with open(log_path, "w") as log:
            process = subprocess.Popen(command, cwd=cwd, env=environment, stdin=subprocess.DEVNULL,
                                       stdout=log, stderr=subprocess.STDOUT, start_new_session=True)
            try:
                status = process.wait()
            finally:
                if process.poll() is None:
                    os.killpg(process.pid, signal.SIGKILL)
                    process.wait()
    except OSError as error:
        raise DecimatorError(f"{command[0]}: {error.strerror}") from None
    with open(log_path, errors="replace") as handle:
        text = handle.read()
    if status != 0:
        tail = "\n".join(text.splitlines()[-30:])
        raise DecimatorError(f"{shlex.join(command)} exited with {status} (see {log_path})\n{tail}")
    return text


def out_folder(name):
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "decimator", name)
    os.makedirs(folder, exist_ok=True)
    return os.path.abspath(folder)


# ----------------------------------------------------------------------------
# Icarus benches
# ----------------------------------------------------------------------------

def simulate(which, folder, sources=(RTL,), iverilog="iverilog", vvp="vvp"):
    """Compiles and runs one bench on the design in `sources`; returns its
    output."""
    bench, top, _ = BENCHES[which]
    os.makedirs(folder, exist_ok=True)
    program = os.path.join(folder, f"{top}.vvp")
    if os.path.exists(program):
        os.remove(program)
    # the kit's cell models would bury the bench's own warnings
    warnings = ["-Wall"] if tuple(sources) == (RTL,) else []
    run(shlex.split(iverilog) + ["-g2012"] + warnings + ["-o", program, "-s", top, *sources, bench],
        os.path.join(folder, "compile.log"))
    return run(shlex.split(vvp) + ["-n", program], os.path.join(folder, "run.log"), cwd=folder)


def bench_figure(which, text):
    """The bench's one figure, a count."""
    figure = BENCHES[which][2]
    return parse_figures(text, [figure], integer=[figure])[figure]


# ----------------------------------------------------------------------------
# OpenROAD flow
# ----------------------------------------------------------------------------

def flow(folder, cores, openroad="openroad", iverilog="iverilog", vvp="vvp"):
    """Places and routes the decimator and returns its five figures."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not os.path.isfile(os.path.join(flow_home, "Makefile")):
        raise DecimatorError("FLOW_HOME does not point at OpenROAD-flow-scripts")
    # the flow tracks its inputs only in part, so each run starts afresh
    work = os.path.join(folder, "work")
    shutil.rmtree(work, ignore_errors=True)
    os.makedirs(work)
    make = ["make", "-f", os.path.join(flow_home, "Makefile"),
            f"DESIGN_CONFIG={os.path.join(FLOW, 'config.mk')}", f"WORK_HOME={work}",
            f"NUM_CORES={cores}"]

    names = ["RESULTS_DIR", "REPORTS_DIR", "LOG_DIR", "PLATFORM_DIR", "SLOW_LIB_FILES", "FAST_LIB_FILES"]
    variables = parse_make_variables(
        run(make + ["-s"] + [f"print-{name}" for name in names], os.path.join(folder, "variables.log")),
        names)
    results, reports, logs = (variables[name][0] for name in ("RESULTS_DIR", "REPORTS_DIR", "LOG_DIR"))

    # the final report extracts 6_final.spef; 6_final.sdc is a copy of the
    # routed constraints; no GDS is streamed
    run(make + [os.path.join(logs, "6_report.log"), os.path.join(results, "6_final.sdc")],
        os.path.join(folder, "flow.log"))

    environment = dict(os.environ,
                       DECIMATOR_RESULTS=results, DECIMATOR_REPORTS=reports,
                       DECIMATOR_SLOW_LIBS=" ".join(variables["SLOW_LIB_FILES"]),
                       DECIMATOR_FAST_LIBS=" ".join(variables["FAST_LIB_FILES"]),
                       DECIMATOR_DERATE=str(DERATE))
    text = run(shlex.split(openroad) + ["-no_init", "-no_splash", "-threads", str(cores), "-exit",
                                        os.path.join(FLOW, "results.tcl")],
               os.path.join(folder, "results.log"), cwd=folder, environment=environment)
    for line in text.splitlines():
        if line.endswith(" ns") and "corner:" in line:
            print(line)
    figures = parse_figures(text, FLOW_FIGURES, integer=["route_violations"])

    # The routed netlist must still do the decimator's job: zero-delay
    # simulation with the clock tree and the hold buffers in place
    cells = os.path.join(variables["PLATFORM_DIR"][0], CELL_MODELS)
    sources = [os.path.join(results, "6_final.v"), cells]
    for path in sources:
        if not os.path.isfile(path):
            raise DecimatorError(f"missing {path}")
    for which, name in NETLIST_FIGURES.items():
        text = simulate(which, os.path.join(folder, f"netlist_{which}"), sources, iverilog, vvp)
        for line in text.splitlines():
            if line.startswith(("FAIL", "unknown:")):
                print(f"netlist {line}")
        figures[name] = bench_figure(which, text)
    return figures


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("which", choices=sorted(BENCHES) + ["flow"])
    parser.add_argument("--cores", type=int, default=2, help="threads of the flow")
    parser.add_argument("--iverilog", default="iverilog")
    parser.add_argument("--vvp", default="vvp")
    parser.add_argument("--openroad", default="openroad")
    args = parser.parse_args(argv)
    if args.cores < 1:
        raise DecimatorError("--cores must be at least 1")

    if args.which == "flow":
        figures = flow(out_folder("flow"), args.cores, args.openroad, args.iverilog, args.vvp)
        print(f"route_violations = {figures['route_violations']}")
        print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
        print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
        for name in NETLIST_FIGURES.values():
            print(f"{name} = {figures[name]}")
    else:
        text = simulate(args.which, out_folder(args.which), iverilog=args.iverilog, vvp=args.vvp)
        print(text, end="" if text.endswith("\n") else "\n")
        bench_figure(args.which, text)
    return 0


if __name__ == "__main__":
    signal.signal(signal.SIGTERM, lambda number, frame: sys.exit(1))
    try:
        sys.exit(main())
    except DecimatorError as error:
        print(f"decimator: {error}", file=sys.stderr)
        sys.exit(1)
