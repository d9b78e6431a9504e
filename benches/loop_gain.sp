Differential loop gain of both OTAs in their integrating configuration, clock held in p2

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

* CLOCK HELD LOW, BIT HIGH
vclk clk_src 0 0
rclk clk_src clk 50
vbit bit_src 0 {vdd}
rbit bit_src bit 1k

* BLOCKS
xbias vdd 0 fast vbn vbnc vbp vbpc vcm bias
xclock vdd 0 clk bit p1 p1b p1d p1db p2 p2b p2d p2db ch chb dp dpb dn dnb cmp clock_generator
xint1 vdd 0 inp inn refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ ch chb dp dpb dn dnb x2p x2n x1p x1n integrator1
xint2 vdd 0 x1p x1n refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb x2p x2n integrator2
xquant vdd 0 x2p x2n cmp bit_quant quantizer

* DC PATHS FOR THE OPERATING POINT
* The summing nodes and the common-mode feedback node have no DC path in p2. Resistors of
* 1 Gohm across each integrating capacitor and from the shifted outputs to the feedback
* node set the operating point and act only below 100 Hz. The shift stands for the charge
* that the switched-capacitor feedback keeps on its capacitors, vcm - vbn, and is taken
* from the running bias, so the output common mode sits where the feedback holds it.
rdc1p xint1.sump x1p 1G
rdc1n xint1.sumn x1n 1G
esh1p x1p sh1p vcm vbn 1
esh1n x1n sh1n vcm vbn 1
rcm1p sh1p xint1.cmfb 1G
rcm1n sh1n xint1.cmfb 1G
rdc2p xint2.sump x2p 1G
rdc2n xint2.sumn x2n 1G
esh2p x2p sh2p vcm vbn 1
esh2n x2n sh2n vcm vbn 1
rcm2p sh2p xint2.cmfb 1G
rcm2n sh2n xint2.cmfb 1G

* INJECTION
* Differential test currents at the summing nodes and at the outputs, one at a time.
isum1 xint1.sumn xint1.sump dc 0 ac 0
iout1 x1n x1p dc 0 ac 0
isum2 xint2.sumn xint2.sump dc 0 ac 0
iout2 x2n x2p dc 0 ac 0

* A 1e11 ohm shunt on every node lets the operating point converge on the extracted core,
* where gmin and source stepping failed on a singular matrix at slow in fast mode, and with
* a 1e12 ohm shunt at typical in fast mode. It is a hundred times the DC paths above and
* moves nothing in the band.
.options rshunt=1e11

.control
* Two shunt injections give the 2x2 impedance matrix of each OTA between its summing nodes
* (e) and its outputs (o). Its inverse is the admittance matrix. The reverse term y12 is the
* passive network, so the OTA forward term is g = y21 - y12, and the loop gain is the return
* ratio of g, T = -g y12 / (y11 y22 - y12^2).
op
let ota1_cm = (v(x1p) + v(x1n))/2
let ota2_cm = (v(x2p) + v(x2n))/2
let vcm_op = v(vcm)
echo "ota1_cm_v = $&ota1_cm"
echo "ota2_cm_v = $&ota2_cm"
echo "vcm_v = $&vcm_op"

* OTA1
alter isum1 acmag=1
ac dec 40 1k 1g
let z11 = v(xint1.sump) - v(xint1.sumn)
let z21 = v(x1p) - v(x1n)
set sumplot = $curplot
alter isum1 acmag=0
alter iout1 acmag=1
ac dec 40 1k 1g
alter iout1 acmag=0
let z12 = v(xint1.sump) - v(xint1.sumn)
let z22 = v(x1p) - v(x1n)
let z11 = {$sumplot}.z11
let z21 = {$sumplot}.z21
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let loop = -(y21 - y12)*y12/(y11*y22 - y12*y12)
let loopmag = mag(loop)
let loopphase = cph(loop)*180/pi
meas ac ugf1 when loopmag=1 fall=1
meas ac phase1 find loopphase at=$&ugf1
let pm1 = 180 + phase1
let ugf1_mhz = ugf1/1e6
echo "ota1_pm_deg = $&pm1"
echo "ota1_ugf_mhz = $&ugf1_mhz"

* OTA2
alter isum2 acmag=1
ac dec 40 1k 1g
let z11 = v(xint2.sump) - v(xint2.sumn)
let z21 = v(x2p) - v(x2n)
set sumplot = $curplot
alter isum2 acmag=0
alter iout2 acmag=1
ac dec 40 1k 1g
alter iout2 acmag=0
let z12 = v(xint2.sump) - v(xint2.sumn)
let z22 = v(x2p) - v(x2n)
let z11 = {$sumplot}.z11
let z21 = {$sumplot}.z21
let det = z11*z22 - z12*z21
let y11 = z22/det
let y12 = -z12/det
let y21 = -z21/det
let y22 = z11/det
let loop = -(y21 - y12)*y12/(y11*y22 - y12*y12)
let loopmag = mag(loop)
let loopphase = cph(loop)*180/pi
meas ac ugf2 when loopmag=1 fall=1
meas ac phase2 find loopphase at=$&ugf2
let pm2 = 180 + phase2
let ugf2_mhz = ugf2/1e6
echo "ota2_pm_deg = $&pm2"
echo "ota2_ugf_mhz = $&ugf2_mhz"

* RUN STATISTICS
* elapsed time of the whole deck
rusage totalcputime
.endc

.end
