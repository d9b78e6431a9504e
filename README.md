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
clock cycles to the end at every corner in both modes. The figures below are from the
schematics, with estimated wire loads, in the CI run of commit e721c8a on a clean clone
(2026-12-23), except the two power figures, which are from the CI run of commit
389717c (whose other figures are the same). Nothing is extracted yet, and the model, the decimator and its flow are not
built; their rows are open in `signoff/pending`.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| bitstream_typical, bitstream: error of the mean at +0.5 and -0.25, both modes | at most 0.03 | 0.0078 | 0.0078 | 0.0078 | met |
| settling_fast (ns) | at most 180 | 120.5 | 144.6 | 99.4 | met |
| settling_icm_high, 1.65 V (ns) | at most 180 | | 137.3 | | met |
| settling_icm_low, 1.35 V (ns) | at most 180 | | | 102.3 | met |
| offset_chopped, mean plus or minus 3 sigma of 30 samples (uV) | within 200 | -178.7 to 171.4 (fast mode), -147.4 to 137.0 (precision) | | | met |
| power_fast (mW) | at most 2.0 | 1.409 | | | met |
| power_precision (mW), stretch | at most 0.5 | 0.712 | | | missed |
| ota1_phase_margin (deg), worst mode | at least 60 | 98.6 | 100.7 | 96.0 | met |
| ota2_phase_margin (deg), worst mode | at least 60 | 95.5 | 96.5 | 94.8 | met |
| OTA1 common-mode step: overshoot, residual (%) | 20, 1 | 2.39, 0.04 | 1.88, 0.08 | 2.70, 0.02 | met |
| OTA2 common-mode step: overshoot, residual (%) | 20, 1 | 0.04, 0.07 | 0.63, 0.15 | 2.34, 0.03 | met |
| bias_startup (us) | at most 20 | 2.85 | 3.36 | 2.49 | met |
| resonator_gain_fast | 0.0014 to 0.0018 | 0.00162 | 0.00161 | 0.00163 | met |
| resonator_gain_precision | -0.0002 to 0.0002 | 0.000009 | 0.000006 | 0.000012 | met |
| dac_weight_fast | 0.54 to 0.56 | 0.5507 | 0.5505 | 0.5508 | met |
| dac_weight_precision | 0.49 to 0.51 | 0.5007 | 0.5005 | 0.5008 | met |
| phase_gap (ns) | at least 3 | 6.21 | 6.30 | 5.65 | met |
| phase_delay (ns) | at least 2 | 4.03 | 3.97 | 3.85 | met |
| chop_after_p1, chop_before_p2 (ns) | 0.2, 2 | 0.87, 9.84 | 1.03, 10.66 | 0.78, 9.07 | met |
| integration_window, p2 at 45 % duty (ns) | at least 195 | 208.9 | 207.9 | 209.8 | met |
| settling_core, extracted integrator1 (ns) | at most 180 | 128.6 | 153.0 | 107.3 | met on the extracted core, listed (see below) |
| model rows, agreement, decimator, flow | | | | | not built |

integrator1 is drawn (`layout/integrator1.tcl`, 51,371 um2) and passes DRC and LVS in
`signoff run signoff/integrator1.toml`, whose settling_core figures above are on its
extracted netlist (2026-12-23). That row stays listed, because the bench around the core
holds four cells that have no layout. Every other figure is from the schematics, with
estimated wire loads.

The bitstream row gives the worst error of the 288-cycle mean (32 cycles discarded, 256
averaged) over both modes and both inputs; every run's mean is 0, or one bit in 256 away
from the input. The common-mode step figures are the worse of the two modes. With the chop
held static, the same offset samples have a sigma of about 1.9 mV (`make offset-static`).
`make crossings` runs, outside CI, the bitstream at the ends of the input common-mode
range (at 1.65 V and slow, and at 1.35 V and fast, every error was 0 or 0.0078) and each
block's shortest bench at four more crossings of supply, temperature and passives, where
every row was met (`doc/design_review.rst`).

A 288-cycle modulator run costs 18.6 to 19.6 CPU minutes in fast mode and 20.3 to 21.7
in precision mode (CI run of commit e721c8a), which is over the run-time aim of 20
minutes. The whole CI run took 51 minutes of wall time and 402 CPU minutes on 8 cores
(commit e721c8a), 66 minutes and 508 CPU minutes with other jobs on the machine (commit
389717c), and 77.5 minutes and 543 CPU minutes with the drawn core's sign-off added
(commit 0c3ef60). The design review gives these runs, with the levers that brought a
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

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/*.sch` | the leaf cells as xschem schematics, drawn in the editor and the only source, with the reason for each size beside the device |
| `layout/integrator1.tcl` | the drawn core, a Magic script (`make layout`) |
| `spice/hubsdm.spice` | the top level |
| `benches/` | ngspice benches, one for each transistor row; `hubsdm_sources.spice` and `block_sources.spice` hold the supply ramp, the sources and the step windows that the whole-loop and block benches share |
| `tools/` | the bitstream measurement and the layout picture (`doc/integrator1_layout.png`) |
| `crossings/` | the configuration of the runs outside CI (`make crossings`, `make offset-static`) |
| `signoff/` | sign-off configuration, the locked limits and the open items (`signoff/pending`) |
| `tests/` | tests of the bitstream measurement, with their inputs in `tests/cases/`, and the planted faults in `tests/faults/` |
| `doc/` | design review and failure notes |

The quantizer carries 0.2 pF cap_cmim loads on its latch and SR latch nodes, which slow
its regeneration to about 0.6 ns so that the simulator's Newton iterations converge at
the decision (`doc/failures.rst`, Whole modulator).

## Use

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice,
xschem, Tcl and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the
open list in `signoff/pending`.

```
make sim       # netlists the cells and runs the modulator at typical, fast = 0, vin = 0.5
make test      # netlists the cells and runs the tests of the measurement scripts
make layout    # draws integrator1 in Magic
make signoff   # the sign-off runs of the drawn core and of the modulator, as CI makes them
make crossings # the modulator at the ends of the input common-mode range, outside CI
```

`make sim` prints `bit_mean` (the mean of the bitstream over 256 cycles after 32 are
discarded, as plus or minus one) and `mean_error` against the input. It takes about 20
CPU minutes, and `make crossings` four such runs one after the other and then 28 block
runs.
