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
