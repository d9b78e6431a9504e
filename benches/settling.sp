First integrator settling after a full-reference step, fast mode

.param tclk={fast ? 488.28125n : 1953.125n}
.param thigh={0.55*tclk}
.param tstart={0.45*tclk}
.param tbit=30n
.param ncycles=8
.param thold=3u

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 2.1
vrefn refn_src 0 0.9
rrefp refp_src refp 200
rrefn refn_src refn 200
vmode fast 0 {fast*vdd}

* INPUT SHORTED AT ITS COMMON MODE
.param icm = 1.5
vin in_src 0 {icm}
rinp in_src inp 1k
rinn in_src inn 1k

* CLOCK
* The clock stops low after the last cycle, so p2 of the measured step is held and the
* output reaches the value that the band is taken about.
vclk clk_src 0 pulse(0 {vdd} {tstart} 2n 2n {thigh-2n} {tclk} {ncycles})
rclk clk_src clk 50

* BIT PATTERN
* Alternate for four cycles while the common-mode loops settle, climb for three cycles to
* 1.8 V differential, then flip the bit for the measured step.
vbit bit_src 0 pwl(0 {vdd}
+ {tstart+1*tclk+tbit} {vdd} {tstart+1*tclk+tbit+2n} 0
+ {tstart+2*tclk+tbit} 0 {tstart+2*tclk+tbit+2n} {vdd}
+ {tstart+3*tclk+tbit} {vdd} {tstart+3*tclk+tbit+2n} 0
+ {tstart+7*tclk+tbit} 0 {tstart+7*tclk+tbit+2n} {vdd})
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

.options method=gear reltol=1e-6
.tran 0.2n {tstart + (ncycles - 0.45)*tclk + thold} 0 1n
.save v(x1p) v(x1n) v(p2) v(vdd) @n.xint1.xm2.nsg13_hv_nmos[ids]

.control
run
let vd = v(x1p) - v(x1n)
let half = v(vdd)[0]/2
let last = length(vd) - 1
let vfinal = vd[last]

meas tran tp2 when v(p2)=$&half rise=last
let tbefore = tp2 - 2n
meas tran vstart find vd at=$&tbefore
let band = 1e-4*abs(vfinal - vstart)
let err = abs(vd - vfinal)
meas tran tin when err=$&band fall=last from=$&tp2

let settle = (tin - tp2)*1e9
echo "settle_ns = $&settle"

* OTA1 tail current, averaged over the measured step
let tail = @n.xint1.xm2.nsg13_hv_nmos[ids]
let tstop = tp2 + 180n
meas tran tail_avg avg tail from=$&tp2 to=$&tstop
let tail_ua = 1e6*tail_avg
echo "tail_ua = $&tail_ua"
.endc

.end
