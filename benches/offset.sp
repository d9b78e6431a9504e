Input-referred residual offset of the chopped first integrator over whole chop periods

.param tclk={fast ? 488.28125n : 1953.125n}
.param thigh={0.55*tclk}
.param tstart={0.45*tclk}
.param first=2
.param groups=2
.csparam first={first}
.csparam groups={groups}
.csparam gres={0.0016*fast}

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 2.1
vrefn refn_src 0 0.9
rrefp refp_src refp 200
rrefn refn_src refn 200
vmode fast 0 {fast*vdd}

* INPUT SHORTED AT 1.5 V
vin in_src 0 1.5
rinp in_src inp 1k
rinn in_src inn 1k

* CLOCK AND BIT
* Bits 1, 0, 0, 1 repeat, so the DAC nets zero over four cycles, each DAC sign meets both
* chop states, and both integrators stay within 0.6 V differential.
vclk clk_src 0 pulse(0 {vdd} {tstart} 2n 2n {thigh-2n} {tclk})
rclk clk_src clk 50
vbit bit_src 0 pulse({vdd} 0 {tstart+tclk+30n} 2n 2n {2*tclk-2n} {4*tclk})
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
* point is pinned near the steady state and released at the start of the transient. x2
* starts at 0.15 V, so that its samples over one bit pattern sum to zero and the
* resonator adds almost nothing to the drift of x1.
.ic v(xint1.sump)={vdd/2} v(xint1.sumn)={vdd/2} v(x1p)={vdd/2} v(x1n)={vdd/2} v(xint1.cmfb)=0.93
.ic v(xint2.sump)={vdd/2} v(xint2.sumn)={vdd/2} v(x2p)={vdd/2+0.075} v(x2n)={vdd/2-0.075}
+ v(xint2.cmfb)=0.93

.options method=gear reltol=1e-5
.tran 0.5n {tstart + (first + 4*groups)*tclk + thigh + 20n}
.save v(x1p) v(x1n) v(x2p) v(x2n) v(p1) v(vdd)

.control
* x1 is read at the end of p1, where it holds, after the first cycles and again after
* whole groups of four cycles. The resonator term g x2 that enters x1 in between is added
* back from the x2 samples, and the drift is referred to the input through Cs/Ci = 0.5.
run
let half = v(vdd)[0]/2
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)

let resonator = 0
let cycle = first
while cycle < first + 4*groups
  let edge = cycle + 1
  meas tran p1_end when v(p1)=$&half fall=$&edge
  let sample = p1_end - 2n
  meas tran x2_sample find x2 at=$&sample
  let resonator = resonator + gres*x2_sample
  let cycle = cycle + 1
end

let edge = first + 1
meas tran p1_first when v(p1)=$&half fall=$&edge
let edge = first + 4*groups + 1
meas tran p1_last when v(p1)=$&half fall=$&edge
let tfirst = p1_first - 2n
let tlast = p1_last - 2n
meas tran x1_first find x1 at=$&tfirst
meas tran x1_last find x1 at=$&tlast

let offset = 1e6*(x1_last - x1_first + resonator)/(4*groups*0.5)
echo "offset_uv = $&offset"
.endc

.end
