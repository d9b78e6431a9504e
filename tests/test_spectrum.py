import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
TOOL = ROOT / "tools" / "spectrum.py"
sys.path.insert(0, str(ROOT / "tools"))

import spectrum  # noqa: E402

LENGTH = spectrum.DISCARD + spectrum.RECORD


def tone(amplitude, bin_number, length=LENGTH):
    n = np.arange(length)
    return amplitude * np.sin(2 * np.pi * ((bin_number * n / spectrum.RECORD) % 1.0))


def white(rms, seed, length=LENGTH):
    return rms * np.random.default_rng(seed).standard_normal(length)


def expected_sndr(amplitude, rms, osr):
    """A tone of power A^2/2 against white noise whose share of the band is its bin count
    over the RECORD/2 bins up to half the clock."""
    noise_bins = spectrum.band_top(osr) - spectrum.DC_BINS + 1 - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)
    noise = rms**2 * noise_bins / (spectrum.RECORD / 2)
    return 10 * math.log10(amplitude**2 / 2 / noise)


# KNOWN TONES IN WHITE NOISE
# One record scatters by about 0.22 dB at OSR 64 and 0.32 dB at OSR 256 (20 seeds), so
# the mean of 16 records is held to 0.3 dB.
@pytest.mark.parametrize("osr, bin_number", [(64, 199), (64, 409), (64, 919), (256, 53), (256, 229)])
def test_sndr_of_tone_in_white_noise(osr, bin_number):
    amplitude, rms = 0.5, 0.05
    clean = tone(amplitude, bin_number)
    values = [spectrum.sndr(spectrum.power_spectrum(clean + white(rms, seed)), bin_number, osr) for seed in range(16)]
    assert np.mean(values) == pytest.approx(expected_sndr(amplitude, rms, osr), abs=0.3)


def test_factor_of_two_in_amplitude_and_noise():
    osr, bin_number = 64, 409
    noise = white(0.05, seed=5)
    reference = spectrum.sndr(spectrum.power_spectrum(tone(0.25, bin_number) + noise), bin_number, osr)
    louder = spectrum.sndr(spectrum.power_spectrum(tone(0.5, bin_number) + noise), bin_number, osr)
    noisier = spectrum.sndr(spectrum.power_spectrum(tone(0.25, bin_number) + 2 * noise), bin_number, osr)
    assert louder - reference == pytest.approx(6.02, abs=0.05)
    assert noisier - reference == pytest.approx(-6.02, abs=0.05)


def test_precision_band_is_quarter_of_fast_band():
    # The same white noise over a band four times narrower gives 6.02 dB more SNDR.
    power = spectrum.power_spectrum(tone(0.5, 103) + white(0.05, seed=9))
    assert spectrum.sndr(power, 103, 256) - spectrum.sndr(power, 103, 64) == pytest.approx(6.02, abs=0.4)


def test_tone_outside_band_is_refused():
    power = spectrum.power_spectrum(tone(0.5, 700) + white(0.01, seed=1))
    with pytest.raises(spectrum.SpectrumError, match="not inside the band"):
        spectrum.sndr(power, 700, 256)


# THD
@pytest.mark.parametrize("offset", [-1, 0, 1])
def test_harmonic_one_bin_off_is_counted(offset):
    osr, fundamental = 256, 102
    second, third = 10 ** (-80 / 20), 10 ** (-90 / 20)
    signal = (tone(1.0, fundamental) + tone(second, 2 * fundamental)
              + tone(third, 3 * fundamental + offset) + white(1e-7, seed=3))
    expected = 10 * math.log10(second**2 + third**2)
    assert spectrum.thd(spectrum.power_spectrum(signal), fundamental, osr) == pytest.approx(expected, abs=0.05)


def test_thd_factor_of_two_and_sign():
    osr, fundamental = 64, 409
    base = tone(0.5, fundamental) + white(1e-7, seed=4)
    small = spectrum.thd(spectrum.power_spectrum(base + tone(0.5e-4, 3 * fundamental)), fundamental, osr)
    large = spectrum.thd(spectrum.power_spectrum(base + tone(1e-4, 3 * fundamental)), fundamental, osr)
    assert small == pytest.approx(-80.0, abs=0.05)
    assert large - small == pytest.approx(6.02, abs=0.05)


def test_harmonic_outside_band_is_left_out():
    # At bin 409 in the fast band (2048 bins) the fifth harmonic (2045) is in and at bin
    # 419 it (2095) is out.
    base = white(1e-7, seed=6)
    inside = spectrum.thd(spectrum.power_spectrum(base + tone(1.0, 409) + tone(1e-4, 5 * 409)), 409, 64)
    outside = spectrum.thd(spectrum.power_spectrum(base + tone(1.0, 419) + tone(1e-4, 5 * 419)), 419, 64)
    assert inside == pytest.approx(-80.0, abs=0.05)
    assert outside < -120


# PICKING OVER A SWEEP
@pytest.mark.parametrize("values", [[70.1, 74.7, 73.8], [73.8, 74.7, 70.1]])
def test_best_and_worst_in_both_orders(values):
    index, value = spectrum.best(values)
    assert value == 74.7 and values[index] == 74.7
    index, value = spectrum.worst(values)
    assert value == 70.1 and values[index] == 70.1


@pytest.mark.parametrize("order", [1, -1])
def test_peak_takes_the_largest_mean(order):
    # The best single tone (90) sits at -3 dBFS, the best mean at -5 dBFS.
    rows = [(-7.0, [70.0, 72.0]), (-5.0, [80.0, 81.0]), (-3.0, [90.0, 60.0])]
    table = dict(rows[::order])
    assert spectrum.peak_sndr(table) == (-5.0, 80.5)


def test_nothing_to_pick_from():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.best([])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.worst([])


def test_dynamic_range_has_unit_slope():
    table = {-80.0: [20.0, 21.0], -60.0: [40.5, 39.5], -40.0: [60.0, 60.0]}
    assert spectrum.dynamic_range(table) == pytest.approx(100.1667, abs=1e-3)


# METHOD
def test_tone_bins_are_prime_and_near_their_fractions():
    for osr in (64, 256):
        top = spectrum.band_top(osr)
        for fraction, bin_number in zip(spectrum.TONE_FRACTIONS, spectrum.tone_bins(osr)):
            assert spectrum.is_prime(bin_number)
            assert abs(bin_number / top - fraction) < 0.01
    assert spectrum.tone_bins(64) == [199, 409, 613, 919]
    assert spectrum.tone_bins(256) == [53, 103, 151, 229]
    assert spectrum.thd_bin(0) == 102


def test_plan_covers_the_method():
    runs = spectrum.plan(1)
    assert len(runs) == 29 * 4 + 1 + 5 * 4
    assert {run[1] for run in runs if run[0] == "peak"} == {-8.0 + 0.25 * k for k in range(29)}
    for kind, amplitude, bin_number, hertz in runs:
        assert hertz == bin_number * 2.048e6 / spectrum.RECORD


# BITSTREAM FILES
BAD_FILES = [
    ("spectrum_garbled.dat", "not 0 or 1"),
    ("spectrum_space.dat", "not 0 or 1"),
    ("spectrum_carriage_return.dat", "not 0 or 1"),
    ("spectrum_truncated.dat", "truncated"),
    ("spectrum_two_lines.dat", "more than one line"),
    ("spectrum_empty.dat", "empty"),
]


@pytest.mark.parametrize("name, message", BAD_FILES)
def test_bad_bitstream_fails(name, message):
    with pytest.raises(spectrum.SpectrumError, match=message):
        spectrum.read_bitstream(CASES / name)


def test_missing_and_short_bitstreams_fail(tmp_path):
    with pytest.raises(spectrum.SpectrumError, match="no bitstream file"):
        spectrum.read_bitstream(tmp_path / "absent.dat")
    short = tmp_path / "short.dat"
    short.write_text("01" * 500 + "\n")
    with pytest.raises(spectrum.SpectrumError, match=f"1000 bits, fewer than the {LENGTH} needed"):
        spectrum.read_bitstream(short, LENGTH)
    blank = tmp_path / "blank.dat"
    blank.write_text("\n")
    with pytest.raises(spectrum.SpectrumError, match="no bits"):
        spectrum.read_bitstream(blank)


def test_good_bitstream_is_read(tmp_path):
    path = tmp_path / "good.dat"
    path.write_text("1101000\n")
    assert spectrum.read_bitstream(path, 7).tolist() == [1, 1, -1, 1, -1, -1, -1]


@pytest.mark.parametrize("name, message", BAD_FILES + [("absent.dat", "no bitstream file")])
def test_command_line_fails_on_bad_bitstream(name, message):
    result = subprocess.run([sys.executable, str(TOOL), "sndr", str(CASES / name), "--fast", "1", "--bin", "409"],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert message in result.stderr
    assert "sndr_db" not in result.stdout


# IDEAL LOOP
def ideal_bits(amplitudes, bins, resonator, dac2, cycles=LENGTH, chunk=4096):
    """Bits (+1, -1) of the ideal loop's difference equations, one row a run."""
    amplitudes = np.asarray(amplitudes, dtype=float)[:, None]
    ratio = np.asarray(bins, dtype=float)[:, None] / spectrum.RECORD
    runs = amplitudes.shape[0]
    x1, x2 = np.zeros(runs), np.zeros(runs)
    bits = np.empty((cycles, runs))
    for start in range(0, cycles, chunk):
        n = np.arange(start, min(start + chunk, cycles))
        phase = ratio * n
        half_input = (0.5 * amplitudes * np.sin(2 * np.pi * (phase - np.floor(phase)))).T
        for k in range(n.size):
            v = np.where(x2 >= 0, 1.0, -1.0)
            bits[start + k] = v
            x1, x2 = x1 + half_input[k] - 0.5 * v - resonator * x2, x2 + 0.5 * x1 - dac2 * v
    return bits.T


def ideal_peak(resonator, dac2):
    osr = 64
    amplitudes, bins = [], []
    for amplitude in spectrum.PEAK_AMPLITUDES:
        for bin_number in spectrum.tone_bins(osr):
            amplitudes.append(amplitude)
            bins.append(bin_number)
    bits = ideal_bits([10 ** (a / 20) for a in amplitudes], bins, resonator, dac2)
    table = {}
    for row, amplitude, bin_number in zip(bits, amplitudes, bins):
        table.setdefault(amplitude, []).append(spectrum.sndr(spectrum.power_spectrum(row), bin_number, osr))
    return spectrum.peak_sndr(table)[1]


def test_ideal_fast_loop_peak():
    # Eight runs of this method whose starting x1 differed by 1e-9 to 7e-9 peaked at 74.52
    # to 74.71 dB (standard deviation 0.06 dB). 0.3 dB is five of those, and stays well
    # inside the 0.8 dB that the loop loses without the 0.55 DAC weight (73.9 dB).
    assert ideal_peak(0.0016, 0.55) == pytest.approx(74.7, abs=0.3)


def test_ideal_loop_without_resonator_misses():
    assert ideal_peak(0.0, 0.5) == pytest.approx(70.1, abs=0.3)
