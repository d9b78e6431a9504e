import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
BITSTREAM = ROOT / "model" / "bitstream.tcl"
IDEAL = ROOT / "model" / "ideal.params"
sys.path.insert(0, str(ROOT / "tools"))

import spectrum  # noqa: E402

CLOCK_HZ = {0: 512000.0, 1: 2048000.0}
NOISE_NOTE = "note: the noise is an estimate from .noise"

LOSSY = {
    "ota1_gain_centre_db": 66, "ota1_gain_edge_db": 60, "ota2_gain_centre_db": 60, "ota2_gain_edge_db": 50,
    "int1_residue_sample": 2e-3, "int1_residue_integrate": 1e-4, "int2_residue_sample": 3e-3,
    "int2_residue_integrate": 5e-4, "input_offset_uv": 150, "quantizer_offset_mv": 12,
    "int1_dac_weight": 0.5007, "int2_dac_weight": 0.5507, "resonator_gain": 0.00173,
}
NOISY = dict(LOSSY, int1_noise_uv=400, int2_noise_uv=900)


@pytest.fixture(scope="session")
def work(tmp_path_factory):
    # The model is built once into this folder, which bitstream.tcl takes from SIGNOFF_DIR.
    for tool in ("tclsh", "verilator", "iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} is not installed"
    return tmp_path_factory.mktemp("model")


def parameters_file(folder, changes, name="changed.params"):
    """The ideal file with some values replaced in both modes."""
    lines = []
    for line in IDEAL.read_text().splitlines():
        fields = line.split()
        if len(fields) == 2:
            base = re.sub(r"_(precision|fast)$", "", fields[0])
            if base in changes:
                line = f"{fields[0]} {changes[base]}"
        lines.append(line)
    path = folder / name
    path.write_text("\n".join(lines) + "\n")
    return path


def read_parameters(path, fast):
    suffix = "_fast" if fast else "_precision"
    values = {}
    for line in Path(path).read_text().splitlines():
        fields = line.split("#")[0].split()
        if len(fields) == 2 and fields[0].endswith(suffix):
            values[fields[0][: -len(suffix)]] = float(fields[1])
    return values


def run(work, *options, params=None, simulator="verilator"):
    command = ["tclsh", str(BITSTREAM), *map(str, options)]
    if params:
        command += ["-params", str(params)]
    command += ["-simulator", simulator]
    env = dict(os.environ, SIGNOFF_DIR=str(work))
    return subprocess.run(command, cwd=ROOT, env=env, capture_output=True, text=True)


def bits_of(work, fast, source, cycles, seed=1, params=None, simulator="verilator", name="bits.dat"):
    out = work / name
    result = run(work, "-fast", fast, "-input", source, "-cycles", cycles, "-seed", seed, "-out", out,
                 params=params, simulator=simulator)
    assert result.returncode == 0, result.stdout + result.stderr
    return out.read_text(), result.stdout


# REFERENCE EQUATIONS
# A plain Python copy of the model's difference equations, in the same order of operations,
# with the same Gaussian generator.
MASK = (1 << 64) - 1


def splitmix(value):
    z = (value + 0x9E3779B97F4A7C15) & MASK
    z = ((z ^ (z >> 30)) * 0xBF58476D1CE4E5B9) & MASK
    z = ((z ^ (z >> 27)) * 0x94D049BB133111EB) & MASK
    return z ^ (z >> 31)


def xorshift(value):
    x = value ^ ((value << 13) & MASK)
    x = x ^ (x >> 7)
    return x ^ ((x << 17) & MASK)


class Gaussian:
    def __init__(self, seed, rms):
        self.state = splitmix(seed & MASK) or 1
        self.rms = rms

    def next(self):
        first = xorshift(self.state)
        second = xorshift(first)
        self.state = second
        uniform = lambda value: (float(value >> 11) + 1.0) * (1.0 / 9007199254740992.0)  # noqa: E731
        return self.rms * math.sqrt(-2.0 * math.log(uniform(first))) * math.cos(6.283185307179586 * uniform(second))


def reference_bits(p, fast, dbfs, hertz, cycles, seed):
    vref = 1.2
    inverse = {name: (0.0 if math.isinf(p[name + "_db"]) else 10.0 ** (-p[name + "_db"] / 20.0))
               for name in ("ota1_gain_centre", "ota1_gain_edge", "ota2_gain_centre", "ota2_gain_edge")}

    def error(x, centre, edge):
        swing = x / (1.0 / 0.6)
        return x * (centre + (edge - centre) * swing * swing)

    def integrate(x, step, switched, centre, edge):
        kept = x + error(x, centre, edge) + step
        following = x + step
        for _ in range(4):
            following = kept - (1.0 + switched) * error(following, centre, edge)
        return following

    offset = p["input_offset_uv"] * 1e-6 / vref
    comparator_offset = p["quantizer_offset_mv"] * 1e-3 / vref
    source1 = Gaussian(2 * seed, p["int1_noise_uv"] * 1e-6 / vref)
    source2 = Gaussian(2 * seed + 1, p["int2_noise_uv"] * 1e-6 / vref)
    amplitude = 10.0 ** (dbfs / 20.0)
    ratio = hertz / CLOCK_HZ[fast]
    x1 = x2 = noise1 = noise2 = last1 = last2 = 0.0
    bits = []
    for n in range(cycles):
        phase = ratio * n
        u = amplitude * math.sin(6.283185307179586 * (phase - math.floor(phase)))
        decision = x2 + comparator_offset >= 0.0
        bits.append("1" if decision else "0")
        dac = 1.0 if decision else -1.0

        target = u + offset + noise1
        sampled = target + p["int1_residue_sample"] * (last1 - target)
        step = p["int1_signal_gain"] * sampled - p["int1_dac_weight"] * dac - p["resonator_gain"] * x2
        settled = integrate(x1, step, p["int1_dac_weight"] + p["resonator_gain"],
                            inverse["ota1_gain_centre"], inverse["ota1_gain_edge"])
        new1 = x1 + (1.0 - p["int1_residue_integrate"]) * (settled - x1)

        target = x1 + noise2
        sampled = target + p["int2_residue_sample"] * (last2 - target)
        step = p["int2_signal_gain"] * sampled - p["int2_dac_weight"] * dac
        settled = integrate(x2, step, p["int2_dac_weight"], inverse["ota2_gain_centre"], inverse["ota2_gain_edge"])
        new2 = x2 + (1.0 - p["int2_residue_integrate"]) * (settled - x2)

        x1, x2, last1, last2 = new1, new2, dac, dac
        noise1, noise2 = source1.next(), source2.next()
    return "".join(bits) + "\n"


# AGAINST THE EQUATIONS
@pytest.mark.parametrize("fast", [0, 1])
@pytest.mark.parametrize("changes", [{}, LOSSY, NOISY], ids=["ideal", "lossy", "noisy"])
def test_model_follows_its_equations(work, fast, changes):
    params = parameters_file(work, changes, f"equations_{fast}_{len(changes)}.params")
    hertz = 409 * CLOCK_HZ[fast] / spectrum.RECORD
    cycles = 6000
    bits, stdout = bits_of(work, fast, f"sine:-3.5:{hertz}", cycles, seed=11, params=params)
    expected = reference_bits(read_parameters(params, fast), fast, -3.5, hertz, cycles, 11)
    first_difference = next((k for k, (a, b) in enumerate(zip(bits, expected)) if a != b), None)
    assert first_difference is None, f"first different bit at cycle {first_difference}"
    assert (NOISE_NOTE in stdout) == ("int1_noise_uv" in changes)


def test_icarus_gives_the_same_bits(work):
    params = parameters_file(work, NOISY, "icarus.params")
    source = f"sine:-6:{409 * CLOCK_HZ[1] / spectrum.RECORD}"
    verilator, _ = bits_of(work, 1, source, 20000, seed=5, params=params, name="verilator.dat")
    icarus, _ = bits_of(work, 1, source, 20000, seed=5, params=params, simulator="icarus", name="icarus.dat")
    assert verilator == icarus


# DC INPUTS
@pytest.mark.parametrize("fast", [0, 1])
@pytest.mark.parametrize("value", [0.5, -0.25, 0.7, -0.6])
def test_dc_density(work, fast, value):
    bits, _ = bits_of(work, fast, f"dc:{value}", 32 + 4096)
    assert len(bits) == 32 + 4096 + 1 and bits.endswith("\n") and set(bits[:-1]) <= {"0", "1"}
    mean = 2 * bits[32:-1].count("1") / 4096 - 1
    # The mean misses the input by the change of x1 over the record over a1 N, and x1
    # stays within 1.25 of the reference at these inputs.
    assert mean == pytest.approx(value, abs=2.5 / (0.5 * 4096))


# NOISE
def test_noise_follows_the_seed(work):
    params = parameters_file(work, {"int1_noise_uv": 2000}, "seeded.params")
    source = f"sine:-6:{409 * CLOCK_HZ[1] / spectrum.RECORD}"
    first, stdout = bits_of(work, 1, source, 5000, seed=3, params=params, name="a.dat")
    again, _ = bits_of(work, 1, source, 5000, seed=3, params=params, name="b.dat")
    other, _ = bits_of(work, 1, source, 5000, seed=4, params=params, name="c.dat")
    ideal, ideal_stdout = bits_of(work, 1, source, 5000, seed=3, name="d.dat")
    assert first == again
    assert first != other and first != ideal
    assert NOISE_NOTE in stdout and NOISE_NOTE not in ideal_stdout


# LOSSES MOVE THE SNDR
def fast_sndr(work, params=None):
    tone = 409
    bits, _ = bits_of(work, 1, f"sine:-4:{tone * CLOCK_HZ[1] / spectrum.RECORD}",
                      spectrum.DISCARD + spectrum.RECORD, params=params, name="sndr.dat")
    path = work / "sndr.dat"
    power = spectrum.power_spectrum(spectrum.read_bitstream(path, spectrum.DISCARD + spectrum.RECORD))
    return spectrum.sndr(power, tone, 64)


def test_losses_lower_fast_sndr(work):
    # A gain of 20 dB leaks 0.05 of x1 a cycle, more than the band edge's 0.05 rad.
    ideal = fast_sndr(work)
    low_gain = fast_sndr(work, parameters_file(work, {"ota1_gain_centre_db": 20, "ota1_gain_edge_db": 20}, "gain.params"))
    wrong_sign = fast_sndr(work, parameters_file(work, {"resonator_gain": -0.0016}, "sign.params"))
    assert ideal > 74
    assert low_gain < ideal - 3
    assert wrong_sign < ideal - 3


def test_input_noise_sets_sndr(work):
    # 10 mV rms a sample, white, against a -4 dBFS tone: its share of the band's bins over
    # the RECORD/2 bins up to half the clock. One record scatters by about 0.2 dB.
    rms = 10e-3 / 1.2
    bins = spectrum.band_top(64) - spectrum.DC_BINS + 1 - (2 * spectrum.SIGNAL_HALF_WIDTH + 1)
    expected = 10 * math.log10((10 ** (-4 / 20)) ** 2 / 2 / (rms**2 * bins / (spectrum.RECORD / 2)))
    noisy = fast_sndr(work, parameters_file(work, {"int1_noise_uv": 10000}, "noise.params"))
    assert noisy == pytest.approx(expected, abs=0.6)


@pytest.mark.parametrize("fast", [0, 1])
def test_input_offset_shifts_density(work, fast):
    params = parameters_file(work, {"input_offset_uv": 100000}, "offset.params")
    bits, _ = bits_of(work, fast, "dc:0.25", 32 + 4096, params=params)
    mean = 2 * bits[32:-1].count("1") / 4096 - 1
    assert mean == pytest.approx(0.25 + 0.1 / 1.2, abs=2.5 / (0.5 * 4096))


# BAD INPUTS
BAD_PARAMETERS = [
    ("missing", lambda text: text.replace("int2_noise_uv_fast", "#"), "no int2_noise_uv_fast"),
    ("unknown", lambda text: text + "int3_gain_fast 1\n", "unknown parameter int3_gain_fast"),
    ("twice", lambda text: text + "resonator_gain_fast 0.0016\n", "resonator_gain_fast given twice"),
    ("text", lambda text: text.replace("resonator_gain_fast               0.0016", "resonator_gain_fast g"), "not a number"),
    ("nan", lambda text: text.replace("resonator_gain_fast               0.0016", "resonator_gain_fast nan"), "not a number"),
    ("three", lambda text: text.replace("resonator_gain_fast               0.0016", "resonator_gain_fast 0.0016 1"), "not 'name value'"),
    ("residue", lambda text: text.replace("int1_residue_sample_fast          0", "int1_residue_sample_fast 1"), "from 0 to below 1"),
    ("infinite", lambda text: text.replace("input_offset_uv_fast              0", "input_offset_uv_fast inf"), "must be finite"),
]


@pytest.mark.parametrize("name, edit, message", BAD_PARAMETERS, ids=[case[0] for case in BAD_PARAMETERS])
def test_bad_parameter_file_fails(work, name, edit, message):
    params = work / f"bad_{name}.params"
    params.write_text(edit(IDEAL.read_text()))
    out = work / f"bad_{name}.dat"
    result = run(work, "-fast", 1, "-input", "dc:0.1", "-cycles", 100, "-seed", 1, "-out", out, params=params)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


BAD_OPTIONS = [
    (["-fast", 2, "-input", "dc:0.1", "-cycles", 10, "-seed", 1], "-fast must be 0 or 1"),
    (["-fast", 1, "-input", "dc", "-cycles", 10, "-seed", 1], "bad input"),
    (["-fast", 1, "-input", "sine:-6", "-cycles", 10, "-seed", 1], "bad input"),
    (["-fast", 1, "-input", "sine:-6:2e6", "-cycles", 10, "-seed", 1], "outside 0 to half the clock"),
    (["-fast", 1, "-input", "square:1", "-cycles", 10, "-seed", 1], "input must be"),
    (["-fast", 1, "-input", "dc:0.1", "-cycles", 0, "-seed", 1], "-cycles must be"),
    (["-fast", 1, "-input", "dc:0.1", "-cycles", 10, "-seed", -1], "-seed must be"),
    (["-fast", 1, "-input", "dc:0.1", "-cycles", 10], "missing option -seed"),
    (["-fast", 1, "-input", "dc:0.1", "-cycles", 10, "-seed", 1, "-speed", 2], "unknown option -speed"),
]


@pytest.mark.parametrize("options, message", BAD_OPTIONS)
def test_bad_options_fail(work, options, message):
    out = work / "options.dat"
    result = run(work, *options, "-out", out)
    assert result.returncode != 0
    assert message in result.stderr
    assert not out.exists()


def test_missing_parameter_file_fails(work):
    result = run(work, "-fast", 0, "-input", "dc:0.1", "-cycles", 10, "-seed", 1, "-out", work / "x.dat",
                 params=work / "absent.params")
    assert result.returncode != 0 and "no parameter file" in result.stderr


@pytest.mark.parametrize("options, message", [
    (["-fast", 1, "-seed", 1, "-params", "absent.params"], "no parameter file"),
    (["-fast", 3, "-seed", 1], "-fast must be 0 or 1"),
    (["-fast", 1], "missing option -seed"),
])
def test_sweep_refuses_bad_options(work, options, message):
    env = dict(os.environ, SIGNOFF_DIR=str(work / "sweep"))
    result = subprocess.run(["tclsh", str(ROOT / "model" / "sweep.tcl"), *map(str, options)],
                            cwd=work, env=env, capture_output=True, text=True)
    assert result.returncode != 0
    assert message in result.stderr
    assert "sndr_peak_db" not in result.stdout
