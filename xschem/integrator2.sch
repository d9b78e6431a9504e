v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -3300 -1300 0 0 {name=p_vdd lab=vdd}
C {iopin.sym} -3300 -1260 0 0 {name=p_vss lab=vss}
C {ipin.sym} -3300 -1100 0 0 {name=p_inp lab=inp}
C {ipin.sym} -3300 1100 0 0 {name=p_inn lab=inn}
C {ipin.sym} -3300 -380 0 0 {name=p_refp lab=refp}
C {ipin.sym} -3300 -340 0 0 {name=p_refn lab=refn}
C {ipin.sym} -3300 -300 0 0 {name=p_vcm lab=vcm}
C {ipin.sym} -3300 -260 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -3300 -220 0 0 {name=p_vbnc lab=vbnc}
C {ipin.sym} -3300 -180 0 0 {name=p_vbp lab=vbp}
C {ipin.sym} -3300 -140 0 0 {name=p_vbpc lab=vbpc}
C {ipin.sym} -3300 -100 0 0 {name=p_fast lab=fast}
C {ipin.sym} -3300 -60 0 0 {name=p_p1 lab=p1}
C {ipin.sym} -3300 -20 0 0 {name=p_p1b lab=p1b}
C {ipin.sym} -3300 20 0 0 {name=p_p1d lab=p1d}
C {ipin.sym} -3300 60 0 0 {name=p_p1db lab=p1db}
C {ipin.sym} -3300 100 0 0 {name=p_p2 lab=p2}
C {ipin.sym} -3300 140 0 0 {name=p_p2b lab=p2b}
C {ipin.sym} -3300 180 0 0 {name=p_p2d lab=p2d}
C {ipin.sym} -3300 220 0 0 {name=p_p2db lab=p2db}
C {ipin.sym} -3300 260 0 0 {name=p_dp lab=dp}
C {ipin.sym} -3300 300 0 0 {name=p_dpb lab=dpb}
C {ipin.sym} -3300 340 0 0 {name=p_dn lab=dn}
C {ipin.sym} -3300 380 0 0 {name=p_dnb lab=dnb}
C {opin.sym} 3300 -40 0 0 {name=p_outp lab=outp}
C {opin.sym} 3300 40 0 0 {name=p_outn lab=outn}

T {FOLDED-CASCODE OTA} -280 -400 0 0 0.4 0.4 {}
N -180 -300 300 -300 {}
N 300 -300 780 -300 {}
C {lab_pin.sym} -180 -300 0 0 {name=l_ota_1 lab=vdd}
N -180 300 300 300 {}
N 300 300 780 300 {}
C {lab_pin.sym} -180 300 0 0 {name=l_ota_2 lab=vss}

C {sg13g2_pr/sg13_hv_pmos.sym} -200 -220 0 0 {name=M3A w=48u l=2u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
N -180 -220 -180 -250 {}
N -180 -250 -180 -300 {}
C {lab_pin.sym} -220 -220 0 0 {name=l_ota_3 lab=vbp}
T {4 units, tail current per side} -290 -226 0 1 0.2 0.2 {}
N -180 -190 -180 -160 {}
N -180 -160 -180 -130 {}
N -180 -160 160 -160 {}
N 160 -160 160 -60 {}
C {lab_wire.sym} 0 -160 0 0 {name=l_ota_4 lab=folda}
C {sg13g2_pr/sg13_hv_pmos.sym} -200 -100 0 0 {name=M4A w=24u l=0.5u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
N -180 -100 -110 -100 {}
C {lab_pin.sym} -110 -100 2 0 {name=l_ota_5 lab=vdd}
C {lab_pin.sym} -220 -100 0 0 {name=l_ota_6 lab=vbpc}
T {2 units for the 20 uA branch} -290 -106 0 1 0.2 0.2 {}
N -180 -70 -180 -10 {}
N -180 -10 -180 50 {}
N -180 -10 -30 -10 {}
C {lab_wire.sym} -100 -10 0 0 {name=l_ota_7 lab=outp}
C {sg13g2_pr/cap_cpara.sym} -30 20 0 0 {name=CWOUTP C=20f model=cparasitic spiceprefix=X}
N -30 50 -30 70 {}
C {lab_pin.sym} -30 70 3 0 {name=l_ota_8 lab=vss}
T {estimated wire load} -15 42 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 80 0 0 {name=M5A w=8u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
N -180 80 -110 80 {}
C {lab_pin.sym} -110 80 2 0 {name=l_ota_9 lab=vss}
C {lab_pin.sym} -220 80 0 0 {name=l_ota_10 lab=vbnc}
T {2 units for the 20 uA branch} -290 74 0 1 0.2 0.2 {}
N -180 110 -180 140 {}
N -180 140 -180 170 {}
N -180 140 -120 140 {}
C {lab_pin.sym} -120 140 2 0 {name=l_ota_11 lab=sinka}
C {sg13g2_pr/sg13_hv_nmos.sym} -200 200 0 0 {name=M6A w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
N -180 200 -180 230 {}
N -180 230 -180 300 {}
C {lab_pin.sym} -220 200 0 0 {name=l_ota_12 lab=cmfb}
T {2 units, set by CMFB} -290 194 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 140 -30 0 0 {name=M1A w=12u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
N 160 -30 230 -30 {}
C {lab_pin.sym} 230 -30 2 0 {name=l_ota_13 lab=vss}
C {lab_pin.sym} 120 -30 0 0 {name=l_ota_14 lab=sump}
T {gm 0.3 mS at 20 uA} 170 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 -30 0 1 {name=M1B w=12u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
N 440 -30 370 -30 {}
C {lab_pin.sym} 370 -30 0 0 {name=l_ota_15 lab=vss}
C {lab_pin.sym} 480 -30 2 0 {name=l_ota_16 lab=sumn}
T {gm 0.3 mS at 20 uA} 430 -120 0 1 0.2 0.2 {}
N 160 0 160 60 {}
N 160 60 300 60 {}
N 300 60 440 60 {}
N 440 60 440 0 {}
N 300 60 300 110 {}
C {lab_wire.sym} 230 60 0 0 {name=l_ota_17 lab=tail}
C {sg13g2_pr/sg13_hv_nmos.sym} 280 140 0 0 {name=M2 w=16u l=2u ng=4 model=sg13_hv_nmos spiceprefix=X m=1}
N 300 140 300 170 {}
N 300 170 300 300 {}
C {lab_pin.sym} 260 140 0 0 {name=l_ota_18 lab=vbn}
T {4 units, 40 uA fast} 310 185 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_pmos.sym} 800 -220 0 1 {name=M3B w=48u l=2u ng=4 model=sg13_hv_pmos spiceprefix=X m=1}
N 780 -220 780 -250 {}
N 780 -250 780 -300 {}
C {lab_pin.sym} 820 -220 2 0 {name=l_ota_19 lab=vbp}
T {4 units, tail current per side} 890 -226 0 0 0.2 0.2 {}
N 780 -190 780 -160 {}
N 780 -160 780 -130 {}
N 780 -160 440 -160 {}
N 440 -160 440 -60 {}
C {lab_wire.sym} 600 -160 0 0 {name=l_ota_20 lab=foldb}
C {sg13g2_pr/sg13_hv_pmos.sym} 800 -100 0 1 {name=M4B w=24u l=0.5u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
N 780 -100 710 -100 {}
C {lab_pin.sym} 710 -100 0 0 {name=l_ota_21 lab=vdd}
C {lab_pin.sym} 820 -100 2 0 {name=l_ota_22 lab=vbpc}
T {2 units for the 20 uA branch} 890 -106 0 0 0.2 0.2 {}
N 780 -70 780 -10 {}
N 780 -10 780 50 {}
N 780 -10 630 -10 {}
C {lab_wire.sym} 720 -10 0 0 {name=l_ota_23 lab=outn}
C {sg13g2_pr/cap_cpara.sym} 630 20 0 1 {name=CWOUTN C=20f model=cparasitic spiceprefix=X}
N 630 50 630 70 {}
C {lab_pin.sym} 630 70 3 0 {name=l_ota_24 lab=vss}
T {estimated wire load} 615 42 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 80 0 1 {name=M5B w=8u l=0.5u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
N 780 80 710 80 {}
C {lab_pin.sym} 710 80 0 0 {name=l_ota_25 lab=vss}
C {lab_pin.sym} 820 80 2 0 {name=l_ota_26 lab=vbnc}
T {2 units for the 20 uA branch} 890 74 0 0 0.2 0.2 {}
N 780 110 780 140 {}
N 780 140 780 170 {}
N 780 140 720 140 {}
C {lab_pin.sym} 720 140 0 0 {name=l_ota_27 lab=sinkb}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 200 0 1 {name=M6B w=8u l=2u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
N 780 200 780 230 {}
N 780 230 780 300 {}
C {lab_pin.sym} 820 200 2 0 {name=l_ota_28 lab=cmfb}
T {2 units, set by CMFB} 890 194 0 0 0.2 0.2 {}

T {P INPUT BRANCH} -2800 -1190 0 0 0.4 0.4 {}
N -3300 -1100 -2680 -1100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2700 -1050 0 0 {name=MNS1P w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2480 -1050 2 1 {name=MPS1P w=4u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -2680 -1080 -2680 -1100 {}
N -2680 -1100 -2460 -1100 {}
N -2460 -1100 -2460 -1080 {}
N -2680 -1020 -2680 -1000 {}
N -2680 -1000 -2460 -1000 {}
N -2460 -1000 -2460 -1020 {}
N -2680 -1050 -2610 -1050 {}
C {lab_pin.sym} -2610 -1050 2 0 {name=l_s1p_1 lab=vss}
N -2460 -1050 -2390 -1050 {}
C {lab_pin.sym} -2390 -1050 2 0 {name=l_s1p_2 lab=vdd}
C {lab_pin.sym} -2720 -1050 0 0 {name=l_s1p_3 lab=p1d}
C {lab_pin.sym} -2500 -1050 0 0 {name=l_s1p_4 lab=p1db}
T {bottom plate, 1 kohm source} -2680 -990 0 0 0.2 0.2 {}

N -2460 -1000 -2420 -1000 {}
N -2420 -1000 -2230 -1000 {}
C {sg13g2_pr/cap_cpara.sym} -2420 -970 0 0 {name=CWBOTP C=10f model=cparasitic spiceprefix=X}
N -2420 -940 -2420 -920 {}
C {lab_pin.sym} -2420 -920 3 0 {name=l_cwbotp lab=vss}
T {estimated wire load} -2405 -945 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -2250 -1050 0 0 {name=MND1P w=3u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2030 -1050 2 1 {name=MPD1P w=9u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -2230 -1080 -2230 -1100 {}
N -2230 -1100 -2010 -1100 {}
N -2010 -1100 -2010 -1080 {}
N -2230 -1020 -2230 -1000 {}
N -2230 -1000 -2010 -1000 {}
N -2010 -1000 -2010 -1020 {}
N -2230 -1050 -2160 -1050 {}
C {lab_pin.sym} -2160 -1050 2 0 {name=l_d1p_1 lab=vss}
N -2010 -1050 -1940 -1050 {}
C {lab_pin.sym} -1940 -1050 2 0 {name=l_d1p_2 lab=vdd}
C {lab_pin.sym} -2270 -1050 0 0 {name=l_d1p_3 lab=dp}
C {lab_pin.sym} -2050 -1050 0 0 {name=l_d1p_4 lab=dpb}
N -2270 -1100 -2230 -1100 {}
C {lab_pin.sym} -2270 -1100 0 0 {name=l_d1p_5 lab=refp}
T {in the loop, weak PMOS at refp} -2230 -990 0 0 0.2 0.2 {}

N -2010 -1000 -1780 -1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1800 -1050 0 0 {name=MND2P w=3u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1580 -1050 2 1 {name=MPD2P w=9u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -1780 -1080 -1780 -1100 {}
N -1780 -1100 -1560 -1100 {}
N -1560 -1100 -1560 -1080 {}
N -1780 -1020 -1780 -1000 {}
N -1780 -1000 -1560 -1000 {}
N -1560 -1000 -1560 -1020 {}
N -1780 -1050 -1710 -1050 {}
C {lab_pin.sym} -1710 -1050 2 0 {name=l_d2p_1 lab=vss}
N -1560 -1050 -1490 -1050 {}
C {lab_pin.sym} -1490 -1050 2 0 {name=l_d2p_2 lab=vdd}
C {lab_pin.sym} -1820 -1050 0 0 {name=l_d2p_3 lab=dn}
C {lab_pin.sym} -1600 -1050 0 0 {name=l_d2p_4 lab=dnb}
N -1820 -1100 -1780 -1100 {}
C {lab_pin.sym} -1820 -1100 0 0 {name=l_d2p_5 lab=refn}
T {in the loop, weak PMOS at refp} -1780 -990 0 0 0.2 0.2 {}

N -1560 -1000 -1410 -1000 {}
C {lab_wire.sym} -1480 -1000 0 0 {name=l_botp lab=botp}
C {sg13g2_pr/cap_cmim.sym} -1380 -1000 1 0 {name=CSP1 w=18.2u l=18.2u model=cap_cmim spiceprefix=X m=1}
T {0.5 pF unit} -1500 -990 0 0 0.2 0.2 {}
N -1350 -1000 -1230 -1000 {}
C {lab_wire.sym} -1290 -1000 0 0 {name=l_topp lab=topp}

C {sg13g2_pr/sg13_hv_nmos.sym} -1250 -1050 0 0 {name=MNS2P w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1030 -1050 2 1 {name=MPS2P w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -1230 -1080 -1230 -1100 {}
N -1230 -1100 -1010 -1100 {}
N -1010 -1100 -1010 -1080 {}
N -1230 -1020 -1230 -1000 {}
N -1230 -1000 -1010 -1000 {}
N -1010 -1000 -1010 -1020 {}
N -1230 -1050 -1160 -1050 {}
C {lab_pin.sym} -1160 -1050 2 0 {name=l_s2p_1 lab=vss}
N -1010 -1050 -940 -1050 {}
C {lab_pin.sym} -940 -1050 2 0 {name=l_s2p_2 lab=vdd}
C {lab_pin.sym} -1270 -1050 0 0 {name=l_s2p_3 lab=p1}
C {lab_pin.sym} -1050 -1050 0 0 {name=l_s2p_4 lab=p1b}
N -1270 -1100 -1230 -1100 {}
C {lab_pin.sym} -1270 -1100 0 0 {name=l_s2p_5 lab=vcm}
T {top plate, opens first} -1230 -990 0 0 0.2 0.2 {}

N -1010 -1000 -880 -1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -950 0 0 {name=MNS3P w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 -950 2 1 {name=MPS3P w=6u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -880 -980 -880 -1000 {}
N -880 -1000 -660 -1000 {}
N -660 -1000 -660 -980 {}
N -880 -920 -880 -900 {}
N -880 -900 -660 -900 {}
N -660 -900 -660 -920 {}
N -880 -950 -810 -950 {}
C {lab_pin.sym} -810 -950 2 0 {name=l_s3p_1 lab=vss}
N -660 -950 -590 -950 {}
C {lab_pin.sym} -590 -950 2 0 {name=l_s3p_2 lab=vdd}
C {lab_pin.sym} -920 -950 0 0 {name=l_s3p_3 lab=p2}
C {lab_pin.sym} -700 -950 0 0 {name=l_s3p_4 lab=p2b}
T {in the loop, low resistance} -880 -890 0 0 0.2 0.2 {}

N -660 -900 -600 -900 {}
N -600 -900 -460 -900 {}
C {lab_wire.sym} -480 -900 0 0 {name=l_sump lab=sump}
C {sg13g2_pr/cap_cpara.sym} -600 -870 0 0 {name=CWSUMP C=10f model=cparasitic spiceprefix=X}
N -600 -840 -600 -820 {}
C {lab_pin.sym} -600 -820 3 0 {name=l_cwsump lab=vss}
T {estimated wire load} -585 -842 0 0 0.2 0.2 {}

T {INTEGRATING CAPACITORS} -760 -1340 0 0 0.3 0.3 {}
N -460 -900 -460 -1060 {}
N -460 -1060 -430 -1060 {}
N -460 -1060 -460 -1260 {}
N -460 -1260 -430 -1260 {}
C {sg13g2_pr/cap_cmim.sym} -400 -1260 3 1 {name=CIP1 w=18.2u l=18.2u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} -400 -1060 3 0 {name=CIP2 w=18.2u l=18.2u model=cap_cmim spiceprefix=X m=1}
T {0.5 pF unit} -470 -1266 0 1 0.2 0.2 {}
T {0.5 pF unit} -470 -1066 0 1 0.2 0.2 {}
N -370 -1260 -340 -1260 {}
N -340 -1260 -340 -1060 {}
N -370 -1060 -340 -1060 {}
N -340 -1060 -340 -1000 {}
N -340 -1000 -300 -1000 {}
C {lab_pin.sym} -300 -1000 2 0 {name=l_cip lab=outp}

T {FAST-MODE DAC} -2800 -850 0 0 0.4 0.4 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2700 -700 0 0 {name=MNE5P w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2480 -700 2 1 {name=MPE5P w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -2680 -730 -2680 -750 {}
N -2680 -750 -2460 -750 {}
N -2460 -750 -2460 -730 {}
N -2680 -670 -2680 -650 {}
N -2680 -650 -2460 -650 {}
N -2460 -650 -2460 -670 {}
N -2680 -700 -2610 -700 {}
C {lab_pin.sym} -2610 -700 2 0 {name=l_e5p_1 lab=vss}
N -2460 -700 -2390 -700 {}
C {lab_pin.sym} -2390 -700 2 0 {name=l_e5p_2 lab=vdd}
C {lab_pin.sym} -2720 -700 0 0 {name=l_e5p_3 lab=p1d}
C {lab_pin.sym} -2500 -700 0 0 {name=l_e5p_4 lab=p1db}
N -2720 -750 -2680 -750 {}
C {lab_pin.sym} -2720 -750 0 0 {name=l_e5p_5 lab=vcm}
T {small, 50 fF only} -2680 -640 0 0 0.2 0.2 {}

N -2460 -650 -2230 -650 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2250 -700 0 0 {name=MNE6P w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2030 -700 2 1 {name=MPE6P w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -2230 -730 -2230 -750 {}
N -2230 -750 -2010 -750 {}
N -2010 -750 -2010 -730 {}
N -2230 -670 -2230 -650 {}
N -2230 -650 -2010 -650 {}
N -2010 -650 -2010 -670 {}
N -2230 -700 -2160 -700 {}
C {lab_pin.sym} -2160 -700 2 0 {name=l_e6p_1 lab=vss}
N -2010 -700 -1940 -700 {}
C {lab_pin.sym} -1940 -700 2 0 {name=l_e6p_2 lab=vdd}
C {lab_pin.sym} -2270 -700 0 0 {name=l_e6p_3 lab=dp}
C {lab_pin.sym} -2050 -700 0 0 {name=l_e6p_4 lab=dpb}
N -2270 -750 -2230 -750 {}
C {lab_pin.sym} -2270 -750 0 0 {name=l_e6p_5 lab=dacrefp}
T {small, 50 fF only} -2230 -640 0 0 0.2 0.2 {}

N -2010 -650 -1780 -650 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1800 -700 0 0 {name=MNE7P w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1580 -700 2 1 {name=MPE7P w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -1780 -730 -1780 -750 {}
N -1780 -750 -1560 -750 {}
N -1560 -750 -1560 -730 {}
N -1780 -670 -1780 -650 {}
N -1780 -650 -1560 -650 {}
N -1560 -650 -1560 -670 {}
N -1780 -700 -1710 -700 {}
C {lab_pin.sym} -1710 -700 2 0 {name=l_e7p_1 lab=vss}
N -1560 -700 -1490 -700 {}
C {lab_pin.sym} -1490 -700 2 0 {name=l_e7p_2 lab=vdd}
C {lab_pin.sym} -1820 -700 0 0 {name=l_e7p_3 lab=dn}
C {lab_pin.sym} -1600 -700 0 0 {name=l_e7p_4 lab=dnb}
N -1820 -750 -1780 -750 {}
C {lab_pin.sym} -1820 -750 0 0 {name=l_e7p_5 lab=dacrefn}
T {small, 50 fF only} -1780 -640 0 0 0.2 0.2 {}

N -1560 -650 -1410 -650 {}
C {lab_wire.sym} -1480 -650 0 0 {name=l_dacbotp lab=dacbotp}
C {sg13g2_pr/cap_cmim.sym} -1380 -650 1 1 {name=CDP w=5.72u l=5.72u model=cap_cmim spiceprefix=X m=1}
T {50 fF, DAC weight 0.55} -1440 -770 0 0 0.2 0.2 {}
N -1350 -650 -1230 -650 {}
C {lab_wire.sym} -1290 -650 0 0 {name=l_dactopp lab=dactopp}

C {sg13g2_pr/sg13_hv_nmos.sym} -1250 -700 0 0 {name=MNE8P w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1030 -700 2 1 {name=MPE8P w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -1230 -730 -1230 -750 {}
N -1230 -750 -1010 -750 {}
N -1010 -750 -1010 -730 {}
N -1230 -670 -1230 -650 {}
N -1230 -650 -1010 -650 {}
N -1010 -650 -1010 -670 {}
N -1230 -700 -1160 -700 {}
C {lab_pin.sym} -1160 -700 2 0 {name=l_e8p_1 lab=vss}
N -1010 -700 -940 -700 {}
C {lab_pin.sym} -940 -700 2 0 {name=l_e8p_2 lab=vdd}
C {lab_pin.sym} -1270 -700 0 0 {name=l_e8p_3 lab=p1}
C {lab_pin.sym} -1050 -700 0 0 {name=l_e8p_4 lab=p1b}
N -1270 -750 -1230 -750 {}
C {lab_pin.sym} -1270 -750 0 0 {name=l_e8p_5 lab=vcm}
T {small, 50 fF only} -1230 -640 0 0 0.2 0.2 {}

N -1010 -650 -880 -650 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -600 0 0 {name=MNE9P w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 -600 2 1 {name=MPE9P w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -880 -630 -880 -650 {}
N -880 -650 -660 -650 {}
N -660 -650 -660 -630 {}
N -880 -570 -880 -550 {}
N -880 -550 -660 -550 {}
N -660 -550 -660 -570 {}
N -880 -600 -810 -600 {}
C {lab_pin.sym} -810 -600 2 0 {name=l_e9p_1 lab=vss}
N -660 -600 -590 -600 {}
C {lab_pin.sym} -590 -600 2 0 {name=l_e9p_2 lab=vdd}
C {lab_pin.sym} -920 -600 0 0 {name=l_e9p_3 lab=p2}
C {lab_pin.sym} -700 -600 0 0 {name=l_e9p_4 lab=p2b}
T {small, 50 fF only} -880 -540 0 0 0.2 0.2 {}
N -660 -550 -460 -550 {}
N -460 -550 -460 -900 {}

T {MODE SELECT} -2800 -230 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -2700 -60 0 0 {name=MFP w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -2680 -60 -2680 -90 {}
N -2680 -90 -2680 -120 {}
C {lab_pin.sym} -2680 -120 1 0 {name=l_inv_1 lab=vdd}
C {sg13g2_pr/sg13_hv_nmos.sym} -2700 60 0 0 {name=MFN w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N -2680 60 -2680 90 {}
N -2680 90 -2680 120 {}
C {lab_pin.sym} -2680 120 3 0 {name=l_inv_2 lab=vss}
N -2680 -30 -2680 0 {}
N -2680 0 -2680 30 {}
N -2680 0 -2580 0 {}
C {lab_pin.sym} -2580 0 2 0 {name=l_inv_3 lab=fastb}
N -2720 -60 -2760 -60 {}
N -2760 -60 -2760 0 {}
N -2760 0 -2760 60 {}
N -2760 60 -2720 60 {}
N -2760 0 -2800 0 {}
C {lab_pin.sym} -2800 0 0 0 {name=l_inv_4 lab=fast}
T {static, minimum} -2660 135 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -2300 -100 0 0 {name=MNE1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2080 -100 2 1 {name=MPE1 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -2280 -130 -2280 -150 {}
N -2280 -150 -2060 -150 {}
N -2060 -150 -2060 -130 {}
N -2280 -70 -2280 -50 {}
N -2280 -50 -2060 -50 {}
N -2060 -50 -2060 -70 {}
N -2280 -100 -2210 -100 {}
C {lab_pin.sym} -2210 -100 2 0 {name=l_e1_1 lab=vss}
N -2060 -100 -1990 -100 {}
C {lab_pin.sym} -1990 -100 2 0 {name=l_e1_2 lab=vdd}
C {lab_pin.sym} -2320 -100 0 0 {name=l_e1_3 lab=fast}
C {lab_pin.sym} -2100 -100 0 0 {name=l_e1_4 lab=fastb}
N -2320 -150 -2280 -150 {}
C {lab_pin.sym} -2320 -150 0 0 {name=l_e1_5 lab=refp}
T {static mode select} -2280 -40 0 0 0.2 0.2 {}

N -2060 -50 -1830 -50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1850 -100 0 0 {name=MNE3 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1630 -100 2 1 {name=MPE3 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -1830 -130 -1830 -150 {}
N -1830 -150 -1610 -150 {}
N -1610 -150 -1610 -130 {}
N -1830 -70 -1830 -50 {}
N -1830 -50 -1610 -50 {}
N -1610 -50 -1610 -70 {}
N -1830 -100 -1760 -100 {}
C {lab_pin.sym} -1760 -100 2 0 {name=l_e3_1 lab=vss}
N -1610 -100 -1540 -100 {}
C {lab_pin.sym} -1540 -100 2 0 {name=l_e3_2 lab=vdd}
C {lab_pin.sym} -1870 -100 0 0 {name=l_e3_3 lab=fastb}
C {lab_pin.sym} -1650 -100 0 0 {name=l_e3_4 lab=fast}
N -1870 -150 -1830 -150 {}
C {lab_pin.sym} -1870 -150 0 0 {name=l_e3_5 lab=vcm}
T {static mode select} -1830 -40 0 0 0.2 0.2 {}
N -1610 -50 -1480 -50 {}
C {lab_pin.sym} -1480 -50 2 0 {name=l_dacrefp lab=dacrefp}

C {sg13g2_pr/sg13_hv_nmos.sym} -2300 100 2 1 {name=MNE2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2080 100 0 0 {name=MPE2 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -2280 70 -2280 50 {}
N -2280 50 -2060 50 {}
N -2060 50 -2060 70 {}
N -2280 130 -2280 150 {}
N -2280 150 -2060 150 {}
N -2060 150 -2060 130 {}
N -2280 100 -2210 100 {}
C {lab_pin.sym} -2210 100 2 0 {name=l_e2_1 lab=vss}
N -2060 100 -1990 100 {}
C {lab_pin.sym} -1990 100 2 0 {name=l_e2_2 lab=vdd}
C {lab_pin.sym} -2320 100 0 0 {name=l_e2_3 lab=fast}
C {lab_pin.sym} -2100 100 0 0 {name=l_e2_4 lab=fastb}
N -2320 150 -2280 150 {}
C {lab_pin.sym} -2320 150 0 0 {name=l_e2_5 lab=refn}
T {static mode select} -2280 160 0 0 0.2 0.2 {}

N -2060 50 -1830 50 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1850 100 2 1 {name=MNE4 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1630 100 0 0 {name=MPE4 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -1830 70 -1830 50 {}
N -1830 50 -1610 50 {}
N -1610 50 -1610 70 {}
N -1830 130 -1830 150 {}
N -1830 150 -1610 150 {}
N -1610 150 -1610 130 {}
N -1830 100 -1760 100 {}
C {lab_pin.sym} -1760 100 2 0 {name=l_e4_1 lab=vss}
N -1610 100 -1540 100 {}
C {lab_pin.sym} -1540 100 2 0 {name=l_e4_2 lab=vdd}
C {lab_pin.sym} -1870 100 0 0 {name=l_e4_3 lab=fastb}
C {lab_pin.sym} -1650 100 0 0 {name=l_e4_4 lab=fast}
N -1870 150 -1830 150 {}
C {lab_pin.sym} -1870 150 0 0 {name=l_e4_5 lab=vcm}
T {static mode select} -1830 160 0 0 0.2 0.2 {}
N -1610 50 -1480 50 {}
C {lab_pin.sym} -1480 50 2 0 {name=l_dacrefn lab=dacrefn}

C {sg13g2_pr/sg13_hv_nmos.sym} -2700 700 2 1 {name=MNE5N w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2480 700 0 0 {name=MPE5N w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -2680 670 -2680 650 {}
N -2680 650 -2460 650 {}
N -2460 650 -2460 670 {}
N -2680 730 -2680 750 {}
N -2680 750 -2460 750 {}
N -2460 750 -2460 730 {}
N -2680 700 -2610 700 {}
C {lab_pin.sym} -2610 700 2 0 {name=l_e5n_1 lab=vss}
N -2460 700 -2390 700 {}
C {lab_pin.sym} -2390 700 2 0 {name=l_e5n_2 lab=vdd}
C {lab_pin.sym} -2720 700 0 0 {name=l_e5n_3 lab=p1d}
C {lab_pin.sym} -2500 700 0 0 {name=l_e5n_4 lab=p1db}
N -2720 750 -2680 750 {}
C {lab_pin.sym} -2720 750 0 0 {name=l_e5n_5 lab=vcm}
T {small, 50 fF only} -2680 760 0 0 0.2 0.2 {}

N -2460 650 -2230 650 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2250 700 2 1 {name=MNE6N w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2030 700 0 0 {name=MPE6N w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -2230 670 -2230 650 {}
N -2230 650 -2010 650 {}
N -2010 650 -2010 670 {}
N -2230 730 -2230 750 {}
N -2230 750 -2010 750 {}
N -2010 750 -2010 730 {}
N -2230 700 -2160 700 {}
C {lab_pin.sym} -2160 700 2 0 {name=l_e6n_1 lab=vss}
N -2010 700 -1940 700 {}
C {lab_pin.sym} -1940 700 2 0 {name=l_e6n_2 lab=vdd}
C {lab_pin.sym} -2270 700 0 0 {name=l_e6n_3 lab=dp}
C {lab_pin.sym} -2050 700 0 0 {name=l_e6n_4 lab=dpb}
N -2270 750 -2230 750 {}
C {lab_pin.sym} -2270 750 0 0 {name=l_e6n_5 lab=dacrefn}
T {small, 50 fF only} -2230 760 0 0 0.2 0.2 {}

N -2010 650 -1780 650 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1800 700 2 1 {name=MNE7N w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1580 700 0 0 {name=MPE7N w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -1780 670 -1780 650 {}
N -1780 650 -1560 650 {}
N -1560 650 -1560 670 {}
N -1780 730 -1780 750 {}
N -1780 750 -1560 750 {}
N -1560 750 -1560 730 {}
N -1780 700 -1710 700 {}
C {lab_pin.sym} -1710 700 2 0 {name=l_e7n_1 lab=vss}
N -1560 700 -1490 700 {}
C {lab_pin.sym} -1490 700 2 0 {name=l_e7n_2 lab=vdd}
C {lab_pin.sym} -1820 700 0 0 {name=l_e7n_3 lab=dn}
C {lab_pin.sym} -1600 700 0 0 {name=l_e7n_4 lab=dnb}
N -1820 750 -1780 750 {}
C {lab_pin.sym} -1820 750 0 0 {name=l_e7n_5 lab=dacrefp}
T {small, 50 fF only} -1780 760 0 0 0.2 0.2 {}

N -1560 650 -1410 650 {}
C {lab_wire.sym} -1480 650 0 0 {name=l_dacbotn lab=dacbotn}
C {sg13g2_pr/cap_cmim.sym} -1380 650 1 0 {name=CDN w=5.72u l=5.72u model=cap_cmim spiceprefix=X m=1}
T {50 fF, DAC weight 0.55} -1440 750 0 0 0.2 0.2 {}
N -1350 650 -1230 650 {}
C {lab_wire.sym} -1290 650 0 0 {name=l_dactopn lab=dactopn}

C {sg13g2_pr/sg13_hv_nmos.sym} -1250 700 2 1 {name=MNE8N w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1030 700 0 0 {name=MPE8N w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -1230 670 -1230 650 {}
N -1230 650 -1010 650 {}
N -1010 650 -1010 670 {}
N -1230 730 -1230 750 {}
N -1230 750 -1010 750 {}
N -1010 750 -1010 730 {}
N -1230 700 -1160 700 {}
C {lab_pin.sym} -1160 700 2 0 {name=l_e8n_1 lab=vss}
N -1010 700 -940 700 {}
C {lab_pin.sym} -940 700 2 0 {name=l_e8n_2 lab=vdd}
C {lab_pin.sym} -1270 700 0 0 {name=l_e8n_3 lab=p1}
C {lab_pin.sym} -1050 700 0 0 {name=l_e8n_4 lab=p1b}
N -1270 750 -1230 750 {}
C {lab_pin.sym} -1270 750 0 0 {name=l_e8n_5 lab=vcm}
T {small, 50 fF only} -1230 760 0 0 0.2 0.2 {}

N -1010 650 -880 650 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 600 2 1 {name=MNE9N w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 600 0 0 {name=MPE9N w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -880 570 -880 550 {}
N -880 550 -660 550 {}
N -660 550 -660 570 {}
N -880 630 -880 650 {}
N -880 650 -660 650 {}
N -660 650 -660 630 {}
N -880 600 -810 600 {}
C {lab_pin.sym} -810 600 2 0 {name=l_e9n_1 lab=vss}
N -660 600 -590 600 {}
C {lab_pin.sym} -590 600 2 0 {name=l_e9n_2 lab=vdd}
C {lab_pin.sym} -920 600 0 0 {name=l_e9n_3 lab=p2}
C {lab_pin.sym} -700 600 0 0 {name=l_e9n_4 lab=p2b}
T {small, 50 fF only} -880 660 0 0 0.2 0.2 {}
N -660 550 -460 550 {}
N -460 550 -460 900 {}

T {N INPUT BRANCH} -2800 1170 0 0 0.4 0.4 {}
N -3300 1100 -2680 1100 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -2700 1050 2 1 {name=MNS1N w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2480 1050 0 0 {name=MPS1N w=4u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -2680 1020 -2680 1000 {}
N -2680 1000 -2460 1000 {}
N -2460 1000 -2460 1020 {}
N -2680 1080 -2680 1100 {}
N -2680 1100 -2460 1100 {}
N -2460 1100 -2460 1080 {}
N -2680 1050 -2610 1050 {}
C {lab_pin.sym} -2610 1050 2 0 {name=l_s1n_1 lab=vss}
N -2460 1050 -2390 1050 {}
C {lab_pin.sym} -2390 1050 2 0 {name=l_s1n_2 lab=vdd}
C {lab_pin.sym} -2720 1050 0 0 {name=l_s1n_3 lab=p1d}
C {lab_pin.sym} -2500 1050 0 0 {name=l_s1n_4 lab=p1db}
T {bottom plate, 1 kohm source} -2680 1110 0 0 0.2 0.2 {}

N -2460 1000 -2420 1000 {}
N -2420 1000 -2230 1000 {}
C {sg13g2_pr/cap_cpara.sym} -2420 970 2 1 {name=CWBOTN C=10f model=cparasitic spiceprefix=X}
N -2420 940 -2420 920 {}
C {lab_pin.sym} -2420 920 1 0 {name=l_cwbotn lab=vss}
T {estimated wire load} -2405 925 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} -2250 1050 2 1 {name=MND1N w=3u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -2030 1050 0 0 {name=MPD1N w=9u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -2230 1020 -2230 1000 {}
N -2230 1000 -2010 1000 {}
N -2010 1000 -2010 1020 {}
N -2230 1080 -2230 1100 {}
N -2230 1100 -2010 1100 {}
N -2010 1100 -2010 1080 {}
N -2230 1050 -2160 1050 {}
C {lab_pin.sym} -2160 1050 2 0 {name=l_d1n_1 lab=vss}
N -2010 1050 -1940 1050 {}
C {lab_pin.sym} -1940 1050 2 0 {name=l_d1n_2 lab=vdd}
C {lab_pin.sym} -2270 1050 0 0 {name=l_d1n_3 lab=dp}
C {lab_pin.sym} -2050 1050 0 0 {name=l_d1n_4 lab=dpb}
N -2270 1100 -2230 1100 {}
C {lab_pin.sym} -2270 1100 0 0 {name=l_d1n_5 lab=refn}
T {in the loop, weak PMOS at refp} -2230 1110 0 0 0.2 0.2 {}

N -2010 1000 -1780 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -1800 1050 2 1 {name=MND2N w=3u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1580 1050 0 0 {name=MPD2N w=9u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -1780 1020 -1780 1000 {}
N -1780 1000 -1560 1000 {}
N -1560 1000 -1560 1020 {}
N -1780 1080 -1780 1100 {}
N -1780 1100 -1560 1100 {}
N -1560 1100 -1560 1080 {}
N -1780 1050 -1710 1050 {}
C {lab_pin.sym} -1710 1050 2 0 {name=l_d2n_1 lab=vss}
N -1560 1050 -1490 1050 {}
C {lab_pin.sym} -1490 1050 2 0 {name=l_d2n_2 lab=vdd}
C {lab_pin.sym} -1820 1050 0 0 {name=l_d2n_3 lab=dn}
C {lab_pin.sym} -1600 1050 0 0 {name=l_d2n_4 lab=dnb}
N -1820 1100 -1780 1100 {}
C {lab_pin.sym} -1820 1100 0 0 {name=l_d2n_5 lab=refp}
T {in the loop, weak PMOS at refp} -1780 1110 0 0 0.2 0.2 {}

N -1560 1000 -1410 1000 {}
C {lab_wire.sym} -1480 1000 0 0 {name=l_botn lab=botn}
C {sg13g2_pr/cap_cmim.sym} -1380 1000 1 1 {name=CSN1 w=18.2u l=18.2u model=cap_cmim spiceprefix=X m=1}
T {0.5 pF unit} -1500 1010 0 0 0.2 0.2 {}
N -1350 1000 -1230 1000 {}
C {lab_wire.sym} -1290 1000 0 0 {name=l_topn lab=topn}

C {sg13g2_pr/sg13_hv_nmos.sym} -1250 1050 2 1 {name=MNS2N w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -1030 1050 0 0 {name=MPS2N w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -1230 1020 -1230 1000 {}
N -1230 1000 -1010 1000 {}
N -1010 1000 -1010 1020 {}
N -1230 1080 -1230 1100 {}
N -1230 1100 -1010 1100 {}
N -1010 1100 -1010 1080 {}
N -1230 1050 -1160 1050 {}
C {lab_pin.sym} -1160 1050 2 0 {name=l_s2n_1 lab=vss}
N -1010 1050 -940 1050 {}
C {lab_pin.sym} -940 1050 2 0 {name=l_s2n_2 lab=vdd}
C {lab_pin.sym} -1270 1050 0 0 {name=l_s2n_3 lab=p1}
C {lab_pin.sym} -1050 1050 0 0 {name=l_s2n_4 lab=p1b}
N -1270 1100 -1230 1100 {}
C {lab_pin.sym} -1270 1100 0 0 {name=l_s2n_5 lab=vcm}
T {top plate, opens first} -1230 1110 0 0 0.2 0.2 {}

N -1010 1000 -880 1000 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 950 2 1 {name=MNS3N w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} -680 950 0 0 {name=MPS3N w=6u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N -880 920 -880 900 {}
N -880 900 -660 900 {}
N -660 900 -660 920 {}
N -880 980 -880 1000 {}
N -880 1000 -660 1000 {}
N -660 1000 -660 980 {}
N -880 950 -810 950 {}
C {lab_pin.sym} -810 950 2 0 {name=l_s3n_1 lab=vss}
N -660 950 -590 950 {}
C {lab_pin.sym} -590 950 2 0 {name=l_s3n_2 lab=vdd}
C {lab_pin.sym} -920 950 0 0 {name=l_s3n_3 lab=p2}
C {lab_pin.sym} -700 950 0 0 {name=l_s3n_4 lab=p2b}
T {in the loop, low resistance} -880 1010 0 0 0.2 0.2 {}

N -660 900 -600 900 {}
N -600 900 -460 900 {}
C {lab_wire.sym} -480 900 0 0 {name=l_sumn lab=sumn}
C {sg13g2_pr/cap_cpara.sym} -600 870 2 1 {name=CWSUMN C=10f model=cparasitic spiceprefix=X}
N -600 840 -600 820 {}
C {lab_pin.sym} -600 820 1 0 {name=l_cwsumn lab=vss}
T {estimated wire load} -585 815 0 0 0.2 0.2 {}

T {INTEGRATING CAPACITORS} -760 1320 0 0 0.3 0.3 {}
N -460 900 -460 1060 {}
N -460 1060 -430 1060 {}
N -460 1060 -460 1260 {}
N -460 1260 -430 1260 {}
C {sg13g2_pr/cap_cmim.sym} -400 1260 3 0 {name=CIN1 w=18.2u l=18.2u model=cap_cmim spiceprefix=X m=1}
C {sg13g2_pr/cap_cmim.sym} -400 1060 3 1 {name=CIN2 w=18.2u l=18.2u model=cap_cmim spiceprefix=X m=1}
T {0.5 pF unit} -470 1254 0 1 0.2 0.2 {}
T {0.5 pF unit} -470 1054 0 1 0.2 0.2 {}
N -370 1260 -340 1260 {}
N -340 1260 -340 1060 {}
N -370 1060 -340 1060 {}
N -340 1060 -340 1000 {}
N -340 1000 -300 1000 {}
C {lab_pin.sym} -300 1000 2 0 {name=l_cin lab=outn}

T {COMMON-MODE FEEDBACK} 1250 -560 0 0 0.4 0.4 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -60 0 1 {name=CCP w=7.05u l=7.05u model=cap_cmim spiceprefix=X m=1}
N 1400 -90 1400 -110 {}
C {lab_pin.sym} 1400 -110 1 0 {name=l_ccp lab=outp}
N 1400 -30 1400 0 {}
C {sg13g2_pr/cap_cmim.sym} 1400 60 2 0 {name=CCN w=7.05u l=7.05u model=cap_cmim spiceprefix=X m=1}
N 1400 90 1400 110 {}
C {lab_pin.sym} 1400 110 3 0 {name=l_ccn lab=outn}
N 1400 30 1400 0 {}
N 1400 0 1500 0 {}
C {lab_pin.sym} 1500 0 2 0 {name=l_cmfb lab=cmfb}
T {75 fF, CM divider with sink gates} 1300 -66 0 1 0.2 0.2 {}
T {75 fF, CM divider with sink gates} 1300 54 0 1 0.2 0.2 {}

C {sg13g2_pr/sg13_hv_nmos.sym} 1300 -400 0 0 {name=MNRAP1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 -400 2 1 {name=MPRAP1 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1320 -430 1320 -450 {}
N 1320 -450 1540 -450 {}
N 1540 -450 1540 -430 {}
N 1320 -370 1320 -350 {}
N 1320 -350 1540 -350 {}
N 1540 -350 1540 -370 {}
N 1320 -400 1390 -400 {}
C {lab_pin.sym} 1390 -400 2 0 {name=l_rap1_1 lab=vss}
N 1540 -400 1610 -400 {}
C {lab_pin.sym} 1610 -400 2 0 {name=l_rap1_2 lab=vdd}
C {lab_pin.sym} 1280 -400 0 0 {name=l_rap1_3 lab=p2}
C {lab_pin.sym} 1500 -400 0 0 {name=l_rap1_4 lab=p2b}
N 1280 -450 1320 -450 {}
C {lab_pin.sym} 1280 -450 0 0 {name=l_rap1_5 lab=outp}
T {minimum, output swing} 1320 -340 0 0 0.2 0.2 {}
N 1540 -350 1655 -350 {}
N 1655 -350 1770 -350 {}
C {lab_wire.sym} 1600 -350 0 0 {name=l_crapo lab=crapo}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 -400 0 0 {name=MNRAP2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1970 -400 2 1 {name=MPRAP2 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1770 -430 1770 -450 {}
N 1770 -450 1990 -450 {}
N 1990 -450 1990 -430 {}
N 1770 -370 1770 -350 {}
N 1770 -350 1990 -350 {}
N 1990 -350 1990 -370 {}
N 1770 -400 1840 -400 {}
C {lab_pin.sym} 1840 -400 2 0 {name=l_rap2_1 lab=vss}
N 1990 -400 2060 -400 {}
C {lab_pin.sym} 2060 -400 2 0 {name=l_rap2_2 lab=vdd}
C {lab_pin.sym} 1730 -400 0 0 {name=l_rap2_3 lab=p1}
C {lab_pin.sym} 1950 -400 0 0 {name=l_rap2_4 lab=p1b}
N 1730 -450 1770 -450 {}
C {lab_pin.sym} 1730 -450 0 0 {name=l_rap2_5 lab=vcm}
T {minimum, mid-rail} 1770 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1655 -290 0 0 {name=CRAP w=4.05u l=4.05u model=cap_cmim spiceprefix=X m=1}
N 1655 -350 1655 -320 {}
N 1655 -260 1655 -140 {}
T {25 fF, refreshed every phase} 1645 -255 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 -200 0 0 {name=MRAP3 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 1820 -200 1890 -200 {}
C {lab_pin.sym} 1890 -200 2 0 {name=l_rap3_1 lab=vss}
C {lab_pin.sym} 1780 -200 0 0 {name=l_rap3_2 lab=p2}
C {lab_pin.sym} 1820 -230 1 0 {name=l_rap3_3 lab=cmfb}
N 1820 -170 1820 -140 {}
T {minimum, low node} 1800 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 -200 0 0 {name=MRAP4 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 2020 -200 2090 -200 {}
C {lab_pin.sym} 2090 -200 2 0 {name=l_rap4_1 lab=vss}
C {lab_pin.sym} 1980 -200 0 0 {name=l_rap4_2 lab=p1}
C {lab_pin.sym} 2020 -230 1 0 {name=l_rap4_3 lab=vbn}
N 2020 -170 2020 -140 {}
T {minimum, low node} 2000 -130 0 0 0.2 0.2 {}
N 1655 -140 1820 -140 {}
N 1820 -140 2020 -140 {}
C {lab_wire.sym} 1740 -140 0 0 {name=l_crapg lab=crapg}

C {sg13g2_pr/sg13_hv_nmos.sym} 2300 -400 0 0 {name=MNRBP1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 -400 2 1 {name=MPRBP1 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 2320 -430 2320 -450 {}
N 2320 -450 2540 -450 {}
N 2540 -450 2540 -430 {}
N 2320 -370 2320 -350 {}
N 2320 -350 2540 -350 {}
N 2540 -350 2540 -370 {}
N 2320 -400 2390 -400 {}
C {lab_pin.sym} 2390 -400 2 0 {name=l_rbp1_1 lab=vss}
N 2540 -400 2610 -400 {}
C {lab_pin.sym} 2610 -400 2 0 {name=l_rbp1_2 lab=vdd}
C {lab_pin.sym} 2280 -400 0 0 {name=l_rbp1_3 lab=p1}
C {lab_pin.sym} 2500 -400 0 0 {name=l_rbp1_4 lab=p1b}
N 2280 -450 2320 -450 {}
C {lab_pin.sym} 2280 -450 0 0 {name=l_rbp1_5 lab=outp}
T {minimum, output swing} 2320 -340 0 0 0.2 0.2 {}
N 2540 -350 2655 -350 {}
N 2655 -350 2770 -350 {}
C {lab_wire.sym} 2600 -350 0 0 {name=l_crbpo lab=crbpo}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 -400 0 0 {name=MNRBP2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2970 -400 2 1 {name=MPRBP2 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 2770 -430 2770 -450 {}
N 2770 -450 2990 -450 {}
N 2990 -450 2990 -430 {}
N 2770 -370 2770 -350 {}
N 2770 -350 2990 -350 {}
N 2990 -350 2990 -370 {}
N 2770 -400 2840 -400 {}
C {lab_pin.sym} 2840 -400 2 0 {name=l_rbp2_1 lab=vss}
N 2990 -400 3060 -400 {}
C {lab_pin.sym} 3060 -400 2 0 {name=l_rbp2_2 lab=vdd}
C {lab_pin.sym} 2730 -400 0 0 {name=l_rbp2_3 lab=p2}
C {lab_pin.sym} 2950 -400 0 0 {name=l_rbp2_4 lab=p2b}
N 2730 -450 2770 -450 {}
C {lab_pin.sym} 2730 -450 0 0 {name=l_rbp2_5 lab=vcm}
T {minimum, mid-rail} 2770 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2655 -290 0 0 {name=CRBP w=4.05u l=4.05u model=cap_cmim spiceprefix=X m=1}
N 2655 -350 2655 -320 {}
N 2655 -260 2655 -140 {}
T {25 fF, refreshed every phase} 2645 -255 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 -200 0 0 {name=MRBP3 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 2820 -200 2890 -200 {}
C {lab_pin.sym} 2890 -200 2 0 {name=l_rbp3_1 lab=vss}
C {lab_pin.sym} 2780 -200 0 0 {name=l_rbp3_2 lab=p1}
C {lab_pin.sym} 2820 -230 1 0 {name=l_rbp3_3 lab=cmfb}
N 2820 -170 2820 -140 {}
T {minimum, low node} 2800 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 -200 0 0 {name=MRBP4 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 3020 -200 3090 -200 {}
C {lab_pin.sym} 3090 -200 2 0 {name=l_rbp4_1 lab=vss}
C {lab_pin.sym} 2980 -200 0 0 {name=l_rbp4_2 lab=p2}
C {lab_pin.sym} 3020 -230 1 0 {name=l_rbp4_3 lab=vbn}
N 3020 -170 3020 -140 {}
T {minimum, low node} 3000 -130 0 0 0.2 0.2 {}
N 2655 -140 2820 -140 {}
N 2820 -140 3020 -140 {}
C {lab_wire.sym} 2740 -140 0 0 {name=l_crbpg lab=crbpg}

C {sg13g2_pr/sg13_hv_nmos.sym} 1300 400 2 1 {name=MNRAN1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1520 400 0 0 {name=MPRAN1 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1320 370 1320 350 {}
N 1320 350 1540 350 {}
N 1540 350 1540 370 {}
N 1320 430 1320 450 {}
N 1320 450 1540 450 {}
N 1540 450 1540 430 {}
N 1320 400 1390 400 {}
C {lab_pin.sym} 1390 400 2 0 {name=l_ran1_1 lab=vss}
N 1540 400 1610 400 {}
C {lab_pin.sym} 1610 400 2 0 {name=l_ran1_2 lab=vdd}
C {lab_pin.sym} 1280 400 0 0 {name=l_ran1_3 lab=p2}
C {lab_pin.sym} 1500 400 0 0 {name=l_ran1_4 lab=p2b}
N 1280 450 1320 450 {}
C {lab_pin.sym} 1280 450 0 0 {name=l_ran1_5 lab=outn}
T {minimum, output swing} 1320 460 0 0 0.2 0.2 {}
N 1540 350 1655 350 {}
N 1655 350 1770 350 {}
C {lab_wire.sym} 1600 350 0 0 {name=l_crano lab=crano}
C {sg13g2_pr/sg13_hv_nmos.sym} 1750 400 2 1 {name=MNRAN2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1970 400 0 0 {name=MPRAN2 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 1770 370 1770 350 {}
N 1770 350 1990 350 {}
N 1990 350 1990 370 {}
N 1770 430 1770 450 {}
N 1770 450 1990 450 {}
N 1990 450 1990 430 {}
N 1770 400 1840 400 {}
C {lab_pin.sym} 1840 400 2 0 {name=l_ran2_1 lab=vss}
N 1990 400 2060 400 {}
C {lab_pin.sym} 2060 400 2 0 {name=l_ran2_2 lab=vdd}
C {lab_pin.sym} 1730 400 0 0 {name=l_ran2_3 lab=p1}
C {lab_pin.sym} 1950 400 0 0 {name=l_ran2_4 lab=p1b}
N 1730 450 1770 450 {}
C {lab_pin.sym} 1730 450 0 0 {name=l_ran2_5 lab=vcm}
T {minimum, mid-rail} 1770 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1655 290 2 1 {name=CRAN w=4.05u l=4.05u model=cap_cmim spiceprefix=X m=1}
N 1655 350 1655 320 {}
N 1655 260 1655 140 {}
T {25 fF, refreshed every phase} 1645 245 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 200 2 1 {name=MRAN3 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 1820 200 1890 200 {}
C {lab_pin.sym} 1890 200 2 0 {name=l_ran3_1 lab=vss}
C {lab_pin.sym} 1780 200 0 0 {name=l_ran3_2 lab=p2}
C {lab_pin.sym} 1820 230 3 0 {name=l_ran3_3 lab=cmfb}
N 1820 170 1820 140 {}
T {minimum, low node} 1800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 2 1 {name=MRAN4 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 2020 200 2090 200 {}
C {lab_pin.sym} 2090 200 2 0 {name=l_ran4_1 lab=vss}
C {lab_pin.sym} 1980 200 0 0 {name=l_ran4_2 lab=p1}
C {lab_pin.sym} 2020 230 3 0 {name=l_ran4_3 lab=vbn}
N 2020 170 2020 140 {}
T {minimum, low node} 2000 120 0 0 0.2 0.2 {}
N 1655 140 1820 140 {}
N 1820 140 2020 140 {}
C {lab_wire.sym} 1740 140 0 0 {name=l_crang lab=crang}

C {sg13g2_pr/sg13_hv_nmos.sym} 2300 400 2 1 {name=MNRBN1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2520 400 0 0 {name=MPRBN1 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 2320 370 2320 350 {}
N 2320 350 2540 350 {}
N 2540 350 2540 370 {}
N 2320 430 2320 450 {}
N 2320 450 2540 450 {}
N 2540 450 2540 430 {}
N 2320 400 2390 400 {}
C {lab_pin.sym} 2390 400 2 0 {name=l_rbn1_1 lab=vss}
N 2540 400 2610 400 {}
C {lab_pin.sym} 2610 400 2 0 {name=l_rbn1_2 lab=vdd}
C {lab_pin.sym} 2280 400 0 0 {name=l_rbn1_3 lab=p1}
C {lab_pin.sym} 2500 400 0 0 {name=l_rbn1_4 lab=p1b}
N 2280 450 2320 450 {}
C {lab_pin.sym} 2280 450 0 0 {name=l_rbn1_5 lab=outn}
T {minimum, output swing} 2320 460 0 0 0.2 0.2 {}
N 2540 350 2655 350 {}
N 2655 350 2770 350 {}
C {lab_wire.sym} 2600 350 0 0 {name=l_crbno lab=crbno}
C {sg13g2_pr/sg13_hv_nmos.sym} 2750 400 2 1 {name=MNRBN2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 2970 400 0 0 {name=MPRBN2 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
N 2770 370 2770 350 {}
N 2770 350 2990 350 {}
N 2990 350 2990 370 {}
N 2770 430 2770 450 {}
N 2770 450 2990 450 {}
N 2990 450 2990 430 {}
N 2770 400 2840 400 {}
C {lab_pin.sym} 2840 400 2 0 {name=l_rbn2_1 lab=vss}
N 2990 400 3060 400 {}
C {lab_pin.sym} 3060 400 2 0 {name=l_rbn2_2 lab=vdd}
C {lab_pin.sym} 2730 400 0 0 {name=l_rbn2_3 lab=p2}
C {lab_pin.sym} 2950 400 0 0 {name=l_rbn2_4 lab=p2b}
N 2730 450 2770 450 {}
C {lab_pin.sym} 2730 450 0 0 {name=l_rbn2_5 lab=vcm}
T {minimum, mid-rail} 2770 460 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2655 290 2 1 {name=CRBN w=4.05u l=4.05u model=cap_cmim spiceprefix=X m=1}
N 2655 350 2655 320 {}
N 2655 260 2655 140 {}
T {25 fF, refreshed every phase} 2645 245 0 1 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 200 2 1 {name=MRBN3 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 2820 200 2890 200 {}
C {lab_pin.sym} 2890 200 2 0 {name=l_rbn3_1 lab=vss}
C {lab_pin.sym} 2780 200 0 0 {name=l_rbn3_2 lab=p1}
C {lab_pin.sym} 2820 230 3 0 {name=l_rbn3_3 lab=cmfb}
N 2820 170 2820 140 {}
T {minimum, low node} 2800 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 200 2 1 {name=MRBN4 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
N 3020 200 3090 200 {}
C {lab_pin.sym} 3090 200 2 0 {name=l_rbn4_1 lab=vss}
C {lab_pin.sym} 2980 200 0 0 {name=l_rbn4_2 lab=p2}
C {lab_pin.sym} 3020 230 3 0 {name=l_rbn4_3 lab=vbn}
N 3020 170 3020 140 {}
T {minimum, low node} 3000 120 0 0 0.2 0.2 {}
N 2655 140 2820 140 {}
N 2820 140 3020 140 {}
C {lab_wire.sym} 2740 140 0 0 {name=l_crbng lab=crbng}
