ports {vdd io} {vss io} {fast in} {vbn out} {vbnc out} {vbp out} {vbpc out} {vcm out}

# CONSTANT-GM CORE
nmos MN1 ncore ncore vss vss {w=2u l=4u ng=1} "long L, strong inversion"
nmos MN2 pcore ncore rsource vss {w=8u l=4u ng=4} "four MN1 fingers, K = 4"
rppd R1 rsource vss vss {w=1u l=226u b=0} "sets 2.5 uA core current"
pmos MP1 pcore pcore vdd vdd {w=6u l=4u ng=1} "long L against supply pull"
pmos MP2 ncore pcore vdd vdd {w=6u l=4u ng=1} "matches MP1"

# START-UP
pmos MS1 start vss vdd vdd {w=0.5u l=100u ng=1} "weak pull-up, 0.45 uA"
nmos MS2 start ncore vss vss {w=2u l=1u ng=1} "overrides pull-up once core runs"
nmos MS3 pcore start vss vss {w=1u l=1u ng=1} "start-up device, pulls pcore down"

# MODE INVERTER
pmos MI1 fastb fast vdd vdd {w=1u l=0.5u ng=1} "static logic, small"
nmos MI2 fastb fast vss vss {w=0.5u l=0.5u ng=1} "static logic, small"

# LEGS INTO THE NMOS REFERENCES
# The cascode lines get 1.5 times their current in fast mode, not twice. Their
# weak diodes would otherwise add about 0.1 V of headroom that the units lose.
pmos MP3 vbn pcore vdd vdd {w=12u l=4u ng=2} "two MP1 fingers, 5 uA"
pmos MP4 vbnc pcore vdd vdd {w=12u l=4u ng=2} "two MP1 fingers, 5 uA"
pmos MP5 pfast1 pcore vdd vdd {w=12u l=4u ng=2} "fast-mode extra 5 uA"
pmos MP6 vbn fastb pfast1 vdd {w=2u l=0.5u ng=1} "mode switch, deep triode"
pmos MP7 pfast2 pcore vdd vdd {w=6u l=4u ng=1} "fast-mode extra 2.5 uA"
pmos MP8 vbnc fastb pfast2 vdd {w=2u l=0.5u ng=1} "mode switch, deep triode"

# LEGS INTO THE PMOS REFERENCES
nmos MN3 vbp ncore vss vss {w=4u l=4u ng=2} "two MN1 fingers, 5 uA"
nmos MN4 vbpc ncore vss vss {w=4u l=4u ng=2} "two MN1 fingers, 5 uA"
nmos MN5 nfast1 ncore vss vss {w=4u l=4u ng=2} "fast-mode extra 5 uA"
nmos MN6 vbp fast nfast1 vss {w=1u l=0.5u ng=1} "mode switch, deep triode"
nmos MN7 nfast2 ncore vss vss {w=2u l=4u ng=1} "fast-mode extra 2.5 uA"
nmos MN8 vbpc fast nfast2 vss {w=1u l=0.5u ng=1} "mode switch, deep triode"

# NMOS REFERENCE
nmos MN9 ntap vbn vss vss {w=4u l=2u ng=1} "unit source replica"
nmos MN10 vbn vbnc ntap vss {w=4u l=0.5u ng=1} "unit cascode replica"
nmos MN11 vbnc vbnc vss vss {w=1.6u l=4u ng=1} "weak diode, 0.12 V headroom"

# PMOS REFERENCE
pmos MP9 ptap vbp vdd vdd {w=12u l=2u ng=1} "unit source replica"
pmos MP10 vbp vbpc ptap vdd {w=12u l=0.5u ng=1} "unit cascode replica"
pmos MP11 vbpc vbpc vdd vdd {w=5.4u l=4u ng=1} "weak diode, 0.13 V headroom"

# BIAS LINE DECOUPLING
cmim CN1 vbn vss {w=51.6u l=51.6u} "4 pF against gate kicks"
cmim CN2 vbnc vss {w=51.6u l=51.6u} "4 pF against gate kicks"
cmim CP1 vbp vdd {w=51.6u l=51.6u} "4 pF against gate kicks"
cmim CP2 vbpc vdd {w=51.6u l=51.6u} "4 pF against gate kicks"

# VCM DIVIDER
rppd RT1 vdd vt1 vss {w=0.5u l=320u b=0} "164 kohm, 2.5 uA divider"
rppd RT2 vt1 vt2 vss {w=0.5u l=320u b=0} "164 kohm, matches RT1"
rppd RT3 vt2 vt3 vss {w=0.5u l=320u b=0} "164 kohm, matches RT1"
rppd RT4 vt3 vcm vss {w=0.5u l=320u b=0} "164 kohm, matches RT1"
rppd RB1 vcm vb1 vss {w=0.5u l=320u b=0} "164 kohm, matches RT1"
rppd RB2 vb1 vb2 vss {w=0.5u l=320u b=0} "164 kohm, matches RT1"
rppd RB3 vb2 vb3 vss {w=0.5u l=320u b=0} "164 kohm, matches RT1"
rppd RB4 vb3 vss vss {w=0.5u l=320u b=0} "164 kohm, matches RT1"

# VCM DECOUPLING
# Half of the 40 pF goes to vdd, so vcm follows vdd/2 through a supply step.
cmim CV1 vcm vss {w=57.7u l=57.7u} "5 pF unit"
cmim CV2 vcm vss {w=57.7u l=57.7u} "5 pF unit"
cmim CV3 vcm vss {w=57.7u l=57.7u} "5 pF unit"
cmim CV4 vcm vss {w=57.7u l=57.7u} "5 pF unit"
cmim CV5 vcm vdd {w=57.7u l=57.7u} "5 pF unit"
cmim CV6 vcm vdd {w=57.7u l=57.7u} "5 pF unit"
cmim CV7 vcm vdd {w=57.7u l=57.7u} "5 pF unit"
cmim CV8 vcm vdd {w=57.7u l=57.7u} "5 pF unit"

# WIRE LOADS
cpara CW1 vbn vss 10f "estimated wire load"
cpara CW2 vbnc vss 10f "estimated wire load"
cpara CW3 vbp vss 10f "estimated wire load"
cpara CW4 vbpc vss 10f "estimated wire load"
cpara CW5 vcm vss 10f "estimated wire load"
