import importlib.util
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "tools" / "sinc3_reference.py"
CASES = ROOT / "tests" / "cases"

spec = importlib.util.spec_from_file_location("sinc3_reference", SCRIPT)
reference = importlib.util.module_from_spec(spec)
spec.loader.exec_module(reference)

TOP = 2**23 - 1
BOTTOM = -(2**23)


def run(bits, fast):
    bits = np.asarray(bits, dtype=np.int64)
    return reference.simulate(np.full(len(bits), fast, dtype=np.int64), bits)


def valid_edges(valid):
    """Edges, counted from 1 after reset release, at which valid is high."""
    return [int(index) + 1 for index in np.flatnonzero(valid)]


def binomial2(m):
    return m * (m - 1) // 2 if m >= 2 else 0


def sinc3_tap(j, ratio):
    return (binomial2(j + 2) - 3 * binomial2(j - ratio + 2)
            + 3 * binomial2(j - 2 * ratio + 2) - binomial2(j - 3 * ratio + 2))


# IMPULSE RESPONSE
@pytest.mark.parametrize("ratio", [64, 256])
def test_impulse_response_matches_formula(ratio):
    response = reference.impulse_response(ratio)
    assert len(response) == 3 * ratio - 2
    assert int(response.sum()) == ratio**3
    assert list(response) == [sinc3_tap(j, ratio) for j in range(3 * ratio - 2)]
    assert list(response) == list(response[::-1])


def test_impulse_response_taps_by_hand():
    response = reference.impulse_response(256)
    assert response[0] == 1
    assert response[255] == 32896
    assert response[156] == 12403
    assert response[412] == 48282
    assert response[668] == 4851


def test_single_one_gives_the_taps():
    bits = np.zeros(1100, dtype=np.int64)
    bits[99] = 1
    valid, data = run(bits, 0)
    assert data[255] == 12403 - 2**23
    assert data[511] == 48282 - 2**23
    assert data[767] == 4851 - 2**23
    assert data[1023] == BOTTOM
    assert valid_edges(valid) == [1024]


# FULL SCALE
def test_all_ones_precision():
    valid, data = run(np.ones(1700, dtype=np.int64), 0)
    assert valid_edges(valid) == [1024, 1280, 1536]
    assert all(data[edge - 1] == TOP for edge in valid_edges(valid))
    # partial words while valid is held: sums of C(258,3) and C(514,3) - 3 C(258,3)
    assert data[255] == 2829056 - 2**23
    assert data[511] == 14013696 - 2**23
    assert data[767] == TOP


def test_all_ones_fast():
    # the pin reads 1 from edge 1 against the reset 0, so the record restarts at edge 3
    valid, data = run(np.ones(400, dtype=np.int64), 1)
    assert valid_edges(valid) == [259, 323, 387]
    assert all(data[edge - 1] == TOP for edge in valid_edges(valid))
    assert data[66] == 45760 * 64 - 2**23


@pytest.mark.parametrize("fast, cycles", [(0, 1700), (1, 400)])
def test_all_zeros(fast, cycles):
    valid, data = run(np.zeros(cycles, dtype=np.int64), fast)
    assert len(valid_edges(valid)) == 3
    assert all(data[edge - 1] == BOTTOM for edge in valid_edges(valid))


@pytest.mark.parametrize("fast, cycles", [(0, 1700), (1, 400)])
@pytest.mark.parametrize("pattern, word", [("0001", -(2**22)), ("01", 0), ("0111", 2**22)])
def test_periodic_input_shares_one_full_scale(fast, cycles, pattern, word):
    bits = np.array([int(c) for c in pattern * cycles][:cycles], dtype=np.int64)
    valid, data = run(bits, fast)
    assert len(valid_edges(valid)) == 3
    assert all(data[edge - 1] == word for edge in valid_edges(valid))


# MODE CHANGE
def test_precision_to_fast_restarts():
    fast, bits = reference.stimulus(np.ones(300, dtype=np.int64), 0, 700,
                                    np.ones(400, dtype=np.int64), 300)
    valid, data = reference.simulate(fast, bits)
    assert valid_edges(valid) == [303 + 256, 303 + 320, 303 + 384]
    assert data[303 + 64 - 1] == 45760 * 64 - 2**23


def test_fast_to_precision_restarts():
    fast, bits = reference.stimulus(np.ones(300, dtype=np.int64), 1, 1400,
                                    np.zeros(1100, dtype=np.int64), 300)
    valid, data = reference.simulate(fast, bits)
    assert valid_edges(valid) == [259, 1327]
    assert data[258] == TOP
    assert data[1326] == BOTTOM


def test_toggle_needs_enough_bits():
    with pytest.raises(ValueError, match="are needed"):
        reference.stimulus(np.ones(300, dtype=np.int64), 0, 700, np.ones(100, dtype=np.int64), 300)


# BITSTREAM FILES
def test_bitstream_file_is_read(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("0110\n")
    assert list(reference.read_bitstream(path)) == [0, 1, 1, 0]


def test_garbled_file_fails():
    with pytest.raises(ValueError, match="character '2' at position 9 is not 0 or 1"):
        reference.read_bitstream(CASES / "sinc3_garbled_bits.txt")


def test_empty_file_fails():
    with pytest.raises(ValueError, match="empty"):
        reference.read_bitstream(CASES / "sinc3_empty_bits.txt")


@pytest.mark.parametrize("text, message", [("0110", "newline"), ("01\n10\n", "not 0 or 1"), ("\n", "no bits")])
def test_malformed_file_fails(tmp_path, text, message):
    path = tmp_path / "bits.txt"
    path.write_text(text)
    with pytest.raises(ValueError, match=message):
        reference.read_bitstream(path)


def command(*arguments):
    return subprocess.run([sys.executable, str(SCRIPT), *map(str, arguments)], capture_output=True, text=True)


def test_command_writes_one_line_an_edge(tmp_path):
    path = tmp_path / "bits.txt"
    path.write_text("1" * 1700 + "\n")
    result = command("--fast", 0, "--first", path, "--cycles", 1700, "--out", tmp_path / "expected")
    assert result.returncode == 0, result.stderr
    assert result.stdout.strip() == "valid_words = 3"
    lines = (tmp_path / "expected").read_text().splitlines()
    assert len(lines) == 1700
    assert lines[1023] == f"1 {TOP}"
    assert lines[1022] == f"0 {TOP}"


@pytest.mark.parametrize("name", ["sinc3_garbled_bits.txt", "sinc3_empty_bits.txt", "missing.txt"])
def test_command_fails_on_a_bad_file(tmp_path, name):
    result = command("--fast", 1, "--first", CASES / name, "--cycles", 10, "--out", tmp_path / "expected")
    assert result.returncode != 0
    assert "sinc3_reference:" in result.stderr
    assert not (tmp_path / "expected").exists()
