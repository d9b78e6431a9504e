Noise of integrator1 and integrator2 per clock sample, from .noise with the clock held

.param clock = 1
.param dac_ratio = 0.1
.csparam feedback_ratio = 2

* SUPPLY AND REFERENCES
vdd vdd 0 {vdd}
vrefp refp_src 0 2.1
vrefn refn_src 0 0.9
rrefp refp_src refp 200
rrefn refn_src refn 200
vmode fast 0 {fast*vdd}

* INPUT SHORTED AT 1.5 V
vin in_src 0 dc 1.5 ac 1
rinp in_src inp 1k
rinn in_src inn 1k

* CLOCK HELD, BIT HIGH
* clock = 1 holds p1 and p1d on (sampling), clock = 0 holds p2 and p2d on (integrating).
vclk clk_src 0 {clock * vdd}
rclk clk_src clk 50
vbit bit_src 0 {vdd}
rbit bit_src bit 1k

* The phases and the chop state are given as nodesets, because without them the
* operating point failed in p2 as soon as an unconnected device was added to the deck.
.nodeset v(p1)={clock * vdd} v(p1b)={vdd - clock * vdd} v(p1d)={clock * vdd} v(p1db)={vdd - clock * vdd}
.nodeset v(p2)={vdd - clock * vdd} v(p2b)={clock * vdd} v(p2d)={vdd - clock * vdd} v(p2db)={clock * vdd}
.nodeset v(ch)=0 v(chb)={vdd}

* BLOCKS
xbias vdd 0 fast vbn vbnc vbp vbpc vcm bias
xclock vdd 0 clk bit p1 p1b p1d p1db p2 p2b p2d p2db ch chb dp dpb dn dnb cmp clock_generator
xint1 vdd 0 inp inn refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ ch chb dp dpb dn dnb x2p x2n x1p x1n integrator1
xint2 vdd 0 x1p x1n refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb x2p x2n integrator2
xquant vdd 0 x2p x2n cmp bit_quant quantizer

* DC PATHS FOR THE OPERATING POINT
* As in the loop-gain bench. They act far below the noise band.
rdc1p xint1.sump x1p 1G
rdc1n xint1.sumn x1n 1G
esh1p x1p sh1p vcm vbn 1
esh1n x1n sh1n vcm vbn 1
rcm1p sh1p xint1.cmfb 1G
rcm1n sh1n xint1.cmfb 1G
rdc2p xint2.sump x2p 1G
rdc2n xint2.sumn x2n 1G
esh2p x2p sh2p vcm vbn 1
esh2n x2n sh2n vcm vbn 1
rcm2p sh2p xint2.cmfb 1G
rcm2n sh2n xint2.cmfb 1G

* READ-OUTS
* Sampling: the voltage across each sampling capacitor (bottom plate less top plate).
* integrator2's DAC capacitor samples vcm on both plates in p1 and gives its charge to
* the summing node in p2 as well, so its voltage enters at its share of Cs (dac_ratio).
* Integrating: the voltage across each integrating capacitor (summing node less output).
ecs1p cs1p 0 xint1.botp xint1.topp 1
ecs1n cs1n 0 xint1.botn xint1.topn 1
ecs2p cs2p cd2p xint2.botp xint2.topp 1
ecd2p cd2p 0 xint2.dacbotp xint2.dactopp {dac_ratio}
ecs2n cs2n cd2n xint2.botn xint2.topn 1
ecd2n cd2n 0 xint2.dacbotn xint2.dactopn {dac_ratio}
eci1p ci1p 0 xint1.sump x1p 1
eci1n ci1n 0 xint1.sumn x1n 1
eci2p ci2p 0 xint2.sump x2p 1
eci2n ci2n 0 xint2.sumn x2n 1

* CHECKS
* An rppd resistor of the bias's kind across a unit capacitor, for kT/C.
btemp celsius 0 v = temper
xrcheck rcheck 0 0 rppd w=0.5u l=20u b=0
xccheck rcheck 0 cap_cmim w=18.2u l=18.2u

* KLU breaks .noise.
.options rshunt=1e11 sparse

.control
* PER-SAMPLE NOISE
* Each part is the rms of a differential voltage from 100 kHz, well above the DC paths
* and the flicker noise that chopping takes out of OTA1, to 10 GHz, far above the
* closed-loop bandwidth.
* The sampling part is the voltage that p1 leaves across Cs, which is already at the
* integrator's input. The integrating part is the voltage that p2 leaves across Ci,
* referred to the input through Ci/Cs = 2 in both integrators. The output also carries
* the summing node's share of the OTA noise, which the next p1 drops, and would read
* three times higher on integrator1. The two parts come from different phases and add in
* power. integrator2's sampling part holds OTA1's noise on x1 in p1, when integrator2
* samples it. Four times as many points per decade moved no figure by more than 0.2%.
op
set op_plot = $curplot

* SAMPLING, CLOCK HELD HIGH
noise v(rcheck) vin dec 10 100k 10g
set rcheck_plot = $curplot
noise v(cs1p, cs1n) vin dec 10 100k 10g
set sampling1_plot = $curplot
noise v(cs2p, cs2n) vin dec 10 100k 10g
set sampling2_plot = $curplot

* INTEGRATING, CLOCK HELD LOW
alterparam clock = 0
reset
noise v(ci1p, ci1n) vin dec 10 100k 10g
set integrating1_plot = $curplot
noise v(ci2p, ci2n) vin dec 10 100k 10g
set integrating2_plot = $curplot

* RESULTS
let kt = 1.380649e-23 * ({$op_plot}.celsius + 273.15)
let unit = @c.xccheck.c1[capacitance]

* A fully-on switch can read negative thermal noise in .noise. integrator1's sampling
* part comes from its switches and input resistors alone, so it must come out at the kT/C
* of its 4-unit Cs on each side. It reads about 2% low from the plates' parasitic
* capacitance, and either NMOS switch reading negative would pull it below 0.965. The rppd
* check resistor must put the kT/C of one unit on its capacitor.
let rppd_ratio = {$rcheck_plot}.onoise_total / sqrt(kt / unit)
let ktc_ratio = {$sampling1_plot}.onoise_total / sqrt(2 * kt / (4 * unit))
let sampling1 = 1e6 * {$sampling1_plot}.onoise_total
let sampling2 = 1e6 * {$sampling2_plot}.onoise_total
let integrating1 = 1e6 * feedback_ratio * {$integrating1_plot}.onoise_total
let integrating2 = 1e6 * feedback_ratio * {$integrating2_plot}.onoise_total
let total1 = sqrt(sampling1 * sampling1 + integrating1 * integrating1)
let total2 = sqrt(sampling2 * sampling2 + integrating2 * integrating2)
echo "rppd_ktc_ratio = $&rppd_ratio"
echo "int1_sampling_ktc_ratio = $&ktc_ratio"
let passed = 0
let passed = (rppd_ratio gt 0.9) * (rppd_ratio lt 1.1) * (ktc_ratio gt 0.965) * (ktc_ratio lt 1.02)
if passed eq 1
  echo "int1_noise_sampling_uv = $&sampling1"
  echo "int1_noise_integrating_uv = $&integrating1"
  echo "int1_noise_uv = $&total1"
  echo "int2_noise_sampling_uv = $&sampling2"
  echo "int2_noise_integrating_uv = $&integrating2"
  echo "int2_noise_uv = $&total2"
else
  echo "model_noise: a kT/C check failed, no figures"
end

* RUN STATISTICS (totalcputime prints the elapsed time of the whole deck)
rusage totalcputime
.endc

.end
