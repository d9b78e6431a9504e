Hubsdm datasheet
================

Hubsdm is a second-order, single-bit, fully differential switched-capacitor delta-sigma
modulator with a sinc3 decimator, for the sensor inputs of a microcontroller on IHP
SG13G2. It converts a differential input of up to plus or minus the reference into a
bitstream, and the decimator turns the bitstream into 24-bit words. The first
integrator's OTA is chopped, which removes its offset and flicker noise. A static pin
selects precision mode (90 dB over 1 kHz) or fast mode (74 dB over 16 kHz).

The analog part uses sg13_hv MOS, cap_cmim and rppd only, runs from 3.0 to 3.6 V and
works from -40 to 85 C. The decimator is synthesised on the PDK's standard cells in the
microcontroller's 1.2 V core.

Block diagram
-------------

::

             +-----------------------------------------------------------+
             v                                                           |
  inp/inn -> integrator1 (chopped OTA1) -> integrator2 (OTA2) -> quantizer -> bit -> sinc3 -> data, valid
               ^ refp/refn DAC, resonator    ^ DAC 0.5 (0.55 fast)
  clk  -> clock_generator -> p1 p1d p2 p2d, chop, DAC selects, comparator clock
  fast -> bias (constant-gm, wide-swing cascode, start-up) -> OTA bias, vcm

Modes
-----

.. list-table::
   :header-rows: 1

   * - Mode
     - fast
     - Clock
     - OSR
     - Band
     - Output rate
     - OTA bias
   * - Precision
     - 0
     - 512 kHz
     - 256
     - 1 kHz
     - 2 kS/s
     - 1x
   * - Fast
     - 1
     - 2.048 MHz
     - 64
     - 16 kHz
     - 32 kS/s
     - 2x

Fast mode switches in a resonator from integrator2's output into integrator1 (g of
0.0016 of Ci) and raises integrator2's DAC weight to 0.55, which place a pair of noise
transfer zeros in the band. After a change of ``fast`` the modulator needs 32 clock cycles
and the decimator restarts.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Function
   * - vdd, vss
     - supply
     - 3.0 to 3.6 V
     - single supply and ground
   * - inp, inn
     - analog input
     - common mode 1.35 to 1.65 V
     - full scale is plus or minus the reference, differential
   * - refp, refn
     - analog input
     - 2.1 V and 0.9 V
     - 1.2 V differential reference (the benches drive it through 200 ohm per side)
   * - clk
     - input
     - vdd levels
     - 512 kHz or 2.048 MHz, 45 to 55 % duty
   * - fast
     - input
     - vdd levels
     - mode select, static
   * - bit
     - output
     - vdd levels
     - bitstream, 1 for a positive input, drives 1 pF
   * - rst_n
     - decimator input
     - 1.2 V core
     - asynchronous reset, active low
   * - data
     - decimator output
     - 24 bits, signed
     - output word
   * - valid
     - decimator output
     - 1.2 V core
     - high for one clk cycle with each good word

Timing
------

- The comparator decides at the rising edge of p1, a few ns after the rising edge of clk,
  and ``bit`` holds from there to the next decision.
- The decimator loads ``data`` at the end of every 256 clk cycles in precision mode and
  every 64 in fast mode, and raises ``valid`` for that clk cycle.
- The word is the sinc3 sum of the bits, taken as 0 and 1, minus 2^23 and saturated to 24
  bits. In fast mode the sum is shifted left by 6 first, so a DC input of x of the
  reference reads about x times 2^23 in both modes.
- After reset, and two clk edges after a new level of ``fast`` is first sampled, the
  decimator restarts and holds ``valid`` low for three words.

Performance
-----------

Figures marked extracted come from simulations with integrator1 extracted from its layout
(capacitance only) and the bias, clock generator, integrator2 and quantizer from their
schematics. Model figures come from the real-number model on parameters measured on the
same circuit at the same corner, and its noise is an estimate from ``.noise``. The
margin is the distance to the limit at the worst corner.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst figure
     - Margin
     - Corner of the worst
     - Source
     - Run
   * - Peak SNDR, precision mode (dB), mean in dB over four tones at 0.1, 0.2, 0.3 and 0.45 of the band
     - at least 90
     - 94.79
     - 4.79
     - fast
     - model
     - CI, 3e462cd
   * - Peak SNDR, fast mode (dB), mean in dB over four tones at 0.1, 0.2, 0.3 and 0.45 of the band
     - at least 74
     - 74.40
     - 0.40
     - fast
     - model
     - CI, 3e462cd
   * - THD at -6 dBFS and 200 Hz, precision mode (dBc)
     - at most -85
     - -101.0
     - 16.0
     - fast
     - model
     - CI, 3e462cd
   * - Dynamic range, precision mode (dB), stretch
     - at least 98
     - 99.8
     - 1.8
     - fast
     - model
     - CI, 3e462cd
   * - Error of the bitstream mean at +0.5 and -0.25, both modes
     - at most 0.03
     - 0.0078
     - 0.022
     - typical and slow
     - extracted
     - CI, 3e462cd
   * - Settling to 0.01 % of a full-reference step, fast mode (ns)
     - at most 180
     - 152.9
     - 27.1
     - slow
     - extracted
     - CI, 3e462cd
   * - Chopped residual offset, mean plus or minus 3 sigma (uV)
     - within 200
     - 190.0 (fast mode)
     - 10
     - typical, 30 samples
     - extracted
     - CI, 3e462cd
   * - Power, fast mode (mW)
     - at most 2.0
     - 1.415
     - 0.585
     - typical
     - extracted
     - CI, 3e462cd
   * - Power, precision mode (mW), stretch
     - at most 0.5
     - 0.712
     - missed by 0.212
     - typical
     - extracted
     - CI, 3e462cd
   * - OTA1 phase margin (deg)
     - at least 60
     - 98.2
     - 38.2
     - fast
     - extracted
     - CI, 3e462cd
   * - OTA2 phase margin (deg)
     - at least 60
     - 94.7
     - 34.7
     - fast
     - extracted
     - CI, 3e462cd
   * - Common-mode step overshoot, OTA1 and OTA2 (%)
     - at most 20
     - 1.27
     - 18.73
     - fast
     - extracted
     - CI, 3e462cd
   * - Common-mode step residual, OTA1 and OTA2 (%)
     - at most 1
     - 0.16
     - 0.84
     - slow
     - extracted
     - CI, 3e462cd
   * - Bias start-up (us)
     - at most 20
     - 3.36
     - 16.6
     - slow
     - extracted
     - CI, 3e462cd
   * - Agreement of model and transistors (density)
     - at most 0.02
     - not measured
     -
     -
     -
     - the agreement bench is not built
   * - Decimator against the model's bitstream (failed checks)
     - 0
     - 0
     -
     - no corners
     - Icarus
     - CI, 3e462cd
   * - Decimator outputs unknown after reset
     - 0
     - 0
     -
     - no corners
     - Icarus
     - CI, 3e462cd
   * - Decimator slack, slow and fast standard-cell corners, 5 % derate (ns)
     - at least 0
     - 0.119
     - 0.119
     - fast
     - OpenROAD
     - CI, 3e462cd
   * - Decimator routing violations
     - 0
     - 0
     -
     - no corners
     - OpenROAD
     - CI, 3e462cd
   * - Settling of the drawn core, integrator1 sign-off (ns)
     - at most 180
     - 152.9
     - 27.1
     - slow
     - extracted core, other blocks schematic
     - CI, 3e462cd

Every figure is from the CI run of commit 3e462cd (2026-12-24), on integrator1 as drawn
after the third resonator layout attempt. The model's peak SNDR moves by up to 0.2 dB
between runs whose measured parameters differ only in the fifth digit, which is the spread
of the spectrum method on a chaotic bitstream, so the 0.40 dB of fast mode is a thin
margin.

In fast mode a single tone near 0.3 of the band (4.8 kHz) peaks below 74 dB, on the ideal
loop too, so the specification's 74 dB is met as the four-tone mean and not on every tone.

Power
-----

The modulator draws 1.415 mW in fast mode and 0.712 mW in precision mode at typical
(3.3 V, 27 C, extracted, CI run of commit 3e462cd). Precision mode runs the OTAs at half
the fast-mode bias, and the cold corner sets the fast-mode currents, so the stretch limit
of 0.5 mW in precision mode is missed.

Plots
-----

SNDR against input amplitude, from the model on the parameters measured at typical (the
model bench in the CI run of commit 3e462cd; each point is the mean over four tones):

.. image:: sndr_precision.png
   :width: 400

.. image:: sndr_fast.png
   :width: 400

Output spectrum at the peak amplitude for the tone near 0.2 of the band, 2^18 bits with
a 4-term Blackman-Harris window, from the same parameters. The dashed line is the band
edge.

.. image:: spectrum_precision.png
   :width: 400

.. image:: spectrum_fast.png
   :width: 400

The drawn core, integrator1 (51,371 um2):

.. image:: integrator1_layout.png
   :width: 300

The plots are made by ``python3 tools/datasheet_plots.py RUN doc``, where RUN is the
folder of a sign-off run of ``signoff/hubsdm.toml`` (or of ``signoff sim`` of its model
bench at typical in both modes). The script needs matplotlib.

Open items
----------

- The agreement between the model and the transistors is not built.
- The planted fault that takes OTA1's cascode bias from the tail bias line lowers OTA1's
  gain to 49 dB but is not caught by the model's SNDR or THD.
- The settling row of integrator1's own sign-off is listed, because its bench holds four
  blocks that have no layout.
- The precision-mode power misses its stretch limit.
