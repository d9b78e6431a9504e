Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who had only the
specification and the plan. Their findings, the fix taken into the plan and the run
that now covers each are below. A second reading of the plan added the cases R1 to R4.
Figures name the run that made them. Figures of CI runs up to commit 0c3ef60 are from
the schematics; from the sign-off run of 2026-12-23 on, integrator1 is the extraction of
its drawn core and the other cells are schematics. "CI run of commit X" is a whole
``.ci/run`` on a clean clone of that commit on this machine's 8 cores, read from its
sign-off logs. "Sign-off run of 2026-12-23" is ``signoff run`` of both configurations on
the working tree on that day, with integrator1 as first drawn and extracted by
``layout/extract.tcl``.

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
     - offset_chopped, 30 mismatch samples a mode at typical (CI run of commit e721c8a,
       schematic): mean -5.2 uV and sigma 47.4 uV in precision mode, mean -3.6 uV and
       sigma 58.4 uV in fast mode, so mean plus or minus 3 sigma spans -147.4 to 137.0 uV
       and -178.7 to 171.4 uV: met. With the chop held static the same samples give a
       sigma of 1877 and 1939 uV (Offset with the chopper held static, below).
   * - 3
     - A 100 us supply ramp cannot show the 20 us start-up limit, and the planted
       start-up fault escapes
     - serious
     - 2 us ramp, timed from the start of the ramp, worst of that and a core held off
       by .ic
     - bias_startup at every corner, worst of the ramp and the held-off case: 2.85, 3.36
       and 2.49 us at typical, slow and fast (CI run of commit e721c8a, schematic). With
       the start-up gate tied off, a trial ``signoff run --only faults`` saw the row fail;
       the planted fault itself is not built yet and is listed.
   * - 4
     - Settling misses 180 ns once the summing-node kick and the cold bias current are
       counted
     - serious
     - At least 37 uA per side of slew current at slow and cold
     - settling_fast at every corner, printing the OTA1 tail current: 120.5 ns with a
       142.2 uA tail at typical, 144.6 ns with 107.7 uA at slow and 99.4 ns with
       190.3 uA at fast (CI run of commit e721c8a, schematic): met.
   * - 5
     - CI time exceeds the 30-minute aim
     - serious
     - Run times measured and stated
     - Not met. The whole CI run on a clean clone took 51 minutes on 8 cores (CI run of
       commit e721c8a) and 66 minutes with other jobs on the machine (CI run of commit 389717c). It is within
       CI's 120-minute limit and 770 CPU minutes, but not within 30 minutes; the whole
       modulator runs take 240 of its 400 CPU minutes (CI time, below).
   * - 6
     - OTA1's input common mode follows the input common mode
     - serious
     - Input common-mode range of 1.35 to 1.65 V
     - settling at 1.65 V (slow) and 1.35 V (fast): 137.3 ns and 102.3 ns (CI run of
       commit e721c8a), met. The modulator at those inputs runs in ``make crossings``
       outside CI: met in both modes (Input common-mode crossings, below).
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
     - The core is drawn and passes DRC and LVS, and every bench of both configurations
       runs its extracted netlist (Drawn core, below). There, offset_chopped is -103 to
       157 uV in precision mode and 145 to 621 uV in fast mode, and the bitstream error is
       0 or 0.0078 in every run (sign-off run of 2026-12-23). The fast-mode offset miss
       followed the resonator gain (Resonator gain on the drawn core, below). After the
       third resonator attempt, fast mode gave -113.7 to 190.0 uV (``signoff sim``,
       2026-12-24), and both rows are met.
   * - R3
     - The input common-mode range is never simulated away from 1.5 V
     - serious
     - Project rows run the modulator at slow with 1.65 V and at fast with 1.35 V, and
       settling likewise
     - settling_icm_high and settling_icm_low in CI, met. The bitstream at both ends runs
       in ``make crossings``, outside CI, where the plan has it: met in both modes (Input
       common-mode crossings, below).
   * - R4
     - A slow settling tail can pass when the final value is taken at the end of the
       phase
     - serious
     - The settling bench holds p2 for microseconds after the measured step and takes
       that output as the final value
     - settling_fast

Review of the first circuit
---------------------------

The first circuit was read device by device and bench by bench, and its whole-loop runs
were diagnosed in scratch copies. The OTAs, the chopper placement, the phase order and the
charge balance were found sound.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run that covers it
   * - 12
     - The whole loop stops with "timestep too small" at internal edges, where PSP, which
       has no Newton limiting, runs off to NaN
     - serious
     - Step windows: bench-side breakpoint sources that hold the step to 1 ns through the
       power-up and from 3 ns before to 33 ns after each clk edge. The comparator and SR
       latch nodes carry 0.2 pF each, which moves their regeneration time constant from
       about 54 ps to about 0.6 ns, above the steps taken at the decision.
     - modulator at every corner in both modes at +0.5 and -0.25, 288 cycles: all twelve
       bitstream means within 0.0078 of the input (CI run of commit e721c8a). The
       reference comparison below.
   * - 13
     - A 288-cycle run costs 70 CPU minutes in fast mode and 105 in precision mode
     - serious
     - A clock generator of 64 transistors and four ramp capacitors, the step windows and
       trtol 20
     - Run time, below: 18.6 to 19.6 CPU minutes in fast mode, within 20, and 20.3 to
       21.7 in precision mode, over 20 (CI run of commit e721c8a).
   * - 14
     - The stability benches find no operating point at typical and slow
     - serious
     - loop_gain converges with the new generator and the running common-mode shift.
       cm_step and the other block benches start from a supply ramp with uic and need no
       operating point.
     - loop_gain and cm_step at every corner in both modes (CI run of commit e721c8a).
       At slow, ota1_pm_deg is 107.6 in precision and 100.7 in fast mode, and ota2_pm_deg
       96.5 and 101.8 (Stability at every corner, below).
   * - 15
     - loop_gain holds the output common mode at a fixed offset
     - moderate
     - The shift is v(vcm) - v(vbn) of the running bias, through a controlled source behind
       the 1 Gohm paths, and the output common mode is printed
     - loop_gain at every corner: both output common modes within 3.7 mV of vcm (CI run
       of commit e721c8a)
   * - 16
     - The schematics are written by a script
     - moderate
     - Every .sch is drawn in the xschem editor and is the only source. The writer and its
       descriptions are removed.
     - The netlists of bias, integrator1, integrator2 and quantizer were compared with
       the ones written from the descriptions, line by line after sorting: the same
       devices, parameters and nets, and the same port lines. The quantizer then gained
       its four load capacitors (finding 12).
   * - 17
     - A short agreement record cannot resolve 0.02
     - serious
     - Densities corrected by the first-integrator state
     - agreement, not built yet and listed with the model
   * - 18
     - CI fits its 120 minutes only at a run time not yet reached
     - serious
     - Run times measured per bench, each bench's minutes set to 1.8 to 1.95 times its
       longest run, the offset bench cut to two chop periods after two warm-up cycles,
       and the bitstream at the ends of the input common-mode range moved to
       ``make crossings``
     - CI time, below
   * - 19
     - Single NMOS switches as a speed lever
     - moderate
     - Every integrator switch stays a transmission gate
     - The integrator netlists, unchanged


Run time of the whole modulator
-------------------------------

Every lever was measured on the first 24 cycles after a 3 us power-up, at typical, with an
input of +0.5, with ``rusage`` (accepted and rejected points, iterations). CPU times
are from ``/usr/bin/time`` with up to eight runs on the machine's eight cores at once, so
they carry a few percent of load noise. These are design runs on the schematic, outside
the repository's benches except for the last rows.

.. list-table:: Fast mode, 24 cycles
   :header-rows: 1

   * - Lever
     - CPU (s)
     - Accepted
     - Rejected
     - Iterations
   * - First circuit, 178-device clock generator, 1 ns step limit
     - 362
     - 36,434
     - 10,271
     - 150,134
   * - New clock generator, 1 ns step limit
     - 166
     - 27,231
     - 5,852
     - 100,374
   * - Step windows, 2.5 ns corners for 40 ns after each edge, 10 ns limit between
     - 137
     - 18,098
     - 5,837
     - 82,188
   * - trtol 20
     - 112
     - 13,417
     - 3,925
     - 61,622
   * - Windows cut to 30 ns (the supply-ramp window still set no corners)
     - 96
     - 12,670
     - 3,971
     - 59,906
   * - Corners 1 ns apart in the windows and through the supply ramp
     - 111
     - 20,219
     - 3,169
     - 75,736

.. list-table:: Precision mode, 24 cycles
   :header-rows: 1

   * - Lever
     - CPU (s)
     - Accepted
     - Rejected
     - Iterations
   * - First circuit, 1 ns step limit
     - 396
     - 72,893
     - 5,824
     - 203,581
   * - New generator, 2.5 ns corners for 40 ns, 10 ns limit between, trtol 20
     - 113
     - 16,945
     - 3,985
     - 69,085
   * - Corners 1 ns apart in the windows and through the supply ramp
     - 124
     - 23,893
     - 3,178
     - 82,634

Levers that did not hold:

- ``.option klu`` stopped in the supply ramp, and two more KLU runs had not finished
  after 6 minutes.
- Corners 2.5 ns apart lost one 288-cycle run in four at the comparator decision, and
  1 ns corners one in eight, until the latch loads went in (design failures, Whole
  modulator).
- A 40 ns limit between windows in precision mode stopped the run at a clk edge after 7
  cycles.

The final benches, with the latch loads and the windows from 3 ns before each edge, cost
88 s in fast mode (19,907 points, 1,383 rejected, 56,878 iterations) and 90 s in precision
mode (21,511 points, 1,354 rejected, 59,436 iterations) for 10 cycles with the same
power-up. About three quarters of the CPU is the loading of the PSP devices (``Matrix load
time`` against the total), so the cost follows the number of iterations, and the floor
is the integrators' own settling at 1 ns steps inside the windows. Precision mode spends
more points between the windows, where the 10 ns limit sets the step through 1.9 us of
each cycle.

One 288-cycle run of ``benches/modulator.sp`` at each corner, mode and input, from the
CI run of commit e721c8a: CPU time as sampled from ``/proc`` during the run, with eight
runs at once on the eight cores, and points and iterations from ``rusage`` in each run's
log (schematic).

.. list-table:: 288 cycles, CI run of commit e721c8a
   :header-rows: 1

   * - Corner
     - Mode
     - Input
     - CPU (min)
     - Accepted
     - Rejected
     - Iterations
   * - typical
     - fast
     - 0.5
     - 18.6
     - 195,416
     - 37,190
     - 772,688
   * - typical
     - fast
     - -0.25
     - 19.0
     - 198,840
     - 37,430
     - 788,498
   * - typical
     - precision
     - 0.5
     - 20.3
     - 237,361
     - 36,481
     - 852,058
   * - typical
     - precision
     - -0.25
     - 20.8
     - 242,373
     - 38,182
     - 877,271
   * - slow
     - fast
     - 0.5
     - 19.3
     - 198,277
     - 39,776
     - 798,317
   * - slow
     - fast
     - -0.25
     - 19.6
     - 201,540
     - 41,454
     - 817,776
   * - slow
     - precision
     - 0.5
     - 20.9
     - 241,373
     - 40,191
     - 883,430
   * - slow
     - precision
     - -0.25
     - 21.7
     - 244,948
     - 42,737
     - 908,081
   * - fast
     - fast
     - 0.5
     - 18.8
     - 195,557
     - 36,301
     - 767,233
   * - fast
     - fast
     - -0.25
     - 18.9
     - 196,980
     - 36,836
     - 779,431
   * - fast
     - precision
     - 0.5
     - 20.6
     - 238,322
     - 36,837
     - 854,387
   * - fast
     - precision
     - -0.25
     - 21.1
     - 240,144
     - 37,554
     - 867,414

Fast mode is within the run-time aim of 20 CPU minutes at every corner. Precision mode is over it, by
1.5 % at best (20.3 minutes at typical and +0.5) and by 8.5 % at worst (21.7 minutes at
slow and -0.25). Three recorded attempts to go further failed: corners 2.5 ns apart in the
windows, a 40 ns limit between windows in precision mode, and KLU (above, and design
failures, Whole modulator). What limits it is the device evaluation: in the power run at
typical in fast mode (``signoff sim``, 40 cycles), 156.8 s of the 200.6 s of transient
analysis was matrix load, that is PSP evaluation, so the cost follows the number of
iterations. Precision mode spends its extra points between the windows, where the 10 ns
limit sets the step through 1.9 us of each cycle and a longer limit stopped the run.


Drawn core
----------

integrator1 is drawn by ``layout/integrator1.tcl`` with the kit's device generators and
explicit wiring. From the top, the rows are the OTA's PMOS sources and cascodes, its NMOS
sinks and cascodes, the input pair with the tail, the switches (each PMOS over its NMOS),
the small capacitors and the capacitor array. The two halves are mirrored about the
centre line, so every A device has its B device at the same distance from it.

- The input pair is ten two-finger units in the order dummy A B B A A B B A dummy, and
  the tail transistor is split into two halves, one on each side.
- Cs (4 + 4 units) and Ci (8 + 8 units) share one 4 x 6 common-centroid block of
  cap_cmim units inside a ring of 24 dummy units, so the centroid of every capacitor is
  the centre of the array.
- Each row has its own tie ring, and the dummies are tied to vss.
- Every port is labelled on Metal3 in the top cell, and the summing nodes and the
  common-mode feedback line carry labels without ports, for the loop-gain bench.

.. image:: integrator1_layout.png
   :width: 300

``signoff run signoff/integrator1.toml`` on 2026-12-23 (before the commit that adds the
layout) gave zero DRC errors in the kit's KLayout deck, an LVS match against the
schematic without its estimated wire loads, and the extracted netlist (capacitance only)
with 1,943 fF of wiring capacitance. The area is 51,371 um2 (about 197 x 261 um). The
planted Cs unit swap made LVS fail, and the faults check passed. The estimated wire loads
of the schematic came to 150 fF, and the largest extracted nets are outp and outn (276 and
273 fF), sump and sumn (162 and 161 fF) and botp and botn (146 and 145 fF).

.. list-table:: settling_core, fast mode, extracted core
   :header-rows: 1

   * - Corner
     - Extracted (ns)
     - Schematic (ns)
     - Limit (ns)
   * - typical
     - 128.6
     - 120.5
     - at most 180
   * - slow
     - 153.0
     - 144.6
     - at most 180
   * - fast
     - 107.3
     - 99.4
     - at most 180

The schematic figures are from the CI run of commit e721c8a, and the extracted ones from
the sign-off's own extraction (one transistor per finger). The sign-off still reads
settling_core as met on the schematic, because the bench drives the core with the bias,
clock generator, integrator2 and quantizer, which have no layout, so the row stays listed.

Extraction for simulation
~~~~~~~~~~~~~~~~~~~~~~~~~

The sign-off's extraction writes one transistor per finger, 242 in all, and on it every
whole-loop bench cost 1.3 to 1.7 times its schematic run (design failures, Integrator1
layout), which put the modulator's sign-off at about two hours. ``layout/extract.tcl``
extracts the same GDS in Magic with the same capacitance-only rules, and merges the
fingers that share their four terminals and their size into one device with a
multiplier: 98 transistors, 58 capacitor units and 938 wiring capacitors. Both
configurations name that netlist as the extraction (``extracted``), the sign-off matches it
against the schematic, and every bench of both runs on it. The kit's model scales the
multiplier as it scales fingers: the tail's NMOS of 4 by 2 um with a multiplier of 14,
the schematic's 56 um with 14 fingers and 14 times one such NMOS gave the same drain
current to six digits in a scratch operating-point run at typical, and its threshold mismatch is divided by the square root of
the multiplier times the area, as for the fingers together. settling_core on it gave
128.62, 153.07 and 107.29 ns at typical, slow and fast, the figures of the per-finger
netlist above, in 238 to 258 s a run against up to 466 s in the CI run of commit 0c3ef60.

Resonator gain on the drawn core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The resonator capacitor Cg is 6.4 fF per side, so wiring between its two plates adds to
it one for one, and resonator_gain_fast follows. For the first two layouts the coupling
is read from the sign-off's per-finger extraction (``signoff extract``), where nets kept
the schematic's names; for attempt 3 it is read between the two terminals of each 2.015 um
capacitor in the project's extraction (``make all``). The gain is from the coefficient
bench on the project's extraction (``signoff sim``, fast mode, 2026-12-23 for the first
two attempts and 2026-12-24 for the third).

.. list-table::
   :header-rows: 1

   * - Layout
     - restopp to resbotp (fF)
     - restopn to resbotn (fF)
     - Gain at typical, slow, fast
   * - As first drawn: the plates' lanes side by side, both drops 1.1 um apart
     - 5.10
     - 5.26
     - 0.00293, 0.00280, 0.00309 (sign-off run)
   * - Attempt 1: the refn lane between the two plates' lanes
     - 2.95
     - not read
     - 0.00239, 0.00230, 0.00248
   * - Attempt 2: the top plate lands 4 um outwards on TopMetal2 before its drop
     - 1.37
     - 1.94
     - 0.00205, 0.00200, 0.00211
   * - Attempt 3: the top plate's lane moved between vdd and sump, nine lanes from the
       bottom plate's, and the N side's bottom-plate drop mirrored away from its top plate
     - 0.25
     - 0.52
     - 0.00173, 0.00171, 0.00176
   * - Limit
     -
     -
     - 0.0014 to 0.0018

After attempt 2 we took what was left to be at the capacitor itself, but a scratch
extraction of a lone 2.015 um capacitor with its TopMetal1 pad, TopVia2 and TopMetal2
riser gave only 0.12 to 0.18 fF between its plates. The rest came from the two Metal3
lanes, which still ran side by side over the switch row with one lane between them, and
on the N side from the bottom plate's drop, which the twin placed on the side towards
which its top plate jogs. Attempt 3 puts the top plate's lane between vdd and sump, whose
coupling to it moves no charge (sump is the node it feeds, and vdd is static), and draws
the N side's bottom-plate drop on the far edge. The gain is now inside its limit at all
three corners, with 2 % left at fast. The row has left `signoff/pending`.

The fast-mode offset bench takes out the resonator's share of x1 with the schematic's g
of 0.0016, so extra gain leaves part of x2 in the offset figure. offset_chopped missed in
fast mode with the first two layouts: 145 to 621 uV as first drawn and -31 to 306 uV after
attempt 2 (``signoff sim``, 30 samples at typical, 2026-12-23). After attempt 3 the same
run gave -113.7 to 190.0 uV (``signoff sim``, 30 samples at typical, fast mode,
2026-12-24), against plus or minus 200 uV, and the row has left `signoff/pending`.

Reference run
-------------

The reference is the same deck with one more bench-side source that puts a breakpoint
every 0.2 ns from the release of the clock on, so it shares the power-up and with it the
comparator's first decision. Over the first 10 cycles at typical and +0.5, x1 and x2 at
the end of every p1 and p2 were compared (scratch design runs, schematic).

.. list-table::
   :header-rows: 1

   * - Mode
     - Largest difference of x1 and x2
     - Bits
     - CPU, bench against reference
   * - Fast
     - 0.033 mV
     - all 10 equal
     - 88 s against 414 s
   * - Precision
     - 0.061 mV
     - all 10 equal
     - 90 s against 1,512 s

A first reference with a 0.2 ns limit on the whole run ran another bitstream in precision
mode from its first cycle, because the comparator decides during the power-up from x2
near zero. That comparison did not count.

Clock phases
------------

``benches/phases.sp`` runs the whole modulator in fast mode with a 45 % clock duty and p2
on the short half, and reads one cycle after four settled ones (CI run of commit e721c8a,
schematic). The gap is from a delayed phase falling to the other phase rising, the delay
is that of p1d after p1 and p2d after p2 over both edges, and the chop toggle sits in the
gap before p2.

.. list-table::
   :header-rows: 1

   * - Figure
     - Project limit
     - Typical
     - Slow
     - Fast
   * - Non-overlap gap (ns)
     - at least 3
     - 6.21
     - 6.30
     - 5.65
   * - Delay of p1d and p2d (ns)
     - at least 2
     - 4.03
     - 3.97
     - 3.85
   * - Chop toggle after p1 falls (ns)
     - at least 0.2
     - 0.87
     - 1.03
     - 0.78
   * - Chop toggle before p2 rises (ns)
     - at least 2
     - 9.84
     - 10.66
     - 9.07
   * - Chop toggles per clock cycle
     - 0.99 to 1.01
     - 1
     - 1
     - 1
   * - p2 high time (ns)
     - at least 195
     - 208.9
     - 207.9
     - 209.8

Stability at every corner
-------------------------

``benches/loop_gain.sp`` breaks no loop: it injects a current at the summing nodes and at
the outputs of each OTA in its integrating configuration with the real switches and
capacitors, and takes the return ratio of the OTA's forward term. The common-mode
stand-in is v(vcm) - v(vbn) of the running bias, and the output common mode is printed
beside each margin. Figures from the CI run of commit e721c8a (schematic).

.. list-table::
   :header-rows: 1

   * - Corner
     - Mode
     - ota1_pm_deg
     - ota2_pm_deg
     - OTA1 output CM - vcm (mV)
     - OTA2 output CM - vcm (mV)
   * - typical
     - precision
     - 106.5
     - 95.5
     - 0.9
     - 0.7
   * - typical
     - fast
     - 98.6
     - 100.4
     - 2.3
     - 1.9
   * - slow
     - precision
     - 107.6
     - 96.5
     - 0.1
     - -0.1
   * - slow
     - fast
     - 100.7
     - 101.8
     - 1.4
     - 1.0
   * - fast
     - precision
     - 105.0
     - 94.8
     - 2.1
     - 1.8
   * - fast
     - fast
     - 96.0
     - 99.4
     - 3.7
     - 3.2

``benches/cm_step.sp`` found its start at every corner in both modes from the supply
ramp: the largest overshoot was 2.7 % (OTA1, fast corner, precision mode) against 20 %,
and the largest residual at the end of the phase 0.15 % (OTA2, slow corner, precision
mode) against 1 %, in the same CI run.

Input common-mode crossings
---------------------------

``make crossings`` runs the whole modulator for 288 cycles at an input of +0.5 at the two
ends of the input common-mode range, where the plan puts them: 1.65 V at the slow corner
and 1.35 V at the fast corner, in both modes (``make crossings`` on 2026-12-23, with the
same cell netlists and deck as commit e721c8a, schematic). It runs outside CI, together with each block's
shortest bench at the crossings (below).

.. list-table::
   :header-rows: 1

   * - Corner
     - Input common mode
     - Mode
     - Bitstream mean
     - Error (limit 0.03)
     - CPU (min)
   * - slow
     - 1.65 V
     - precision
     - 0.500
     - 0
     - 29.9
   * - slow
     - 1.65 V
     - fast
     - 0.500
     - 0
     - 27.7
   * - fast
     - 1.35 V
     - precision
     - 0.492
     - 0.0078
     - 29.0
   * - fast
     - 1.35 V
     - fast
     - 0.500
     - 0
     - 26.7

The CPU times are each run's ``rusage`` analysis time, taken with other runs on the
machine, so they are longer than the CI figures above.

Block benches at the crossings
------------------------------

``make crossings`` also runs the shortest bench of each block once at the crossings that
the supply, temperature and passive ranges allow, from ``crossings/hubsdm.toml``, outside
CI (run on 2026-12-23 with the same cell netlists as commit a07b891, schematic, with
estimated wire loads). Slow and cold at 3.0 V is the slow corner itself. Fast and hot at
low supply is ff, 3.0 V and 85 C with bcs passives, and the passives are crossed against
the transistors as ss (3.0 V, -40 C) with bcs resistors and capacitors and ff (3.6 V,
85 C) with wcs ones. Settling runs at an input common mode of 1.5 V. Every row was met,
so no block needed a change and no case was added as a row.

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss, 3.0 V, -40 C
     - ff, 3.0 V, 85 C
     - ss, bcs passives
     - ff, wcs passives
   * - bias_startup, us (at most 20)
     - 3.36
     - 2.69
     - 2.76
     - 2.93
   * - phase_gap, ns (at least 3)
     - 6.30
     - 6.89
     - 5.57
     - 6.50
   * - phase_delay, ns (at least 2)
     - 3.97
     - 4.58
     - 3.43
     - 4.43
   * - chop_after_p1, ns (at least 0.2)
     - 1.03
     - 0.93
     - 1.01
     - 0.79
   * - chop_before_p2, ns (at least 2)
     - 10.66
     - 11.05
     - 9.16
     - 10.50
   * - integration_window, ns (at least 195)
     - 207.9
     - 207.7
     - 209.4
     - 208.4
   * - settling_fast, ns (at most 180)
     - 144.6
     - 118.7
     - 107.9
     - 133.5
   * - resonator_gain_fast (0.0014 to 0.0018)
     - 0.00161
     - 0.00162
     - 0.00163
     - 0.00161
   * - dac_weight_fast (0.54 to 0.56)
     - 0.5505
     - 0.5506
     - 0.5508
     - 0.5505
   * - dac_weight_precision (0.49 to 0.51)
     - 0.5005
     - 0.5006
     - 0.5007
     - 0.5006
   * - ota1_phase_margin, deg, worse mode (at least 60)
     - 100.7
     - 87.2
     - 91.8
     - 104.1
   * - ota2_phase_margin, deg, worse mode (at least 60)
     - 96.5
     - 97.5
     - 97.4
     - 94.2

The chop toggles once a cycle and the resonator gain stays below 1e-5 in precision mode
at every crossing. The lowest margin is OTA1's in fast mode at ff and 3.0 V, where the
fast devices and the low supply together give the highest unity-gain frequency. The 28
runs took 35 CPU minutes, with four at once (elapsed times from the run logs: settling
up to 225 s, coefficients up to 111 s, phases up to 75 s).

Crossings on the extracted core
-------------------------------

``make crossings`` ran again on 2026-12-24 with integrator1 extracted, after the third
resonator attempt (the layout of commit cc6bf28; its first two modulator runs started on
the same layout before the plates of Cs were labelled, which changes no device or
capacitance). Every row was met, so no block needed a change.

.. list-table::
   :header-rows: 1

   * - Corner
     - Input common mode
     - Mode
     - Bitstream mean
     - Error (limit 0.03)
     - Elapsed (s)
   * - slow
     - 1.65 V
     - precision
     - 0.492
     - 0.0078
     - 1627
   * - slow
     - 1.65 V
     - fast
     - 0.500
     - 0
     - 1432
   * - fast
     - 1.35 V
     - precision
     - 0.500
     - 0
     - 1516
   * - fast
     - 1.35 V
     - fast
     - 0.500
     - 0
     - 1362

.. list-table::
   :header-rows: 1

   * - Figure (limit)
     - ss, 3.0 V, -40 C
     - ff, 3.0 V, 85 C
     - ss, bcs passives
     - ff, wcs passives
   * - bias_startup, us (at most 20)
     - 3.36
     - 2.69
     - 2.76
     - 2.93
   * - phase_gap, ns (at least 3)
     - 6.61
     - 7.20
     - 5.88
     - 6.77
   * - phase_delay, ns (at least 2)
     - 4.12
     - 4.72
     - 3.58
     - 4.55
   * - chop_after_p1, ns (at least 0.2)
     - 1.25
     - 1.12
     - 1.23
     - 0.95
   * - chop_before_p2, ns (at least 2)
     - 10.89
     - 11.28
     - 9.37
     - 10.70
   * - integration_window, ns (at least 195)
     - 207.6
     - 207.3
     - 209.1
     - 208.1
   * - settling_fast, ns (at most 180)
     - 152.9
     - 126.8
     - 115.5
     - 142.1
   * - resonator_gain_fast (0.0014 to 0.0018)
     - 0.00171
     - 0.00174
     - 0.00174
     - 0.00172
   * - dac_weight_fast (0.54 to 0.56)
     - 0.5505
     - 0.5507
     - 0.5508
     - 0.5506
   * - dac_weight_precision (0.49 to 0.51)
     - 0.5006
     - 0.5006
     - 0.5007
     - 0.5006
   * - ota1_phase_margin, deg, worse mode (at least 60)
     - 101.6
     - 93.0
     - 98.1
     - 101.4
   * - ota2_phase_margin, deg, worse mode (at least 60)
     - 96.1
     - 97.4
     - 97.0
     - 94.2

The whole ``make crossings`` took 65.6 minutes of wall time and 144.6 CPU minutes, with
other runs on the machine. Against the schematic, settling at the slow corner rose from
144.6 to 152.9 ns and the resonator gain from 0.0016 to 0.0017, with the drawn wiring in
place of the estimated loads.

Offset with the chopper held static
-----------------------------------

``make offset-static`` runs the 30 samples of each mode with the seeds of offset_chopped
through ``benches/offset_static.sp``, which holds integrator1's ch high and chb low and
leaves the rest of the circuit as in the offset bench (run on 2026-12-23 with the same
cell netlists as commit a07b891, schematic).

.. list-table::
   :header-rows: 1

   * - Mode
     - Chop
     - Mean (uV)
     - Sigma (uV)
     - Mean plus or minus 3 sigma (uV)
   * - precision
     - toggling
     - -5.2
     - 47.4
     - -147.4 to 137.0
   * - precision
     - static
     - -246.0
     - 1877.3
     - -5878.0 to 5386.0
   * - fast
     - toggling
     - -3.6
     - 58.4
     - -178.7 to 171.4
   * - fast
     - static
     - -209.7
     - 1938.8
     - -6026.2 to 5606.8

The chopper takes the sigma down by a factor of about 35 to 40. What remains is mostly
the mismatch of the charge injected by the chopper and top-plate switches (design
failures, Integrators). The 60 static samples took 91 CPU minutes, four at once.

On the extracted integrator1 after the third resonator attempt, ``make offset-static``
gave the figures below (2026-12-24). The toggling row in fast mode is from ``signoff sim``
of the offset bench on the same layout, the same day. Precision mode with the chop
toggling was not run on this layout; on the first drawn layout it gave -103.3 to 157.1 uV
(sign-off run of 2026-12-23).

.. list-table::
   :header-rows: 1

   * - Mode
     - Chop
     - Mean (uV)
     - Sigma (uV)
     - Mean plus or minus 3 sigma (uV)
   * - precision
     - static
     - 185.1
     - 1694.2
     - -4897.4 to 5267.6
   * - fast
     - toggling
     - 38.2
     - 50.6
     - -113.7 to 190.0
   * - fast
     - static
     - 244.8
     - 1760.5
     - -5036.7 to 5526.4

The 60 static samples took 97 CPU minutes and 27 minutes of wall time, four at once,
while other runs shared the machine.

Model parameters
----------------

The model bench measures the loop on the extracted core at each corner and in each mode,
and runs the model's sweep on what it measured (``signoff sim signoff/hubsdm.toml model``,
2026-12-24, all model figures in the table). The CI run of commit 3e462cd measured the
same parameters to four or five digits, and its peak SNDR differed by up to 0.2 dB (96.79,
96.76 and 94.79 dB in precision mode and 74.51, 74.55 and 74.40 dB in fast mode at
typical, slow and fast), which is the spread of the method on a chaotic bitstream. The OTA gain at the edge is the chord gain x/e(x) at 1.0 V
per side, the error that the model takes, and not the incremental gain there, which is
lower (OTA2 at typical in precision mode: 51.6 dB chord, 28.4 dB incremental). The p2
residue is what the following p1 still adds to the output, and the model takes a positive
residue as a permanent loss, which is pessimistic, because the output recovers it while
it holds. integrator1's residue came out negative (about -0.0003) at every corner and is
taken as zero. The noise is an estimate from ``.noise``.

.. list-table::
   :header-rows: 1

   * - Parameter or figure
     - typical, precision
     - slow, precision
     - fast, precision
     - typical, fast
     - slow, fast
     - fast, fast
   * - OTA1 gain, centre and edge (dB)
     - 74.2, 67.1
     - 73.9, 72.0
     - 74.5, 62.7
     - 72.3, 70.2
     - 72.4, 71.2
     - 72.4, 68.6
   * - OTA2 gain, centre and edge (dB)
     - 73.0, 51.6
     - 73.1, 57.8
     - 72.9, 48.0
     - 71.2, 57.0
     - 71.6, 61.8
     - 71.0, 54.2
   * - integrator2's p2 residue
     - 0.00134
     - 0.00127
     - 0.00130
     - 0.00126
     - 0.00126
     - 0.00122
   * - Noise per sample, integrator1 and integrator2 (uV)
     - 112, 237
     - 94, 198
     - 131, 274
     - 114, 237
     - 95, 198
     - 133, 274
   * - Residual offset (uV)
     - 11.6
     - 12.0
     - 5.6
     - 41.8
     - 37.2
     - 40.2
   * - Peak SNDR (dB)
     - 96.6
     - 96.7
     - 94.7
     - 74.53
     - 74.55
     - 74.43
   * - THD at -6 dBFS (dBc)
     - -104.7
     - -105.8
     - -100.6
     - -90.0
     - -92.1
     - -92.0
   * - Dynamic range (dB)
     - 100.6
     - 101.6
     - 99.8
     - 83.4
     - 83.5
     - 83.0

OTA2's gain at the edge is below the plan's aim of 60 dB at 1.0 V per side in precision
mode, and the model shows that it costs little. In fast mode the peak SNDR keeps 0.43 to
0.55 dB over the 74 dB limit, against 0.61 dB for the ideal loop by the same method, so
the transistors cost about 0.1 dB there. Each run of the bench took 6.8 to 8.5 minutes:
coefficients 2.4 to 3.2, gain 1.2 to 1.5, noise 0.2 to 0.4, offset 2.0 to 2.7, and the sweep 0.6
(elapsed times from the run logs, up to four runs at once).

CI time
-------

CPU seconds of every ngspice run, sampled from ``/proc`` during the CI run of commit
e721c8a, summed by bench. The ``minutes`` of each bench were then set from that run, and
are now set from the CI run of commit 0c3ef60 below, at most twice and at least 1.5 times
the longest elapsed time of the bench there.

.. list-table:: CI run of commit e721c8a
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run (s)
     - CPU (min)
     - minutes
   * - modulator (288 cycles)
     - 12
     - 1302
     - 239.6
     - 60
   * - offset (30 samples a mode)
     - 60
     - 96
     - 84.0
     - 4
   * - cm_step
     - 6
     - 295
     - 27.5
     - 9.5
   * - settling
     - 5
     - 226
     - 18.0
     - 9
   * - power
     - 2
     - 417
     - 13.7
     - 9
   * - coefficients
     - 6
     - 113
     - 10.9
     - 4
   * - phases
     - 3
     - 75
     - 3.7
     - 3.5
   * - loop_gain
     - 6
     - 11
     - 0.8
     - 0.5
   * - startup
     - 3
     - 1.4
     - 0.05
     - 0.12

In that run each power run ran its transient twice (design failures, Block benches), so
its 417 s hold two runs; one run takes 226 s. The whole CI run took 51 minutes of wall
time and 401.9 CPU minutes (user and system time of all children, from ``times``), of
which ``signoff run`` took 3060 s.

The CI run of commit 389717c, with the power deck run once and the time limits above, was
green: ``signoff run`` ended in SIGNOFF OPEN, with only rows that are not built yet
failing, bitstream_typical met, and every figure equal to that of the earlier run, now
with power_fast at 1.409 mW and power_precision at 0.712 mW. It took 65.6 minutes of wall
time and 508 CPU minutes (506.1 user, 2.0 system). The layout work on the drawn core
(Magic, KLayout and one ngspice run) shared the machine during it, so every run took
longer than in the earlier run: 23.8 to 29.0 CPU minutes a
288-cycle modulator run, and 1.18 to 1.32 times the earlier CPU time for every bench
that runs longer than a minute.
Both runs are within CI's 120 minutes and 770 CPU minutes, and both miss the aim of 30
minutes. Its per-run list also holds one settling run of that layout work, which was not
part of CI; the CI script now samples only runs below its own build folder.

The CI run of commit 0c3ef60, which adds the drawn core's configuration before the
modulator's, was green: ``signoff run signoff/integrator1.toml`` ended in SIGNOFF OPEN
(DRC, LVS, extraction and the Cs swap fault passed, settling_core listed) and
``signoff run signoff/hubsdm.toml`` in SIGNOFF OPEN with the start-up fault caught. It
took 77.5 minutes of wall time and 543 CPU minutes (541.1 user, 2.3 system). Four runs
of another sign-off shared the machine for its first ten minutes. Its longest elapsed
times were 2059 s for a modulator run (1405 to 1854 CPU seconds over the twelve), 466 s
for a settling run of the extracted core, 346 s for cm_step, 296 s for settling, 278 s
for power, 134 s for coefficients, 132 s for an offset sample, 113 s for phases, 16.7 s
for loop_gain and 3.6 s for startup. The time limits were raised to match after that run,
which no CI run has used yet.

The sign-off run of 2026-12-23 ran both configurations one after the other, as CI does,
on the extracted integrator1 with its fingers merged: 267 s for the drawn core and
3574 s for the modulator, 64 minutes of wall time and 479 CPU minutes (user and system
time of all children, from ``times``). Elapsed times from each run's log, with eight runs
at once; each bench's ``minutes`` is now set from them.

.. list-table:: Sign-off run of 2026-12-23, extracted integrator1
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run (s)
     - Sum of runs (min)
     - minutes
   * - modulator (288 cycles)
     - 12
     - 1543
     - 284.9
     - 45
   * - offset (30 samples a mode)
     - 60
     - 118
     - 103.8
     - 3.5
   * - cm_step
     - 6
     - 308
     - 29.6
     - 9.5
   * - settling
     - 5
     - 274
     - 21.1
     - 9
   * - power
     - 2
     - 252
     - 8.1
     - 8
   * - coefficients
     - 6
     - 128
     - 12.2
     - 4
   * - phases
     - 3
     - 88
     - 4.3
     - 2.75
   * - loop_gain
     - 5 of 6
     - 14
     - 0.9
     - 0.45
   * - startup
     - 3
     - 2.6
     - 0.1
     - 0.08
   * - integrator1 settling
     - 3
     - 258
     - 12.3
     - 8

The sixth loop-gain run, slow in fast mode, found no operating point and ran past its
limit. With a 1e12 ohm shunt on every node it converged, but the CI run of commit 5c4e796
then lost the run at typical in fast mode the same way, and ended in SIGNOFF FAIL for that
alone, after 3664 s of wall time and 457 CPU minutes. With a 1e11 ohm shunt all six runs
converge in 8 to 11 s (design failures, Integrator1 layout). On the sign-off's own per-finger extraction the same modulator runs
took 1927 to 2387 s, which would have put the modulator's sign-off at about two hours.
The CI run of commit 542db25, the first with every bench on the extracted integrator1
and the loop-gain shunt of 1e11 ohm, was green: ``signoff run signoff/integrator1.toml``
ended in SIGNOFF OPEN (DRC, LVS, extraction and the Cs swap fault passed, settling_core
listed) and ``signoff run signoff/hubsdm.toml`` in SIGNOFF OPEN with the start-up fault
caught and only listed rows failing. It took 3898 s (65 minutes) of wall time and 484.3
CPU minutes (482.7 user, 1.6 system) on 8 cores. That is within CI's 120 minutes and
770 CPU minutes, and more than twice the aim of 30 minutes, which stays listed
(ci_time_aim).

The CI run of commit 3e462cd, which adds the model bench (six runs of four block decks and
a sweep), the decimator's bench and flow, and two more planted faults, was green:
``signoff run signoff/integrator1.toml`` ended in SIGNOFF OPEN as before, and
``signoff run signoff/hubsdm.toml`` in SIGNOFF OPEN with 32 of 33 rows met (the agreement
row is not built and listed), the start-up and comb-delay faults caught, and the
cascode-bias fault not caught and listed. It took 6154 s (102.6 minutes) of wall time and
702 CPU minutes (698.3 user, 3.7 system) on 8 cores, of which ``signoff run`` took 6109 s.
That is within CI's 120 minutes and 770 CPU minutes, but with 17 minutes and 68 CPU
minutes to spare. The modulator runs cost far more than in the sign-off run of 2026-12-23
with the same circuit: 29.1 to 37.2 CPU minutes and 29.4 to 37.6 minutes of elapsed time a
run, against 22.1 to 25.7 minutes of elapsed time then, with the model bench's decks,
Verilator builds and the OpenROAD flow sharing the cores. The cause of the rise in CPU
time was not looked into. Elapsed times
from the run logs set the time limits now in the configurations.

.. list-table:: CI run of commit 3e462cd
   :header-rows: 1

   * - Bench
     - Runs
     - Longest run (s)
     - CPU (min)
     - minutes
   * - modulator (288 cycles)
     - 12
     - 2253
     - 397.0
     - 60
   * - offset (30 samples a mode)
     - 60
     - 155
     - 129.9
     - 5
   * - cm_step
     - 6
     - 405
     - 38.4
     - 12
   * - settling
     - 5
     - 357
     - 25.4
     - 9
   * - power
     - 2
     - 322
     - 10.2
     - 9
   * - coefficients
     - 6
     - 132
     - 12.6
     - 4
   * - phases
     - 3
     - 104
     - 4.4
     - 2.75
   * - loop_gain
     - 6
     - 13
     - 1.1
     - 0.4
   * - startup
     - 3
     - 3.8
     - 0.2
     - 0.12
   * - integrator1 settling
     - 3
     - 335
     - 15.7
     - 10
   * - model (whole command)
     - 6
     - 393
     - not sampled
     - 17

The CPU column is sampled from ``/proc`` for ngspice runs whose folder is below the build
folder; the model bench runs its decks from the project's root, so its CPU is not in the
list, and neither is that of the flow, the Verilator and Icarus runs or the faults' model
runs. The model's whole-command times are from its run folders' file times.
