# ----------------------------------------------------------------------------
# test_modulator_dc.py   DC halves run side by side
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "modulator_dc.py")

# Stands in for ngspice: reads the half's inputs from the deck and writes a
# first-order bitstream of density (1 + B)/2, or fails as FAKE_MODE asks.
FAKE = r'''
import os, re, sys
deck = open(sys.argv[1]).read()
xdiff = float(re.search(r"xdiff = (\S+)", deck).group(1))
ydiff = float(re.search(r"ydiff = (\S+)", deck).group(1))
mode = os.environ.get("FAKE_MODE", "ok")
b = (xdiff - ydiff) / (xdiff + ydiff)
if mode == "swap":
    b = -b
if mode == "exit":
    sys.exit(1)
if mode == "abort" and b < 0:
    print("doAnalyses: TRAN:  Timestep too small; time = 1.2e-05")
    sys.exit(0)
if mode == "nobits" and b < 0:
    sys.exit(0)
with open("bits.txt", "w") as handle:
    accumulator = 0.0
    for index in range(293):
        bit = 0
        if index >= 5:
            accumulator += (1 + b) / 2
            if accumulator >= 1:
                bit, accumulator = 1, accumulator - 1
        value = "garbage" if mode == "garbled" and index == 100 else f"{bit * 1.2:.6e}"
        handle.write(f" {index * 1e-6:.10e}  {value}\n")
'''


def run(tmp_path, mode="ok"):
    (tmp_path / "fake.py").write_text(FAKE)
    (tmp_path / "header.spice").write_text("* header\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    environment = dict(os.environ, FAKE_MODE=mode, SIGNOFF_VDD="1.2",
                       SIGNOFF_DIR=str(tmp_path / "run"),
                       SIGNOFF_HEADER=str(tmp_path / "header.spice"),
                       SIGNOFF_NETLIST=str(tmp_path / "cells.spice"))
    (tmp_path / "run").mkdir(exist_ok=True)
    simulator = f"{sys.executable} {tmp_path / 'fake.py'}"
    return subprocess.run([sys.executable, SCRIPT, "--simulator", simulator],
                          capture_output=True, text=True, env=environment, cwd=tmp_path)


def figures(result):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


# ----------------------------------------------------------------------------
# Figures
# ----------------------------------------------------------------------------

def test_known_halves_give_unit_diff(tmp_path):
    result = run(tmp_path)
    assert result.returncode == 0, result.stderr
    values = figures(result)
    assert values["mean_pos"] == pytest.approx(0.5, abs=0.003)
    assert values["mean_neg"] == pytest.approx(-0.5, abs=0.003)
    assert values["diff"] == pytest.approx(1.0, abs=0.005)


def test_each_half_gets_its_own_deck(tmp_path):
    run(tmp_path)
    positive = (tmp_path / "run" / "positive" / "run.sp").read_text()
    negative = (tmp_path / "run" / "negative" / "run.sp").read_text()
    assert ".param xdiff = 0.3  ydiff = 0.1" in positive
    assert ".param xdiff = 0.1  ydiff = 0.3" in negative
    assert f".include {tmp_path / 'header.spice'}" in positive
    assert "$ROOT" not in positive


def test_swapped_sign_gives_negative_diff(tmp_path):
    result = run(tmp_path, "swap")
    assert result.returncode == 0, result.stderr
    assert figures(result)["diff"] == pytest.approx(-1.0, abs=0.005)


# ----------------------------------------------------------------------------
# Failures
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("mode", ["exit", "abort", "nobits", "garbled"])
def test_failed_half_fails(tmp_path, mode):
    result = run(tmp_path, mode)
    assert result.returncode != 0
    assert "diff" not in result.stdout


def test_missing_environment_fails(tmp_path):
    environment = {key: value for key, value in os.environ.items()
                   if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], capture_output=True, text=True,
                            env=environment, cwd=tmp_path)
    assert result.returncode != 0
