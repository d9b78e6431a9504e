#!/usr/bin/env python3
"""Datasheet plots from a sign-off run of hubsdm: SNDR against amplitude and the output
spectrum in each mode, from the model bench's runs at typical."""

import argparse
import subprocess
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spectrum  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
NAMES = {0: "precision", 1: "fast"}


def read_table(path):
    """Mean SNDR of the tones at each amplitude of the sweep."""
    if not path.is_file():
        raise SystemExit(f"datasheet_plots: no sweep table {path}")
    values = {}
    for line in path.read_text().splitlines()[1:]:
        kind, amplitude, _bin, sndr_db, _thd = line.split()
        if kind in ("peak", "small"):
            values.setdefault(float(amplitude), []).append(float(sndr_db))
    if not values:
        raise SystemExit(f"datasheet_plots: no sweep rows in {path}")
    amplitudes = sorted(values)
    return np.array(amplitudes), np.array([np.mean(values[a]) for a in amplitudes])


def peak_bits(fast, amplitude, params, folder):
    """The model's bitstream at the peak amplitude, for the tone near 0.2 of the band."""
    mode = spectrum.MODES[fast]
    tone = spectrum.tone_bins(mode["osr"])[1]
    frequency = tone * mode["clock_hz"] / spectrum.RECORD
    out = folder / f"peak_{fast}.dat"
    command = ["tclsh", "model/bitstream.tcl", "-fast", str(fast),
               "-input", f"sine:{amplitude}:{frequency}",
               "-cycles", str(spectrum.DISCARD + spectrum.RECORD), "-seed", "1",
               "-out", str(out), "-params", str(params)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    if result.returncode != 0:
        raise SystemExit(f"datasheet_plots: the model failed:\n{result.stdout}{result.stderr}")
    return spectrum.read_bitstream(out), tone


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="run folder holding spec/model/typical_fast_*")
    parser.add_argument("out", help="folder for the PNG files")
    args = parser.parse_args()
    run, out = Path(args.run), Path(args.out)

    with tempfile.TemporaryDirectory() as scratch:
        for fast, name in NAMES.items():
            # signoff run names the folder typical_fast_0, signoff sim typical_fast_0.0
            candidates = [run / "spec" / "model" / f"typical_fast_{fast}{suffix}" for suffix in ("", ".0")]
            folder = next((path for path in candidates if path.is_dir()), candidates[0])
            amplitudes, sndr_db = read_table(folder / "sweep" / "sweep_table.txt")

            # SNDR AGAINST AMPLITUDE
            figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
            axis.plot(amplitudes, sndr_db, "o-", markersize=3)
            axis.set_xlabel("Input amplitude (dBFS)")
            axis.set_ylabel("SNDR (dB)")
            axis.set_title(f"{name.capitalize()} mode, model at typical")
            axis.grid(True, alpha=0.4)
            figure.tight_layout()
            figure.savefig(out / f"sndr_{name}.png")
            plt.close(figure)

            # SPECTRUM AT THE PEAK
            peak = amplitudes[np.argmax(np.where(amplitudes >= -8, sndr_db, -np.inf))]
            bits, tone = peak_bits(fast, peak, folder / "measured.params", Path(scratch))
            power = spectrum.power_spectrum(bits)
            mode = spectrum.MODES[fast]
            frequency = np.arange(power.size) * mode["clock_hz"] / spectrum.RECORD
            full_scale = power[tone - spectrum.SIGNAL_HALF_WIDTH:tone + spectrum.SIGNAL_HALF_WIDTH + 1].sum()
            full_scale /= 10 ** (peak / 10)
            level = 10 * np.log10(np.maximum(power, 1e-30) / full_scale)
            figure, axis = plt.subplots(figsize=(5, 3), dpi=100)
            axis.semilogx(frequency[1:], level[1:], linewidth=0.5)
            axis.axvline(mode["clock_hz"] / (2 * mode["osr"]), color="gray", linestyle="--", linewidth=0.8)
            axis.set_xlabel("Frequency (Hz)")
            axis.set_ylabel("Power per bin (dBFS)")
            axis.set_title(f"{name.capitalize()} mode at {peak:g} dBFS, model at typical")
            axis.set_ylim(-180, 10)
            axis.grid(True, alpha=0.4)
            figure.tight_layout()
            figure.savefig(out / f"spectrum_{name}.png")
            plt.close(figure)


if __name__ == "__main__":
    main()
