Hubsdm modulator at a DC input

.include spice/hubsdm.spice
.include benches/hubsdm_sources.spice

.param icm = 1.5
.param cycles = 288
.param tstop = {tclk / 2 + cycles * tclk}

.options method=gear reltol=1e-3
.save v(bit) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
.tran {tclk / 100} {tstop} 0 {tclk / 20}

.control
run
wrdata bit.dat v(bit)
.endc

.end
