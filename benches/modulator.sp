Hubsdm modulator at a DC input

.include spice/hubsdm.spice
.include benches/hubsdm_sources.spice

.param icm = 1.5
.param cycles = 288
.param tstop = {tfirst + cycles * tclk}

.csparam first = {tfirst}
.csparam period = {tclk}
.save v(bit)
.tran 1n {tstop} 0 10n uic

.control
run
echo "$&first $&period" > clock.dat
wrdata bit.dat v(bit)

* RUN STATISTICS (totalcputime prints the elapsed time of the whole deck)
rusage time
rusage totiter
rusage accept
rusage rejected
rusage totalcputime
.endc

.end
