DC gain of OTA1 and OTA2 against output swing, integrators walked slowly in a held p2

.param twalk = 20u
.param tclk = {twalk}
.param tstart = {tpower}
.param trelease = {tpower + 2u}
.param tbegin = {trelease + 200n}
.param tstop = {tbegin + 2 * twalk}
.param swing = 1.2
.csparam release = {trelease}
.csparam begin = {tbegin}
.csparam walk = {twalk}

.include benches/block_sources.spice

* REFERENCES
vrefp refp_source 0 pwl(0 0 {tramp} 2.1)
rrefp refp_source refp 200
vrefn refn_source 0 pwl(0 0 {tramp} 0.9)
rrefn refn_source refn 200

* INPUT SHORTED AT 1.5 V
vin in_source 0 pwl(0 0 {tramp} 1.5)
rinp in_source inp 1k
rinn in_source inn 1k

* CLOCK HELD IN P2, BIT HIGH
* The clock has no edge after tpower. tclk only sets how often the step windows of the
* block sources repeat, and twalk leaves two bursts of 1 ns breakpoints in the walks in
* place of one every clock period.
vclk clk_source 0 pwl(0 0 {tramp} {vdd} {tpower} {vdd} {tpower + 2n} 0)
rclk clk_source clk 50
vbit bit_source 0 pwl(0 0 {tramp} {vdd})
rbit bit_source bit 1k

* START AT THE LOW EDGE
* A conductance in series with the swing across each integrating capacitor holds each
* positive output a swing below its summing node and each negative output a swing above
* it, so x1 and x2 start at -2 swing. It is ramped to zero after trelease.
vreset reset 0 pwl(0 1 {trelease} 1 {trelease + 100n} 0)
breset1p xint1.sump x1p i = 1e-5 * v(reset) * (v(xint1.sump) - v(x1p) - {swing})
breset1n xint1.sumn x1n i = 1e-5 * v(reset) * (v(xint1.sumn) - v(x1n) + {swing})
breset2p xint2.sump x2p i = 1e-5 * v(reset) * (v(xint2.sump) - v(x2p) - {swing})
breset2n xint2.sumn x2n i = 1e-5 * v(reset) * (v(xint2.sumn) - v(x2n) + {swing})

* WALK
* A voltage ramp drives each summing node through one unit of the integrating capacitor,
* so the output walks by the ramp times the unit over Ci at every corner. Ci is eight units
* in integrator1 and two in integrator2. The outputs walk up from -swing to +swing per side
* in twalk and back down in the next twalk, at a constant rate.
vwalk1p walk1p 0 pwl(0 0 {tbegin} 0 {tbegin + twalk} {-16 * swing} {tstop} 0)
vwalk1n walk1n 0 pwl(0 0 {tbegin} 0 {tbegin + twalk} {16 * swing} {tstop} 0)
xwalk1p walk1p xint1.sump cap_cmim w=18.2u l=18.2u
xwalk1n walk1n xint1.sumn cap_cmim w=18.2u l=18.2u
vwalk2p walk2p 0 pwl(0 0 {tbegin} 0 {tbegin + twalk} {-4 * swing} {tstop} 0)
vwalk2n walk2n 0 pwl(0 0 {tbegin} 0 {tbegin + twalk} {4 * swing} {tstop} 0)
xwalk2p walk2p xint2.sump cap_cmim w=18.2u l=18.2u
xwalk2n walk2n xint2.sumn cap_cmim w=18.2u l=18.2u

.options method=gear reltol=1e-4 klu
.save v(x1p) v(x1n) v(x2p) v(x2n) v(xint1.sump) v(xint1.sumn) v(xint2.sump) v(xint2.sumn)
.tran 10n {tstop} 0 20n uic

.control
* The walks run at reltol 1e-6 to resolve tens of microvolts at the input. The power-up
* runs at 1e-4 as in the other transient benches, because its 1 ns windows cost most of
* the time points.
* Walks at reltol 1e-7 moved no figure by more than 0.005 dB at typical in either mode.
stop when time > $&release
run
delete all
option reltol=1e-6
resume

let tend = begin + 2 * walk
if time[length(time) - 1] lt tend - 1e-9
  echo "model_gain: transient stopped early, no figures"
else

* WINDOWED FITS
* Along a walk at a constant rate, the input is -e(x) plus a constant dynamic error. A
* parabola is fitted to the input against x within 0.1 V of the centre and of each edge
* (2.0 V differential) on each walk, since a line read the edge up to 0.8 dB high in
* precision mode, where e(x) doubles every 0.1 V near the edge. The centre gain is the
* slope there. The edge gain is the model's chord gain x/e(x), with e(x) the edge value
* less the centre value of the same walk, so the constant drops out. Both walks are
* averaged, and the lower of the two edges is taken.
let figures = 1
let centre_db = vector(2) * 0
let edge_db = vector(2) * 0
let edge_slope_db = vector(2) * 0
let ota = 1
while ota le 2
  if ota eq 1
    let input = v(xint1.sump) - v(xint1.sumn)
    let output = v(x1p) - v(x1n)
  else
    let input = v(xint2.sump) - v(xint2.sumn)
    let output = v(x2p) - v(x2n)
  end
  let up = (time gt begin) * (time lt begin + walk)
  let down = (time gt begin + walk) * (time lt begin + 2 * walk)
  if (vecmin(up * output) gt -2.15) or (vecmax(up * output) lt 2.15)
    let figures = 0
  end
  if (vecmin(down * output) gt -2.15) or (vecmax(down * output) lt 2.15)
    let figures = 0
  end
  let slope = vector(6) * 0
  let value = vector(6) * 0
  let count = vector(6) * 0
  let case = 0
  while case lt 6
    let target = 2.0 * (floor(case / 2) - 1)
    if floor(case / 2) * 2 eq case
      let mask = up
    else
      let mask = down
    end
    let mask = mask * (abs(output - target) lt 0.1)
    let share = mean(mask)
    let count[case] = share * length(time)
    if count[case] ge 20
      let u = mask * (output - target) / 0.1
      let s1 = mean(u) / share
      let s2 = mean(u * u) / share
      let s3 = mean(u * u * u) / share
      let s4 = mean(u * u * u * u) / share
      let t0 = mean(mask * input) / share
      let t1 = mean(u * input) / share
      let t2 = mean(u * u * input) / share
      let det = s2 * s4 - s3 * s3 - s1 * (s1 * s4 - s2 * s3) + s2 * (s1 * s3 - s2 * s2)
      let value[case] = (t0 * (s2 * s4 - s3 * s3) - s1 * (t1 * s4 - s3 * t2) + s2 * (t1 * s3 - s2 * t2)) / det
      let slope[case] = ((t1 * s4 - s3 * t2) - t0 * (s1 * s4 - s2 * s3) + s2 * (s1 * t2 - t1 * s2)) / det / 0.1
    else
      let figures = 0
    end
    let case = case + 1
  end
  if figures eq 1
    let centre = -1 / mean(slope[2, 3])
    let low = 2.0 / abs(mean(value[0, 1] - value[2, 3]))
    let high = 2.0 / abs(mean(value[4, 5] - value[2, 3]))
    let low_slope = -1 / mean(slope[0, 1])
    let high_slope = -1 / mean(slope[4, 5])
    let centre_db[ota - 1] = db(centre)
    let edge_db[ota - 1] = db(min(low, high))
    let edge_slope_db[ota - 1] = db(min(low_slope, high_slope))
  end
  let ota = ota + 1
end

* RESULTS
* The incremental gain at the edge is printed for reference. The model takes the chord.
if figures eq 1
  let figure = centre_db[0]
  echo "ota1_gain_centre_db = $&figure"
  let figure = edge_db[0]
  echo "ota1_gain_edge_db = $&figure"
  let figure = edge_slope_db[0]
  echo "ota1_gain_edge_slope_db = $&figure"
  let figure = centre_db[1]
  echo "ota2_gain_centre_db = $&figure"
  let figure = edge_db[1]
  echo "ota2_gain_edge_db = $&figure"
  let figure = edge_slope_db[1]
  echo "ota2_gain_edge_slope_db = $&figure"
else
  echo "model_gain: a walk fell short of 2.15 V or a window held fewer than 20 points, no figures"
end

end

rusage time
rusage totiter
rusage accept
rusage rejected
rusage totalcputime
.endc

.end
