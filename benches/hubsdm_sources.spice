* Hubsdm bench sources, with the source impedances of the plan

.param fclk = {fast > 0.5 ? 2.048e6 : 512e3}
.param tclk = {1 / fclk}

* POWER-UP
* Every source ramps up from zero and the run starts with uic, because the
* integrator summing nodes have no DC path and the operating point of the whole
* modulator does not converge. The clock is held high (p1) until tpower, so no
* DAC charge is integrated while the bias comes up. clk is high (p1) for duty of
* each period.
.param tramp = 1u
.param tpower = 3u
.param duty = 0.5
.param tfirst = {tpower + (1 - duty) * tclk}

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
vclk clk_source clk_hold pulse(0 {vdd} {tfirst} 2n 2n {duty * tclk - 2n} {tclk})
rclk clk_source clk 50
vfast fast_source 0 pwl(0 0 {tramp} {fast * vdd})
rfast fast_source fast 1k

* MODULATOR AND PAD LOAD
xdut vdd 0 inp inn refp refn clk fast bit hubsdm
cpad bit 0 1p

* STEP WINDOWS
* The PSP model has no Newton limiting, so a long step that runs into an internal
* edge or a latch decision can leave the iterate at megavolts and the run ends in
* NaN. These sources connect to nothing of the modulator. Their corners are
* breakpoints every 1 ns through the power-up and from 3 ns before to 33 ns after
* each clk edge, which holds the step to 1 ns where internal edges happen and keeps
* the step from shrinking a hundredfold at an edge. Between the windows the step
* grows to the .tran limit.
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
+ 33n 1 {tclk} 0) r=0 td={tfirst - 3n}
rrise_window rise_window 0 1meg

* Gear integration and reltol 1e-4 keep the iterates of PSP bounded at the edges.
* trtol 20 was checked against a run with a 0.2 ns step limit (design review, Run time).
* rshunt is 1 Tohm on every node.
.options method=gear reltol=1e-4 trtol=20 rshunt=1e12
