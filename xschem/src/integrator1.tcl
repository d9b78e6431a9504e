ports {vdd io} {vss io} {inp in} {inn in} {refp in} {refn in} {vcm in} {vbn in} {vbnc in} {vbp in} {vbpc in} {fast in} {p1 in} {p1b in} {p1d in} {p1db in} {p2 in} {p2b in} {p2d in} {p2db in} {ch in} {chb in} {dp in} {dpb in} {dn in} {dnb in} {x2p in} {x2n in} {outp out} {outn out}

# INPUT PAIR
nmos M1A folda gatea tail vss {w=48u l=1u ng=8} "gm 1 mS at 70 uA, low gds"
nmos M1B foldb gateb tail vss {w=48u l=1u ng=8} "gm 1 mS at 70 uA, low gds"

# TAIL
nmos M2 tail vbn vss vss {w=56u l=2u ng=14} "14 units, 140 uA fast"

# PMOS SOURCES
pmos M3A folda vbp vdd vdd {w=168u l=2u ng=14} "14 units, tail current per side"
pmos M3B foldb vbp vdd vdd {w=168u l=2u ng=14} "14 units, tail current per side"

# PMOS CASCODES
pmos M4A outp vbpc pcasa vdd {w=168u l=0.5u ng=14} "half density, headroom for M3"
pmos M4B outn vbpc pcasb vdd {w=168u l=0.5u ng=14} "half density, headroom for M3"

# NMOS CASCODES
nmos M5A outp vbnc ncasa vss {w=56u l=0.5u ng=14} "half density, headroom for M6"
nmos M5B outn vbnc ncasb vss {w=56u l=0.5u ng=14} "half density, headroom for M6"

# NMOS SINKS
nmos M6A sinka cmfb vss vss {w=28u l=2u ng=7} "7 units, set by CMFB"
nmos M6B sinkb cmfb vss vss {w=28u l=2u ng=7} "7 units, set by CMFB"

# INPUT CHOPPER
nmos MNCI1 sump ch gatea vss {w=1u l=0.45u ng=1} "small, equal on both sides"
pmos MPCI1 sump chb gatea vdd {w=1u l=0.45u ng=1} "small, equal on both sides"
nmos MNCI2 sumn ch gateb vss {w=1u l=0.45u ng=1} "small, equal on both sides"
pmos MPCI2 sumn chb gateb vdd {w=1u l=0.45u ng=1} "small, equal on both sides"
nmos MNCI3 sumn chb gatea vss {w=1u l=0.45u ng=1} "small, equal on both sides"
pmos MPCI3 sumn ch gatea vdd {w=1u l=0.45u ng=1} "small, equal on both sides"
nmos MNCI4 sump chb gateb vss {w=1u l=0.45u ng=1} "small, equal on both sides"
pmos MPCI4 sump ch gateb vdd {w=1u l=0.45u ng=1} "small, equal on both sides"

# FOLDING NODE CHOPPER
pmos MCF1 folda chb pcasa vdd {w=24u l=0.45u ng=4} "low drop at 70 uA, near vdd"
pmos MCF2 foldb chb pcasb vdd {w=24u l=0.45u ng=4} "low drop at 70 uA, near vdd"
pmos MCF3 folda ch pcasb vdd {w=24u l=0.45u ng=4} "low drop at 70 uA, near vdd"
pmos MCF4 foldb ch pcasa vdd {w=24u l=0.45u ng=4} "low drop at 70 uA, near vdd"

# SINK CHOPPER
nmos MCS1 sinka ch ncasa vss {w=8u l=0.45u ng=2} "low drop at 70 uA, near vss"
nmos MCS2 sinkb ch ncasb vss {w=8u l=0.45u ng=2} "low drop at 70 uA, near vss"
nmos MCS3 sinka chb ncasb vss {w=8u l=0.45u ng=2} "low drop at 70 uA, near vss"
nmos MCS4 sinkb chb ncasa vss {w=8u l=0.45u ng=2} "low drop at 70 uA, near vss"

# COMMON-MODE FEEDBACK
cmim CCP outp cmfb {w=10u l=10u} "150 fF, CM divider with sink gates"
cmim CRAP crapo crapg {w=5.7u l=5.7u} "50 fF, refreshed every phase"
nmos MNRAP1 outp p2 crapo vss {w=1u l=0.45u ng=1} "minimum, output swing"
pmos MPRAP1 outp p2b crapo vdd {w=2u l=0.45u ng=1} "minimum, output swing"
nmos MNRAP2 vcm p1 crapo vss {w=1u l=0.45u ng=1} "minimum, mid-rail"
pmos MPRAP2 vcm p1b crapo vdd {w=2u l=0.45u ng=1} "minimum, mid-rail"
nmos MRAP3 cmfb p2 crapg vss {w=1u l=0.45u ng=1} "minimum, low node"
nmos MRAP4 vbn p1 crapg vss {w=1u l=0.45u ng=1} "minimum, low node"
cmim CRBP crbpo crbpg {w=5.7u l=5.7u} "50 fF, refreshed every phase"
nmos MNRBP1 outp p1 crbpo vss {w=1u l=0.45u ng=1} "minimum, output swing"
pmos MPRBP1 outp p1b crbpo vdd {w=2u l=0.45u ng=1} "minimum, output swing"
nmos MNRBP2 vcm p2 crbpo vss {w=1u l=0.45u ng=1} "minimum, mid-rail"
pmos MPRBP2 vcm p2b crbpo vdd {w=2u l=0.45u ng=1} "minimum, mid-rail"
nmos MRBP3 cmfb p1 crbpg vss {w=1u l=0.45u ng=1} "minimum, low node"
nmos MRBP4 vbn p2 crbpg vss {w=1u l=0.45u ng=1} "minimum, low node"
cmim CCN outn cmfb {w=10u l=10u} "150 fF, CM divider with sink gates"
cmim CRAN crano crang {w=5.7u l=5.7u} "50 fF, refreshed every phase"
nmos MNRAN1 outn p2 crano vss {w=1u l=0.45u ng=1} "minimum, output swing"
pmos MPRAN1 outn p2b crano vdd {w=2u l=0.45u ng=1} "minimum, output swing"
nmos MNRAN2 vcm p1 crano vss {w=1u l=0.45u ng=1} "minimum, mid-rail"
pmos MPRAN2 vcm p1b crano vdd {w=2u l=0.45u ng=1} "minimum, mid-rail"
nmos MRAN3 cmfb p2 crang vss {w=1u l=0.45u ng=1} "minimum, low node"
nmos MRAN4 vbn p1 crang vss {w=1u l=0.45u ng=1} "minimum, low node"
cmim CRBN crbno crbng {w=5.7u l=5.7u} "50 fF, refreshed every phase"
nmos MNRBN1 outn p1 crbno vss {w=1u l=0.45u ng=1} "minimum, output swing"
pmos MPRBN1 outn p1b crbno vdd {w=2u l=0.45u ng=1} "minimum, output swing"
nmos MNRBN2 vcm p2 crbno vss {w=1u l=0.45u ng=1} "minimum, mid-rail"
pmos MPRBN2 vcm p2b crbno vdd {w=2u l=0.45u ng=1} "minimum, mid-rail"
nmos MRBN3 cmfb p1 crbng vss {w=1u l=0.45u ng=1} "minimum, low node"
nmos MRBN4 vbn p2 crbng vss {w=1u l=0.45u ng=1} "minimum, low node"

# SAMPLING CAPACITORS
cmim CSP1 topp botp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CSP2 topp botp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CSP3 topp botp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CSP4 topp botp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CSN1 topn botn {w=18.2u l=18.2u} "0.5 pF unit"
cmim CSN2 topn botn {w=18.2u l=18.2u} "0.5 pF unit"
cmim CSN3 topn botn {w=18.2u l=18.2u} "0.5 pF unit"
cmim CSN4 topn botn {w=18.2u l=18.2u} "0.5 pF unit"

# INTEGRATING CAPACITORS
cmim CIP1 sump outp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIP2 sump outp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIP3 sump outp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIP4 sump outp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIP5 sump outp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIP6 sump outp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIP7 sump outp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIP8 sump outp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIN1 sumn outn {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIN2 sumn outn {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIN3 sumn outn {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIN4 sumn outn {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIN5 sumn outn {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIN6 sumn outn {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIN7 sumn outn {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIN8 sumn outn {w=18.2u l=18.2u} "0.5 pF unit"

# COMPENSATION
cmim CK1 outp outn {w=12.85u l=12.85u} "0.25 pF each way, PM above switch zero"
cmim CK2 outn outp {w=12.85u l=12.85u} "0.25 pF each way, PM above switch zero"

# SAMPLING SWITCHES
nmos MNS1P inp p1d botp vss {w=4u l=0.45u ng=1} "bottom plate, 1 kohm source"
pmos MPS1P inp p1db botp vdd {w=8u l=0.45u ng=1} "bottom plate, 1 kohm source"
nmos MNS1N inn p1d botn vss {w=4u l=0.45u ng=1} "bottom plate, 1 kohm source"
pmos MPS1N inn p1db botn vdd {w=8u l=0.45u ng=1} "bottom plate, 1 kohm source"
nmos MNS2P vcm p1 topp vss {w=1u l=0.45u ng=1} "top plate, opens first"
pmos MPS2P vcm p1b topp vdd {w=1u l=0.45u ng=1} "top plate, opens first"
nmos MNS2N vcm p1 topn vss {w=1u l=0.45u ng=1} "top plate, opens first"
pmos MPS2N vcm p1b topn vdd {w=1u l=0.45u ng=1} "top plate, opens first"
nmos MNS3P topp p2 sump vss {w=1u l=0.45u ng=1} "in the loop, low resistance"
pmos MPS3P topp p2b sump vdd {w=1u l=0.45u ng=1} "in the loop, low resistance"
nmos MNS3N topn p2 sumn vss {w=1u l=0.45u ng=1} "in the loop, low resistance"
pmos MPS3N topn p2b sumn vdd {w=1u l=0.45u ng=1} "in the loop, low resistance"

# DAC SWITCHES
nmos MND1P refp dp botp vss {w=6u l=0.45u ng=1} "in the loop, weak PMOS at refp"
pmos MPD1P refp dpb botp vdd {w=18u l=0.45u ng=1} "in the loop, weak PMOS at refp"
nmos MND2P refn dn botp vss {w=6u l=0.45u ng=1} "in the loop, weak PMOS at refp"
pmos MPD2P refn dnb botp vdd {w=18u l=0.45u ng=1} "in the loop, weak PMOS at refp"
nmos MND1N refn dp botn vss {w=6u l=0.45u ng=1} "in the loop, weak PMOS at refp"
pmos MPD1N refn dpb botn vdd {w=18u l=0.45u ng=1} "in the loop, weak PMOS at refp"
nmos MND2N refp dn botn vss {w=6u l=0.45u ng=1} "in the loop, weak PMOS at refp"
pmos MPD2N refp dnb botn vdd {w=18u l=0.45u ng=1} "in the loop, weak PMOS at refp"

# MODE INVERTER
nmos MFN fastb fast vss vss {w=1u l=0.45u ng=1} "static, minimum"
pmos MFP fastb fast vdd vdd {w=2u l=0.45u ng=1} "static, minimum"

# RESONATOR
cmim CGP restopp resbotp {w=2.015u l=2.015u} "6.4 fF with perimeter, g = 0.0016"
cmim CGN restopn resbotn {w=2.015u l=2.015u} "6.4 fF with perimeter, g = 0.0016"
nmos MNG1P x2n fast resinp vss {w=1u l=0.45u ng=1} "static mode select"
pmos MPG1P x2n fastb resinp vdd {w=2u l=0.45u ng=1} "static mode select"
nmos MNG1N x2p fast resinn vss {w=1u l=0.45u ng=1} "static mode select"
pmos MPG1N x2p fastb resinn vdd {w=2u l=0.45u ng=1} "static mode select"
nmos MNG2P vcm fastb resinp vss {w=1u l=0.45u ng=1} "static mode select"
pmos MPG2P vcm fast resinp vdd {w=2u l=0.45u ng=1} "static mode select"
nmos MNG2N vcm fastb resinn vss {w=1u l=0.45u ng=1} "static mode select"
pmos MPG2N vcm fast resinn vdd {w=2u l=0.45u ng=1} "static mode select"
nmos MNG3P resinp p1d resbotp vss {w=0.5u l=0.45u ng=1} "small load on x2"
pmos MPG3P resinp p1db resbotp vdd {w=1u l=0.45u ng=1} "small load on x2"
nmos MNG3N resinn p1d resbotn vss {w=0.5u l=0.45u ng=1} "small load on x2"
pmos MPG3N resinn p1db resbotn vdd {w=1u l=0.45u ng=1} "small load on x2"
nmos MNG4P vcm p2d resbotp vss {w=0.5u l=0.45u ng=1} "small, 6.4 fF only"
pmos MPG4P vcm p2db resbotp vdd {w=1u l=0.45u ng=1} "small, 6.4 fF only"
nmos MNG4N vcm p2d resbotn vss {w=0.5u l=0.45u ng=1} "small, 6.4 fF only"
pmos MPG4N vcm p2db resbotn vdd {w=1u l=0.45u ng=1} "small, 6.4 fF only"
nmos MNG5P vcm p1 restopp vss {w=0.5u l=0.45u ng=1} "small, 6.4 fF only"
pmos MPG5P vcm p1b restopp vdd {w=1u l=0.45u ng=1} "small, 6.4 fF only"
nmos MNG5N vcm p1 restopn vss {w=0.5u l=0.45u ng=1} "small, 6.4 fF only"
pmos MPG5N vcm p1b restopn vdd {w=1u l=0.45u ng=1} "small, 6.4 fF only"
nmos MNG6P restopp p2 sump vss {w=0.5u l=0.45u ng=1} "small, 6.4 fF only"
pmos MPG6P restopp p2b sump vdd {w=1u l=0.45u ng=1} "small, 6.4 fF only"
nmos MNG6N restopn p2 sumn vss {w=0.5u l=0.45u ng=1} "small, 6.4 fF only"
pmos MPG6N restopn p2b sumn vdd {w=1u l=0.45u ng=1} "small, 6.4 fF only"

# WIRE LOADS
cpara CWSUMP sump vss 20f "estimated wire load"
cpara CWSUMN sumn vss 20f "estimated wire load"
cpara CWOUTP outp vss 30f "estimated wire load"
cpara CWOUTN outn vss 30f "estimated wire load"
cpara CWBOTP botp vss 15f "estimated wire load"
cpara CWBOTN botn vss 15f "estimated wire load"
cpara CWTOPP topp vss 10f "estimated wire load"
cpara CWTOPN topn vss 10f "estimated wire load"
