# Hubsdm

Hubsdm is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator for the sensor inputs of a microcontroller, on IHP SG13G2. The first integrator's
OTA is chopped, which removes its offset and flicker noise, and the bitstream feeds a sinc3
decimator. The analog part uses sg13_hv MOS, cap_cmim and rppd only, runs from 3.0 to 3.6 V
and works from -40 to 85 C.

```
            +-----------------------------------------------------------+
            v                                                           |
 inp/inn -> integrator1 (chopped OTA1) -> integrator2 (OTA2) -> quantizer -> bit
              ^ refp/refn DAC, resonator    ^ DAC 0.5 (0.55 fast)
 clk  -> clock_generator -> p1 p1d p2 p2d, chop, DAC selects, comparator clock
 fast -> bias (constant-gm, wide-swing cascode, start-up) -> OTA bias, vcm
```

| Mode | fast | Clock | OSR | Band | OTA bias |
|---|---|---|---|---|---|
| Precision | 0 | 512 kHz | 256 | 1 kHz | 1x |
| Fast | 1 | 2.048 MHz | 64 | 16 kHz | 2x |

## Results

Every leaf cell exists as first-cut sg13_hv transistors, and the whole modulator runs 288
clock cycles to the end at every corner in both modes. integrator1 is drawn
(`layout/integrator1.tcl`, 51,371 um2), passes DRC and LVS in `signoff run
signoff/integrator1.toml`, and every bench of both sign-off configurations runs its
extracted netlist (capacitance only, parallel fingers merged, `layout/extract.tcl`). The
other four cells are simulated from their schematics, with estimated wire loads where
they have them; for that reason the sign-off prints every row as met or missed "on the
schematic". The figures below are from the CI run of commit 3e462cd (2026-12-24), on
integrator1 as extracted after the third resonator layout attempt. The decimator and its
flow meet their rows, and the model meets the SNDR and THD rows on parameters measured at
each corner (Model and spectra, below). The agreement bench is not built, and is open in
`signoff/pending`. `doc/datasheet.rst` covers both modes for a user of the IP. Of the four
planted faults, the start-up gate, the Cs unit wired to the other side and the comb delay
of two are caught in that run. The OTA1 cascode bias taken from the tail bias line is not
caught by the model's SNDR or THD, and stays in the sign-off as a listed miss
(`doc/failures.rst`, Model parameters).

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| bitstream_typical, bitstream: error of the mean at +0.5 and -0.25, both modes | at most 0.03 | 0.0078 | 0.0078 | 0 | met |
| settling_fast (ns) | at most 180 | 128.4 | 152.9 | 107.1 | met |
| settling_icm_high, 1.65 V (ns) | at most 180 | | 146.1 | | met |
| settling_icm_low, 1.35 V (ns) | at most 180 | | | 109.7 | met |
| offset_chopped, mean plus or minus 3 sigma of 30 samples (uV) | within 200 | -119.1 to 142.5 (precision), -113.7 to 190.0 (fast) | | | met |
| power_fast (mW) | at most 2.0 | 1.415 | | | met |
| power_precision (mW), stretch | at most 0.5 | 0.712 | | | missed |
| ota1_phase_margin (deg), worst mode | at least 60 | 100.7 | 101.6 | 98.2 | met |
| ota2_phase_margin (deg), worst mode | at least 60 | 95.4 | 96.1 | 94.7 | met |
| OTA1 common-mode step: overshoot, residual (%) | 20, 1 | 0.00, 0.04 | 0.00, 0.07 | 0.00, 0.02 | met |
| OTA2 common-mode step: overshoot, residual (%) | 20, 1 | 0.05, 0.05 | 0.63, 0.16 | 1.27, 0.02 | met |
| bias_startup (us) | at most 20 | 2.85 | 3.36 | 2.49 | met |
| resonator_gain_fast | 0.0014 to 0.0018 | 0.00173 | 0.00171 | 0.00176 | met after three layout attempts |
| resonator_gain_precision | -0.0002 to 0.0002 | 0.000017 | 0.000009 | 0.000024 | met |
| dac_weight_fast | 0.54 to 0.56 | 0.5507 | 0.5505 | 0.5509 | met |
| dac_weight_precision | 0.49 to 0.51 | 0.5007 | 0.5006 | 0.5009 | met |
| phase_gap (ns) | at least 3 | 6.50 | 6.61 | 5.91 | met |
| phase_delay (ns) | at least 2 | 4.17 | 4.12 | 3.96 | met |
| chop_after_p1, chop_before_p2 (ns) | 0.2, 2 | 1.06, 10.06 | 1.25, 10.89 | 0.94, 9.27 | met |
| integration_window, p2 at 45 % duty (ns) | at least 195 | 208.6 | 207.6 | 209.5 | met |
| settling_core, integrator1 sign-off (ns) | at most 180 | 128.4 | 152.9 | 107.1 | met on the extracted core, listed (see below) |
| sndr_precision, dB (model), mean of four tones | at least 90 | 96.79 | 96.76 | 94.79 | met |
| sndr_fast, dB (model), mean of four tones | at least 74 | 74.51 | 74.55 | 74.40 | met |
| thd_precision, dBc (model) | at most -85 | -104.7 | -103.6 | -101.0 | met |
| dr_precision, dB (model), stretch | at least 98 | 100.5 | 101.5 | 99.8 | met |
| model_agreement | at most 0.02 | | | | not built |
| decimator_bench, decimator_reset (failures, unknowns) | 0, 0 | 0, 0 | | | met (Icarus, no corners) |
| flow_slack_slow, flow_slack_fast (ns), flow_violations | at least 0, 0 | 0.284, 0.119, 0 | | | met (OpenROAD, no corners) |

The loop-gain bench's operating point has a 1e11 ohm shunt on every node, without which
runs on the extracted core did not converge. The resonator capacitor of 6.4 fF gets wiring
between its plates in the drawn core, which raised the resonator gain to 0.0029 to 0.0031
as first drawn, and the fast-mode offset with it, because the offset bench takes out the
resonator's share of x1 with the schematic's gain. Three layout attempts brought that
wiring from 5.1 fF to 0.25 and 0.52 fF (`doc/design_review.rst`, Resonator gain on the
drawn core). settling_core stays listed, because the bench around the core holds four
cells that have no layout.

The bitstream row gives the worst error of the 288-cycle mean (32 cycles discarded, 256
averaged) over both modes and both inputs; every run's mean is 0, or one bit in 256 away
from the input. The common-mode step figures are the worse of the two modes. With the chop
held static, the same offset samples had a sigma of about 1.9 mV on the schematic and
1.7 to 1.8 mV on the extracted core (`make offset-static`). `make crossings` ran outside CI, first on the schematic and again on
2026-12-24 with integrator1 extracted after the third resonator attempt: the bitstream at
the ends of the input common-mode range (at 1.65 V and slow, and at 1.35 V and fast,
every error was 0 or 0.0078) and each block's shortest bench at four more crossings of
supply, temperature and passives, where every row was met (`doc/design_review.rst`).

In the CI run of commit 3e462cd a 288-cycle modulator run on the extracted integrator1
took 29.4 to 34.4 minutes in fast mode and 32.8 to 37.6 minutes in precision mode, with
eight runs at once on eight cores beside the other benches, which is over the run-time aim
of 20 minutes. The whole CI run took 102.6 minutes of wall time and 702 CPU minutes, within
CI's 120 minutes and 770 CPU minutes but with little room, and far over the aim of 30
minutes. The design review gives the earlier runs, with the levers that brought a
modulator run down from 70 and 105 minutes.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 3.0 to 3.6 V | single supply and ground |
| inp, inn | analog input | CM 1.35 to 1.65 V | full scale is plus or minus the reference, differential |
| refp, refn | analog input | 2.1 V and 0.9 V | 1.2 V differential reference |
| clk | input | vdd levels | 512 kHz or 2.048 MHz, 45 to 55% duty |
| fast | input | vdd levels | mode select, static |
| bit | output | vdd levels | bitstream, 1 for a positive input, valid from one start of p1 to the next, drives 1 pF |

## Decimator

`rtl/sinc3.sv` decimates the bitstream by 256 in precision mode and by 64 in fast mode,
which gives 2 kS/s and 32 kS/s. Each bit counts as 0 or 1, and three 25-bit integrators
and three combs run at the modulator's clock. The word is the sinc3 sum minus 2^23,
saturated to 24 bits, and in fast mode the sum is shifted left by 6 first, so both modes
share one full scale (a DC input of +0.5 of the reference gives 2^22 in both).

| Port | Direction | Width | Function |
|---|---|---|---|
| clk | input | 1 | the modulator's clock, one bit a cycle |
| rst_n | input | 1 | asynchronous reset, active low |
| fast | input | 1 | mode, synchronised by two flip-flops |
| bit | input | 1 | bitstream, written `\bit ` in the RTL because bit is a SystemVerilog keyword |
| data | output | 24, signed | output word, loaded at the end of every word |
| valid | output | 1 | high for one clk cycle with each good word |

After reset, and two clk edges after a new level of `fast` is first sampled, the
integrators, combs and count restart and `valid` stays low for three words, because those
words hold a partial response. Reset starts in precision mode.

`benches/decimator.tcl` compiles the RTL in Icarus and runs 12 cases: all ones, all zeros
and the model's bitstreams at DC +0.5, +0.7 and -0.6 of the reference in each mode, and a
change of `fast` in each direction in the middle of a word. Every output word and every
`valid` is compared with `tools/sinc3_reference.py`, which takes each word as the dot
product of the last 3R - 2 bits with the sinc3 impulse response, apart from the RTL's
recursion. A reset test counts unknown output bits at every edge after reset. `flow/run.tcl`
takes the decimator through the PDK's stock OpenROAD flow at the fast-mode clock (488.28 ns,
5 % derate, slow and fast standard-cell corners), 1,914 cells on a 240 by 240 um die. Its
worst slack at both corners is the hold check of the mode synchroniser. The figures in the
table are from the CI run of commit 3e462cd, the same as those of `signoff sim` that day.

## Model and spectra

`model/hubsdm.sv` is a real-number model of the loop in Verilator, one integrator a module,
with finite OTA gain against swing, settling residue, offset, noise, the resonator gain and
the DAC weights as parameters (`model/README.md`). `tools/spectrum.py` measures its
bitstreams by the fixed spectrum method: 2^18 bits, a 4-term Blackman-Harris window, peak
SNDR as the largest mean over four coherent tones of amplitudes from -8 to -1 dBFS, THD of
harmonics 2 to 5 at -6 dBFS and 200 Hz, and dynamic range by a unit-slope fit at small
amplitudes. On ideal parameters the model peaks at 99.9 dB in precision mode and 74.6 dB
in fast mode (`tclsh model/sweep.tcl`, 2026-12-24), which is the ceiling of the loop.

The sign-off's `model` bench (`benches/model.tcl`) measures the parameters on the
transistors, with the extracted integrator1, at each corner and in each mode, and then runs
the sweep on them. Four block decks give them: the loop coefficients, DAC weights,
resonator gain and p2 residues (`benches/coefficients.sp`), each OTA's gain at the centre
and at 1.0 V per side (`benches/model_gain.sp`), the noise of each integrator per sample
from `.noise` in its sampling and integrating configurations (`benches/model_noise.sp`),
and the residual offset (`benches/offset.sp`). The noise is an estimate from `.noise`,
because ngspice's devices are silent in a transient. A run takes 6 to 8.5 minutes.

| Figure (limit) | Typical | Slow | Fast |
|---|---|---|---|
| sndr_precision, dB, mean of four tones (at least 90) | 96.79 | 96.76 | 94.79 |
| sndr_fast, dB, mean of four tones (at least 74) | 74.51 | 74.55 | 74.40 |
| thd_precision, dBc (at most -85) | -104.7 | -103.6 | -101.0 |
| dr_precision, dB, stretch (at least 98) | 100.5 | 101.5 | 99.8 |

These are model figures on parameters from the extracted core (CI run of commit 3e462cd).
Fast mode keeps 0.40 to 0.55 dB over its limit, against the ideal loop's 0.6 dB. The
peak SNDR moved by up to 0.2 dB between `signoff sim` runs of the same day and the CI run,
whose measured parameters differed only in the fifth digit, which is the spread of the
method. The agreement between the model and the transistors (model_agreement) is not
built yet.

The tones lie at 0.1, 0.2, 0.3 and 0.45 of the band. In fast mode a single tone near 0.3 of
the band (4.8 kHz) peaks below 74 dB, on the ideal loop too, so the specification's 74 dB
is met as the mean of the four tones and not on every tone.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/*.sch` | the leaf cells as xschem schematics, drawn in the editor and the only source, with the reason for each size beside the device |
| `layout/integrator1.tcl` | the drawn core, a Magic script (`make layout`) |
| `layout/extract.tcl` | the core's extraction for simulation, with parallel fingers merged (`make layout`) |
| `spice/hubsdm.spice` | the top level |
| `benches/` | ngspice benches, one for each transistor row; `hubsdm_sources.spice` and `block_sources.spice` hold the supply ramp, the sources and the step windows that the whole-loop and block benches share |
| `rtl/sinc3.sv` | the sinc3 decimator |
| `flow/` | the decimator's OpenROAD flow (`tclsh flow/run.tcl`) |
| `model/` | the real-number model of the loop and its sweep |
| `tools/` | the bitstream and spectrum measurements, the decimator's reference, and the layout picture (`doc/integrator1_layout.png`) |
| `crossings/` | the configuration of the runs outside CI (`make crossings`, `make offset-static`) |
| `signoff/` | sign-off configuration, the locked limits and the open items (`signoff/pending`) |
| `tests/` | pytest tests of the measurements, the model and the decimator's reference, with their inputs in `tests/cases/`, the decimator's testbenches in `tests/decimator/`, and the planted faults in `tests/faults/` |
| `doc/` | datasheet, design review, failure notes and their plots (`tools/datasheet_plots.py`, which needs matplotlib) |

The quantizer carries 0.2 pF cap_cmim loads on its latch and SR latch nodes, which slow
its regeneration to about 0.6 ns so that the simulator's Newton iterations converge at
the decision (`doc/failures.rst`, Whole modulator).

## Use

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice,
xschem, Magic, Tcl, Icarus Verilog, Verilator, Python with numpy and scipy, the
OpenROAD flow under `$FLOW_HOME` and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the
open list in `signoff/pending`.

```
make sim       # netlists the cells and runs the modulator at typical, fast = 0, vin = 0.5
make test      # netlists the cells and runs the pytest tests
make layout    # draws integrator1 in Magic and extracts it
make signoff   # the sign-off runs of the drawn core and of the modulator, as CI makes them
make crossings # the modulator at the ends of the input common-mode range, outside CI
```

`make sim` prints `bit_mean` (the mean of the bitstream over 256 cycles after 32 are
discarded, as plus or minus one) and `mean_error` against the input. It takes about 25
minutes, and `make crossings` four such runs one after the other and then 28 block
runs.
