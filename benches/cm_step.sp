Output common-mode steps of both OTAs with the switched-capacitor feedback running

.param tclk={fast ? 488.28125n : 1953.125n}
.param thigh={0.5*tclk}
.param tstart={0.5*tclk}
.param ncycles=11
.param kin=6
.param kref=9
.param tedge=2n

* SUPPLY AND REFERENCES
* The reference common mode steps by 0.1 V in p1 of cycle kref, which kicks OTA2 at the next p2.
vdd vdd 0 {vdd}
vrefp refp_src 0 pwl(0 2.1 {tstart+kref*tclk+20n} 2.1 {tstart+kref*tclk+20n+tedge} 2.2)
vrefn refn_src 0 pwl(0 0.9 {tstart+kref*tclk+20n} 0.9 {tstart+kref*tclk+20n+tedge} 1.0)
rrefp refp_src refp 200
rrefn refn_src refn 200
vmode fast 0 {fast*vdd}

* INPUT
* The input common mode steps from 1.5 V to 1.65 V in p1 of cycle kin, which kicks OTA1 at the
* next p2.
vin in_src 0 pwl(0 1.5 {tstart+kin*tclk+20n} 1.5 {tstart+kin*tclk+20n+tedge} 1.65)
rinp in_src inp 1k
rinn in_src inn 1k

* CLOCK AND BIT
vclk clk_src 0 pulse(0 {vdd} {tstart} 2n 2n {thigh-2n} {tclk})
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
.tran 0.5n {tstart + ncycles*tclk}
.save v(x1p) v(x1n) v(x2p) v(x2n) v(p2) v(vdd)

.control
* The kick is the largest excursion of the output common mode from its settled value (taken
* at the end of the p2 before the step) during the p2 after the step. The overshoot is the
* largest excursion past the settled value in the opposite direction in that p2, and the
* residual is the error left at its end. Both are given in percent of the kick.
run
let half = v(vdd)[0]/2
let cm1 = (v(x1p) + v(x1n))/2
let cm2 = (v(x2p) + v(x2n))/2

* p2 of cycle k starts at rise k+1 of p2 and ends at fall k+2, because p2 is high at t = 0
meas tran pre1 when v(p2)=$&half fall=7
meas tran start1 when v(p2)=$&half rise=7
meas tran end1 when v(p2)=$&half fall=8
meas tran pre2 when v(p2)=$&half fall=10
meas tran start2 when v(p2)=$&half rise=10
meas tran end2 when v(p2)=$&half fall=11

let tpre1 = pre1 - 1n
let tend1 = end1 - 1n
meas tran settled1 find cm1 at=$&tpre1
meas tran high1 max cm1 from=$&start1 to=$&tend1
meas tran low1 min cm1 from=$&start1 to=$&tend1
meas tran last1 find cm1 at=$&tend1
let up1 = high1 - settled1
let down1 = settled1 - low1
let kick1 = max(up1, down1)
let ota1_overshoot = 100*max(0, min(up1, down1))/kick1
let ota1_residual = 100*abs(last1 - settled1)/kick1

let tpre2 = pre2 - 1n
let tend2 = end2 - 1n
meas tran settled2 find cm2 at=$&tpre2
meas tran high2 max cm2 from=$&start2 to=$&tend2
meas tran low2 min cm2 from=$&start2 to=$&tend2
meas tran last2 find cm2 at=$&tend2
let up2 = high2 - settled2
let down2 = settled2 - low2
let kick2 = max(up2, down2)
let ota2_overshoot = 100*max(0, min(up2, down2))/kick2
let ota2_residual = 100*abs(last2 - settled2)/kick2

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
