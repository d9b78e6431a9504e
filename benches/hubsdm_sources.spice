* Hubsdm bench sources, with the source impedances of the plan

.param fclk = {fast > 0.5 ? 2.048e6 : 512e3}
.param tclk = {1 / fclk}

* POWER-UP
* Every source ramps up from zero and the run starts with uic, because the
* integrator summing nodes have no DC path and the operating point of the whole
* modulator does not converge. The clock is held high (p1) until tpower, so no
* DAC charge is integrated while the bias comes up.
.param tramp = 1u
.param tpower = 3u
.param tfirst = {tpower + tclk / 2}

* SUPPLY AND REFERENCE
vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1
vrefp refp_source 0 pwl(0 0 {tramp} 2.1)
rrefp refp_source refp 200
vrefn refn_source 0 pwl(0 0 {tramp} 0.9)
rrefn refn_source refn 200

* INPUT, 1 KOHM PER SIDE
vinp inp_source 0 pwl(0 0 {tramp} {icm + 0.6 * vin})
rinp inp_source inp 1k
vinn inn_source 0 pwl(0 0 {tramp} {icm - 0.6 * vin})
rinn inn_source inn 1k

* CLOCK AND MODE
vhold clk_hold 0 pwl(0 0 {tramp} {vdd} {tpower} {vdd} {tpower + 2n} 0)
vclk clk_source clk_hold pulse(0 {vdd} {tfirst} 2n 2n {tclk / 2 - 2n} {tclk})
rclk clk_source clk 50
vfast fast_source 0 pwl(0 0 {tramp} {fast * vdd})
rfast fast_source fast 1k

* MODULATOR AND PAD LOAD
xdut vdd 0 inp inn refp refn clk fast bit hubsdm
cpad bit 0 1p

* The PSP model has no Newton limiting, and looser tolerances let an iterate run off
* to megavolts at a clock edge, where the model returns NaN. rshunt is 1 Tohm on
* every node.
.options method=gear reltol=1e-4 rshunt=1e12
