Hubsdm supply power over whole clock cycles

.include spice/hubsdm.spice
.include benches/hubsdm_sources.spice

.param vin = 0
.param icm = 1.5
.param settle = 24
.param measured = 16
.param tstart = {tclk / 2 + settle * tclk}
.param tstop = {tstart + measured * tclk}

.options method=gear reltol=1e-3
.save i(vsupply)
.tran {tclk / 100} {tstop} 0 {tclk / 20}

* Averaged over whole cycles once the loop has settled. The 1 pF pad load is
* charged from the supply as well.
.meas tran supply_current avg i(vsupply) from={tstart} to={tstop}
.meas tran power_mw param = '-supply_current * vdd * 1e3'

.end
