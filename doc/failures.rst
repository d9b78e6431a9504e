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
  that fails too. PSP as compiled for ngspice has no voltage limiting, so nothing stops the
  iterate. Tolerances, solver, integration method, iteration limits, gmin, a plain
  capacitor in place of cap_cmim and a recompiled model did not help. Two settings carried
  the whole loop through 20 cycles: ``reltol=1e-4`` after a held-clock power-up, and time
  points forced every 0.2 ns for 40 ns after each clock edge. The first one still stopped
  at the second clock edge in fast mode after the integrators were resized. The second one
  carried one whole 288-cycle run at typical in fast mode (input +0.5, bitstream mean
  0.500), in a deck kept outside the repository. The committed benches use the first one
  for now.
- **A whole run is far too slow for CI.** Both working settings cost 12 to 14 s of CPU a
  clock cycle, so a 288-cycle run takes about an hour against the 3.3 minutes the CI time
  budget allows. The clock generator alone is 178 of about 350 transistors, and each PSP
  evaluation costs about 5 us.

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
