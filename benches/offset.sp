Input-referred residual offset of the chopped first integrator over whole chop periods

.include benches/block_sources.spice

.param tclk = {fast ? 488.28125n : 1953.125n}
.param thigh = {0.55 * tclk}
.param tstart = {tpower + tclk - thigh}
.param first = 2
.param groups = 1
.csparam first = {first}
.csparam groups = {groups}
.csparam gres = {0.0016 * fast}
.csparam start = {tstart}

* REFERENCES
vrefp refp_source 0 pwl(0 0 {tramp} 2.1)
rrefp refp_source refp 200
vrefn refn_source 0 pwl(0 0 {tramp} 0.9)
rrefn refn_source refn 200

* INPUT SHORTED AT 1.5 V
vin in_source 0 pwl(0 0 {tramp} 1.5)
rinp in_source inp 1k
rinn in_source inn 1k

* CLOCK AND BIT
* Bits 1, 0, 0, 1 repeat, so the DAC nets zero over four cycles, each DAC sign meets both
* chop states, and both integrators stay within 0.6 V differential. Four cycles are two
* chop periods, the shortest record with that property. The pattern starts with the
* first p2 after power-up, so x1 swings about zero and x2 does not run into its rail.
vhold clk_hold 0 pwl(0 0 {tramp} {vdd} {tpower} {vdd} {tpower + 2n} 0)
vclk clk_source clk_hold pulse(0 {vdd} {tstart} 2n 2n {thigh - 2n} {tclk})
rclk clk_source clk 50
vbit bit_source 0 pulse({vdd} 0 {tstart + 30n} 2n 2n {2 * tclk - 2n} {4 * tclk})
rbit bit_source bit 1k

* A tighter reltol of 1e-5 moved the nominal offset by less than 1.5 uV.
.options method=gear reltol=1e-4
.tran 0.5n {tstart + (first + 4 * groups) * tclk + thigh + 20n} 0 10n uic
.save v(x1p) v(x1n) v(x2p) v(x2n) v(p1) v(vdd)

.control
* x1 is read at the end of p1, where it holds, after the first cycles and again after
* whole groups of four cycles. The resonator term g x2 that enters x1 in between is added
* back from the x2 samples, and the drift is referred to the input through Cs/Ci = 0.5.
run
let half = v(vdd)[length(time) - 1] / 2
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)

let resonator = 0
let cycle = first
while cycle < first + 4 * groups
  let edge = cycle + 1
  meas tran p1_end when v(p1)=$&half fall=$&edge from=$&start
  let sample = p1_end - 2n
  meas tran x2_sample find x2 at=$&sample
  let resonator = resonator + gres * x2_sample
  let cycle = cycle + 1
end

let edge = first + 1
meas tran p1_first when v(p1)=$&half fall=$&edge from=$&start
let edge = first + 4 * groups + 1
meas tran p1_last when v(p1)=$&half fall=$&edge from=$&start
let tfirst = p1_first - 2n
let tlast = p1_last - 2n
meas tran x1_first find x1 at=$&tfirst
meas tran x1_last find x1 at=$&tlast

let offset = 1e6 * (x1_last - x1_first + resonator) / (4 * groups * 0.5)
echo "offset_uv = $&offset"

* RUN STATISTICS (totalcputime prints the elapsed time of the whole deck)
rusage time
rusage totiter
rusage accept
rusage rejected
rusage totalcputime
.endc

.end
