v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {STRONGARM COMPARATOR} -180 -450 0 0 0.4 0.4 {}
T {PRECHARGE} -600 -380 0 0 0.25 0.25 {}
T {PRECHARGE} 600 -380 0 1 0.25 0.25 {}
T {LATCH OUTPUT INVERTERS} 820 -450 0 0 0.4 0.4 {}
T {NOR SR LATCH} 1560 -450 0 0 0.4 0.4 {}
T {OUTPUT BUFFER} 2500 -450 0 0 0.4 0.4 {}
C {iopin.sym} -720 -340 0 1 {name=p_vdd lab=vdd}
C {iopin.sym} -720 240 0 1 {name=p_vss lab=vss}
C {ipin.sym} -780 20 0 0 {name=p_inp lab=inp}
C {ipin.sym} -780 80 0 0 {name=p_inn lab=inn}
C {ipin.sym} -780 140 0 0 {name=p_cmp lab=cmp}
C {opin.sym} 3080 20 0 0 {name=p_bit lab=bit}

N -720 -340 2800 -340 {}
N -720 240 3000 240 {}

N -640 -340 -640 -290 {}
N -640 -290 -640 -260 {}
N -640 -230 -640 -50 {}
N -640 -50 -140 -50 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -660 -260 0 0 {name=MRC w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} -680 -260 0 0 {name=l1 lab=cmp}
C {lab_wire.sym} -500 -50 0 0 {name=l2 lab=drain_a}
T {clears memory on
the drain nodes} -620 -222 0 0 0.2 0.2 {}

N -400 -340 -400 -290 {}
N -400 -290 -400 -260 {}
N -400 -230 -400 -180 {}
N -400 -180 -140 -180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -420 -260 0 0 {name=MRA w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} -440 -260 0 0 {name=l3 lab=cmp}
C {lab_wire.sym} -280 -180 0 0 {name=l4 lab=latch_a}
T {precharge, not
speed critical} -380 -222 0 0 0.2 0.2 {}

N -140 -340 -140 -290 {}
N -140 -290 -140 -260 {}
N -140 -230 -140 -180 {}
N -140 -180 -140 -150 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -120 -260 0 1 {name=MPA w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {holds the high side} -160 -222 0 1 0.2 0.2 {}

N -140 -120 -230 -120 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -120 -120 0 1 {name=MNA w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -230 -120 0 0 {name=l5 lab=vss}
T {regeneration gm
over node load} -160 -82 0 1 0.2 0.2 {}

N -100 -260 -100 -150 {}
N -100 -150 -100 -120 {}
N -140 -180 -60 -180 {}
N -60 -180 100 -150 {}
N 100 -260 100 -150 {}
N 100 -150 100 -120 {}
N 140 -180 60 -180 {}
N 60 -180 -100 -150 {}

N -140 -90 -140 -50 {}
N -140 -50 -140 -10 {}
N -780 20 -180 20 {}
N -140 20 -50 20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -160 20 0 0 {name=MIA w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -50 20 0 1 {name=l6 lab=vss}
T {small to limit
kickback} -120 58 0 0 0.2 0.2 {}

N -140 50 -140 100 {}
N -140 100 0 100 {}
N 0 100 140 100 {}
N 140 100 140 50 {}
N 0 100 0 135 {}
N 0 165 0 195 {}
N 0 195 0 240 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 165 0 0 {name=MT w=4u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} -40 165 0 0 {name=l7 lab=cmp}
C {lab_wire.sym} -40 100 0 0 {name=l8 lab=tail}
T {fast turn-on
at the cmp edge} 20 203 0 0 0.2 0.2 {}

N 140 -90 140 -50 {}
N 140 -50 140 -10 {}
N 140 20 50 20 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 160 20 0 1 {name=MIB w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 50 20 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 180 20 0 1 {name=l10 lab=inn}
T {small to limit
kickback} 120 58 0 1 0.2 0.2 {}

N 140 -120 230 -120 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 120 -120 0 0 {name=MNB w=2u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 230 -120 0 1 {name=l11 lab=vss}
T {regeneration gm
over node load} 160 -82 0 0 0.2 0.2 {}

N 140 -340 140 -290 {}
N 140 -290 140 -260 {}
N 140 -230 140 -180 {}
N 140 -180 140 -150 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 120 -260 0 0 {name=MPB w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
T {holds the high side} 160 -222 0 0 0.2 0.2 {}

N 400 -340 400 -290 {}
N 400 -290 400 -260 {}
N 400 -230 400 -180 {}
N 400 -180 140 -180 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 420 -260 0 1 {name=MRB w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 440 -260 0 1 {name=l12 lab=cmp}
C {lab_wire.sym} 340 -180 0 0 {name=l13 lab=latch_b}
T {precharge, not
speed critical} 380 -222 0 1 0.2 0.2 {}

N 640 -340 640 -290 {}
N 640 -290 640 -260 {}
N 640 -230 640 -50 {}
N 640 -50 140 -50 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 660 -260 0 1 {name=MRD w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {lab_pin.sym} 680 -260 0 1 {name=l14 lab=cmp}
C {lab_wire.sym} 580 -50 0 0 {name=l15 lab=drain_b}
T {clears memory on
the drain nodes} 620 -222 0 1 0.2 0.2 {}

N 900 -340 900 -80 {}
N 900 -80 900 -50 {}
N 900 -20 900 20 {}
N 900 20 900 60 {}
N 900 90 900 120 {}
N 900 120 900 240 {}
N 860 -50 860 20 {}
N 860 20 860 90 {}
N 800 20 860 20 {}
N 900 20 960 20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -50 0 0 {name=MSD w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 880 90 0 0 {name=MSC w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 800 20 0 0 {name=l16 lab=latch_b}
C {lab_pin.sym} 960 20 0 1 {name=l17 lab=reset}
T {light, equal load
on both sides} 920 -12 0 0 0.2 0.2 {}
T {light, equal load
on both sides} 920 128 0 0 0.2 0.2 {}

N 1260 -340 1260 -80 {}
N 1260 -80 1260 -50 {}
N 1260 -20 1260 20 {}
N 1260 20 1260 60 {}
N 1260 90 1260 120 {}
N 1260 120 1260 240 {}
N 1220 -50 1220 20 {}
N 1220 20 1220 90 {}
N 1140 20 1220 20 {}
N 1260 20 1460 20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1240 -50 0 0 {name=MSB w=1u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 90 0 0 {name=MSA w=0.5u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1140 20 0 0 {name=l18 lab=latch_a}
C {lab_wire.sym} 1420 20 0 0 {name=l19 lab=set}
T {light, equal load
on both sides} 1280 -12 0 0 0.2 0.2 {}
T {light, equal load
on both sides} 1280 128 0 0 0.2 0.2 {}

N 1500 -340 1500 -220 {}
N 1500 -220 1500 -190 {}
N 1500 -160 1500 -80 {}
N 1500 -50 1590 -50 {}
N 1500 -20 1500 20 {}
N 1500 20 1500 60 {}
N 1500 90 1500 120 {}
N 1500 120 1500 240 {}
N 1460 -50 1460 20 {}
N 1460 20 1460 90 {}
N 1500 20 1700 20 {}
N 1700 20 1700 60 {}
N 1700 20 1760 20 {}
N 1700 90 1700 120 {}
N 1700 120 1700 240 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -190 0 0 {name=MLG w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1480 -50 0 0 {name=MLH w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1480 90 0 0 {name=MLE w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1680 90 0 0 {name=MLF w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1460 -190 0 0 {name=l20 lab=q}
C {lab_pin.sym} 1500 -120 0 0 {name=l21 lab=q_inv_stack}
C {lab_pin.sym} 1590 -50 0 1 {name=l22 lab=vdd}
C {lab_pin.sym} 1660 90 0 0 {name=l23 lab=q}
C {lab_pin.sym} 1760 20 0 1 {name=l24 lab=q_inv}
T {series pull-up,
doubled width} 1520 -152 0 0 0.2 0.2 {}
T {series pull-up,
doubled width} 1520 -12 0 0 0.2 0.2 {}
T {parallel
pull-down} 1520 128 0 0 0.2 0.2 {}
T {parallel
pull-down} 1720 128 0 0 0.2 0.2 {}

N 2000 -340 2000 -220 {}
N 2000 -220 2000 -190 {}
N 2000 -160 2000 -80 {}
N 2000 -50 2090 -50 {}
N 2000 -20 2000 20 {}
N 2000 20 2000 60 {}
N 2000 90 2000 120 {}
N 2000 120 2000 240 {}
N 1960 -50 1960 20 {}
N 1960 20 1960 90 {}
N 1900 20 1960 20 {}
N 2000 20 2200 20 {}
N 2200 20 2200 60 {}
N 2200 90 2200 120 {}
N 2200 120 2200 240 {}
N 2200 20 2460 20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -190 0 0 {name=MLC w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_pmos.sym} 1980 -50 0 0 {name=MLD w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 1980 90 0 0 {name=MLA w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2180 90 0 0 {name=MLB w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_pin.sym} 1960 -190 0 0 {name=l25 lab=q_inv}
C {lab_pin.sym} 2000 -120 0 0 {name=l26 lab=q_stack}
C {lab_pin.sym} 2090 -50 0 1 {name=l27 lab=vdd}
C {lab_pin.sym} 1900 20 0 0 {name=l28 lab=reset}
C {lab_pin.sym} 2160 90 0 0 {name=l29 lab=q_inv}
C {lab_wire.sym} 2350 20 0 0 {name=l30 lab=q}
T {series pull-up,
doubled width} 2020 -152 0 0 0.2 0.2 {}
T {series pull-up,
doubled width} 2020 -12 0 0 0.2 0.2 {}
T {parallel
pull-down} 2020 128 0 0 0.2 0.2 {}
T {parallel
pull-down} 2220 128 0 0 0.2 0.2 {}

N 2500 -340 2500 -80 {}
N 2500 -80 2500 -50 {}
N 2500 -20 2500 20 {}
N 2500 20 2500 60 {}
N 2500 90 2500 120 {}
N 2500 120 2500 240 {}
N 2460 -50 2460 20 {}
N 2460 20 2460 90 {}
N 2500 20 2760 20 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2480 -50 0 0 {name=MBB w=2u l=0.4u ng=1 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2480 90 0 0 {name=MBA w=1u l=0.45u ng=1 model=sg13_hv_nmos spiceprefix=X m=1}
C {lab_wire.sym} 2660 20 0 0 {name=l31 lab=bit_pre}
T {pre-driver,
light latch load} 2520 -12 0 0 0.2 0.2 {}
T {pre-driver,
light latch load} 2520 128 0 0 0.2 0.2 {}

N 2800 -340 2800 -80 {}
N 2800 -80 2800 -50 {}
N 2800 -20 2800 20 {}
N 2800 20 2800 60 {}
N 2800 90 2800 120 {}
N 2800 120 2800 240 {}
N 2760 -50 2760 20 {}
N 2760 20 2760 90 {}
N 2800 20 3000 20 {}
N 3000 20 3080 20 {}
N 3000 20 3000 60 {}
N 3000 120 3000 240 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2780 -50 0 0 {name=MBD w=8u l=0.4u ng=2 model=sg13_hv_pmos spiceprefix=X m=1}
C {sg13g2_pr/sg13_hv_nmos.sym} 2780 90 0 0 {name=MBC w=4u l=0.45u ng=2 model=sg13_hv_nmos spiceprefix=X m=1}
C {sg13g2_pr/cap_cpara.sym} 3000 90 0 0 {name=CW1 C=30f model=cparasitic spiceprefix=X}
T {1 pF off chip
within 5 ns} 2820 -12 0 0 0.2 0.2 {}
T {1 pF off chip
within 5 ns} 2820 128 0 0 0.2 0.2 {}
T {estimated
wire load} 3015 128 0 0 0.2 0.2 {}
T {REGENERATION LOADS} -180 330 0 0 0.4 0.4 {}
T {Each latch node carries 0.2 pF, which sets the regeneration time constant near 0.6 ns.
Faster regeneration buys nothing at these clock rates, and a time constant below the
simulation step at the decision made the Newton iteration of PSP run off.} -180 370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -100 520 0 0 {name=CLA w=11.5u l=11.5u model=cap_cmim spiceprefix=X m=1}
N -100 490 -100 460 {}
N -100 460 -160 460 {}
C {lab_pin.sym} -160 460 0 0 {name=l100 lab=latch_a}
N -100 550 -100 580 {}
N -100 580 -160 580 {}
C {lab_pin.sym} -160 580 0 0 {name=l101 lab=vss}
T {0.2 pF, slows the latch} -60 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 500 520 0 0 {name=CLB w=11.5u l=11.5u model=cap_cmim spiceprefix=X m=1}
N 500 490 500 460 {}
N 500 460 440 460 {}
C {lab_pin.sym} 440 460 0 0 {name=l102 lab=latch_b}
N 500 550 500 580 {}
N 500 580 440 580 {}
C {lab_pin.sym} 440 580 0 0 {name=l103 lab=vss}
T {0.2 pF, slows the latch} 540 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1560 520 0 0 {name=CQ w=11.5u l=11.5u model=cap_cmim spiceprefix=X m=1}
N 1560 490 1560 460 {}
N 1560 460 1500 460 {}
C {lab_pin.sym} 1500 460 0 0 {name=l104 lab=q}
N 1560 550 1560 580 {}
N 1560 580 1500 580 {}
C {lab_pin.sym} 1500 580 0 0 {name=l105 lab=vss}
T {0.2 pF, slows the SR latch} 1600 560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2160 520 0 0 {name=CQB w=11.5u l=11.5u model=cap_cmim spiceprefix=X m=1}
N 2160 490 2160 460 {}
N 2160 460 2100 460 {}
C {lab_pin.sym} 2100 460 0 0 {name=l106 lab=q_inv}
N 2160 550 2160 580 {}
N 2160 580 2100 580 {}
C {lab_pin.sym} 2100 580 0 0 {name=l107 lab=vss}
T {0.2 pF, slows the SR latch} 2200 560 0 0 0.2 0.2 {}
