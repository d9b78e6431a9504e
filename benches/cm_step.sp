Output common-mode steps of both OTAs with the switched-capacitor feedback running

.include benches/block_sources.spice

.param tclk = {fast ? 488.28125n : 1953.125n}
.param thigh = {0.5 * tclk}
.param tstart = {tpower + tclk - thigh}
.param kstep = 6
.param tstep = {tstart + kstep * tclk + 20n}
.param thold = 2u
.param instep = 0
.param refstep = 0

* REFERENCES AND INPUT
vrefp refp_source 0 pwl(0 0 {tramp} 2.1 {tstep} 2.1 {tstep + 2n} {2.1 + refstep})
rrefp refp_source refp 200
vrefn refn_source 0 pwl(0 0 {tramp} 0.9 {tstep} 0.9 {tstep + 2n} {0.9 + refstep})
rrefn refn_source refn 200
vin in_source 0 pwl(0 0 {tramp} 1.5 {tstep} 1.5 {tstep + 2n} {1.5 + instep})
rinp in_source inp 1k
rinn in_source inn 1k

* CLOCK AND BIT
* The clock stops low after the p1 that holds the step, so the p2 after it goes on and
* the output common mode reaches the value that the residual is taken against.
vhold clk_hold 0 pwl(0 0 {tramp} {vdd} {tpower} {vdd} {tpower + 2n} 0)
vclk clk_source clk_hold pulse(0 {vdd} {tstart} 2n 2n {thigh - 2n} {tclk} {kstep + 1})
rclk clk_source clk 50
vbit bit_source 0 pulse(0 {vdd} {tstart + 30n} 2n 2n {tclk - 2n} {2 * tclk})
rbit bit_source bit 1k

.options method=gear reltol=1e-5
.tran 0.5n {tstart + kstep * tclk + thigh + thold} 0 10n uic
.save v(x1p) v(x1n) v(x2p) v(x2n) v(p2) v(vdd)

.control
* The deck runs twice, without and with the step, on the same time grid. The input common
* mode steps up by 0.15 V and the reference common mode down by 0.1 V in one p1, which kicks
* both OTAs at the next p2. The response is the difference of the output common mode
* between the two runs, which leaves out the switching steps that every cycle has, and its
* settled value is taken at the end of the held p2.
*   kick       largest excursion from the settled value in the p2 after the step
*   overshoot  largest excursion past the settled value in the opposite direction in that
*              p2, in % of the kick
*   residual   distance from the settled value where that p2 would end, in % of the kick
run
linearize v(x1p) v(x1n) v(x2p) v(x2n)
let cm1 = (v(x1p) + v(x1n))/2
let cm2 = (v(x2p) + v(x2n))/2
set base = $curplot

alterparam instep=0.15
alterparam refstep=-0.1
reset
run
let half = v(vdd)[length(time) - 1]/2
meas tran start when v(p2)=$&half rise=last
let last = start - 1n
meas tran previous when v(p2)=$&half rise=last to=$&last
meas tran previous_end when v(p2)=$&half fall=last
let phase_end = start + (previous_end - previous) - 1n
set from = $&start
set to = $&phase_end
linearize v(x1p) v(x1n) v(x2p) v(x2n)
let dev1 = (v(x1p) + v(x1n))/2 - {$base}.cm1
let dev2 = (v(x2p) + v(x2n))/2 - {$base}.cm2
let final1 = dev1[length(dev1) - 1]
let final2 = dev2[length(dev2) - 1]
let dev1 = dev1 - final1
let dev2 = dev2 - final2

meas tran high1 max dev1 from=$from to=$to
meas tran low1 min dev1 from=$from to=$to
meas tran end1 find dev1 at=$to
let kick1 = max(high1, -low1)
let ota1_overshoot = 100*max(0, min(high1, -low1))/kick1
let ota1_residual = 100*abs(end1)/kick1

meas tran high2 max dev2 from=$from to=$to
meas tran low2 min dev2 from=$from to=$to
meas tran end2 find dev2 at=$to
let kick2 = max(high2, -low2)
let ota2_overshoot = 100*max(0, min(high2, -low2))/kick2
let ota2_residual = 100*abs(end2)/kick2

let kick1_mv = 1000*kick1
let kick2_mv = 1000*kick2
echo "ota1_kick_mv = $&kick1_mv"
echo "ota1_overshoot_pct = $&ota1_overshoot"
echo "ota1_residual_pct = $&ota1_residual"
echo "ota2_kick_mv = $&kick2_mv"
echo "ota2_overshoot_pct = $&ota2_overshoot"
echo "ota2_residual_pct = $&ota2_residual"

* RUN STATISTICS (totalcputime prints the elapsed time of the whole deck)
rusage time
rusage totiter
rusage accept
rusage rejected
rusage totalcputime
.endc

.end
