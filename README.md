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

Every leaf cell exists as first-cut sg13_hv transistors, but the whole modulator does not
yet simulate to the end through the project's benches, so the main function is not signed
off on transistors. At a fast clock edge a Newton iterate of the PSP model runs off to
megavolts and the model returns NaN (see `doc/failures.rst`). Rows that need the whole
loop, and benches that find no operating point at some corners, are open in
`signoff/pending`.

Figures below come from `signoff sim signoff/hubsdm.toml BENCH` on the schematics, with
estimated wire loads, run on 2026-12-22 and 2026-12-23 while designing. Nothing is
extracted yet and the model is not built.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| bias_startup (settle_us) | at most 20 us | 2.85 | 3.36 | 2.49 | met |
| settling_fast (settle_ns) | at most 180 ns | no op | 145.8 | 101.5 | open |
| settling_icm_high, 1.65 V (settle_ns) | at most 180 ns | | 138.5 | | met |
| settling_icm_low, 1.35 V (settle_ns) | at most 180 ns | | | 104.4 | met |
| resonator_gain_fast | 0.0014 to 0.0018 | 0.00161 | 0.00160 | 0.00161 | met |
| resonator_gain_precision | -0.0002 to 0.0002 | 0.000001 | -0.000001 | 0.000003 | met |
| dac_weight_fast | 0.54 to 0.56 | 0.5499 | 0.5498 | 0.5500 | met |
| dac_weight_precision | 0.49 to 0.51 | 0.4999 | 0.4999 | 0.4999 | met |
| ota1_phase_margin, fast mode (deg) | at least 60 | no op | no op | 96.2 | open |
| bitstream_typical, bitstream | within 0.03 | | | | open, the loop does not simulate to the end |
| offset_chopped | within 200 uV, 3 sigma | | | | open, most samples have no operating point |
| power_fast, power_precision | 2.0 mW, 0.5 mW (stretch) | | | | open, the loop does not simulate to the end |
| common-mode steps | 20%, 1% | | | | open, no operating point at typical |
| model rows, agreement, decimator, flow | | | | | not built |

The settling figures are from the last entry of the differential output into 0.01% of a
full-reference step, against the value reached after p2 has been held for 3 us. The OTA1
tail current during the step was 107.5 uA at slow and 190.3 uA at fast. The loop
coefficients are least-squares fits over 10 cycles of the two integrators driven by a fixed
bit pattern (`benches/coefficients.sp`).

One whole-modulator run did reach the end, outside the project's benches: typical, fast
mode, an input of +0.5, with time points forced every 0.2 ns for 40 ns after each clock
edge. Its bitstream mean over 256 cycles after 32 discarded was 0.500, and it took about
67 minutes of CPU. That deck is not in the repository, so the figure is no sign-off.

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
| `xschem/src/*.tcl` | cell descriptions, one leaf cell a file, with the reason for each size |
| `xschem/*.sch` | xschem schematics, generated from the descriptions by `tools/mksch.tcl` (`make schematics`) |
| `spice/hubsdm.spice` | the top level |
| `benches/` | ngspice benches, one for each transistor row |
| `tools/` | the schematic writer and the bitstream measurement |
| `signoff/` | sign-off configuration, the locked limits and the open items (`signoff/pending`) |
| `doc/` | design review and failure notes |

## Use

The project needs `signoff`, the sign-off command installed on the machine, besides ngspice,
xschem, Tcl and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS`
from `signoff run` is signed off. `SIGNOFF OPEN` means that every failing item is on the
open list in `signoff/pending`.

```
make sim     # netlists the cells and runs the modulator at typical, fast = 0, vin = 0.5
make test    # netlists the cells and runs the tests of the measurement scripts
make signoff # the whole sign-off run, as CI makes it
```

`make sim` is meant to print `bit_mean` (the mean of the bitstream over 256 cycles after
32 are discarded, as plus or minus one) and `mean_error` against the input. It does not
yet: the run stops at a clock edge with ngspice's "timestep too small", and a whole run
would need about an hour of CPU, against the ten minutes that the modulator bench is given.
