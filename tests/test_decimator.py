# ----------------------------------------------------------------------------
# test_decimator.py   figures of the decimator's command benches
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import decimator  # noqa: E402
from decimator import DecimatorError  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "decimator.py")


# ----------------------------------------------------------------------------
# Figure lines
# ----------------------------------------------------------------------------

def test_known_figures_are_read():
    text = "case all_ones: 3 outputs checked\nFAIL x: code 1\nfailures = 3\n$finish called\n"
    assert decimator.parse_figures(text, ["failures"], integer=["failures"]) == {"failures": 3}
    text = "route_violations = 0\nsetup_slack_ns = 798.5226\nhold_slack_ns = -0.0125\n"
    figures = decimator.parse_figures(text, decimator.FLOW_FIGURES, integer=["route_violations"])
    assert figures == {"route_violations": 0, "setup_slack_ns": 798.5226, "hold_slack_ns": -0.0125}


def test_other_names_are_ignored():
    text = "reads = 12\nunknown_bits = 0\n"
    assert decimator.parse_figures(text, ["unknown_bits"]) == {"unknown_bits": 0}


@pytest.mark.parametrize("text", [
    "",
    "case density_0.75: 6 outputs checked\n",
    "failures = three\n",
    "failures =\n",
    "failures = 1.5\n",
    "failures = -1\n",
    "failures = nan\n",
    "failures = 0\nfailures = 0\n",
])
def test_a_missing_or_garbled_count_fails(text):
    with pytest.raises(DecimatorError):
        decimator.parse_figures(text, ["failures"], integer=["failures"])


@pytest.mark.parametrize("text", [
    "route_violations = 0\nsetup_slack_ns = 798.5\n",
    "route_violations = 0\nsetup_slack_ns = inf\nhold_slack_ns = 0.2\n",
    "route_violations = 0\nsetup_slack_ns = 1e400\nhold_slack_ns = 0.2\n",
    "route_violations = 0\nsetup_slack_ns = 798.5\nhold_slack_ns = 0.2 ns\n",
])
def test_a_missing_or_garbled_slack_fails(text):
    with pytest.raises(DecimatorError):
        decimator.parse_figures(text, decimator.FLOW_FIGURES, integer=["route_violations"])


def test_make_variables_are_read_and_must_be_set():
    text = "RESULTS_DIR: /w/results \nSLOW_LIB_FILES: /a/slow.lib /a/io_slow.lib\n"
    found = decimator.parse_make_variables(text, ["RESULTS_DIR", "SLOW_LIB_FILES"])
    assert found == {"RESULTS_DIR": ["/w/results"], "SLOW_LIB_FILES": ["/a/slow.lib", "/a/io_slow.lib"]}
    with pytest.raises(DecimatorError):
        decimator.parse_make_variables("RESULTS_DIR: \n", ["RESULTS_DIR"])
    with pytest.raises(DecimatorError):
        decimator.parse_make_variables(text, ["RESULTS_DIR", "FAST_LIB_FILES"])


# ----------------------------------------------------------------------------
# Icarus benches, with stand-ins for iverilog and vvp
# ----------------------------------------------------------------------------

IVERILOG = r'''
import os, sys
if os.environ.get("FAKE_MODE") == "compile":
    print("bench.sv:1: syntax error")
    sys.exit(1)
open(sys.argv[sys.argv.index("-o") + 1], "w").write("program\n")
'''

VVP = r'''
import os, sys
mode = os.environ.get("FAKE_MODE", "ok")
figure = "unknown_bits" if "reset" in os.path.basename(sys.argv[-1]) else "failures"
print("FAIL all_ones: output 3: code 8388606, not 8388607")
if mode == "exit":
    sys.exit(2)
if mode in ("ok", "flow", "unread", "nohold"):
    print(f"{figure} = 1")
if mode == "garbled":
    print(f"{figure} = x")
'''


def run_bench(tmp_path, mode):
    (tmp_path / "iverilog.py").write_text(IVERILOG)
    (tmp_path / "vvp.py").write_text(VVP)
    environment = dict(os.environ, FAKE_MODE=mode, SIGNOFF_DIR=str(tmp_path / "run"))
    return subprocess.run(
        [sys.executable, SCRIPT, "bench",
         "--iverilog", f"{sys.executable} {tmp_path / 'iverilog.py'}",
         "--vvp", f"{sys.executable} {tmp_path / 'vvp.py'}"],
        capture_output=True, text=True, env=environment)


def test_bench_prints_its_failures_and_exits_0(tmp_path):
    result = run_bench(tmp_path, "ok")
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1] == "failures = 1"
    assert "FAIL all_ones" in result.stdout


@pytest.mark.parametrize("mode", ["compile", "exit", "missing", "garbled"])
def test_bench_that_cannot_run_or_print_fails(tmp_path, mode):
    result = run_bench(tmp_path, mode)
    assert result.returncode == 1
    assert "decimator:" in result.stderr


# ----------------------------------------------------------------------------
# Flow, with stand-ins for OpenROAD-flow-scripts and OpenROAD
# ----------------------------------------------------------------------------

MAKEFILE = r'''
RESULTS_DIR = $(WORK_HOME)/results
REPORTS_DIR = $(WORK_HOME)/reports
LOG_DIR = $(WORK_HOME)/logs
PLATFORM_DIR = $(FLOW_HOME)/platform
SLOW_LIB_FILES = /libs/slow.lib
FAST_LIB_FILES = /libs/fast.lib
print-%:
	@echo "$*: $($*)"
$(LOG_DIR)/6_report.log:
	@if [ "$(FAKE_MODE)" = "flow" ]; then echo "route failed"; exit 1; fi
	mkdir -p $(dir $@) $(RESULTS_DIR) && touch $@ $(RESULTS_DIR)/6_final.v
$(RESULTS_DIR)/6_final.sdc:
	mkdir -p $(dir $@) && touch $@
'''

OPENROAD = r'''
import os, sys
mode = os.environ.get("FAKE_MODE", "ok")
assert os.environ["DECIMATOR_SLOW_LIBS"] == "/libs/slow.lib"
assert os.environ["DECIMATOR_DERATE"] == "0.05"
if mode == "unread":
    print("results.tcl: missing 6_final.spef", file=sys.stderr)
    sys.exit(1)
print("slow corner: setup 798.5000 ns, hold 0.4000 ns")
print("fast corner: setup 799.0000 ns, hold -0.1000 ns")
print("route_violations = 2")
print("setup_slack_ns = 798.5000")
if mode != "nohold":
    print("hold_slack_ns = -0.1000")
'''


def run_flow(tmp_path, mode, flow_home=True):
    home = tmp_path / "orfs"
    (home / "platform" / "verilog").mkdir(parents=True, exist_ok=True)
    (home / "platform" / "verilog" / "sg13g2_stdcell.v").write_text("// cells\n")
    (home / "Makefile").write_text(MAKEFILE)
    (tmp_path / "openroad.py").write_text(OPENROAD)
    (tmp_path / "iverilog.py").write_text(IVERILOG)
    (tmp_path / "vvp.py").write_text(VVP)
    environment = dict(os.environ, FAKE_MODE=mode, SIGNOFF_DIR=str(tmp_path / "run"))
    if flow_home:
        environment["FLOW_HOME"] = str(home)
    else:
        environment.pop("FLOW_HOME", None)
    return subprocess.run(
        [sys.executable, SCRIPT, "flow", "--openroad", f"{sys.executable} {tmp_path / 'openroad.py'}",
         "--iverilog", f"{sys.executable} {tmp_path / 'iverilog.py'}",
         "--vvp", f"{sys.executable} {tmp_path / 'vvp.py'}"],
        capture_output=True, text=True, env=environment)


def test_flow_prints_its_figures(tmp_path):
    result = run_flow(tmp_path, "ok")
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert lines[-5:] == ["route_violations = 2", "setup_slack_ns = 798.5000", "hold_slack_ns = -0.1000",
                          "netlist_failures = 1", "netlist_unknown_bits = 1"]
    assert "fast corner: setup 799.0000 ns, hold -0.1000 ns" in lines
    assert "netlist FAIL all_ones: output 3: code 8388606, not 8388607" in lines


@pytest.mark.parametrize("mode", ["flow", "unread", "nohold", "exit", "garbled", "compile"])
def test_flow_that_fails_or_cannot_be_read_fails(tmp_path, mode):
    result = run_flow(tmp_path, mode)
    assert result.returncode == 1
    assert "route_violations =" not in result.stdout


def test_flow_without_flow_home_fails(tmp_path):
    result = run_flow(tmp_path, "ok", flow_home=False)
    assert result.returncode == 1
    assert "FLOW_HOME" in result.stderr
