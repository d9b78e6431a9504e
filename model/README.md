# Real-number model of the modulator

The model steps the Boser-Wooley loop once a clock cycle, with both integrators delaying.
States and input are in units of the 1.2 V differential reference, so 0 dBFS is a sine of
amplitude 1. Bit 1 stands for v = +1 and makes the DAC subtract the reference.

```
v[n]    = +1 if x2[n] + q >= 0, else -1
x1[n+1] = x1[n] + a1 u[n] - b1 v[n] - g x2[n]
x2[n+1] = x2[n] + a2 x1[n] - b2 v[n]
```

Ideally a1 = a2 = b1 = 0.5. Precision mode has g = 0 and b2 = 0.5. Fast mode switches in
the resonator (g = 0.0016) and integrator2's extra DAC capacitor (b2 = 0.55).

`hubsdm.sv` holds one module for each integrator, the quantizer, a seeded Gaussian source
and the top `hubsdm_model`. The losses enter each integrator as follows:

- The sampling capacitor starts p1 at the last DAC level v[n-1] and is left a fraction
  eps_s of that step away from its input t (t = u + offset + noise for integrator1, x1 +
  noise for integrator2).
- The summing node sits at -e(x) with e(x) = x/A(x), where 1/A(x) = 1/A0 + (1/A1 - 1/A0)
  (0.6 x)^2, so A0 is the gain at the centre and A1 at 1.0 V per side. Charge conservation
  gives x' + (1 + c) e(x') = x + e(x) + step, which is solved by four fixed-point
  iterations. c is the capacitance switched onto the summing node over Ci (b1 + g for
  integrator1, b2 for integrator2).
- The integration step is left a fraction eps_i short, x[n+1] = x + (1 - eps_i)(x' - x).
- Each integrator's noise is added as a seeded Gaussian sequence, from xorshift64 seeded
  through splitmix64 and Box-Muller written in SystemVerilog, so a seed gives the same
  bits in Verilator and Icarus.

The noise is an estimate from `.noise` of each integrator in its sampling and integrating
configuration, since ngspice's transient devices are silent. The model prints that as a
note line whenever a noise parameter is not zero, and the sweep passes it on.

## Simulator

We run the model in Verilator. A 2^18-cycle run takes 0.16 s of CPU in Verilator and
13.4 s in Icarus (`vvp`), and a sweep has 137 runs. Both gave the same bits over 20,000
fast-mode cycles with every loss and the noise switched on (`tests/test_model.py`), and
`-simulator icarus` selects Icarus. The model is built once a run folder, which costs
about 8 s of CPU. `bitstream.tcl` builds into `$SIGNOFF_DIR/model_build`, or into
`build/model` without it, and the sweep into `model_build` in its own folder.

## Parameters

A parameter file holds `name value` lines, with `#` starting a comment. Every name below
is given twice, with the suffix `_precision` and `_fast`, because the measured values
differ between the modes. A missing, repeated, unknown or non-numeric entry stops the run.
`ideal.params` holds the ideal loop.

| Name | Unit | Ideal | Meaning |
|---|---|---|---|
| int1_signal_gain | | 0.5 | a1, Cs over Ci of integrator1 |
| int1_dac_weight | | 0.5 | b1, DAC charge over Ci Vref of integrator1 |
| int2_signal_gain | | 0.5 | a2 |
| int2_dac_weight | | 0.5, 0.55 fast | b2, with the fast-mode DAC capacitor |
| resonator_gain | | 0, 0.0016 fast | g, charge of x2 into integrator1 over Ci |
| ota1_gain_centre_db | dB | inf | OTA1 DC gain at zero output |
| ota1_gain_edge_db | dB | inf | OTA1 DC gain at plus or minus 1.0 V per side |
| ota2_gain_centre_db | dB | inf | OTA2 DC gain at zero output |
| ota2_gain_edge_db | dB | inf | OTA2 DC gain at plus or minus 1.0 V per side |
| int1_residue_sample | | 0 | eps_s of integrator1, from 0 to below 1 |
| int1_residue_integrate | | 0 | eps_i of integrator1 |
| int2_residue_sample | | 0 | eps_s of integrator2 |
| int2_residue_integrate | | 0 | eps_i of integrator2 |
| input_offset_uv | uV | 0 | residual offset of the chopped integrator1, input-referred, differential |
| quantizer_offset_mv | mV | 0 | comparator offset, added to x2, differential |
| int1_noise_uv | uV rms | 0 | noise of integrator1 per sample, input-referred, differential (kT/C and OTA1) |
| int2_noise_uv | uV rms | 0 | noise of integrator2 per sample, referred to its input x1 (kT/C and OTA2) |

Gains may be `inf`. Every other value must be finite, residues must lie from 0 to below
1, and noise must not be negative.

## Running it

From the project root:

```
tclsh model/bitstream.tcl -fast 1 -input sine:-6:3195.3125 -cycles 266240 -seed 1 -out bits.dat
tclsh model/bitstream.tcl -fast 0 -input dc:0.5 -cycles 288 -seed 1 -out bits.dat -params FILE
tclsh model/sweep.tcl -fast 0 -seed 1 -params FILE
```

`bitstream.tcl` writes one `0` or `1` a clock cycle on a single line ended by a newline,
and prints the model's note lines (the largest |x1| and |x2|, and the noise note). The
default parameters are `ideal.params`. It exits non-zero on a bad option, a bad parameter
file, a failed build or a run that did not write every bit, and leaves no output file in
those cases.

`sweep.tcl` runs in `$SIGNOFF_DIR`, or in `build/model/sweep_precision` or
`build/model/sweep_fast`, and prints `sndr_peak_db`, `thd_db` and `dr_db` after its note
lines. Run `k` gets the seed 1000 S + k. Every run's SNDR is kept in `sweep_table.txt`.

## Spectrum method

`tools/spectrum.py` holds the method, and the sweep takes its runs from it
(`spectrum.py plan`).

- Each run is 4096 + 2^18 cycles. The first 4096 are discarded as the settling start.
- The 2^18 bits (as plus or minus 1) get a periodic 4-term Blackman-Harris window.
- The band runs from bin 4 to bin 2^18 / (2 OSR), 512 in precision mode and 2048 in
  fast mode. Bins 0 to 3 hold DC and are left out.
- The signal is the 7 bins of the tone's main lobe (k0 - 3 to k0 + 3), where a coherent
  tone puts all of its power. Every other bin of the band counts as noise and distortion.
- Tones are the primes nearest 0.1, 0.2, 0.3 and 0.45 of the band: bins 53, 103, 151 and
  229 in precision mode, and 199, 409, 613 and 919 in fast mode.
- Peak SNDR is the largest, over amplitudes from -8 to -1 dBFS in 0.25 dB steps, of the
  mean SNDR in dB of the four tones.
- THD takes harmonics 2 to 5 whose bin lies in the band, each summed over 9 bins around
  that bin, against the signal. In precision mode the tone is at -6 dBFS in bin 102
  (199.2 Hz, nearest 200 Hz). Fast mode has no THD row, and takes -6 dBFS in bin 409, the
  tone near 0.2 of the band. The noise in the harmonic bins is counted with them, so THD
  is an upper bound, and the fifth harmonic of both tones lies within 9 bins of the band
  edge, where the shaped noise is highest.
- Dynamic range is the mean of SNDR minus amplitude over the four tones at -80, -70, -60,
  -50 and -40 dBFS, a fit of SNDR = amplitude + DR with unit slope.

## Ideal loop

`sweep.tcl -seed 1` on `ideal.params`:

| Figure | Precision | Fast |
|---|---|---|
| Peak SNDR (dB) | 99.88 at -5 dBFS | 74.61 at -4.25 dBFS |
| THD (dBc) | -105.1 | -88.9 |
| Dynamic range (dB) | 104.4 | 80.9 |
| Largest abs(x1), abs(x2) up to -3 dBFS | 1.62, 1.66 | 1.57, 1.38 |
| Largest abs(x1), abs(x2) up to -1 dBFS | 1.69, 2.66 | 1.68, 2.35 |
| CPU time of the sweep, with the build (s) | 35.7 | 34.9 |

The fast-mode peak of 74.61 dB lies within the spread of the method. Eight runs of a
Python copy of the equations, whose starting x1 differed by 1e-9 to 7e-9, peaked at 74.52
to 74.71 dB. The same copy gives 70.27 dB for the classic loop and 73.88 dB with the
resonator alone. In precision mode both integrators pass 1.6 of the reference at -3 dBFS
(1.62 and 1.66, which is 0.99 V per side).
