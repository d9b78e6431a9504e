ports {vdd io} {vss io} {inp in} {inn in} {refp in} {refn in} {vcm in} {vbn in} {vbnc in} {vbp in} {vbpc in} {fast in} {p1 in} {p1b in} {p1d in} {p1db in} {p2 in} {p2b in} {p2d in} {p2db in} {dp in} {dpb in} {dn in} {dnb in} {outp out} {outn out}

# INPUT PAIR
nmos M1A folda sump tail vss {w=12u l=0.5u ng=2} "gm 0.3 mS at 20 uA"
nmos M1B foldb sumn tail vss {w=12u l=0.5u ng=2} "gm 0.3 mS at 20 uA"

# TAIL
nmos M2 tail vbn vss vss {w=16u l=2u ng=4} "4 units, 40 uA fast"

# PMOS SOURCES
pmos M3A folda vbp vdd vdd {w=48u l=2u ng=4} "4 units, tail current per side"
pmos M3B foldb vbp vdd vdd {w=48u l=2u ng=4} "4 units, tail current per side"

# PMOS CASCODES
pmos M4A outp vbpc folda vdd {w=24u l=0.5u ng=2} "2 units for the 20 uA branch"
pmos M4B outn vbpc foldb vdd {w=24u l=0.5u ng=2} "2 units for the 20 uA branch"

# NMOS CASCODES
nmos M5A outp vbnc sinka vss {w=8u l=0.5u ng=2} "2 units for the 20 uA branch"
nmos M5B outn vbnc sinkb vss {w=8u l=0.5u ng=2} "2 units for the 20 uA branch"

# NMOS SINKS
nmos M6A sinka cmfb vss vss {w=8u l=2u ng=2} "2 units, set by CMFB"
nmos M6B sinkb cmfb vss vss {w=8u l=2u ng=2} "2 units, set by CMFB"

# COMMON-MODE FEEDBACK
cmim CCP outp cmfb {w=7.05u l=7.05u} "75 fF, CM divider with sink gates"
cmim CRAP crapo crapg {w=4.05u l=4.05u} "25 fF, refreshed every phase"
nmos MNRAP1 outp p2 crapo vss {w=1u l=0.45u ng=1} "minimum, output swing"
pmos MPRAP1 outp p2b crapo vdd {w=2u l=0.45u ng=1} "minimum, output swing"
nmos MNRAP2 vcm p1 crapo vss {w=1u l=0.45u ng=1} "minimum, mid-rail"
pmos MPRAP2 vcm p1b crapo vdd {w=2u l=0.45u ng=1} "minimum, mid-rail"
nmos MRAP3 cmfb p2 crapg vss {w=1u l=0.45u ng=1} "minimum, low node"
nmos MRAP4 vbn p1 crapg vss {w=1u l=0.45u ng=1} "minimum, low node"
cmim CRBP crbpo crbpg {w=4.05u l=4.05u} "25 fF, refreshed every phase"
nmos MNRBP1 outp p1 crbpo vss {w=1u l=0.45u ng=1} "minimum, output swing"
pmos MPRBP1 outp p1b crbpo vdd {w=2u l=0.45u ng=1} "minimum, output swing"
nmos MNRBP2 vcm p2 crbpo vss {w=1u l=0.45u ng=1} "minimum, mid-rail"
pmos MPRBP2 vcm p2b crbpo vdd {w=2u l=0.45u ng=1} "minimum, mid-rail"
nmos MRBP3 cmfb p1 crbpg vss {w=1u l=0.45u ng=1} "minimum, low node"
nmos MRBP4 vbn p2 crbpg vss {w=1u l=0.45u ng=1} "minimum, low node"
cmim CCN outn cmfb {w=7.05u l=7.05u} "75 fF, CM divider with sink gates"
cmim CRAN crano crang {w=4.05u l=4.05u} "25 fF, refreshed every phase"
nmos MNRAN1 outn p2 crano vss {w=1u l=0.45u ng=1} "minimum, output swing"
pmos MPRAN1 outn p2b crano vdd {w=2u l=0.45u ng=1} "minimum, output swing"
nmos MNRAN2 vcm p1 crano vss {w=1u l=0.45u ng=1} "minimum, mid-rail"
pmos MPRAN2 vcm p1b crano vdd {w=2u l=0.45u ng=1} "minimum, mid-rail"
nmos MRAN3 cmfb p2 crang vss {w=1u l=0.45u ng=1} "minimum, low node"
nmos MRAN4 vbn p1 crang vss {w=1u l=0.45u ng=1} "minimum, low node"
cmim CRBN crbno crbng {w=4.05u l=4.05u} "25 fF, refreshed every phase"
nmos MNRBN1 outn p1 crbno vss {w=1u l=0.45u ng=1} "minimum, output swing"
pmos MPRBN1 outn p1b crbno vdd {w=2u l=0.45u ng=1} "minimum, output swing"
nmos MNRBN2 vcm p2 crbno vss {w=1u l=0.45u ng=1} "minimum, mid-rail"
pmos MPRBN2 vcm p2b crbno vdd {w=2u l=0.45u ng=1} "minimum, mid-rail"
nmos MRBN3 cmfb p1 crbng vss {w=1u l=0.45u ng=1} "minimum, low node"
nmos MRBN4 vbn p2 crbng vss {w=1u l=0.45u ng=1} "minimum, low node"

# SAMPLING CAPACITORS
cmim CSP1 topp botp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CSN1 topn botn {w=18.2u l=18.2u} "0.5 pF unit"

# INTEGRATING CAPACITORS
cmim CIP1 sump outp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIP2 sump outp {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIN1 sumn outn {w=18.2u l=18.2u} "0.5 pF unit"
cmim CIN2 sumn outn {w=18.2u l=18.2u} "0.5 pF unit"

# SAMPLING SWITCHES
nmos MNS1P inp p1d botp vss {w=2u l=0.45u ng=1} "bottom plate, 1 kohm source"
pmos MPS1P inp p1db botp vdd {w=4u l=0.45u ng=1} "bottom plate, 1 kohm source"
nmos MNS1N inn p1d botn vss {w=2u l=0.45u ng=1} "bottom plate, 1 kohm source"
pmos MPS1N inn p1db botn vdd {w=4u l=0.45u ng=1} "bottom plate, 1 kohm source"
nmos MNS2P vcm p1 topp vss {w=1u l=0.45u ng=1} "top plate, opens first"
pmos MPS2P vcm p1b topp vdd {w=2u l=0.45u ng=1} "top plate, opens first"
nmos MNS2N vcm p1 topn vss {w=1u l=0.45u ng=1} "top plate, opens first"
pmos MPS2N vcm p1b topn vdd {w=2u l=0.45u ng=1} "top plate, opens first"
nmos MNS3P topp p2 sump vss {w=2u l=0.45u ng=1} "in the loop, low resistance"
pmos MPS3P topp p2b sump vdd {w=6u l=0.45u ng=1} "in the loop, low resistance"
nmos MNS3N topn p2 sumn vss {w=2u l=0.45u ng=1} "in the loop, low resistance"
pmos MPS3N topn p2b sumn vdd {w=6u l=0.45u ng=1} "in the loop, low resistance"

# DAC SWITCHES
nmos MND1P refp dp botp vss {w=3u l=0.45u ng=1} "in the loop, weak PMOS at refp"
pmos MPD1P refp dpb botp vdd {w=9u l=0.45u ng=1} "in the loop, weak PMOS at refp"
nmos MND2P refn dn botp vss {w=3u l=0.45u ng=1} "in the loop, weak PMOS at refp"
pmos MPD2P refn dnb botp vdd {w=9u l=0.45u ng=1} "in the loop, weak PMOS at refp"
nmos MND1N refn dp botn vss {w=3u l=0.45u ng=1} "in the loop, weak PMOS at refp"
pmos MPD1N refn dpb botn vdd {w=9u l=0.45u ng=1} "in the loop, weak PMOS at refp"
nmos MND2N refp dn botn vss {w=3u l=0.45u ng=1} "in the loop, weak PMOS at refp"
pmos MPD2N refp dnb botn vdd {w=9u l=0.45u ng=1} "in the loop, weak PMOS at refp"

# MODE INVERTER
nmos MFN fastb fast vss vss {w=1u l=0.45u ng=1} "static, minimum"
pmos MFP fastb fast vdd vdd {w=2u l=0.45u ng=1} "static, minimum"

# FAST-MODE DAC CAPACITORS
cmim CDP dactopp dacbotp {w=5.72u l=5.72u} "50 fF, DAC weight 0.55"
cmim CDN dactopn dacbotn {w=5.72u l=5.72u} "50 fF, DAC weight 0.55"
nmos MNE1 refp fast dacrefp vss {w=1u l=0.45u ng=1} "static mode select"
pmos MPE1 refp fastb dacrefp vdd {w=2u l=0.45u ng=1} "static mode select"
nmos MNE2 refn fast dacrefn vss {w=1u l=0.45u ng=1} "static mode select"
pmos MPE2 refn fastb dacrefn vdd {w=2u l=0.45u ng=1} "static mode select"
nmos MNE3 vcm fastb dacrefp vss {w=1u l=0.45u ng=1} "static mode select"
pmos MPE3 vcm fast dacrefp vdd {w=2u l=0.45u ng=1} "static mode select"
nmos MNE4 vcm fastb dacrefn vss {w=1u l=0.45u ng=1} "static mode select"
pmos MPE4 vcm fast dacrefn vdd {w=2u l=0.45u ng=1} "static mode select"
nmos MNE5P vcm p1d dacbotp vss {w=0.5u l=0.45u ng=1} "small, 50 fF only"
pmos MPE5P vcm p1db dacbotp vdd {w=1u l=0.45u ng=1} "small, 50 fF only"
nmos MNE5N vcm p1d dacbotn vss {w=0.5u l=0.45u ng=1} "small, 50 fF only"
pmos MPE5N vcm p1db dacbotn vdd {w=1u l=0.45u ng=1} "small, 50 fF only"
nmos MNE6P dacrefp dp dacbotp vss {w=0.5u l=0.45u ng=1} "small, 50 fF only"
pmos MPE6P dacrefp dpb dacbotp vdd {w=1u l=0.45u ng=1} "small, 50 fF only"
nmos MNE7P dacrefn dn dacbotp vss {w=0.5u l=0.45u ng=1} "small, 50 fF only"
pmos MPE7P dacrefn dnb dacbotp vdd {w=1u l=0.45u ng=1} "small, 50 fF only"
nmos MNE6N dacrefn dp dacbotn vss {w=0.5u l=0.45u ng=1} "small, 50 fF only"
pmos MPE6N dacrefn dpb dacbotn vdd {w=1u l=0.45u ng=1} "small, 50 fF only"
nmos MNE7N dacrefp dn dacbotn vss {w=0.5u l=0.45u ng=1} "small, 50 fF only"
pmos MPE7N dacrefp dnb dacbotn vdd {w=1u l=0.45u ng=1} "small, 50 fF only"
nmos MNE8P vcm p1 dactopp vss {w=0.5u l=0.45u ng=1} "small, 50 fF only"
pmos MPE8P vcm p1b dactopp vdd {w=1u l=0.45u ng=1} "small, 50 fF only"
nmos MNE8N vcm p1 dactopn vss {w=0.5u l=0.45u ng=1} "small, 50 fF only"
pmos MPE8N vcm p1b dactopn vdd {w=1u l=0.45u ng=1} "small, 50 fF only"
nmos MNE9P dactopp p2 sump vss {w=0.5u l=0.45u ng=1} "small, 50 fF only"
pmos MPE9P dactopp p2b sump vdd {w=1u l=0.45u ng=1} "small, 50 fF only"
nmos MNE9N dactopn p2 sumn vss {w=0.5u l=0.45u ng=1} "small, 50 fF only"
pmos MPE9N dactopn p2b sumn vdd {w=1u l=0.45u ng=1} "small, 50 fF only"

# WIRE LOADS
cpara CWSUMP sump vss 10f "estimated wire load"
cpara CWSUMN sumn vss 10f "estimated wire load"
cpara CWOUTP outp vss 20f "estimated wire load"
cpara CWOUTN outn vss 20f "estimated wire load"
cpara CWBOTP botp vss 10f "estimated wire load"
cpara CWBOTN botn vss 10f "estimated wire load"
