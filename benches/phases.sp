Hubsdm clock phases in the running modulator, p2 on the short half of a 45% duty cycle

.include spice/hubsdm.spice
.include benches/hubsdm_sources.spice

.param icm = 1.5
.param vin = 0.5
.param duty = 0.55
.param cycles = 8
.param tstop = {tfirst + cycles * tclk}
.csparam first = {tfirst}
.csparam period = {tclk}
.csparam high = {duty * tclk}

.save v(clk) v(xdut.p1) v(xdut.p1d) v(xdut.p2) v(xdut.p2d) v(xdut.ch) v(vdd)
.tran 1n {tstop} 0 10n uic

.control
run
let half = v(vdd)[length(time) - 1] / 2

* EDGES OF ONE CYCLE
* The cycle starts at the rising clk edge after four settled cycles, so its p1 ends at
* the falling edge high seconds later.
let rise = first + 4 * period
let fall = rise + high
meas tran p2_off when v(xdut.p2)=$&half fall=1 from=$&rise
meas tran p2d_off when v(xdut.p2d)=$&half fall=1 from=$&rise
meas tran p1_on when v(xdut.p1)=$&half rise=1 from=$&rise
meas tran p1d_on when v(xdut.p1d)=$&half rise=1 from=$&rise
meas tran p1_off when v(xdut.p1)=$&half fall=1 from=$&fall
meas tran chop when v(xdut.ch)=$&half cross=1 from=$&fall
meas tran p1d_off when v(xdut.p1d)=$&half fall=1 from=$&fall
meas tran p2_on when v(xdut.p2)=$&half rise=1 from=$&fall
meas tran p2d_on when v(xdut.p2d)=$&half rise=1 from=$&fall
meas tran p2_next_off when v(xdut.p2)=$&half fall=1 from=$&p2_on

* GAPS, DELAYS AND THE CHOP TOGGLE
let gap_p1d_p2 = 1e9 * (p2_on - p1d_off)
let gap_p2d_p1 = 1e9 * (p1_on - p2d_off)
let gap = min(gap_p1d_p2, gap_p2d_p1)
let delay = 1e9 * min(min(p1d_on - p1_on, p1d_off - p1_off), min(p2d_on - p2_on, p2d_off - p2_off))
let chop_after_p1 = 1e9 * (chop - p1_off)
let chop_before_p2 = 1e9 * (p2_on - chop)
let integration = 1e9 * (p2_next_off - p2_on)
echo "gap_p1d_p2_ns = $&gap_p1d_p2"
echo "gap_p2d_p1_ns = $&gap_p2d_p1"
echo "gap_ns = $&gap"
echo "delay_ns = $&delay"
echo "chop_after_p1_ns = $&chop_after_p1"
echo "chop_before_p2_ns = $&chop_before_p2"
echo "integration_ns = $&integration"

* CHOP DIVIDER
* ch toggles once a cycle, so five crossings span four periods.
let settled = first + 2 * period
meas tran chop_first when v(xdut.ch)=$&half cross=1 from=$&settled
meas tran chop_fifth when v(xdut.ch)=$&half cross=5 from=$&settled
let chop_period = (chop_fifth - chop_first) / (4 * period)
echo "chop_period_cycles = $&chop_period"

* RUN STATISTICS (totalcputime prints the elapsed time of the whole deck)
rusage time
rusage totiter
rusage accept
rusage rejected
rusage totalcputime
.endc

.end
