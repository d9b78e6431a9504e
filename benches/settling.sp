First integrator settling after a full-reference step, fast mode

.param icm = 1.5

.include benches/block_sources.spice

.param tclk = {fast ? 488.28125n : 1953.125n}
.param thigh = {0.55 * tclk}
.param tlow = {tclk - thigh}
.param tbit = 30n
.param ncycles = 8
.param thold = 3u
.param tstart = {tpower + tlow}

* REFERENCES
vrefp refp_source 0 pwl(0 0 {tramp} 2.1)
rrefp refp_source refp 200
vrefn refn_source 0 pwl(0 0 {tramp} 0.9)
rrefn refn_source refn 200

* INPUT SHORTED AT ITS COMMON MODE
vin in_source 0 pwl(0 0 {tramp} {icm})
rinp in_source inp 1k
rinn in_source inn 1k

* CLOCK
* p2 is the short half of a 45% duty cycle. After power-up the clock makes ncycles
* pulses and stops low, so p2 of the measured step is held and the output reaches the
* value that the band is taken about.
vhold clk_hold 0 pwl(0 0 {tramp} {vdd} {tpower} {vdd} {tpower + 2n} 0)
vclk clk_source clk_hold pulse(0 {vdd} {tstart} 2n 2n {thigh - 2n} {tclk} {ncycles})
rclk clk_source clk 50

* BIT PATTERN
* Alternate for four cycles while the common-mode loops settle, climb for three cycles to
* 1.8 V differential, then flip the bit for the measured step.
vbit bit_source 0 pwl(0 0 {tramp} {vdd}
+ {tstart + 1 * tclk + tbit} {vdd} {tstart + 1 * tclk + tbit + 2n} 0
+ {tstart + 2 * tclk + tbit} 0 {tstart + 2 * tclk + tbit + 2n} {vdd}
+ {tstart + 3 * tclk + tbit} {vdd} {tstart + 3 * tclk + tbit + 2n} 0
+ {tstart + 7 * tclk + tbit} 0 {tstart + 7 * tclk + tbit + 2n} {vdd})
rbit bit_source bit 1k

* Settling to 0.01% of 0.6 V needs a tighter reltol than the system benches.
.options method=gear reltol=1e-6
.tran 0.2n {tstart + (ncycles - 0.45) * tclk + thold} 0 1n uic
.save v(x1p) v(x1n) v(p2) v(vdd)

.control
run
let vd = v(x1p) - v(x1n)
let last = length(vd) - 1
let half = v(vdd)[last] / 2
let vfinal = vd[last]

meas tran tp2 when v(p2)=$&half rise=last
let tbefore = tp2 - 2n
meas tran vstart find vd at=$&tbefore
let band = 1e-4 * abs(vfinal - vstart)
let error = abs(vd - vfinal)
meas tran tin when error=$&band fall=last from=$&tp2

let settle = (tin - tp2) * 1e9
echo "settle_ns = $&settle"

* RUN STATISTICS (totalcputime prints the elapsed time of the whole deck)
rusage time
rusage totiter
rusage accept
rusage rejected
rusage totalcputime
.endc

.end
