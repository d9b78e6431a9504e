import os
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "bitstream_mean.tcl"
CASES = ROOT / "tests" / "cases"
VDD = 3.3


def first_order_bits(value, count):
    """Bits of an ideal first-order modulator, +1 or -1, whose mean tracks value."""
    state = 0.0
    bits = []
    for _ in range(count):
        bit = 1 if state >= 0 else -1
        bits.append(bit)
        state += value - bit
    return bits


FIRST = 3e-6


def write_clock(directory, period, first=FIRST):
    (directory / "clock.dat").write_text(f"{first:.6e} {period:.6e}\n")


def write_waveform(path, bits, period, edge=2e-9, vdd=VDD, first=FIRST, clock=True):
    """Piecewise-linear bit waveform, each bit set just after the rising edge of p1."""
    if clock:
        write_clock(path.parent, period, first)
    lines = ["0 0"]
    level = 0.0
    for k, bit in enumerate(bits):
        start = first + k * period + 5e-9
        new = vdd if bit > 0 else 0.0
        lines.append(f"{start:.12e} {level:.6f}")
        lines.append(f"{start + edge:.12e} {new:.6f}")
        level = new
    lines.append(f"{first + len(bits) * period + period:.12e} {level:.6f}")
    path.write_text("\n".join(lines) + "\n")


def run(directory, vin, fast=1, vdd=VDD):
    env = dict(os.environ)
    env.update(SIGNOFF_DIR=str(directory), SIGNOFF_VIN=str(vin), SIGNOFF_FAST=str(fast), SIGNOFF_VDD=str(vdd))
    return subprocess.run(["tclsh", str(SCRIPT)], env=env, capture_output=True, text=True)


def figures(result):
    assert result.returncode == 0, result.stderr
    values = {}
    for line in result.stdout.splitlines():
        name, _, number = line.partition(" = ")
        values[name] = float(number)
    return values


PERIODS = {1: 1 / 2.048e6, 0: 1 / 512e3}


@pytest.mark.parametrize("fast", [0, 1])
@pytest.mark.parametrize("vin", [0.5, -0.25])
def test_known_bitstream(tmp_path, fast, vin):
    write_waveform(tmp_path / "bit.dat", first_order_bits(vin, 300), PERIODS[fast])
    values = figures(run(tmp_path, vin, fast))
    assert values["bit_mean"] == pytest.approx(vin, abs=2 / 256)
    assert values["mean_error"] < 0.01


def test_swapped_sign_is_caught(tmp_path):
    bits = [-b for b in first_order_bits(0.5, 300)]
    write_waveform(tmp_path / "bit.dat", bits, PERIODS[1])
    values = figures(run(tmp_path, 0.5))
    assert values["bit_mean"] == pytest.approx(-0.5, abs=2 / 256)
    assert values["mean_error"] == pytest.approx(1.0, abs=0.01)


def test_factor_of_two_is_caught(tmp_path):
    write_waveform(tmp_path / "bit.dat", first_order_bits(0.25, 300), PERIODS[0])
    values = figures(run(tmp_path, 0.5, fast=0))
    assert values["mean_error"] == pytest.approx(0.25, abs=0.01)


def test_wrong_clock_is_caught(tmp_path):
    write_waveform(tmp_path / "bit.dat", first_order_bits(0.5, 300), PERIODS[1])
    result = run(tmp_path, 0.5, fast=0)
    assert result.returncode != 0
    assert "does not belong" in result.stderr


def test_missing_clock_timing_fails(tmp_path):
    write_waveform(tmp_path / "bit.dat", first_order_bits(0.5, 300), PERIODS[1], clock=False)
    result = run(tmp_path, 0.5)
    assert result.returncode != 0
    assert "no clock timing" in result.stderr


def test_garbled_clock_timing_fails(tmp_path):
    write_waveform(tmp_path / "bit.dat", first_order_bits(0.5, 300), PERIODS[1])
    (tmp_path / "clock.dat").write_text("nan\n")
    assert run(tmp_path, 0.5).returncode != 0


def test_shifted_first_edge_is_used(tmp_path):
    # bits laid from a first edge 10 us later are read where the clock file puts them
    write_waveform(tmp_path / "bit.dat", first_order_bits(0.5, 300), PERIODS[1], first=13e-6)
    values = figures(run(tmp_path, 0.5))
    assert values["mean_error"] < 0.01


def test_missing_file_fails(tmp_path):
    write_clock(tmp_path, PERIODS[1])
    result = run(tmp_path, 0.5)
    assert result.returncode != 0
    assert "no waveform" in result.stderr


def test_garbled_file_fails(tmp_path):
    write_clock(tmp_path, PERIODS[1])
    (tmp_path / "bit.dat").write_text((CASES / "garbled_bit.dat").read_text())
    assert run(tmp_path, 0.5).returncode != 0


def test_short_file_fails(tmp_path):
    write_waveform(tmp_path / "bit.dat", first_order_bits(0.5, 200), PERIODS[1])
    result = run(tmp_path, 0.5)
    assert result.returncode != 0
    assert "before the last sample" in result.stderr


def test_mid_level_bit_fails(tmp_path):
    write_waveform(tmp_path / "bit.dat", first_order_bits(0.5, 300), PERIODS[1], vdd=VDD / 2)
    result = run(tmp_path, 0.5)
    assert result.returncode != 0
    assert "no logic level" in result.stderr


def test_missing_setting_fails(tmp_path):
    write_waveform(tmp_path / "bit.dat", first_order_bits(0.5, 300), PERIODS[1])
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(tmp_path), SIGNOFF_FAST="1", SIGNOFF_VDD=str(VDD))
    result = subprocess.run(["tclsh", str(SCRIPT)], env=env, capture_output=True, text=True)
    assert result.returncode != 0
