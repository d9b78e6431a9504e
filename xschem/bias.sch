v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MODE INVERTER} -1420 -640 0 0 0.4 0.4 {}
T {START-UP} -1060 -640 0 0 0.4 0.4 {}
T {CONSTANT-GM CORE} -720 -640 0 0 0.4 0.4 {}
T {NMOS REFERENCE AND LEGS} -120 -640 0 0 0.4 0.4 {}
T {PMOS REFERENCE AND LEGS} 760 -640 0 0 0.4 0.4 {}
T {The cascode lines get 1.5 times their current in fast mode, not twice.
Their weak diodes would otherwise take about 0.1 V of headroom from the units.} -120 -595 0 0 0.2 0.2 {}
T {BIAS LINE DECOUPLING} 1660 -640 0 0 0.4 0.4 {}
T {VCM DIVIDER} 3060 -640 0 0 0.4 0.4 {}
T {Half of the 40 pF goes to vdd, so vcm follows vdd/2 through a supply step.} 3060 -595 0 0 0.2 0.2 {}
C {iopin.sym} -1420 -520 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -1420 220 0 1 {name=p_vss lab=vss}
C {ipin.sym} -1420 -170 0 0 {name=p_fast lab=fast}
C {opin.sym} 4060 -460 0 0 {name=p_vbn lab=vbn}
C {opin.sym} 4060 -420 0 0 {name=p_vbnc lab=vbnc}
C {opin.sym} 4060 -380 0 0 {name=p_vbp lab=vbp}
C {opin.sym} 4060 -340 0 0 {name=p_vbpc lab=vbpc}
C {opin.sym} 4060 -140 0 0 {name=p_vcm lab=vcm}

N -1420 -520 3780 -520 {}
N -1420 220 3940 220 {}

N -1420 -170 -1280 -170 {}
N -1280 -240 -1280 -170 {}
N -1280 -170 -1280 -100 {}
N -1240 -520 -1240 -270 {}
N -1240 -270 -1240 -240 {}
N -1240 -210 -1240 -170 {}
N -1240 -170 -1240 -130 {}
N -1240 -100 -1240 -70 {}
N -1240 -70 -1240 220 {}
N -1240 -170 -1160 -170 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1260 -240 0 0 {name=MI1 w=1u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} -1260 -100 0 0 {name=MI2 w=0.5u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -1160 -170 0 1 {name=l1 lab=fastb}
T {static logic, small} -1220 -202 0 0 0.2 0.2 {}
T {static logic, small} -1220 -62 0 0 0.2 0.2 {}

N -1000 -520 -1000 -410 {}
N -1000 -410 -1000 -380 {}
N -1000 -350 -1000 -200 {}
N -1000 -200 -1000 -90 {}
N -1000 -60 -1000 -30 {}
N -1000 -30 -1000 220 {}
N -1000 -200 -880 -200 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1020 -380 0 0 {name=MS1 w=0.5u l=100u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} -1040 -380 0 0 {name=l2 lab=vss}
T {weak pull-up,
0.45 uA} -980 -342 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 -60 0 0 {name=MS2 w=2u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -1040 -60 0 0 {name=l3 lab=ncore}
T {overrides pull-up
once core runs} -980 -22 0 0 0.2 0.2 {}
C {lab_wire.sym} -920 -200 0 0 {name=l4 lab=start}

N -840 -290 -840 -230 {}
N -840 -200 -840 -170 {}
N -840 -170 -840 220 {}
N -840 -290 -600 -290 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -860 -200 0 0 {name=MS3 w=1u l=1u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {start-up device,
pulls pcore down} -820 -162 0 0 0.2 0.2 {}
C {lab_wire.sym} -680 -290 0 0 {name=l5 lab=pcore}

N -600 -520 -600 -410 {}
N -600 -410 -600 -380 {}
N -600 -350 -600 -330 {}
N -600 -330 -600 -290 {}
N -600 -290 -600 -190 {}
N -560 -380 -400 -380 {}
N -560 -380 -560 -330 {}
N -560 -330 -600 -330 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -580 -380 0 1 {name=MP1 w=6u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {long L against
supply pull} -620 -342 0 1 0.2 0.2 {}

N -600 -160 -660 -160 {}
N -560 -160 -400 -160 {}
N -600 -130 -600 -50 {}
N -600 10 -600 220 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -580 -160 0 1 {name=MN2 w=8u l=4u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -660 -160 0 0 {name=l6 lab=vss}
T {four MN1 fingers, K = 4} -620 -122 0 1 0.2 0.2 {}
C {lab_pin.sym} -600 -90 0 1 {name=l7 lab=rsource}
C {sg13g2_pr/rppd.sym} -600 -20 0 0 {name=R1 w=1u l=226u b=0 body=vss model=rppd spiceprefix=X m=1}
T {sets 2.5 uA core current} -585 30 0 0 0.2 0.2 {}

N -360 -520 -360 -410 {}
N -360 -410 -360 -380 {}
N -360 -350 -360 -270 {}
N -360 -270 -360 -210 {}
N -360 -210 -360 -190 {}
N -360 -270 -320 -270 {}
N -400 -160 -400 -210 {}
N -400 -210 -360 -210 {}
N -360 -160 -360 -130 {}
N -360 -130 -360 220 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -380 -380 0 0 {name=MP2 w=6u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {matches MP1} -340 -342 0 0 0.2 0.2 {}
C {lab_pin.sym} -320 -270 0 1 {name=l8 lab=ncore}
C {sg13g2_pr/sg13_hv_nmos.sym} -380 -160 0 0 {name=MN1 w=2u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {long L,
strong inversion} -340 -122 0 0 0.2 0.2 {}

N -80 -520 -80 -410 {}
N -80 -410 -80 -380 {}
N -80 -350 -80 -170 {}
N -40 -380 40 -380 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -60 -380 0 1 {name=MP3 w=12u l=4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_wire.sym} 20 -380 0 0 {name=l9 lab=pcore}
T {two MP1 fingers,
5 uA} -100 -342 0 1 0.2 0.2 {}

N 80 -520 80 -410 {}
N 80 -410 80 -380 {}
N 80 -350 80 -270 {}
N 80 -240 170 -240 {}
N 80 -210 80 -170 {}
N 80 -170 -80 -170 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -380 0 0 {name=MP5 w=12u l=4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
T {fast-mode extra
5 uA} 100 -342 0 0 0.2 0.2 {}
C {lab_pin.sym} 80 -310 0 0 {name=l10 lab=pfast1}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -240 0 0 {name=MP6 w=2u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 40 -240 0 0 {name=l11 lab=fastb}
C {lab_pin.sym} 170 -240 0 1 {name=l12 lab=vdd}
T {mode switch, deep triode} 100 -202 0 0 0.2 0.2 {}
C {lab_wire.sym} 20 -170 0 0 {name=l13 lab=vbn}

N -80 -170 -80 -130 {}
N -80 -100 -170 -100 {}
N -40 -100 360 -100 {}
N -80 -70 -80 10 {}
N -80 -170 -240 -170 {}
N -240 -170 -240 40 {}
N -240 40 -120 40 {}
N -80 40 -80 70 {}
N -80 70 -80 220 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -60 -100 0 1 {name=MN10 w=4u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -170 -100 0 0 {name=l14 lab=vss}
T {unit cascode
replica} -100 -62 0 1 0.2 0.2 {}
C {lab_pin.sym} -80 -30 0 1 {name=l15 lab=ntap}
C {sg13g2_pr/sg13_hv_nmos.sym} -100 40 0 0 {name=MN9 w=4u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {unit source
replica} -60 78 0 0 0.2 0.2 {}

N 400 -520 400 -410 {}
N 400 -410 400 -380 {}
N 400 -350 400 -170 {}
N 440 -380 520 -380 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -380 0 1 {name=MP4 w=12u l=4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_wire.sym} 500 -380 0 0 {name=l16 lab=pcore}
T {two MP1 fingers,
5 uA} 380 -342 0 1 0.2 0.2 {}

N 560 -520 560 -410 {}
N 560 -410 560 -380 {}
N 560 -350 560 -270 {}
N 560 -240 650 -240 {}
N 560 -210 560 -170 {}
N 560 -170 400 -170 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -380 0 0 {name=MP7 w=6u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {fast-mode extra
2.5 uA} 580 -342 0 0 0.2 0.2 {}
C {lab_pin.sym} 560 -310 0 0 {name=l17 lab=pfast2}
C {sg13g2_pr/sg13_hv_pmos.sym} 540 -240 0 0 {name=MP8 w=2u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 520 -240 0 0 {name=l18 lab=fastb}
C {lab_pin.sym} 650 -240 0 1 {name=l19 lab=vdd}
T {mode switch, deep triode} 580 -202 0 0 0.2 0.2 {}
C {lab_wire.sym} 500 -170 0 0 {name=l20 lab=vbnc}

N 400 -170 400 -150 {}
N 400 -150 400 -130 {}
N 360 -100 360 -150 {}
N 360 -150 400 -150 {}
N 400 -100 400 -70 {}
N 400 -70 400 220 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 380 -100 0 0 {name=MN11 w=1.6u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {weak diode,
0.12 V headroom} 420 -62 0 0 0.2 0.2 {}

N 900 -520 900 -410 {}
N 900 -410 900 -380 {}
N 900 -350 900 -270 {}
N 900 -170 740 -170 {}
N 740 -170 740 -380 {}
N 740 -380 860 -380 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -380 0 0 {name=MP9 w=12u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {unit source
replica} 920 -342 0 0 0.2 0.2 {}
C {lab_pin.sym} 900 -310 0 0 {name=l21 lab=ptap}

N 900 -240 810 -240 {}
N 940 -240 1260 -240 {}
N 900 -210 900 -170 {}
N 900 -170 900 10 {}
N 900 -170 1060 -170 {}
N 1060 -170 1060 -130 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 920 -240 0 1 {name=MP10 w=12u l=0.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 810 -240 0 0 {name=l22 lab=vdd}
T {unit cascode replica} 880 -202 0 1 0.2 0.2 {}
C {lab_wire.sym} 1000 -170 0 0 {name=l23 lab=vbp}

N 900 40 900 70 {}
N 900 70 900 220 {}
N 940 40 1020 40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 40 0 1 {name=MN3 w=4u l=4u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_wire.sym} 1000 40 0 0 {name=l24 lab=ncore}
T {two MN1 fingers,
5 uA} 880 78 0 1 0.2 0.2 {}

N 1060 -100 1150 -100 {}
N 1060 -70 1060 10 {}
N 1060 40 1060 70 {}
N 1060 70 1060 220 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 -100 0 0 {name=MN6 w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1020 -100 0 0 {name=l25 lab=fast}
C {lab_pin.sym} 1150 -100 0 1 {name=l26 lab=vss}
T {mode switch,
deep triode} 1080 -62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1060 -30 0 0 {name=l27 lab=nfast1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1040 40 0 0 {name=MN5 w=4u l=4u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
T {fast-mode extra
5 uA} 1080 78 0 0 0.2 0.2 {}

N 1300 -520 1300 -270 {}
N 1300 -270 1300 -240 {}
N 1260 -240 1260 -190 {}
N 1260 -190 1300 -190 {}
N 1300 -210 1300 -190 {}
N 1300 -190 1300 -170 {}
N 1300 -170 1300 10 {}
N 1300 -170 1460 -170 {}
N 1460 -170 1460 -130 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1280 -240 0 0 {name=MP11 w=5.4u l=4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {weak diode, 0.13 V headroom} 1320 -202 0 0 0.2 0.2 {}
C {lab_wire.sym} 1400 -170 0 0 {name=l28 lab=vbpc}

N 1300 40 1300 70 {}
N 1300 70 1300 220 {}
N 1340 40 1420 40 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1320 40 0 1 {name=MN4 w=4u l=4u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_wire.sym} 1400 40 0 0 {name=l29 lab=ncore}
T {two MN1 fingers,
5 uA} 1280 78 0 1 0.2 0.2 {}

N 1460 -100 1550 -100 {}
N 1460 -70 1460 10 {}
N 1460 40 1460 70 {}
N 1460 70 1460 220 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 -100 0 0 {name=MN8 w=1u l=0.5u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1420 -100 0 0 {name=l30 lab=fast}
C {lab_pin.sym} 1550 -100 0 1 {name=l31 lab=vss}
T {mode switch,
deep triode} 1480 -62 0 0 0.2 0.2 {}
C {lab_pin.sym} 1460 -30 0 0 {name=l32 lab=nfast2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1440 40 0 0 {name=MN7 w=2u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {fast-mode extra
2.5 uA} 1480 78 0 0 0.2 0.2 {}

N 1700 -170 1900 -170 {}
N 1760 -170 1760 -60 {}
N 1760 0 1760 220 {}
N 1900 -170 1900 -60 {}
N 1900 0 1900 220 {}
C {lab_pin.sym} 1700 -170 0 0 {name=l33 lab=vbn}
C {sg13g2_pr/cap_cmim.sym} 1760 -30 0 0 {name=CN1 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
T {4 pF against
gate kicks} 1775 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1900 -30 0 0 {name=CW1 C=10f model=cparasitic spiceprefix=X}
T {estimated
wire load} 1915 10 0 0 0.2 0.2 {}

N 2020 -170 2220 -170 {}
N 2080 -170 2080 -60 {}
N 2080 0 2080 220 {}
N 2220 -170 2220 -60 {}
N 2220 0 2220 220 {}
C {lab_pin.sym} 2020 -170 0 0 {name=l34 lab=vbnc}
C {sg13g2_pr/cap_cmim.sym} 2080 -30 0 0 {name=CN2 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
T {4 pF against
gate kicks} 2095 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2220 -30 0 0 {name=CW2 C=10f model=cparasitic spiceprefix=X}
T {estimated
wire load} 2235 10 0 0 0.2 0.2 {}

N 2340 -170 2540 -170 {}
N 2400 -520 2400 -340 {}
N 2400 -280 2400 -170 {}
N 2540 -170 2540 -60 {}
N 2540 0 2540 220 {}
C {lab_pin.sym} 2340 -170 0 0 {name=l35 lab=vbp}
C {sg13g2_pr/cap_cmim.sym} 2400 -310 2 1 {name=CP1 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
T {4 pF against
gate kicks} 2415 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2540 -30 0 0 {name=CW3 C=10f model=cparasitic spiceprefix=X}
T {estimated
wire load} 2555 10 0 0 0.2 0.2 {}

N 2660 -170 2860 -170 {}
N 2720 -520 2720 -340 {}
N 2720 -280 2720 -170 {}
N 2860 -170 2860 -60 {}
N 2860 0 2860 220 {}
C {lab_pin.sym} 2660 -170 0 0 {name=l36 lab=vbpc}
C {sg13g2_pr/cap_cmim.sym} 2720 -310 2 1 {name=CP2 w=51.6u l=51.6u model=cap_cmim spiceprefix=X m=1}
T {4 pF against
gate kicks} 2735 -255 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2860 -30 0 0 {name=CW4 C=10f model=cparasitic spiceprefix=X}
T {estimated
wire load} 2875 10 0 0 0.2 0.2 {}

N 3100 -520 3100 -490 {}
N 3100 -430 3100 -410 {}
N 3100 -350 3100 -330 {}
N 3100 -270 3100 -250 {}
N 3100 -190 3100 -140 {}
N 3100 -140 3100 -120 {}
N 3100 -60 3100 -40 {}
N 3100 20 3100 40 {}
N 3100 100 3100 120 {}
N 3100 180 3100 220 {}
C {sg13g2_pr/rppd.sym} 3100 -460 0 0 {name=RT1 w=0.5u l=320u b=0 body=vss model=rppd spiceprefix=X m=1}
T {164 kohm, 2.5 uA divider} 3070 -465 0 1 0.2 0.2 {}
C {lab_pin.sym} 3100 -420 0 0 {name=l37 lab=vt1}
C {sg13g2_pr/rppd.sym} 3100 -380 0 0 {name=RT2 w=0.5u l=320u b=0 body=vss model=rppd spiceprefix=X m=1}
T {164 kohm, matches RT1} 3070 -385 0 1 0.2 0.2 {}
C {lab_pin.sym} 3100 -340 0 0 {name=l38 lab=vt2}
C {sg13g2_pr/rppd.sym} 3100 -300 0 0 {name=RT3 w=0.5u l=320u b=0 body=vss model=rppd spiceprefix=X m=1}
T {164 kohm, matches RT1} 3070 -305 0 1 0.2 0.2 {}
C {lab_pin.sym} 3100 -260 0 0 {name=l39 lab=vt3}
C {sg13g2_pr/rppd.sym} 3100 -220 0 0 {name=RT4 w=0.5u l=320u b=0 body=vss model=rppd spiceprefix=X m=1}
T {164 kohm, matches RT1} 3070 -225 0 1 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3100 -90 0 0 {name=RB1 w=0.5u l=320u b=0 body=vss model=rppd spiceprefix=X m=1}
T {164 kohm, matches RT1} 3070 -95 0 1 0.2 0.2 {}
C {lab_pin.sym} 3100 -50 0 0 {name=l40 lab=vb1}
C {sg13g2_pr/rppd.sym} 3100 -10 0 0 {name=RB2 w=0.5u l=320u b=0 body=vss model=rppd spiceprefix=X m=1}
T {164 kohm, matches RT1} 3070 -15 0 1 0.2 0.2 {}
C {lab_pin.sym} 3100 30 0 0 {name=l41 lab=vb2}
C {sg13g2_pr/rppd.sym} 3100 70 0 0 {name=RB3 w=0.5u l=320u b=0 body=vss model=rppd spiceprefix=X m=1}
T {164 kohm, matches RT1} 3070 65 0 1 0.2 0.2 {}
C {lab_pin.sym} 3100 110 0 0 {name=l42 lab=vb3}
C {sg13g2_pr/rppd.sym} 3100 150 0 0 {name=RB4 w=0.5u l=320u b=0 body=vss model=rppd spiceprefix=X m=1}
T {164 kohm, matches RT1} 3070 145 0 1 0.2 0.2 {}

N 3100 -140 4060 -140 {}
N 3300 -520 3300 -360 {}
N 3300 -300 3300 -140 {}
N 3300 -140 3300 0 {}
N 3300 60 3300 220 {}
N 3460 -520 3460 -360 {}
N 3460 -300 3460 -140 {}
N 3460 -140 3460 0 {}
N 3460 60 3460 220 {}
N 3620 -520 3620 -360 {}
N 3620 -300 3620 -140 {}
N 3620 -140 3620 0 {}
N 3620 60 3620 220 {}
N 3780 -520 3780 -360 {}
N 3780 -300 3780 -140 {}
N 3780 -140 3780 0 {}
N 3780 60 3780 220 {}
N 3940 -140 3940 0 {}
N 3940 60 3940 220 {}
C {sg13g2_pr/cap_cmim.sym} 3300 -330 2 1 {name=CV5 w=57.7u l=57.7u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 3460 -330 2 1 {name=CV6 w=57.7u l=57.7u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 3620 -330 2 1 {name=CV7 w=57.7u l=57.7u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 3780 -330 2 1 {name=CV8 w=57.7u l=57.7u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 3300 30 0 0 {name=CV1 w=57.7u l=57.7u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 3460 30 0 0 {name=CV2 w=57.7u l=57.7u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 3620 30 0 0 {name=CV3 w=57.7u l=57.7u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} 3780 30 0 0 {name=CV4 w=57.7u l=57.7u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cpara.sym} 3940 30 0 0 {name=CW5 C=10f model=cparasitic spiceprefix=X}
T {5 pF unit} 3315 -290 0 0 0.2 0.2 {}
T {5 pF unit} 3475 -290 0 0 0.2 0.2 {}
T {5 pF unit} 3635 -290 0 0 0.2 0.2 {}
T {5 pF unit} 3795 -290 0 0 0.2 0.2 {}
T {5 pF unit} 3315 70 0 0 0.2 0.2 {}
T {5 pF unit} 3475 70 0 0 0.2 0.2 {}
T {5 pF unit} 3635 70 0 0 0.2 0.2 {}
T {5 pF unit} 3795 70 0 0 0.2 0.2 {}
T {estimated
wire load} 3955 70 0 0 0.2 0.2 {}
