* Block bench supply, mode and cells, with the bit driven by the bench

* POWER-UP
* The summing nodes and the common-mode feedback nodes have no DC path, so, as in
* the modulator benches, the supply ramps up from zero and the run starts with uic.
* Each bench holds its clock high (p1) until tpower, so no DAC charge is integrated
* while the bias comes up.
.param tramp = 1u
.param tpower = 3u

vsupply supply 0 pwl(0 0 {tramp} {vdd})
rsupply supply vdd 1
vfast fast_source 0 pwl(0 0 {tramp} {fast * vdd})
rfast fast_source fast 1k

* BLOCKS
xbias vdd 0 fast vbn vbnc vbp vbpc vcm bias
xclock vdd 0 clk bit p1 p1b p1d p1db p2 p2b p2d p2db ch chb dp dpb dn dnb cmp clock_generator
xint1 vdd 0 inp inn refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ ch chb dp dpb dn dnb x2p x2n x1p x1n integrator1
xint2 vdd 0 x1p x1n refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb x2p x2n integrator2
xquant vdd 0 x2p x2n cmp bit_quant quantizer
cpad bit_quant 0 1p

* STEP WINDOWS
* Breakpoints every 1 ns through the power-up and from 3 ns before to 33 ns after each
* clk edge, as in the modulator benches. Each bench sets tclk and tstart, its first
* rising clk edge after tpower.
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
