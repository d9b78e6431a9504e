Input-referred offset of the first integrator with its chopper held static

* POWER-UP
.param tramp = 1u
.param tpower = 3u

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1
vfast fast_source 0 pwl(0 0 {tramp} {fast * vdd})
rfast fast_source fast 1k

* BLOCKS
* As in block_sources.spice, except that integrator1's ch and chb pins are tied to vdd
* and ground. The block order is kept, so each sample draws the same mismatch as the
* chopped offset bench.
xbias vdd 0 fast vbn vbnc vbp vbpc vcm bias
xclock vdd 0 clk bit p1 p1b p1d p1db p2 p2b p2d p2db ch chb dp dpb dn dnb cmp clock_generator
xint1 vdd 0 inp inn refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ vdd 0 dp dpb dn dnb x2p x2n x1p x1n integrator1
xint2 vdd 0 x1p x1n refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb x2p x2n integrator2
xquant vdd 0 x2p x2n cmp bit_quant quantizer
cpad bit_quant 0 1p

* STEP WINDOWS
vramp_window ramp_window 0 pulse(0 1 0 1n 1n 1n 4n {tpower / 4n})
rramp_window ramp_window 0 1meg
vfall_window fall_window 0 pwl(0 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0
+ 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1
+ 22n 0 23n 1 24n 0 25n 1 26n 0 27n 1 28n 0 29n 1 30n 0 31n 1 32n 0
+ 33n 1 {tclk} 0) r=0 td={tpower - 3n}
rfall_window fall_window 0 1meg
vrise_window rise_window 0 pwl(0 0 1n 1 2n 0 3n 1 4n 0 5n 1 6n 0 7n 1 8n 0 9n 1 10n 0
+ 11n 1 12n 0 13n 1 14n 0 15n 1 16n 0 17n 1 18n 0 19n 1 20n 0 21n 1
+ 22n 0 23n 1 24n 0 25n 1 26n 0 27n 1 28n 0 29n 1 30n 0 31n 1 32n 0
+ 33n 1 {tclk} 0) r=0 td={tstart - 3n}
rrise_window rise_window 0 1meg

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
vhold clk_hold 0 pwl(0 0 {tramp} {vdd} {tpower} {vdd} {tpower + 2n} 0)
vclk clk_source clk_hold pulse(0 {vdd} {tstart} 2n 2n {thigh - 2n} {tclk})
rclk clk_source clk 50
vbit bit_source 0 pulse({vdd} 0 {tstart + 30n} 2n 2n {2 * tclk - 2n} {4 * tclk})
rbit bit_source bit 1k

.options method=gear reltol=1e-4
.tran 0.5n {tstart + (first + 4 * groups) * tclk + thigh + 20n} 0 10n uic
.save v(x1p) v(x1n) v(x2p) v(x2n) v(p1) v(vdd)

.control
* Read exactly as in the chopped offset bench, over the same four cycles.
run
let half = v(vdd)[length(time) - 1] / 2
let x1 = v(x1p) - v(x1n)
let x2 = v(x2p) - v(x2n)

* RESONATOR TERM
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

* DRIFT OF X1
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
