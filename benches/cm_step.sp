Output common-mode steps of both OTAs with the switched-capacitor feedback running

.param tclk={fast ? 488.28125n : 1953.125n}
.param thigh={0.5*tclk}
.param tstart={0.5*tclk}
.param kstep=6
.param tstep={tstart + kstep*tclk + 20n}
.param thold=2u
.param instep=0
.param refstep=0

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 pwl(0 2.1 {tstep} 2.1 {tstep+2n} {2.1+refstep})
vrefn refn_src 0 pwl(0 0.9 {tstep} 0.9 {tstep+2n} {0.9+refstep})
rrefp refp_src refp 200
rrefn refn_src refn 200
vmode fast 0 {fast*vdd}

* INPUT
vin in_src 0 pwl(0 1.5 {tstep} 1.5 {tstep+2n} {1.5+instep})
rinp in_src inp 1k
rinn in_src inn 1k

* CLOCK AND BIT
* The clock stops low after the p1 that holds the step, so the p2 after it goes on and
* the output common mode reaches the value that the residual is taken against.
vclk clk_src 0 pulse(0 {vdd} {tstart} 2n 2n {thigh-2n} {tclk} {kstep+1})
rclk clk_src clk 50
vbit bit_src 0 pulse(0 {vdd} {tstart+30n} 2n 2n {tclk-2n} {2*tclk})
rbit bit_src bit 1k

* BLOCKS
xbias vdd 0 fast vbn vbnc vbp vbpc vcm bias
xclock vdd 0 clk bit p1 p1b p1d p1db p2 p2b p2d p2db ch chb dp dpb dn dnb cmp clock_generator
xint1 vdd 0 inp inn refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ ch chb dp dpb dn dnb x2p x2n x1p x1n integrator1
xint2 vdd 0 x1p x1n refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb x2p x2n integrator2
xquant vdd 0 x2p x2n cmp bit_quant quantizer

* START-UP STATE
* The summing nodes and the common-mode feedback nodes have no DC path, so the operating
* point is pinned near the steady state and released at the start of the transient.
.ic v(xint1.sump)={vdd/2} v(xint1.sumn)={vdd/2} v(x1p)={vdd/2} v(x1n)={vdd/2} v(xint1.cmfb)=0.93
.ic v(xint2.sump)={vdd/2} v(xint2.sumn)={vdd/2} v(x2p)={vdd/2} v(x2n)={vdd/2} v(xint2.cmfb)=0.93

.options method=gear reltol=1e-5
.tran 0.5n {tstart + kstep*tclk + thigh + thold}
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
let half = v(vdd)[0]/2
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
.endc

.end
