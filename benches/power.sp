Hubsdm supply power over whole clock cycles

.include spice/hubsdm.spice
.include benches/hubsdm_sources.spice

.param vin = 0
.param icm = 1.5
.param settle = 24
.param measured = 16
.param tstart = {tfirst + settle * tclk}
.param tstop = {tstart + measured * tclk}

* No .control block: in batch mode a deck with .meas lines runs its .tran once more after
* a control-block run, so the run is left to batch mode and acct prints its statistics.
.save i(vsupply)
.options acct
.tran 1n {tstop} 0 10n uic

* Averaged over whole cycles once the loop has settled. The 1 pF pad load is
* charged from the supply as well.
.meas tran supply_current avg i(vsupply) from={tstart} to={tstop}
.meas tran power_mw param = '-supply_current * vdd * 1e3'

.end
