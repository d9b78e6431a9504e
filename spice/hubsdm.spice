* Hubsdm modulator top level

.subckt hubsdm vdd vss inp inn refp refn clk fast bit

* BIAS AND COMMON MODE
xbias vdd vss fast vbn vbnc vbp vbpc vcm bias

* PHASES
xclock vdd vss clk bit p1 p1b p1d p1db p2 p2b p2d p2db ch chb dp dpb dn dnb cmp clock_generator

* LOOP FILTER
xint1 vdd vss inp inn refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ ch chb dp dpb dn dnb x2p x2n x1p x1n integrator1
xint2 vdd vss x1p x1n refp refn vcm vbn vbnc vbp vbpc fast p1 p1b p1d p1db p2 p2b p2d p2db
+ dp dpb dn dnb x2p x2n integrator2

* QUANTIZER
xquant vdd vss x2p x2n cmp bit quantizer

.ends hubsdm
