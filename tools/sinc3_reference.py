#!/usr/bin/env python3
import argparse
import sys
from pathlib import Path

import numpy as np

HOLD_WORDS = 3
OFFSET = 1 << 23
TOP = (1 << 23) - 1
BOTTOM = -(1 << 23)


def decimation(fast):
    return 64 if fast else 256


def impulse_response(ratio):
    """The triangle convolved with a box, 3R-2 taps that sum to R^3."""
    box = np.ones(ratio, dtype=np.int64)
    return np.convolve(np.convolve(box, box), box)


def output_word(total, fast):
    """Sum minus 2^23 on one full scale for both modes, saturated to 24 bits."""
    scaled = total << 6 if fast else total
    return int(min(max(scaled - OFFSET, BOTTOM), TOP))


def read_bitstream(path):
    """The bits of a file that holds one line of 0 and 1 characters and a newline."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such bitstream file")
    text = path.read_bytes().decode("ascii", errors="replace")
    if text == "":
        raise ValueError(f"{path}: the bitstream file is empty")
    if not text.endswith("\n"):
        raise ValueError(f"{path}: the bitstream does not end with a newline")
    line = text[:-1]
    if line == "":
        raise ValueError(f"{path}: the bitstream holds no bits")
    for index, character in enumerate(line):
        if character not in "01":
            raise ValueError(f"{path}: character {character!r} at position {index + 1} is not 0 or 1")
    return np.frombuffer(line.encode("ascii"), dtype=np.uint8).astype(np.int64) - ord("0")


def stimulus(first, first_fast, cycles, second=None, toggle=None):
    """Per-edge fast and bit values, with the other mode's bitstream from the toggle on."""
    if toggle is None:
        toggle = cycles
    if toggle < 0 or toggle > cycles:
        raise ValueError(f"toggle {toggle} is outside 0 to {cycles}")
    if len(first) < toggle:
        raise ValueError(f"the first bitstream has {len(first)} bits, {toggle} are needed")
    fast = np.full(cycles, first_fast, dtype=np.int64)
    bits = np.zeros(cycles, dtype=np.int64)
    bits[:toggle] = first[:toggle]
    if toggle < cycles:
        if second is None:
            raise ValueError("a toggle needs a second bitstream")
        if len(second) < cycles - toggle:
            raise ValueError(f"the second bitstream has {len(second)} bits, {cycles - toggle} are needed")
        fast[toggle:] = 1 - first_fast
        bits[toggle:] = second[: cycles - toggle]
    return fast, bits


def simulate(fast, bits):
    """Valid flag and data word after each rising clk edge from reset release on.

    Edge n (counted from 1) samples fast[n-1] and bits[n-1]. The mode pin passes two
    synchroniser flops and a mode flop, all cleared by reset, so the decimator restarts
    at edge n when the pin's values at edges n-2 and n-3 differ (0 before edge 1). A
    restart edge takes no bit, the new record starts with the next edge's bit in the
    mode of edge n-2, and valid stays low for the first three words of a record, as it
    does after reset, where the record starts with edge 1's bit in precision mode.
    """
    cycles = len(bits)
    valid = np.zeros(cycles, dtype=np.int64)
    data = np.zeros(cycles, dtype=np.int64)

    def pin(n):
        return int(fast[n - 1]) if n >= 1 else 0

    start = 1
    mode = 0
    hold = HOLD_WORDS
    word = 0
    for n in range(1, cycles + 1):
        if pin(n - 2) != pin(n - 3):
            start = n + 1
            mode = pin(n - 2)
            hold = HOLD_WORDS
        else:
            # Each word is taken straight from the impulse response, never from a
            # recursion like the RTL's, so the two are independent.
            ratio = decimation(mode)
            taken = n - start + 1
            if taken % ratio == 0:
                response = impulse_response(ratio)
                window = bits[max(start, n - len(response) + 1) - 1 : n][::-1]
                total = int(np.dot(response[: len(window)], window))
                word = output_word(total, mode)
                valid[n - 1] = 1 if hold == 0 else 0
                hold = max(hold - 1, 0)
        data[n - 1] = word
    return valid, data


def main():
    parser = argparse.ArgumentParser(description="Expected sinc3 decimator outputs, one line 'valid data' an edge")
    parser.add_argument("--fast", type=int, choices=[0, 1], required=True, help="mode pin at the start")
    parser.add_argument("--first", required=True, help="bitstream up to the toggle")
    parser.add_argument("--second", help="bitstream of the other mode from the toggle on")
    parser.add_argument("--toggle", type=int, help="edges before the mode pin changes")
    parser.add_argument("--cycles", type=int, required=True, help="edges after reset release")
    parser.add_argument("--out", required=True, help="expected outputs, one line an edge")
    arguments = parser.parse_args()

    try:
        if (arguments.second is None) != (arguments.toggle is None):
            raise ValueError("--second and --toggle go together")
        if arguments.cycles < 1:
            raise ValueError("--cycles must be positive")
        first = read_bitstream(arguments.first)
        second = read_bitstream(arguments.second) if arguments.second else None
        fast, bits = stimulus(first, arguments.fast, arguments.cycles, second, arguments.toggle)
    except ValueError as error:
        print(f"sinc3_reference: {error}", file=sys.stderr)
        return 1

    valid, data = simulate(fast, bits)
    lines = [f"{v} {d}" for v, d in zip(valid, data)]
    Path(arguments.out).write_text("\n".join(lines) + "\n")
    print(f"valid_words = {int(valid.sum())}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
