* Hubsdm bench sources, with the source impedances of the plan

.param fclk = {fast > 0.5 ? 2.048e6 : 512e3}
.param tclk = {1 / fclk}

* SUPPLY AND REFERENCE
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp refp_source 0 2.1
rrefp refp_source refp 200
vrefn refn_source 0 0.9
rrefn refn_source refn 200

* INPUT, 1 KOHM PER SIDE
vinp inp_source 0 {icm + 0.6 * vin}
rinp inp_source inp 1k
vinn inn_source 0 {icm - 0.6 * vin}
rinn inn_source inn 1k

* CLOCK AND MODE
vclk clk_source 0 pulse(0 {vdd} {tclk / 2} 2n 2n {tclk / 2 - 2n} {tclk})
rclk clk_source clk 50
vfast fast_source 0 {fast * vdd}
rfast fast_source fast 1k

* MODULATOR AND PAD LOAD
xdut vdd 0 inp inn refp refn clk fast bit hubsdm
cpad bit 0 1p
