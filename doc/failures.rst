Design failures
===============

Each failure met while designing, with its cause and the fix taken. They are grouped by
block, in the order they were met.

Bias
----

- **Netlisting stopped on an output that only drove gates.** xschem refuses an output
  port whose net has no driver. Every bias output now has a drain on it.
- **The held-off start-up case showed no start-up at all.** With ``.ic`` on the core
  nodes alone the operating point failed both gmin and source stepping, and ngspice
  silently fell back to a transient operating point that ignores ``.ic``, so the core was
  already running at time zero. The output lines are now held by ``.ic`` too, and the
  bench refuses any case that does not start from zero current.
- **The start-up bench printed an extra figure.** ngspice's ``meas`` prints its own result,
  which the sign-off read as one more figure. The last exit from the 2% band is now found
  with vector operations.
- **Cascode headroom was 0.22 V in precision and 0.32 V in fast mode.** The cascode
  reference diodes were too weak, and doubling their current in fast mode added about
  0.1 V. The diodes were widened and carry 1.5 times their current in fast mode.
- **The core ran 2.10 uA instead of 2.5 uA, and the start-up pull-up drew 1.15 uA.** R1
  was shortened from 250 um to 226 um and the pull-up lengthened from 40 um to 100 um.

Clock generator
---------------

- **A transmission-gate master-slave divider with clocked keepers gave NaN in the operating
  point.** The chop divider was rebuilt from two static NAND latches whose open windows
  never overlap.
- **The symmetric NAND latches settled at their balanced point, with ch at mid-rail.** The
  qb pull-downs of both latches were made 30% wider, so the divider starts in a defined
  state. Preset capacitors to the rails were tried first and made it worse.
- **cap_cmim loads on the delay-line nodes kept the operating point from converging.** Those
  nodes are loaded with MOS gate capacitance instead.
- **One run took 8 minutes.** A 0.05 ns print step had set the maximum time step. It was
  raised to 0.2 ns.
- **At the slow corner the operating point did not converge with loads on the outputs.**
  Gmin stepping, source stepping and the transient operating point all failed, and cutting
  the NOR feedback loop of the non-overlap generator made it converge. The benches set
  ``rshunt=1e12``, a 1 Tohm shunt on every node, which moves no figure.
- **The first generator set about 1000 of the 1086 time points of a modulator cycle.** Its
  178 transistors switched in many separate stages (delay lines loaded with MOS gates,
  gap chains, matched pre-drivers and pass gates). It was replaced by a generator of 64
  transistors and four cap_cmim ramp capacitors, in which each event is one slow ramp and
  one or two fast stages: the non-overlap NAND and NOR are fed from the delayed phases,
  each delayed phase is one long-channel inverter on a capacitor, and the chop divider is
  a clocked-inverter toggle with weak keepers. The first 24 cycles cost 166 s of CPU in
  place of 362 s at the same 1 ns step limit.

Quantizer
---------

No failure was met. The StrongARM stage, the NOR SR latch and the buffer worked at the
first try at every corner.

Integrators
-----------

- **The operating point failed with the switches in p2.** The summing nodes and the CMFB
  nodes have no DC path. The transient benches pin them with ``.ic``, and the loop-gain
  bench gives them 1 Gohm paths to their expected voltages (1 Tohm was no stronger than
  gmin and did not converge).
- **The phase margin fell to 52 degrees at slow in fast mode.** The switch resistance in
  series with Cs flattened the loop gain above about 30 MHz, which moved the crossover to
  250 to 290 MHz. Two 0.25 pF capacitors between outp and outn, which act on the
  differential loop only, bring it to 83 degrees or more.
- **The chopped offset had a sigma of about 50 uV.** Top-plate switch injection mismatch
  and the unchopped PMOS cascodes, acting through PMOS sources close to triode, caused it.
  The cascodes now run at half the unit density and the input pair has L = 1 um, which
  gives about 42 uV. Smaller top-plate switches alone did not help.
- **The common-mode step figure was swamped by switching steps** of 100 mV that occur in
  every cycle, and by vcm drift. The cm_step bench runs twice, with and without the step,
  takes the difference, and holds p2 to find the settled value.
- **CMFB switch injection moves the output common mode by 40 to 130 mV in each non-overlap
  gap.** It recovers within about 40 ns and is left as it is for now. Half-size dummy
  switches would reduce it.

Whole modulator
---------------

- **The operating point of the whole modulator did not converge.** The integrator summing
  nodes have no DC path, and gmin stepping, source stepping and the transient operating
  point all failed. Pinning the summing nodes with ``.ic`` and adding ``rshunt=1e12`` let
  it converge, but with the op the integrator outputs start railed. The system benches now
  ramp every source from zero, hold the clock high until 3 us and start with ``uic``.
- **Transient runs stopped with "timestep too small" at clock edges.** The named node
  (vdd, refp, inp or clk) was only the first one in the list. A shim around the PSP
  model's evaluation showed the cause: at a fast edge a Newton iterate runs off to tens of
  volts and then to megavolts, where the model returns NaN, and every smaller step after
  that fails too, because ngspice retries from the last iterate. PSP as compiled for
  ngspice has no voltage limiting, so nothing stops the iterate. Tolerances, solver,
  integration method, iteration limits, gmin, a plain capacitor in place of cap_cmim and
  a recompiled model did not help. Gear integration, ``reltol=1e-4`` and a step held to
  1 ns where internal edges happen carried the whole loop, and the benches now get that
  step from bench-side breakpoint sources (step windows) instead of a 1 ns limit on the
  whole run.
- **A whole run was far too slow for CI.** The first circuit cost 12 to 14 s of CPU a
  clock cycle, about 70 minutes for 288 cycles in fast mode. The new clock generator, the
  step windows and ``trtol=20`` brought it to about 20 minutes (design review, Run
  time).
- **The supply-ramp window set no breakpoints.** A pulse source whose width is zero gives
  ngspice no corners at all, so the power-up ran with the 10 ns limit, and the phases
  bench stopped at 0.38 us at the slow corner. The window is now a pulse whose rise, width
  and fall are equal, which puts a corner every 1 ns, and it lasts until the clock is
  released.
- **A corner spacing of 2.5 ns in the windows lost one 288-cycle run in four.** The
  precision-mode run at -0.25 and typical stopped 79 cycles in, 12 ns after a rising clk
  edge. The corners are now 1 ns apart.
- **Runs still stopped at the comparator decision.** With 1 ns corners the precision-mode
  run at -0.25 and the fast corner stopped 220 cycles in, again about 12 ns after a
  rising clk edge. The shim counted iterates beyond 50 V in the StrongARM devices only,
  31 of them in the first 60 cycles of that run. The latch regenerated with a time
  constant of about 54 ps, shorter than the 80 to 150 ps steps taken at the decision, and
  a step near the time constant leaves the Newton matrix almost singular. 0.2 pF on each
  latch node moved the runaway iterates into the NOR SR latch (92 in 60 cycles), and
  0.2 pF on q and q_inv as well left none (0 in 60 cycles, at fast and precision mode,
  typical and fast corners). The quantizer now carries those four capacitors, which set
  its regeneration time constant near 0.6 ns. The decision still settles within 5 ns of
  the comparator clock, against about 200 ns before the bit is used.
- **A 40 ns step limit between windows in precision mode stopped the run at a clk edge.**
  The step fell from 40 ns to 0.1 ns at the edge's breakpoint. The limit stays at 10 ns,
  and the windows start 3 ns before each edge.
- **KLU stopped in the supply ramp.** ``.option klu`` ended the run at 0.29 us with a
  timestep too small, and two other KLU runs had not finished after 6 minutes, so the
  benches keep the default solver.
- **A reference run in precision mode ran a different bitstream from its first cycle.**
  The comparator makes its first decision during the power-up, with x2 near zero, so
  that decision follows the step sequence of the power-up. A reference with another
  step limit ran a different, equally valid bitstream. The reference now shares the
  power-up and forces 0.2 ns steps only from the release of the clock on.

Block benches
-------------

- **loop_gain found no operating point at typical and slow.** With the new clock generator
  it converged at typical and fast. At slow it converged once the common-mode stand-in
  followed the running bias, v(vcm) - v(vbn), in place of the fixed vdd/2 - 0.92 V,
  which had held the outputs up to 165 mV away from the common mode that the feedback
  keeps.
- **cm_step found no operating point at slow.** Gmin stepping, source stepping and the
  transient operating point all failed. The block benches (settling, offset, cm_step,
  coefficients) now start from a supply ramp with uic, as the modulator benches do, and
  share benches/block_sources.spice.
- **The offset bench drove x2 into its rail.** Its bit pattern started one cycle late, so
  the first two p2 phases after power-up both took a positive DAC step, x1 swung about
  -0.6 V in place of zero, and x2 ran to -2.8 V differential. The fast-mode mean offset
  was 76 uV and 3 sigma about it 188 uV, which failed the row. With the pattern started
  at the first p2, x2 stays within 0.7 V, and the fast-mode samples gave a mean of
  -4 uV and a sigma of 58 uV.
- **The power bench ran its transient twice and printed no power.** In batch mode,
  ngspice runs the deck's ``.tran`` once more after a control-block ``run`` when the deck
  has ``.meas`` lines. The second ``.meas ... param`` failed to evaluate, so the CI run of
  the earlier commit had no power_fast value, and the precision-mode run reached its
  7-minute limit in the second transient. The power deck now has no control block:
  batch mode runs it once, and ``.options acct`` prints its statistics.

Integrator1 layout
------------------

- **A single-finger device got a gate strap that shorted both contact columns.** The
  kit's generator draws the strap with ``conn_gates 1`` even for one finger. The script
  sets it only for devices with more than one finger.
- **A gate stub shorted the PMOS drain columns to the gate.** With ``conn_gates 1`` the
  gate label is ``G``, not ``G0``, and a failed ``findlabel`` leaves the box where it was,
  so the stub started at the wrong height. DRC passed, since overlapping shapes are no
  spacing error, and LVS caught it. The script looks up ``G`` on those devices.
- **The generator's Metal2 gate strap sat 0.105 um from the column vias (M2.b, 0.21 um).**
  The column vias now end short of the strap (``viasrc`` and ``viadrn``), and one
  continuous Metal2 strap runs over the gate contacts.
- **LVS counted 55 NMOS against 54.** Dummy input-pair fingers with drain and source on
  the tail were kept as devices. Every dummy terminal is now on vss, so LVS drops them.
- **No top plate could leave a MIM unit on TopMetal1.** MIM.e keeps TopMetal1 0.6 um from
  a MIM edge, even where it crosses it, so every top plate goes up to TopMetal2. The
  smallest capacitor's pad is widened to 1.935 um so a TopVia2 fits.
- **Flattening dropped the port labels.** ``flatten -nolabels`` removes them all, while
  ``-dotoplabels`` keeps the top cell's labels and drops the generators'.
- **The settling bench voided every run on the extracted core.** It read the OTA1 tail
  current from the device ``xint1.xm2``, and the extracted netlist renumbers its
  devices, so the vector did not exist. The tail current print was removed. The tail
  currents of the schematic runs stay in the design review.
- **The whole-loop benches cost too much on the sign-off's extraction.** It writes one
  transistor per finger, 242 in integrator1 against the schematic's 97, so the modulator
  holds 445 devices against 300. In a ``signoff run signoff/hubsdm.toml`` on that
  netlist (2026-12-23, eight runs at once on eight cores, stopped after the modulator
  and offset runs), a 288-cycle modulator run took 1927 to 2387 s and an offset sample up
  to 213 s, against up to 2059 s and 132 s on the schematic in the CI run of commit
  0c3ef60; the loop-gain bench, tried alone, ran past its 0.5-minute limit in fast mode.
  The whole sign-off would have taken about two hours, past CI's limit. The project now
  extracts the same layout itself (``layout/extract.tcl``), with the fingers that share
  all four terminals and their size merged into one device with a multiplier: 98
  transistors. The kit's model scales a multiplier as it scales fingers (the same drain
  current, and a threshold mismatch over the whole area), and both configurations name
  that netlist as the extraction, which the sign-off matches against the schematic.
- **The loop-gain bench could not reach the summing nodes in an extraction.** It ties DC
  paths to ``xint1.sump``, ``xint1.sumn`` and ``xint1.cmfb``, and Magic names only
  labelled nets. The layout script labels those three nets without making them ports.
- **The loop-gain bench found no operating point at slow in fast mode on the extracted
  core.** Gmin and source stepping failed on a singular matrix at a bias resistor's
  inner node, and the transient operating point ran past the time limit. A 1e12 ohm shunt
  on every node (``rshunt``) made that run converge, but in the CI run of commit 5c4e796
  the run at typical in fast mode then failed the same way. The bench now puts a 1e11 ohm
  shunt on every node, a hundred times its 1 Gohm DC paths, and all six runs converge in
  8 to 11 s (``signoff sim`` of the loop-gain bench at the three corners, 2026-12-24).
- **The resonator gain came out nearly twice its value on the drawn core.** The 6.4 fF
  resonator capacitor had its two plates' Metal3 lanes side by side and its two Metal4
  drops 1.1 um apart, 5.1 fF between the plates in all, which adds to the capacitor. A
  shielding lane between the two lanes and a 4 um jog of the top plate left 1.4 to
  1.9 fF and a gain of 0.0020 to 0.0021 against at most 0.0018. The top plate's lane now
  runs between vdd and sump, nine lanes from the bottom plate's, and the N side's bottom
  plate drops on the edge away from its top plate's jog: 0.25 and 0.52 fF, and a gain of
  0.00171 to 0.00176 (design review, Resonator gain on the drawn core). The fast-mode
  offset, which follows the gain, came back inside 200 uV with it.

Loop coefficient bench
----------------------

- **The operating point gave NaN on every node with the integrators present.** Every
  source now ramps from zero and the run starts with ``uic``.
- **DAC charge during power-up left x1 about 0.14 V off,** and the open-loop bit pattern
  then drove x2 to 3.2 V. The clock is held high (p1) through power-up, which leaves x1
  within 5 mV.
- **"Timestep too small" at refp,** in precision mode with a maximum step of a fiftieth of
  the period. The maximum step is 10 ns in both modes, with ``rshunt=1e12`` and
  ``reltol=1e-4``.
- **Comparisons in the control block wrote a stray file.** ngspice reads ``>`` as
  redirection there. The deck uses ``gt`` and ``ne``.
- **Too short a run printed a resonator gain of -0.** The deck now checks the fit
  explicitly and presets the residual and swing to failing values before they are
  computed.

Model parameters
----------------

- **A DC sweep of a current into the summing nodes gave no gain curve.** Its operating
  point failed at the first point, and a sweep that did converge moved the output by
  only 20 uV. The cause was not found. ``benches/model_gain.sp`` walks each integrator's
  output across the swing in a transient with p2 held, driven through one unit of Ci,
  and reads the OTA's input against its output.
- **The p2 operating point of the noise deck failed** as soon as one more device was
  added to the loop-gain circuit. Nodesets on the phases and the chop state fixed it.
- **The planted cascode-bias fault is not caught by the model.** With OTA1's cascodes on
  the tail bias line its gain falls from 74 to 49 dB but stays flat over the swing, so it
  adds no distortion, and a leak of about 0.002 a cycle hardly moves the noise in a 1 kHz
  band: THD went from -104.7 to -103.3 dBc and SNDR from 96.6 to 96.1 dB at typical in
  precision mode. In fast mode the peak SNDR read 74.59 dB, against 74.53 dB without the
  fault (``signoff sim`` of the model bench on a patched copy, 2026-12-24). The fault stays
  in the sign-off as a listed miss (``signoff/pending``).
