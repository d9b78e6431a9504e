v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {P1 GATE} -20 -110 0 0 0.4 0.4 {}
T {The p2db and p1d feedback keeps p1 and p2 from overlapping.} -20 -65 0 0 0.2 0.2 {}
T {P1 DRIVERS} 440 -110 0 0 0.4 0.4 {}
T {P1D DELAY} 1460 -110 0 0 0.4 0.4 {}
T {DAC SELECTS} 2660 -110 0 0 0.4 0.4 {}
T {CHOP DRIVERS} 4520 -110 0 0 0.4 0.4 {}
T {OUTPUTS} 5320 -110 0 0 0.4 0.4 {}
T {P2 GATE} -20 750 0 0 0.4 0.4 {}
T {P2 DRIVERS} 440 750 0 0 0.4 0.4 {}
T {P2D DELAY} 1460 750 0 0 0.4 0.4 {}
T {CHOP DIVIDER} 2560 750 0 0 0.4 0.4 {}
T {The slave opens only after p1 falls and before p1d falls, so state toggles once a cycle.} 2560 795 0 0 0.2 0.2 {}
T {MASTER} 2560 840 0 0 0.25 0.25 {}
T {MASTER KEEPER} 3040 840 0 0 0.25 0.25 {}
T {SLAVE} 3560 840 0 0 0.25 0.25 {}
T {STATE LATCH} 4060 840 0 0 0.25 0.25 {}
C {iopin.sym} -320 0 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -320 1600 0 1 {name=p_vss lab=vss}
C {ipin.sym} -320 800 0 0 {name=p_clk lab=clk}
C {ipin.sym} -320 880 0 0 {name=p_bit lab=bit}
C {opin.sym} 5360 100 0 0 {name=p_p1 lab=p1}
C {opin.sym} 5360 140 0 0 {name=p_p1b lab=p1b}
C {opin.sym} 5360 180 0 0 {name=p_p1d lab=p1d}
C {opin.sym} 5360 220 0 0 {name=p_p1db lab=p1db}
C {opin.sym} 5360 1000 0 0 {name=p_p2 lab=p2}
C {opin.sym} 5360 1040 0 0 {name=p_p2b lab=p2b}
C {opin.sym} 5360 1080 0 0 {name=p_p2d lab=p2d}
C {opin.sym} 5360 1120 0 0 {name=p_p2db lab=p2db}
C {opin.sym} 5360 540 0 0 {name=p_ch lab=ch}
C {opin.sym} 5360 580 0 0 {name=p_chb lab=chb}
C {opin.sym} 5360 340 0 0 {name=p_dp lab=dp}
C {opin.sym} 5360 380 0 0 {name=p_dpb lab=dpb}
C {opin.sym} 5360 420 0 0 {name=p_dn lab=dn}
C {opin.sym} 5360 460 0 0 {name=p_dnb lab=dnb}
C {opin.sym} 5360 260 0 0 {name=p_cmp lab=cmp}

N -320 0 5100 0 {}
N -60 700 5100 700 {}
C {lab_pin.sym} -60 700 0 0 {name=l1 lab=vss}
N -60 900 4520 900 {}
C {lab_pin.sym} -60 900 0 0 {name=l2 lab=vdd}
N -320 1600 4520 1600 {}

N -320 800 -120 800 {}
N -120 180 -120 420 {}
N -120 420 -120 800 {}
N -120 800 -120 1080 {}
N -120 1080 -120 1420 {}
N -120 180 -20 180 {}
N -120 420 -20 420 {}
N -120 1080 -20 1080 {}
N -120 1420 -20 1420 {}

N 20 0 20 150 {}
N 20 150 20 180 {}
N 20 210 20 350 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 180 0 0 {name=MA1 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {fast pull-up, p1 off
at the clk edge} 40 218 0 0 0.2 0.2 {}

N 220 0 220 150 {}
N 220 150 220 180 {}
N 220 210 220 350 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 200 180 0 0 {name=MA2 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 180 180 0 0 {name=l3 lab=p2db}
T {fast pull-up
while p2d is on} 240 218 0 0 0.2 0.2 {}

N 20 350 220 350 {}
N 20 350 20 390 {}
N 20 420 130 420 {}
N 130 420 130 700 {}
N 20 450 20 470 {}
N 20 470 20 490 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 420 0 0 {name=MA3 w=1u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 20 470 0 1 {name=l4 lab=p1_stack}
T {long channel, with CA
sets the p2d to p1 gap} 145 408 0 0 0.2 0.2 {}

N 20 520 20 550 {}
N 20 550 20 700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 520 0 0 {name=MA4 w=1u l=4u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -20 520 0 0 {name=l5 lab=p2db}
T {long channel, with CA
sets the p2d to p1 gap} 145 508 0 0 0.2 0.2 {}

N 220 350 340 350 {}
N 340 350 340 570 {}
N 340 630 340 700 {}
C {sg13g2_pr/cap_cmim.sym} 340 600 0 0 {name=CA w=7u l=7u model=cap_cmim spiceprefix=X m=1}
T {75 fF
gap ramp} 355 640 0 0 0.2 0.2 {}
N 340 350 440 350 {}
C {lab_wire.sym} 420 350 0 0 {name=l6 lab=p1_gate}

N 480 0 480 150 {}
N 480 150 480 180 {}
N 480 210 480 350 {}
N 480 350 480 490 {}
N 480 520 480 550 {}
N 480 550 480 700 {}
N 440 180 440 350 {}
N 440 350 440 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 180 0 0 {name=MB2 w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 520 0 0 {name=MB1 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {drives p1, about
70 fF in 1 ns} 500 218 0 0 0.2 0.2 {}
T {drives p1, about
70 fF in 1 ns} 500 558 0 0 0.2 0.2 {}
N 480 350 660 350 {}
N 660 350 660 380 {}
N 660 440 660 700 {}
C {sg13g2_pr/cap_cpara.sym} 660 410 0 0 {name=CW1 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 675 450 0 0 0.2 0.2 {}
C {lab_wire.sym} 620 350 0 0 {name=l7 lab=p1}
N 660 350 740 350 {}

N 780 0 780 150 {}
N 780 150 780 180 {}
N 780 210 780 350 {}
N 780 350 780 490 {}
N 780 520 780 550 {}
N 780 550 780 700 {}
N 740 180 740 350 {}
N 740 350 740 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 180 0 0 {name=MB4 w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 520 0 0 {name=MB3 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {drives p1b,
about 80 fF} 800 218 0 0 0.2 0.2 {}
T {drives p1b,
about 80 fF} 800 558 0 0 0.2 0.2 {}
N 780 350 960 350 {}
N 960 350 960 380 {}
N 960 440 960 700 {}
C {sg13g2_pr/cap_cpara.sym} 960 410 0 0 {name=CW2 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 975 450 0 0 0.2 0.2 {}
C {lab_wire.sym} 920 350 0 0 {name=l8 lab=p1b}

N 1140 0 1140 150 {}
N 1140 150 1140 180 {}
N 1140 210 1140 350 {}
N 1140 350 1140 490 {}
N 1140 520 1140 550 {}
N 1140 550 1140 700 {}
N 1100 180 1100 350 {}
N 1100 350 1100 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1120 180 0 0 {name=MB6 w=2.5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1120 520 0 0 {name=MB5 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1100 350 0 0 {name=l9 lab=p1_gate}
T {comparator clock,
about 40 fF} 1160 218 0 0 0.2 0.2 {}
T {comparator clock,
about 40 fF} 1160 558 0 0 0.2 0.2 {}
N 1140 350 1320 350 {}
N 1320 350 1320 380 {}
N 1320 440 1320 700 {}
C {sg13g2_pr/cap_cpara.sym} 1320 410 0 0 {name=CW15 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 1335 450 0 0 0.2 0.2 {}
C {lab_wire.sym} 1280 350 0 0 {name=l10 lab=cmp}

N 1500 0 1500 150 {}
N 1500 150 1500 180 {}
N 1500 210 1500 350 {}
N 1500 350 1500 490 {}
N 1500 520 1500 550 {}
N 1500 550 1500 700 {}
N 1460 180 1460 350 {}
N 1460 350 1460 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 180 0 0 {name=MC2 w=1.5u l=3u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 520 0 0 {name=MC1 w=0.5u l=3u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1460 350 0 0 {name=l11 lab=p1}
T {three times MC1
for equal edges} 1520 218 0 0 0.2 0.2 {}
T {slow ramp on CC,
about 4 ns to p1d} 1520 558 0 0 0.2 0.2 {}
N 1500 350 1680 350 {}
N 1680 350 1680 570 {}
N 1680 630 1680 700 {}
C {sg13g2_pr/cap_cmim.sym} 1680 600 0 0 {name=CC w=7u l=7u model=cap_cmim spiceprefix=X m=1}
T {75 fF, sets the
p1 to p1d delay} 1695 640 0 0 0.2 0.2 {}
C {lab_wire.sym} 1640 350 0 0 {name=l12 lab=p1_slow}
N 1680 350 1820 350 {}

N 1860 0 1860 150 {}
N 1860 150 1860 180 {}
N 1860 210 1860 350 {}
N 1860 350 1860 490 {}
N 1860 520 1860 550 {}
N 1860 550 1860 700 {}
N 1820 180 1820 350 {}
N 1820 350 1820 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 180 0 0 {name=MC4 w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 520 0 0 {name=MC3 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {squares the ramp,
drives p1d} 1880 218 0 0 0.2 0.2 {}
T {squares the ramp,
drives p1d} 1880 558 0 0 0.2 0.2 {}
N 1860 350 2040 350 {}
N 2040 350 2040 380 {}
N 2040 440 2040 700 {}
C {sg13g2_pr/cap_cpara.sym} 2040 410 0 0 {name=CW3 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 2055 450 0 0 0.2 0.2 {}
C {lab_wire.sym} 2000 350 0 0 {name=l13 lab=p1d}
N 2040 350 2120 350 {}

N 2160 0 2160 150 {}
N 2160 150 2160 180 {}
N 2160 210 2160 350 {}
N 2160 350 2160 490 {}
N 2160 520 2160 550 {}
N 2160 550 2160 700 {}
N 2120 180 2120 350 {}
N 2120 350 2120 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 180 0 0 {name=MC6 w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 520 0 0 {name=MC5 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {drives p1db,
about 85 fF} 2180 218 0 0 0.2 0.2 {}
T {drives p1db,
about 85 fF} 2180 558 0 0 0.2 0.2 {}
N 2160 350 2340 350 {}
N 2340 350 2340 380 {}
N 2340 440 2340 700 {}
C {sg13g2_pr/cap_cpara.sym} 2340 410 0 0 {name=CW4 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 2355 450 0 0 0.2 0.2 {}
C {lab_wire.sym} 2300 350 0 0 {name=l14 lab=p1db}

N 2700 0 2700 150 {}
N 2700 150 2700 180 {}
N 2700 210 2700 350 {}
N 2660 180 2660 300 {}
N 2660 300 2660 420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 180 0 0 {name=MG3 w=3u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2660 300 0 0 {name=l15 lab=p2d}
T {pull-up of dpb,
DAC PMOS gates} 2720 218 0 0 0.2 0.2 {}

N 2900 0 2900 150 {}
N 2900 150 2900 180 {}
N 2900 210 2900 350 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2880 180 0 0 {name=MG4 w=3u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2860 180 0 0 {name=l16 lab=bit}
T {pull-up of dpb,
DAC PMOS gates} 2920 218 0 0 0.2 0.2 {}

N 2700 350 2900 350 {}
N 2700 350 2700 390 {}
N 2700 420 2810 420 {}
N 2810 420 2810 700 {}
N 2700 450 2700 470 {}
N 2700 470 2700 490 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 420 0 0 {name=MG1 w=3u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2700 470 0 1 {name=l17 lab=dp_stack}
T {series pull-down
of dpb, 150 fF} 2825 408 0 0 0.2 0.2 {}

N 2700 520 2700 550 {}
N 2700 550 2700 700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 520 0 0 {name=MG2 w=3u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2660 520 0 0 {name=l18 lab=bit}
T {series pull-down
of dpb, 150 fF} 2825 508 0 0 0.2 0.2 {}

N 2900 350 3000 350 {}
N 3000 350 3000 380 {}
N 3000 440 3000 700 {}
C {sg13g2_pr/cap_cpara.sym} 3000 410 0 0 {name=CW10 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 3015 450 0 0 0.2 0.2 {}
N 3000 350 3120 350 {}
C {lab_wire.sym} 3100 350 0 0 {name=l19 lab=dpb}

N 3160 0 3160 150 {}
N 3160 150 3160 180 {}
N 3160 210 3160 350 {}
N 3160 350 3160 490 {}
N 3160 520 3160 550 {}
N 3160 550 3160 700 {}
N 3120 180 3120 350 {}
N 3120 350 3120 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3140 180 0 0 {name=MG6 w=2.5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3140 520 0 0 {name=MG5 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {drives dp,
about 50 fF} 3180 218 0 0 0.2 0.2 {}
T {drives dp,
about 50 fF} 3180 558 0 0 0.2 0.2 {}
N 3160 350 3340 350 {}
N 3340 350 3340 380 {}
N 3340 440 3340 700 {}
C {sg13g2_pr/cap_cpara.sym} 3340 410 0 0 {name=CW9 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 3355 450 0 0 0.2 0.2 {}
C {lab_wire.sym} 3300 350 0 0 {name=l20 lab=dp}

N 3600 0 3600 150 {}
N 3600 150 3600 180 {}
N 3600 210 3600 230 {}
N 3600 230 3600 250 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 180 0 0 {name=MH3 w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 3560 180 0 0 {name=l21 lab=bit}
C {lab_pin.sym} 3600 230 0 1 {name=l22 lab=dn_stack}
T {series pull-up of
dn, about 50 fF} 3725 168 0 0 0.2 0.2 {}

N 3600 280 3710 280 {}
N 3710 280 3710 0 {}
N 3600 310 3600 350 {}
N 3560 280 3560 400 {}
N 3560 400 3560 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3580 280 0 0 {name=MH4 w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 3560 400 0 0 {name=l23 lab=p2db}
T {series pull-up of
dn, about 50 fF} 3725 268 0 0 0.2 0.2 {}

N 3600 350 3800 350 {}
N 3600 350 3600 490 {}
N 3600 520 3600 550 {}
N 3600 550 3600 700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3580 520 0 0 {name=MH1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {pull-down
of dn} 3620 558 0 0 0.2 0.2 {}

N 3800 350 3800 490 {}
N 3800 520 3800 550 {}
N 3800 550 3800 700 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3780 520 0 0 {name=MH2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 3760 520 0 0 {name=l24 lab=bit}
T {pull-down
of dn} 3820 558 0 0 0.2 0.2 {}

N 3800 350 3900 350 {}
N 3900 350 3900 380 {}
N 3900 440 3900 700 {}
C {sg13g2_pr/cap_cpara.sym} 3900 410 0 0 {name=CW11 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 3915 450 0 0 0.2 0.2 {}
N 3900 350 4020 350 {}
C {lab_wire.sym} 4000 350 0 0 {name=l25 lab=dn}

N 4060 0 4060 150 {}
N 4060 150 4060 180 {}
N 4060 210 4060 350 {}
N 4060 350 4060 490 {}
N 4060 520 4060 550 {}
N 4060 550 4060 700 {}
N 4020 180 4020 350 {}
N 4020 350 4020 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4040 180 0 0 {name=MH6 w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4040 520 0 0 {name=MH5 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {drives dnb,
150 fF} 4080 218 0 0 0.2 0.2 {}
T {drives dnb,
150 fF} 4080 558 0 0 0.2 0.2 {}
N 4060 350 4240 350 {}
N 4240 350 4240 380 {}
N 4240 440 4240 700 {}
C {sg13g2_pr/cap_cpara.sym} 4240 410 0 0 {name=CW12 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 4255 450 0 0 0.2 0.2 {}
C {lab_wire.sym} 4200 350 0 0 {name=l26 lab=dnb}

N 4560 0 4560 150 {}
N 4560 150 4560 180 {}
N 4560 210 4560 350 {}
N 4560 350 4560 490 {}
N 4560 520 4560 550 {}
N 4560 550 4560 700 {}
N 4520 180 4520 350 {}
N 4520 350 4520 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4540 180 0 0 {name=MM2 w=7u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4540 520 0 0 {name=MM1 w=3u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 4520 350 0 0 {name=l27 lab=state_b}
T {drives ch, about 170 fF
of chopper gates} 4580 218 0 0 0.2 0.2 {}
T {drives ch, about 170 fF
of chopper gates} 4580 558 0 0 0.2 0.2 {}
N 4560 350 4740 350 {}
N 4740 350 4740 380 {}
N 4740 440 4740 700 {}
C {sg13g2_pr/cap_cpara.sym} 4740 410 0 0 {name=CW13 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 4755 450 0 0 0.2 0.2 {}
C {lab_wire.sym} 4700 350 0 0 {name=l28 lab=ch}

N 4900 0 4900 150 {}
N 4900 150 4900 180 {}
N 4900 210 4900 350 {}
N 4900 350 4900 490 {}
N 4900 520 4900 550 {}
N 4900 550 4900 700 {}
N 4860 180 4860 350 {}
N 4860 350 4860 520 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4880 180 0 0 {name=MM4 w=7u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4880 520 0 0 {name=MM3 w=3u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 4860 350 0 0 {name=l29 lab=state}
T {drives chb,
about 170 fF} 4920 218 0 0 0.2 0.2 {}
T {drives chb,
about 170 fF} 4920 558 0 0 0.2 0.2 {}
N 4900 350 5080 350 {}
N 5080 350 5080 380 {}
N 5080 440 5080 700 {}
C {sg13g2_pr/cap_cpara.sym} 5080 410 0 0 {name=CW14 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 5095 450 0 0 0.2 0.2 {}
C {lab_wire.sym} 5040 350 0 0 {name=l30 lab=chb}

N 20 900 20 1050 {}
N 20 1050 20 1080 {}
N 20 1110 20 1130 {}
N 20 1130 20 1150 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1080 0 0 {name=MD3 w=1u l=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 20 1130 0 1 {name=l31 lab=p2_stack}
T {with CD sets the
p1d to p2 gap} 145 1068 0 0 0.2 0.2 {}

N 20 1180 130 1180 {}
N 130 1180 130 900 {}
N 20 1210 20 1250 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 1180 0 0 {name=MD4 w=1u l=1.5u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} -20 1180 0 0 {name=l32 lab=p1d}
T {with CD sets the
p1d to p2 gap} 145 1168 0 0 0.2 0.2 {}

N 20 1250 220 1250 {}
N 20 1250 20 1390 {}
N 20 1420 20 1450 {}
N 20 1450 20 1600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 1420 0 0 {name=MD1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {fast pull-down, p2
off at the clk edge} 40 1458 0 0 0.2 0.2 {}

N 220 1250 220 1390 {}
N 220 1420 220 1450 {}
N 220 1450 220 1600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 1420 0 0 {name=MD2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 180 1420 0 0 {name=l33 lab=p1d}
T {fast pull-down
while p1d is on} 240 1458 0 0 0.2 0.2 {}

N 220 1250 340 1250 {}
N 340 1250 340 1470 {}
N 340 1530 340 1600 {}
C {sg13g2_pr/cap_cmim.sym} 340 1500 0 0 {name=CD w=7u l=7u model=cap_cmim spiceprefix=X m=1}
T {75 fF
gap ramp} 355 1540 0 0 0.2 0.2 {}
N 340 1250 440 1250 {}
C {lab_wire.sym} 420 1250 0 0 {name=l34 lab=p2_gate}

N 480 900 480 1050 {}
N 480 1050 480 1080 {}
N 480 1110 480 1250 {}
N 480 1250 480 1390 {}
N 480 1420 480 1450 {}
N 480 1450 480 1600 {}
N 440 1080 440 1250 {}
N 440 1250 440 1420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 460 1080 0 0 {name=ME2 w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 1420 0 0 {name=ME1 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {drives p2b,
about 100 fF} 500 1118 0 0 0.2 0.2 {}
T {drives p2b,
about 100 fF} 500 1458 0 0 0.2 0.2 {}
N 480 1250 660 1250 {}
N 660 1250 660 1280 {}
N 660 1340 660 1600 {}
C {sg13g2_pr/cap_cpara.sym} 660 1310 0 0 {name=CW6 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 675 1350 0 0 0.2 0.2 {}
C {lab_wire.sym} 620 1250 0 0 {name=l35 lab=p2b}
N 660 1250 740 1250 {}

N 780 900 780 1050 {}
N 780 1050 780 1080 {}
N 780 1110 780 1250 {}
N 780 1250 780 1390 {}
N 780 1420 780 1450 {}
N 780 1450 780 1600 {}
N 740 1080 740 1250 {}
N 740 1250 740 1420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 760 1080 0 0 {name=ME4 w=5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 1420 0 0 {name=ME3 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {drives p2,
about 75 fF} 800 1118 0 0 0.2 0.2 {}
T {drives p2,
about 75 fF} 800 1458 0 0 0.2 0.2 {}
N 780 1250 960 1250 {}
N 960 1250 960 1280 {}
N 960 1340 960 1600 {}
C {sg13g2_pr/cap_cpara.sym} 960 1310 0 0 {name=CW5 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 975 1350 0 0 0.2 0.2 {}
C {lab_wire.sym} 920 1250 0 0 {name=l36 lab=p2}
N 960 1250 1460 1250 {}

N 1500 900 1500 1050 {}
N 1500 1050 1500 1080 {}
N 1500 1110 1500 1250 {}
N 1500 1250 1500 1390 {}
N 1500 1420 1500 1450 {}
N 1500 1450 1500 1600 {}
N 1460 1080 1460 1250 {}
N 1460 1250 1460 1420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 1080 0 0 {name=MF2 w=1.5u l=3u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 1420 0 0 {name=MF1 w=0.5u l=3u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {three times MF1
for equal edges} 1520 1118 0 0 0.2 0.2 {}
T {slow ramp on CF,
about 4 ns to p2d} 1520 1458 0 0 0.2 0.2 {}
N 1500 1250 1680 1250 {}
N 1680 1250 1680 1470 {}
N 1680 1530 1680 1600 {}
C {sg13g2_pr/cap_cmim.sym} 1680 1500 0 0 {name=CF w=7u l=7u model=cap_cmim spiceprefix=X m=1}
T {75 fF, sets the
p2 to p2d delay} 1695 1540 0 0 0.2 0.2 {}
C {lab_wire.sym} 1640 1250 0 0 {name=l37 lab=p2_slow}
N 1680 1250 1820 1250 {}

N 1860 900 1860 1050 {}
N 1860 1050 1860 1080 {}
N 1860 1110 1860 1250 {}
N 1860 1250 1860 1390 {}
N 1860 1420 1860 1450 {}
N 1860 1450 1860 1600 {}
N 1820 1080 1820 1250 {}
N 1820 1250 1820 1420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1840 1080 0 0 {name=MF4 w=2.5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 1420 0 0 {name=MF3 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {squares the ramp,
light load} 1880 1118 0 0 0.2 0.2 {}
T {squares the ramp,
light load} 1880 1458 0 0 0.2 0.2 {}
N 1860 1250 2040 1250 {}
N 2040 1250 2040 1280 {}
N 2040 1340 2040 1600 {}
C {sg13g2_pr/cap_cpara.sym} 2040 1310 0 0 {name=CW7 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 2055 1350 0 0 0.2 0.2 {}
C {lab_wire.sym} 2000 1250 0 0 {name=l38 lab=p2d}
N 2040 1250 2120 1250 {}

N 2160 900 2160 1050 {}
N 2160 1050 2160 1080 {}
N 2160 1110 2160 1250 {}
N 2160 1250 2160 1390 {}
N 2160 1420 2160 1450 {}
N 2160 1450 2160 1600 {}
N 2120 1080 2120 1250 {}
N 2120 1250 2120 1420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2140 1080 0 0 {name=MF6 w=2.5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 1420 0 0 {name=MF5 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {drives p2db, gates
and two switches} 2180 1118 0 0 0.2 0.2 {}
T {drives p2db, gates
and two switches} 2180 1458 0 0 0.2 0.2 {}
N 2160 1250 2340 1250 {}
N 2340 1250 2340 1280 {}
N 2340 1340 2340 1600 {}
C {sg13g2_pr/cap_cpara.sym} 2340 1310 0 0 {name=CW8 C=20f model=cparasitic spiceprefix=X}
T {estimated
wire load} 2355 1350 0 0 0.2 0.2 {}
C {lab_wire.sym} 2300 1250 0 0 {name=l39 lab=p2db}

N 2580 1080 2660 1080 {}
N 2580 1080 2580 1250 {}
N 2580 1250 2580 1420 {}
N 2580 1420 2660 1420 {}
C {lab_pin.sym} 2580 1250 0 0 {name=l40 lab=state_b}

N 2700 900 2700 1050 {}
N 2700 1050 2700 1080 {}
N 2700 1110 2700 1130 {}
N 2700 1130 2700 1150 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 1080 0 0 {name=MK4 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2700 1130 0 1 {name=l41 lab=master_p}
T {master clocked inverter,
data pull-up} 2825 1068 0 0 0.2 0.2 {}

N 2700 1180 2810 1180 {}
N 2810 1180 2810 900 {}
N 2700 1210 2700 1250 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2680 1180 0 0 {name=MK3 w=2u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 2660 1180 0 0 {name=l42 lab=p2b}
T {master clocked inverter,
open in p2} 2825 1168 0 0 0.2 0.2 {}

N 2700 1250 2700 1290 {}
N 2700 1320 2810 1320 {}
N 2810 1320 2810 1600 {}
N 2700 1350 2700 1370 {}
N 2700 1370 2700 1390 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 1320 0 0 {name=MK1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 2660 1320 0 0 {name=l43 lab=p2}
C {lab_pin.sym} 2700 1370 0 1 {name=l44 lab=master_n}
T {master clocked inverter,
open in p2} 2825 1308 0 0 0.2 0.2 {}

N 2700 1420 2700 1450 {}
N 2700 1450 2700 1600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2680 1420 0 0 {name=MK2 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {master clocked inverter,
data pull-down} 2825 1408 0 0 0.2 0.2 {}

N 2700 1250 3060 1250 {}
C {lab_wire.sym} 3040 1250 0 0 {name=l45 lab=master}

N 3100 900 3100 1050 {}
N 3100 1050 3100 1080 {}
N 3100 1110 3100 1250 {}
N 3100 1250 3100 1390 {}
N 3100 1420 3100 1450 {}
N 3100 1450 3100 1600 {}
N 3060 1080 3060 1250 {}
N 3060 1250 3060 1420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3080 1080 0 0 {name=MK6 w=1u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3080 1420 0 0 {name=MK5 w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {master inverter
for its keeper} 3120 1118 0 0 0.2 0.2 {}
T {master inverter
for its keeper} 3120 1458 0 0 0.2 0.2 {}
N 3100 1250 3320 1250 {}
C {lab_wire.sym} 3300 1250 0 0 {name=l46 lab=master_b}

N 3360 900 3360 1050 {}
N 3360 1050 3360 1080 {}
N 3360 1110 3360 1250 {}
N 3360 1250 3360 1390 {}
N 3360 1420 3360 1450 {}
N 3360 1450 3360 1600 {}
N 3320 1080 3320 1250 {}
N 3320 1250 3320 1420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3340 1080 0 0 {name=MK8 w=0.5u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 1420 0 0 {name=MK7 w=0.5u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {weak keeper, the
master overrides it} 3380 1118 0 0 0.2 0.2 {}
T {weak keeper, the
master overrides it} 3380 1458 0 0 0.2 0.2 {}
N 3360 1250 3600 1250 {}
C {lab_wire.sym} 3560 1250 0 0 {name=l47 lab=master}

N 3600 980 3600 1250 {}
N 3600 1250 3600 1520 {}
N 3600 980 3680 980 {}
N 3600 1520 3680 1520 {}

N 3720 900 3720 950 {}
N 3720 950 3720 980 {}
N 3720 1010 3720 1030 {}
N 3720 1030 3720 1050 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 980 0 0 {name=ML6 w=4u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 3720 1030 0 1 {name=l48 lab=slave_p2}
T {slave pull-up, open
while p1 off, p1d on} 3845 968 0 0 0.2 0.2 {}

N 3720 1080 3830 1080 {}
N 3830 1080 3830 900 {}
N 3720 1110 3720 1130 {}
N 3720 1130 3720 1150 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1080 0 0 {name=ML5 w=4u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 3680 1080 0 0 {name=l49 lab=p1db}
C {lab_pin.sym} 3720 1130 0 1 {name=l50 lab=slave_p1}
T {slave pull-up, open
while p1 off, p1d on} 3845 1068 0 0 0.2 0.2 {}

N 3720 1180 3830 1180 {}
N 3830 1180 3830 1080 {}
N 3720 1210 3720 1250 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 3700 1180 0 0 {name=ML4 w=4u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 3680 1180 0 0 {name=l51 lab=p1}
T {slave pull-up, open
while p1 off, p1d on} 3845 1168 0 0 0.2 0.2 {}

N 3720 1250 3720 1290 {}
N 3720 1320 3830 1320 {}
N 3830 1320 3830 1420 {}
N 3720 1350 3720 1370 {}
N 3720 1370 3720 1390 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1320 0 0 {name=ML1 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 3680 1320 0 0 {name=l52 lab=p1b}
C {lab_pin.sym} 3720 1370 0 1 {name=l53 lab=slave_n1}
T {slave pull-down, open
while p1 off, p1d on} 3845 1308 0 0 0.2 0.2 {}

N 3720 1420 3830 1420 {}
N 3830 1420 3830 1600 {}
N 3720 1450 3720 1470 {}
N 3720 1470 3720 1490 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1420 0 0 {name=ML2 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 3680 1420 0 0 {name=l54 lab=p1d}
C {lab_pin.sym} 3720 1470 0 1 {name=l55 lab=slave_n2}
T {slave pull-down, open
while p1 off, p1d on} 3845 1408 0 0 0.2 0.2 {}

N 3720 1520 3720 1550 {}
N 3720 1550 3720 1600 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1520 0 0 {name=ML3 w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {slave pull-down, open
while p1 off, p1d on} 3845 1508 0 0 0.2 0.2 {}

N 3720 1250 4080 1250 {}
C {lab_wire.sym} 4060 1250 0 0 {name=l56 lab=state}

N 4120 900 4120 1050 {}
N 4120 1050 4120 1080 {}
N 4120 1110 4120 1250 {}
N 4120 1250 4120 1390 {}
N 4120 1420 4120 1450 {}
N 4120 1450 4120 1600 {}
N 4080 1080 4080 1250 {}
N 4080 1250 4080 1420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4100 1080 0 0 {name=MJ2 w=2.5u l=0.45u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 1420 0 0 {name=MJ1 w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {state inverter, drives
master and ch driver} 4140 1118 0 0 0.2 0.2 {}
T {state inverter, drives
master and ch driver} 4140 1458 0 0 0.2 0.2 {}
N 4120 1250 4380 1250 {}
C {lab_wire.sym} 4360 1250 0 0 {name=l57 lab=state_b}

N 4420 900 4420 1050 {}
N 4420 1050 4420 1080 {}
N 4420 1110 4420 1250 {}
N 4420 1250 4420 1390 {}
N 4420 1420 4420 1450 {}
N 4420 1450 4420 1600 {}
N 4380 1080 4380 1250 {}
N 4380 1250 4380 1420 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 4400 1080 0 0 {name=MJ4 w=0.5u l=2u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 1420 0 0 {name=MJ3 w=0.5u l=2u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
T {weak keeper, the
slave overrides it} 4440 1118 0 0 0.2 0.2 {}
T {weak keeper, the
slave overrides it} 4440 1458 0 0 0.2 0.2 {}
N 4420 1250 4520 1250 {}
C {lab_pin.sym} 4520 1250 0 1 {name=l58 lab=state}
