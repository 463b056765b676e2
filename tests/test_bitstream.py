# ----------------------------------------------------------------------------
# test_bitstream.py   triangular mean and bitstream reader
# ----------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import bitstream  # noqa: E402

SCRIPT = os.path.join(os.path.dirname(__file__), "..", "scripts", "bitstream.py")


def pattern(ones, length):
    """A first-order sigma-delta bitstream of density ones/length."""
    bits, accumulator = [], 0.0
    for _ in range(length):
        accumulator += ones
        if accumulator >= 1:
            bits.append(1)
            accumulator -= 1
        else:
            bits.append(0)
    return bits


def write(path, bits, start=5e-6, vdd=1.2, period=1e-6):
    with open(path, "w") as handle:
        for index in range(int(start / period)):
            handle.write(f" {index * period:.10e}  {0.0:.10e} \n")
        for index, bit in enumerate(bits):
            handle.write(f" {start + index * period:.10e}  {bit * vdd:.10e} \n")


# ----------------------------------------------------------------------------
# Estimator
# ----------------------------------------------------------------------------

def test_triangle_sums_to_one_and_peaks_in_the_middle():
    weights = bitstream.triangle(256)
    assert sum(weights) == pytest.approx(1.0)
    assert weights[127] == weights[128] == max(weights)
    assert weights[0] == weights[255] == pytest.approx(1 / 16512)


def test_known_density_gives_b():
    # density 0.625 is B = +0.25
    assert bitstream.triangular_mean(pattern(0.625, 256)) == pytest.approx(0.25, abs=0.002)
    assert bitstream.triangular_mean(pattern(0.25, 256)) == pytest.approx(-0.5, abs=0.002)


def test_sign_follows_the_ones():
    assert bitstream.triangular_mean([1] * 256) == pytest.approx(1.0)
    assert bitstream.triangular_mean([0] * 256) == pytest.approx(-1.0)


def test_edges_weigh_less_than_the_middle():
    edge = [1] + [0] * 255
    middle = [0] * 128 + [1] + [0] * 127
    assert bitstream.triangular_mean(middle) > bitstream.triangular_mean(edge)


def test_not_a_bit_fails():
    with pytest.raises(bitstream.BitstreamError):
        bitstream.triangular_mean([0, 1, 2, 1])


def test_settling_finds_the_step():
    bits = [1] * 40 + pattern(0.625, 200)
    cycles = bitstream.settling_cycles(bits, 0.25)
    assert 30 <= cycles <= 45


# ----------------------------------------------------------------------------
# Reader and command line
# ----------------------------------------------------------------------------

def run(folder, *args):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_VDD="1.2")
    return subprocess.run([sys.executable, SCRIPT, *args], capture_output=True, text=True,
                          env=environment)


def test_code_mode_prints_error(tmp_path):
    write(tmp_path / "bits.txt", pattern(0.625, 300))
    result = run(tmp_path, "code", "--b", "0.25", "--start", "5e-6")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert abs(float(figures["error"])) < 0.003


def test_dc_mode_orders_positive_and_negative(tmp_path):
    positive, negative = pattern(0.75, 288), pattern(0.25, 288)
    write(tmp_path / "bits.txt", positive + [0] * 4 + negative)
    result = run(tmp_path, "dc", "--start", "5e-6", "--start-negative", "297e-6")
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["mean_pos"]) == pytest.approx(0.5, abs=0.003)
    assert float(figures["mean_neg"]) == pytest.approx(-0.5, abs=0.003)
    assert float(figures["diff"]) == pytest.approx(1.0, abs=0.005)


def test_halves_swapped_give_negative_diff(tmp_path):
    positive, negative = pattern(0.75, 288), pattern(0.25, 288)
    write(tmp_path / "bits.txt", negative + [0] * 4 + positive)
    result = run(tmp_path, "dc", "--start", "5e-6", "--start-negative", "297e-6")
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["diff"]) == pytest.approx(-1.0, abs=0.005)


def test_missing_file_fails(tmp_path):
    result = run(tmp_path, "code", "--b", "0.25", "--start", "5e-6")
    assert result.returncode != 0


def test_garbled_line_fails(tmp_path):
    (tmp_path / "bits.txt").write_text(" 0.0 0.0\n 1e-6 nonsense\n")
    assert run(tmp_path, "code", "--b", "0.25", "--start", "0").returncode != 0


def test_short_record_fails(tmp_path):
    write(tmp_path / "bits.txt", pattern(0.625, 100))
    assert run(tmp_path, "code", "--b", "0.25", "--start", "5e-6").returncode != 0


def test_undecided_bit_fails(tmp_path):
    write(tmp_path / "bits.txt", pattern(0.625, 300))
    lines = (tmp_path / "bits.txt").read_text().splitlines()
    time = lines[50].split()[0]
    lines[50] = f" {time}  0.6"
    (tmp_path / "bits.txt").write_text("\n".join(lines) + "\n")
    assert run(tmp_path, "code", "--b", "0.25", "--start", "5e-6").returncode != 0


def test_missing_supply_fails(tmp_path):
    write(tmp_path / "bits.txt", pattern(0.625, 300))
    environment = {key: value for key, value in os.environ.items() if key != "SIGNOFF_VDD"}
    environment["SIGNOFF_DIR"] = str(tmp_path)
    result = subprocess.run([sys.executable, SCRIPT, "code", "--b", "0.25", "--start", "5e-6"],
                            capture_output=True, text=True, env=environment)
    assert result.returncode != 0
