# ----------------------------------------------------------------------------
# test_pex_netlist.py   simulation netlist from Magic's extraction
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "pex_netlist.py")

SCHEMATIC = """\
.subckt integrator1 vdd vss a y
XM1 y a vss vss sg13_lv_nmos w=2u l=1u ng=1 m=3
.ends
"""

# Three fingers of one device, the second with drain and source swapped,
# one shorted dummy, one MIM unit shorted, and three couplings
MAGIC = """\
* NGSPICE file created from integrator1.ext - technology: ihp-sg13g2

.subckt integrator1 a y vss
+ vdd
X0 y a vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=1u
X1 vss a y vss sg13_lv_nmos ad=2p pd=6u as=1p ps=4u w=2u l=1u
X2 y a vss vss sg13_lv_nmos ad=0.4p pd=2u as=2p ps=6u w=2u l=1u
X3 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X4 vss vss cap_cmim l=10u w=10u
C0 a y 0.5f
C1 a y 2f
C2 y vss 3f
C3 w_10_20# a 0.2f
.ends
"""


def run(tmp_path, magic=MAGIC, schematic=SCHEMATIC):
    (tmp_path / "magic.spice").write_text(magic)
    (tmp_path / "schematic.spice").write_text(schematic)
    out = tmp_path / "out.spice"
    result = subprocess.run(
        [sys.executable, SCRIPT, str(tmp_path / "magic.spice"),
         str(tmp_path / "schematic.spice"), str(out)],
        capture_output=True, text=True)
    return result, out


def elements(out):
    lines = out.read_text().splitlines()
    return {line.split()[0]: line.split() for line in lines if line[:1] in "XxCR"}


def test_fingers_merge_with_their_areas(tmp_path):
    result, out = run(tmp_path)
    assert result.returncode == 0, result.stderr
    devices = [e for e in elements(out).values() if "sg13_lv_nmos" in e]
    assert len(devices) == 1
    words = devices[0]
    assert words[0] == "xm1"
    params = dict(w.split("=") for w in words[6:])
    assert words[1:5] == ["vss", "a", "y", "vss"]
    assert params["m"] == "3"
    # drain side is vss after sorting: 2 + 1 + 2 pF and 1 + 2 + 0.4 pF
    assert float(params["ad"]) == pytest.approx(5e-12 / 3)
    assert float(params["as"]) == pytest.approx(3.4e-12 / 3)
    assert float(params["pd"]) == pytest.approx(18e-6 / 3)
    assert params["pre_layout"] == "0"


def test_shorted_elements_dropped(tmp_path):
    result, out = run(tmp_path)
    assert "cap_cmim" not in out.read_text()
    assert "2 shorted elements dropped" in result.stdout


def test_small_coupling_goes_to_ground(tmp_path):
    result, out = run(tmp_path)
    caps = {frozenset(e[1:3]): float(e[3]) for n, e in elements(out).items() if n.startswith("CP")}
    assert len(caps) == 4
    assert caps[frozenset(("a", "y"))] == pytest.approx(2e-15)
    assert caps[frozenset(("y", "vss"))] == pytest.approx(3.5e-15)
    assert caps[frozenset(("a", "vss"))] == pytest.approx(0.7e-15)
    assert caps[frozenset(("w_10_20_", "vss"))] == pytest.approx(0.2e-15)


def test_floating_net_gets_a_dc_path(tmp_path):
    result, out = run(tmp_path)
    resistors = [e for n, e in elements(out).items() if n.startswith("RF")]
    assert [r[1:3] for r in resistors] == [["w_10_20_", "vss"]]


def test_ports_follow_the_schematic(tmp_path):
    result, out = run(tmp_path)
    header = [l for l in out.read_text().splitlines() if l.startswith(".subckt")]
    assert header == [".subckt integrator1 vdd vss a y"]


def test_inner_nets_named_from_the_schematic(tmp_path):
    schematic = """\
.subckt integrator1 vdd vss a y
xamp vdd vss a y half
.ends
.subckt half vdd vss in out
XM1 mid in vss vss sg13_lv_nmos w=2u l=1u ng=1 m=1
XM2 out in mid vss sg13_lv_nmos w=4u l=1u ng=1 m=1
.ends
"""
    magic = """\
.subckt integrator1 a y vss vdd
X0 a_5_5# a vss vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X1 y a a_5_5# vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
X2 y a a_5_5# vss sg13_lv_nmos ad=1p pd=4u as=1p ps=4u w=2u l=1u
C0 a_5_5# vss 2f
.ends
"""
    result, out = run(tmp_path, magic=magic, schematic=schematic)
    assert result.returncode == 0, result.stderr
    # drain and source may come out in either order
    names = {e[0]: ({e[1], e[3]}, e[2], e[4]) for e in elements(out).values() if e[0].startswith("x")}
    assert names["xamp_xm1"] == ({"vss", "xamp_mid"}, "a", "vss")
    assert names["xamp_xm2"] == ({"xamp_mid", "y"}, "a", "vss")
    assert "2 of 2 instances named" in result.stdout


def test_missing_port_fails(tmp_path):
    schematic = SCHEMATIC.replace("vdd vss a y", "vdd vss a y b")
    result, out = run(tmp_path, schematic=schematic)
    assert result.returncode != 0
    assert "ports missing" in result.stderr


def test_garbled_line_fails(tmp_path):
    result, out = run(tmp_path, magic=MAGIC.replace("C2 y vss 3f", "C2 y vss 3x"))
    assert result.returncode != 0


def test_unknown_device_fails(tmp_path):
    result, out = run(tmp_path, magic=MAGIC.replace("cap_cmim", "cap_other"))
    assert result.returncode != 0
