Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Their findings, the fix taken into the plan and the run
that now covers each are below. A second reading of the plan added the cases R1 to R4.
Figures name the run that made them. All transistor figures so far are from the
schematic, since no block is drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 1
     - The classic loop peaks near 70 dB at OSR 64, below the 74 dB of fast mode
     - serious
     - Resonator g = 0.0016 (Cg = 6.4 fF per side) and a DAC weight of 0.55 in
       integrator2 in fast mode, 74.7 dB in the ideal loop
     - sndr_fast on the model, not built yet and listed in signoff/pending. The two
       capacitors are in the integrator schematics.
   * - 2
     - An output chopper at the folding nodes alone leaves the NMOS sinks unchopped,
       about 3 mV of offset at 3 sigma
     - serious
     - Output choppers at the PMOS and at the NMOS cascode sources, so every OTA1
       device is chopped
     - offset_chopped (30 samples a mode), not measured yet because most samples find
       no operating point with the real bias and clock generator. Private design runs
       with ideal stand-ins for those two cells, at typical in fast mode, gave -71, -35,
       -68 and +20 uV chopped (4 samples) and 2584, 1537 and 595 uV with the chop held
       static (3 samples, before the last resizing). These are no sign-off figures.
   * - 3
     - A 100 us supply ramp cannot show the 20 us start-up limit, and the planted
       start-up fault escapes
     - serious
     - 2 us ramp, timed from the start of the ramp, worst of that and a core held off
       by .ic
     - bias_startup at every corner, worst of the ramp and the held-off case: 2.85, 3.36
       and 2.49 us at typical, slow and fast (``signoff sim``, schematic). With the
       start-up gate tied off, a trial ``signoff run --only faults`` saw the row fail.
   * - 4
     - Settling misses 180 ns once the summing-node kick and the cold bias current are
       counted
     - serious
     - At least 37 uA per side of slew current at slow and cold
     - settling_fast at every corner, printing the OTA1 tail current: 145.8 ns with a
       107.5 uA tail at slow and 101.5 ns with 190.3 uA at fast (``signoff sim``,
       schematic). The typical run finds no operating point yet, so the row is open.
   * - 5
     - CI time exceeds the 30-minute aim
     - serious
     - Run times measured and stated
     - Not met. A whole-modulator cycle costs 12 to 14 s of CPU (20-cycle runs at typical
       in fast mode, the only settings that got through), so a 288-cycle run takes about
       an hour against the 3.3 minutes the budget allows. CI gives the modulator bench
       ten minutes a run. The whole CI run on a clean clone took 39 minutes on 8 cores, of
       which ``signoff run`` took 2256 s, so the 30-minute aim is missed too.
   * - 6
     - OTA1's input common mode follows the input common mode
     - serious
     - Input common-mode range of 1.35 to 1.65 V
     - settling at 1.65 V (slow) and 1.35 V (fast): 138.5 ns and 104.4 ns, met. The
       modulator rows at those inputs are open with the rest of the whole-loop rows, and
       the typical-corner runs asked for here wait for them too.
   * - 7
     - A 24-bit output overflows at a decimation of 256
     - moderate
     - 25-bit registers, output minus 2^23, saturated
     - decimator_bench, not built yet and listed
   * - 8
     - A mode change does not flush the decimator
     - moderate
     - Synchronised mode pin, restart on a change, valid low for three words
     - decimator_bench, not built yet and listed
   * - 9
     - A 40% clock duty leaves under 180 ns to settle
     - moderate
     - Clock duty 45 to 55%
     - settling_fast runs at 45% duty with p2 on the short half
   * - 10
     - A planted fault on sndr_fast cannot show a catch, since that row has no margin
     - moderate
     - The OTA1 cascode fault aims at thd_precision or sndr_precision
     - the faults check, not built yet and listed
   * - 11
     - The swing at -3 dBFS reaches 0.96 V per side, above the plan's 0.9 V
     - moderate
     - OTAs hold plus or minus 1.0 V per side at 3.0 V
     - the model's gain against swing, not built yet and listed
   * - R1
     - A cross-wired or dead resonator branch moves fast-mode SNDR by about 8 dB but
       the DC rows barely notice
     - serious
     - A block run of both integrators with a fixed bit pattern fits the signed
       resonator gain and integrator2's DAC weight, held as project rows. Feeding them to
       the model waits for the model.
     - resonator_gain and dac_weight rows in both modes at every corner. A private copy
       with the resonator crossing swapped gave -0.0016 at every corner.
   * - R2
     - Offset and bitstream are judged on the schematic while the requirement is with
       the core extracted
     - serious
     - The extracted-core offset and modulator rows go with the drawn core
     - not built yet and listed (integrator1_extracted_rows)
   * - R3
     - The input common-mode range is never simulated away from 1.5 V
     - serious
     - Project rows run the modulator at slow with 1.65 V and at fast with 1.35 V, and
       settling likewise
     - settling_icm_high and settling_icm_low are met. bitstream_icm_high and
       bitstream_icm_low are open in signoff/pending with the other whole-loop rows.
   * - R4
     - A slow settling tail can pass when the final value is taken at the end of the
       phase
     - serious
     - The settling bench holds p2 for microseconds after the measured step and takes
       that output as the final value
     - settling_fast
