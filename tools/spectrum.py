#!/usr/bin/env python3
"""Spectrum of a modulator bitstream: SNDR of a tone, THD, and the figures of a sweep."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np
from scipy.signal import windows

# METHOD
RECORD = 2**18                 # bits analysed
DISCARD = 4096                 # settling start, dropped
SIGNAL_HALF_WIDTH = 3          # tone bins k0 - 3 to k0 + 3
HARMONIC_HALF_WIDTH = 4        # harmonic bins h k0 - 4 to h k0 + 4
DC_BINS = 4                    # bins 0 to 3 are left out of the band
TONE_FRACTIONS = (0.1, 0.2, 0.3, 0.45)
PEAK_AMPLITUDES = tuple(-8.0 + 0.25 * step for step in range(29))
SMALL_AMPLITUDES = (-80.0, -70.0, -60.0, -50.0, -40.0)
THD_AMPLITUDE = -6.0
HARMONICS = (2, 3, 4, 5)

MODES = {
    0: {"clock_hz": 512e3, "osr": 256},
    1: {"clock_hz": 2.048e6, "osr": 64},
}


class SpectrumError(Exception):
    pass


def band_top(osr, record=RECORD):
    return record // (2 * osr)


def is_prime(number):
    if number < 2:
        return False
    return all(number % divisor for divisor in range(2, math.isqrt(number) + 1))


def nearest_prime(target):
    """Nearest prime to target, the lower one on a tie."""
    candidates = [n for n in range(max(2, math.floor(target) - 100), math.ceil(target) + 101) if is_prime(n)]
    return min(candidates, key=lambda n: (abs(n - target), n))


def tone_bins(osr):
    return [nearest_prime(fraction * band_top(osr)) for fraction in TONE_FRACTIONS]


def thd_bin(fast):
    """Precision mode takes the bin nearest 200 Hz. Fast mode has no such row, and takes
    the tone near 0.2 of its band."""
    mode = MODES[fast]
    if fast:
        return tone_bins(mode["osr"])[1]
    return round(200.0 * RECORD / mode["clock_hz"])


# BITSTREAM
def read_bitstream(path, needed=None):
    """Bits of a bitstream file as +1 and -1. The file is exactly one line of 0 and 1."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"{path}: no bitstream file")
    data = path.read_bytes()
    if not data:
        raise SpectrumError(f"{path}: empty bitstream file")
    if not data.endswith(b"\n"):
        raise SpectrumError(f"{path}: truncated, no newline at the end of the line")
    body = data[:-1]
    if b"\n" in body:
        raise SpectrumError(f"{path}: more than one line")
    if not body:
        raise SpectrumError(f"{path}: no bits on the line")
    codes = np.frombuffer(body, dtype=np.uint8)
    bad = np.flatnonzero((codes != ord("0")) & (codes != ord("1")))
    if bad.size:
        position = int(bad[0])
        raise SpectrumError(f"{path}: character {body[position:position + 1]!r} at position {position}, not 0 or 1")
    if needed is not None and codes.size < needed:
        raise SpectrumError(f"{path}: {codes.size} bits, fewer than the {needed} needed")
    return np.where(codes == ord("1"), 1.0, -1.0)


# SPECTRUM
_window_cache = {}


def power_spectrum(bits, discard=DISCARD, record=RECORD):
    """Windowed power of each bin of the last record bits after discard."""
    bits = np.asarray(bits, dtype=float)
    if bits.size < discard + record:
        raise SpectrumError(f"{bits.size} bits, fewer than the {discard + record} needed")
    if record not in _window_cache:
        _window_cache[record] = windows.blackmanharris(record, sym=False)
    segment = bits[discard:discard + record]
    return np.abs(np.fft.rfft(segment * _window_cache[record])) ** 2


def _check_tone(tone, osr, record):
    top = band_top(osr, record)
    if not DC_BINS + SIGNAL_HALF_WIDTH <= tone <= top - SIGNAL_HALF_WIDTH:
        raise SpectrumError(f"tone bin {tone} is not inside the band (bins {DC_BINS} to {top})")
    return top


def sndr(power, tone, osr, record=RECORD):
    """Signal in the tone's main-lobe bins against every other bin of the band."""
    top = _check_tone(tone, osr, record)
    signal = power[tone - SIGNAL_HALF_WIDTH:tone + SIGNAL_HALF_WIDTH + 1].sum()
    band = power[DC_BINS:top + 1].sum()
    noise = band - signal
    if signal <= 0 or noise <= 0:
        raise SpectrumError(f"no signal or no noise at tone bin {tone}")
    return 10 * math.log10(signal / noise)


def thd(power, tone, osr, record=RECORD):
    """Harmonics 2 to 5 whose place falls in the band, each summed over the bins around
    that place, against the signal. Noise in those bins is counted with them."""
    top = _check_tone(tone, osr, record)
    signal = power[tone - SIGNAL_HALF_WIDTH:tone + SIGNAL_HALF_WIDTH + 1].sum()
    places = [order * tone for order in HARMONICS if order * tone <= top]
    if not places:
        raise SpectrumError(f"no harmonic of tone bin {tone} falls in the band")
    distortion = sum(power[place - HARMONIC_HALF_WIDTH:place + HARMONIC_HALF_WIDTH + 1].sum() for place in places)
    if signal <= 0 or distortion <= 0:
        raise SpectrumError(f"no signal or no harmonic power at tone bin {tone}")
    return 10 * math.log10(distortion / signal)


# SWEEP FIGURES
def best(values):
    """Index and value of the largest."""
    if not len(values):
        raise SpectrumError("nothing to pick from")
    index = max(range(len(values)), key=lambda k: values[k])
    return index, values[index]


def worst(values):
    """Index and value of the smallest."""
    if not len(values):
        raise SpectrumError("nothing to pick from")
    index = min(range(len(values)), key=lambda k: values[k])
    return index, values[index]


def peak_sndr(table):
    """table maps amplitude (dBFS) to the SNDR of each tone. Returns the amplitude with the
    largest mean and that mean."""
    amplitudes = sorted(table)
    means = [float(np.mean(table[amplitude])) for amplitude in amplitudes]
    index, value = best(means)
    return amplitudes[index], value


def dynamic_range(table):
    """Fit of SNDR = amplitude + DR with unit slope over the small-signal amplitudes."""
    if not table:
        raise SpectrumError("no small-signal runs")
    return float(np.mean([np.mean(table[amplitude]) - amplitude for amplitude in table]))


def plan(fast):
    """Every run of a sweep: kind, amplitude (dBFS), tone bin and frequency (Hz)."""
    mode = MODES[fast]
    resolution = mode["clock_hz"] / RECORD
    runs = []
    for amplitude in PEAK_AMPLITUDES:
        for tone in tone_bins(mode["osr"]):
            runs.append(("peak", amplitude, tone))
    runs.append(("thd", THD_AMPLITUDE, thd_bin(fast)))
    for amplitude in SMALL_AMPLITUDES:
        for tone in tone_bins(mode["osr"]):
            runs.append(("small", amplitude, tone))
    return [(kind, amplitude, tone, tone * resolution) for kind, amplitude, tone in runs]


def measure_sweep(manifest, fast):
    """Figures of a sweep from a manifest of 'kind amplitude bin file' lines."""
    osr = MODES[fast]["osr"]
    peak, small, rows = {}, {}, []
    thd_value = None
    expected = {(kind, amplitude, tone) for kind, amplitude, tone, _ in plan(fast)}
    seen = set()
    for number, line in enumerate(Path(manifest).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != 4 or fields[0] not in ("peak", "thd", "small"):
            raise SpectrumError(f"{manifest}:{number}: not 'kind amplitude bin file': {line}")
        kind, amplitude, tone, path = fields[0], float(fields[1]), int(fields[2]), fields[3]
        if (kind, amplitude, tone) not in expected or (kind, amplitude, tone) in seen:
            raise SpectrumError(f"{manifest}:{number}: run not in the plan, or repeated: {line}")
        seen.add((kind, amplitude, tone))
        power = power_spectrum(read_bitstream(path, DISCARD + RECORD))
        if kind == "thd":
            thd_value = thd(power, tone, osr)
            rows.append((kind, amplitude, tone, sndr(power, tone, osr), thd_value))
            continue
        value = sndr(power, tone, osr)
        (peak if kind == "peak" else small).setdefault(amplitude, []).append(value)
        rows.append((kind, amplitude, tone, value, None))
    missing = expected - seen
    if missing:
        raise SpectrumError(f"{manifest}: {len(missing)} runs of the plan are missing")
    amplitude, value = peak_sndr(peak)
    return {
        "sndr_peak_db": value,
        "peak_amplitude_dbfs": amplitude,
        "thd_db": thd_value,
        "dr_db": dynamic_range(small),
        "rows": rows,
    }


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(prog="spectrum", description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    for name in ("sndr", "thd"):
        command = commands.add_parser(name)
        command.add_argument("file")
        command.add_argument("--fast", type=int, choices=(0, 1), required=True)
        command.add_argument("--bin", type=int, required=True)
    commands.add_parser("cycles", help="cycles of each run, the discarded start and the record")
    command = commands.add_parser("plan")
    command.add_argument("--fast", type=int, choices=(0, 1), required=True)
    command = commands.add_parser("sweep")
    command.add_argument("manifest")
    command.add_argument("--fast", type=int, choices=(0, 1), required=True)
    command.add_argument("--table", help="write every run's SNDR and THD here")
    args = parser.parse_args(argv)

    try:
        if args.command in ("sndr", "thd"):
            power = power_spectrum(read_bitstream(args.file, DISCARD + RECORD))
            osr = MODES[args.fast]["osr"]
            if args.command == "sndr":
                print(f"sndr_db = {sndr(power, args.bin, osr):.3f}")
            else:
                print(f"thd_db = {thd(power, args.bin, osr):.3f}")
        elif args.command == "cycles":
            print(DISCARD + RECORD)
        elif args.command == "plan":
            for kind, amplitude, tone, hertz in plan(args.fast):
                print(f"{kind} {amplitude:g} {tone} {hertz!r}")
        else:
            figures = measure_sweep(args.manifest, args.fast)
            if args.table:
                with open(args.table, "w") as table:
                    table.write("kind amplitude_dbfs bin sndr_db thd_db\n")
                    for kind, amplitude, tone, value, distortion in figures["rows"]:
                        extra = "-" if distortion is None else f"{distortion:.3f}"
                        table.write(f"{kind} {amplitude:g} {tone} {value:.3f} {extra}\n")
            print(f"note: peak at {figures['peak_amplitude_dbfs']:g} dBFS")
            print(f"sndr_peak_db = {figures['sndr_peak_db']:.3f}")
            print(f"thd_db = {figures['thd_db']:.3f}")
            print(f"dr_db = {figures['dr_db']:.3f}")
    except (SpectrumError, OSError, ValueError) as error:
        print(f"spectrum: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
