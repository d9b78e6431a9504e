Loop coefficients of integrator1 and integrator2 from a bit-pattern run

.param tclk = {fast > 0.5 ? 488.28125n : 1953.125n}
.param thigh = {tclk / 2}
.param tstart = {tpower - thigh}
.param tbit = {tstart + 30n}
.param cycles = 12
.param tstop = {tstart + cycles * tclk + thigh}
.csparam period = {tclk}
.csparam high = {thigh}
.csparam first = {tstart}
.csparam count = {cycles}

.include benches/block_sources.spice

* REFERENCES
vrefp refp_source 0 pwl(0 0 {tramp} 2.1)
rrefp refp_source refp 200
vrefn refn_source 0 pwl(0 0 {tramp} 0.9)
rrefn refn_source refn 200

* INPUT AT ZERO, 1.5 V COMMON MODE
vin in_source 0 pwl(0 0 {tramp} 1.5)
rinp in_source inp 1k
rinn in_source inn 1k

* CLOCK
* The clock is held high through power-up, so the first cycle has a long p1 that ends at
* tpower. The DAC switches only in p2, and holding p1 keeps it from charging the
* integrators before the OTAs are biased.
vhold clk_hold 0 pwl(0 0 {tramp} {vdd} {tpower} {vdd} {tpower + 2n} 0)
vclk clk_source clk_hold pulse(0 {vdd} {tstart + tclk} 2n 2n {thigh - 2n} {tclk})
rclk clk_source clk 50

* BIT PATTERN
* A first 10 returns x1 to zero while the common-mode loops settle. Alternating bits then
* ramp x2 by about 0.15 V a cycle, and a repeated bit turns the ramp, so x2 sweeps from
* -0.96 V to +0.97 V differential while x1 stays within 0.6 V.
* pattern 10 1001 010101
vbit bit_source 0 pwl(0 0 {tramp} {vdd}
+ {tbit+1*tclk} {vdd} {tbit+1*tclk+2n} 0
+ {tbit+2*tclk} 0 {tbit+2*tclk+2n} {vdd}
+ {tbit+3*tclk} {vdd} {tbit+3*tclk+2n} 0
+ {tbit+5*tclk} 0 {tbit+5*tclk+2n} {vdd}
+ {tbit+6*tclk} {vdd} {tbit+6*tclk+2n} 0
+ {tbit+7*tclk} 0 {tbit+7*tclk+2n} {vdd}
+ {tbit+8*tclk} {vdd} {tbit+8*tclk+2n} 0
+ {tbit+9*tclk} 0 {tbit+9*tclk+2n} {vdd}
+ {tbit+10*tclk} {vdd} {tbit+10*tclk+2n} 0
+ {tbit+11*tclk} 0 {tbit+11*tclk+2n} {vdd})
rbit bit_source bit 1k

* Every node gets a 1 Tohm shunt, because the run otherwise stopped with a timestep too
* small while the supply ramped. Its leakage is a nearly constant charge a cycle, which
* the constant of the fit takes up.
.options method=gear reltol=1e-4 rshunt=1e12
.save v(x1p) v(x1n) v(x2p) v(x2n) v(vcm) v(bit) v(vdd)

* The step windows of the block sources bound the step where internal edges happen, and
* 10 ns holds it between them.
.tran 1n {tstop} 0 10n uic

.control
run

* A run that stops early (timestep too small) has no samples and prints no figure.
let tend = first + count * period + high
if time[length(time) - 1] lt tend - 1e-9
  echo "coefficients: transient stopped early, no figures"
else

* SAMPLES AT THE END OF EACH P1
* Every node is interpolated 5 ns before the clock falls, when p1d has settled and the
* chopper has not yet toggled.
let samples = count + 1
let x1 = vector(samples) * 0
let x2 = vector(samples) * 0
let dac = vector(samples) * 0
let sides = vector(4 * samples) * 0
let half = v(vdd)[length(time) - 1] / 2
let cycle = 0
while cycle < samples
  let tsample = first + cycle * period + high - 5e-9
  let k = floor(mean(time le tsample) * length(time) + 0.5) - 1
  let f = (tsample - time[k]) / (time[k + 1] - time[k])
  let cm = v(vcm)[k] + f * (v(vcm)[k + 1] - v(vcm)[k])
  let out1p = v(x1p)[k] + f * (v(x1p)[k + 1] - v(x1p)[k]) - cm
  let out1n = v(x1n)[k] + f * (v(x1n)[k + 1] - v(x1n)[k]) - cm
  let out2p = v(x2p)[k] + f * (v(x2p)[k + 1] - v(x2p)[k]) - cm
  let out2n = v(x2n)[k] + f * (v(x2n)[k + 1] - v(x2n)[k]) - cm
  let x1[cycle] = out1p - out1n
  let x2[cycle] = out2p - out2n
  let dac[cycle] = 1.2 * (2 * (v(bit)[k] gt half) - 1)
  let sides[4 * cycle] = out1p
  let sides[4 * cycle + 1] = out1n
  let sides[4 * cycle + 2] = out2p
  let sides[4 * cycle + 3] = out2n
  let cycle = cycle + 1
end

* SAMPLES AT THE END OF EACH P2
* 5 ns before the clock rises, while p2 is still closed. The output goes on settling in
* the next p1, where the integrator holds, so what p1 adds is the residue of p2.
let y1 = vector(count) * 0
let y2 = vector(count) * 0
let cycle = 0
while cycle < count
  let tsample = first + (cycle + 1) * period - 5e-9
  let k = floor(mean(time le tsample) * length(time) + 0.5) - 1
  let f = (tsample - time[k]) / (time[k + 1] - time[k])
  let y1[cycle] = v(x1p)[k] - v(x1n)[k] + f * (v(x1p)[k + 1] - v(x1n)[k + 1] - v(x1p)[k] + v(x1n)[k])
  let y2[cycle] = v(x2p)[k] - v(x2n)[k] + f * (v(x2p)[k + 1] - v(x2n)[k + 1] - v(x2p)[k] + v(x2n)[k])
  let cycle = cycle + 1
end

* NORMAL EQUATIONS
* Both updates are fitted on the same regressors (1, v*Vref, x1, x2), so one matrix serves
* both. The constant takes up offset and charge injection, and the x1 and x2 terms of
* their own integrator take up leakage from finite OTA gain.
let warm = 2
let last = count - 1
let used = count - warm
let vv = dac[warm, last]
let a1 = x1[warm, last]
let a2 = x2[warm, last]
let d1 = x1[warm + 1, count] - a1
let d2 = x2[warm + 1, count] - a2
let m = vector(40) * 0
let m[0] = 1
let m[1] = mean(vv)
let m[2] = mean(a1)
let m[3] = mean(a2)
let m[11] = mean(vv * vv)
let m[12] = mean(vv * a1)
let m[13] = mean(vv * a2)
let m[22] = mean(a1 * a1)
let m[23] = mean(a1 * a2)
let m[33] = mean(a2 * a2)
let m[10] = m[1]
let m[20] = m[2]
let m[21] = m[12]
let m[30] = m[3]
let m[31] = m[13]
let m[32] = m[23]
let m[4] = mean(d1)
let m[14] = mean(vv * d1)
let m[24] = mean(a1 * d1)
let m[34] = mean(a2 * d1)
let m[5] = mean(d2)
let m[15] = mean(vv * d2)
let m[25] = mean(a1 * d2)
let m[35] = mean(a2 * d2)
let m[6] = 1
let m[17] = 1
let m[28] = 1
let m[39] = 1

* GAUSS-JORDAN ELIMINATION
* Rows of ten: the 4 x 4 matrix, the two right-hand sides, then the inverse.
let solved = 1
let row = 0
while row < 4
  let pivot = m[11 * row]
  if pivot le 1e-12
    let solved = 0
    let pivot = 1
  end
  let col = 0
  while col < 10
    let m[10 * row + col] = m[10 * row + col] / pivot
    let col = col + 1
  end
  let other = 0
  while other < 4
    if other ne row
      let factor = m[10 * other + row]
      let col = 0
      while col < 10
        let m[10 * other + col] = m[10 * other + col] - factor * m[10 * row + col]
        let col = col + 1
      end
    end
    let other = other + 1
  end
  let row = row + 1
end

* RESULTS
* The checks below start from failing values, so a step that does not evaluate leaves
* no figure behind.
let rms1 = 1
let rms2 = 1
let peak = 10
let gain = -m[34]
let weight = -m[15]
let weight1 = -m[14]
let input2 = m[25]
let residual1 = d1 - m[4] - m[14] * vv - m[24] * a1 - m[34] * a2
let residual2 = d2 - m[5] - m[15] * vv - m[25] * a1 - m[35] * a2
let rms1 = sqrt(mean(residual1 * residual1) * used / (used - 4))
let rms2 = sqrt(mean(residual2 * residual2) * used / (used - 4))
let error1 = rms1 * sqrt(m[39] / used)
let error2 = rms2 * sqrt(m[17] / used)
let peak = vecmax(abs(sides))
let short1 = x1[warm + 1, count] - y1[warm, last]
let short2 = x2[warm + 1, count] - y2[warm, last]
let residue1 = mean(short1 * d1) / mean(d1 * d1)
let residue2 = mean(short2 * d2) / mean(d2 * d2)
let x2peak = vecmax(abs(a2))
echo "integrator1: DAC weight $&weight1, residual $&rms1 V, resonator gain error $&error1"
echo "integrator2: input gain $&input2, residual $&rms2 V, DAC weight error $&error2"
echo "largest output $&peak V from vcm per side, largest x2 $&x2peak V"

if solved eq 0
  echo "coefficients: singular fit, no figures"
else
  if peak gt 1.0
    echo "coefficients: an output left the 1 V swing, no figures"
  else
    if (rms1 gt 1e-3) or (rms2 gt 1e-3)
      echo "coefficients: fit residual above 1 mV, no figures"
    else
      echo "resonator_gain = $&gain"
      echo "dac_weight = $&weight"
      echo "int1_dac_weight = $&weight1"
      echo "int2_signal_gain = $&input2"
      echo "int1_residue = $&residue1"
      echo "int2_residue = $&residue2"
    end
  end
end

end

* RUN STATISTICS (totalcputime prints the elapsed time of the whole deck)
rusage time
rusage totiter
rusage accept
rusage rejected
rusage totalcputime
.endc

.end
