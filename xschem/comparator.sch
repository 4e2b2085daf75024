v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vcc_det}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=vdd_core}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=gnd}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=inp}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=inn}
C {ipin.sym} -600 -650 0 0 {name=p6 lab=clk_h}
C {opin.sym} -600 -620 0 0 {name=p7 lab=cmp}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MIP
l=2u
w=50u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l8 sig_type=std_logic lab=qa}
C {lab_pin.sym} -20 0 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} 20 30 0 0 {name=l10 sig_type=std_logic lab=ct}
C {lab_pin.sym} 20 0 0 0 {name=l11 sig_type=std_logic lab=gnd}
T {100 um2 thick-oxide input: 1.0 mV pair sigma, no junction on inp} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 0 0 0 {name=MIN
l=2u
w=50u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -30 0 0 {name=l12 sig_type=std_logic lab=qb}
C {lab_pin.sym} 280 0 0 0 {name=l13 sig_type=std_logic lab=inn}
C {lab_pin.sym} 320 30 0 0 {name=l14 sig_type=std_logic lab=ct}
C {lab_pin.sym} 320 0 0 0 {name=l15 sig_type=std_logic lab=gnd}
T {matches MIP} 340 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MKP
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 0 {name=l200 sig_type=std_logic lab=pa}
C {lab_pin.sym} -20 -100 0 0 {name=l201 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 20 -70 0 0 {name=l202 sig_type=std_logic lab=qa}
C {lab_pin.sym} 20 -100 0 0 {name=l203 sig_type=std_logic lab=gnd}
T {cascode: keeps the latch kickback off inp and the Miller load off lad} 40 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -100 0 0 {name=MKN
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -130 0 0 {name=l204 sig_type=std_logic lab=pb}
C {lab_pin.sym} 280 -100 0 0 {name=l205 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 320 -70 0 0 {name=l206 sig_type=std_logic lab=qb}
C {lab_pin.sym} 320 -100 0 0 {name=l207 sig_type=std_logic lab=gnd}
T {matches MKP} 340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 200 0 0 {name=RT
w=1e-6
l=104.20e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 150 170 0 0 {name=l16 sig_type=std_logic lab=ct}
C {lab_pin.sym} 150 230 0 0 {name=l17 sig_type=std_logic lab=gnd}
T {27 kohm tail, about 40 uA} 190 180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -200 0 0 {name=RLP
w=1e-6
l=61.36e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -230 0 0 {name=l18 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 0 -170 0 0 {name=l19 sig_type=std_logic lab=pa}
T {16 kohm load: gain near 3 divides the latch offset} 40 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -200 0 0 {name=RLN
w=1e-6
l=61.36e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -230 0 0 {name=l20 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 300 -170 0 0 {name=l21 sig_type=std_logic lab=pb}
T {matches RLP} 340 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MST
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 0 {name=l22 sig_type=std_logic lab=st}
C {lab_pin.sym} 980 300 0 0 {name=l23 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} 1020 330 0 0 {name=l24 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 300 0 0 {name=l25 sig_type=std_logic lab=gnd}
T {latch tail} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 100 0 0 {name=MSA1
l=2u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 70 0 0 {name=l26 sig_type=std_logic lab=x1}
C {lab_pin.sym} 880 100 0 0 {name=l27 sig_type=std_logic lab=pa}
C {lab_pin.sym} 920 130 0 0 {name=l28 sig_type=std_logic lab=st}
C {lab_pin.sym} 920 100 0 0 {name=l29 sig_type=std_logic lab=gnd}
T {40 um2 latch input, 1.6 mV pair sigma before the preamplifier gain} 940 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 100 0 0 {name=MSA2
l=2u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 70 0 0 {name=l30 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1080 100 0 0 {name=l31 sig_type=std_logic lab=pb}
C {lab_pin.sym} 1120 130 0 0 {name=l32 sig_type=std_logic lab=st}
C {lab_pin.sym} 1120 100 0 0 {name=l33 sig_type=std_logic lab=gnd}
T {matches MSA1} 1140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -100 0 0 {name=MC1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -130 0 0 {name=l34 sig_type=std_logic lab=o1}
C {lab_pin.sym} 880 -100 0 0 {name=l35 sig_type=std_logic lab=o2}
C {lab_pin.sym} 920 -70 0 0 {name=l36 sig_type=std_logic lab=x1}
C {lab_pin.sym} 920 -100 0 0 {name=l37 sig_type=std_logic lab=gnd}
T {cross-coupled pair} 940 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 -100 0 0 {name=MC2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -130 0 0 {name=l38 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1080 -100 0 0 {name=l39 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1120 -70 0 0 {name=l40 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1120 -100 0 0 {name=l41 sig_type=std_logic lab=gnd}
T {cross-coupled pair} 1140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 900 -300 0 0 {name=MP1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 920 -270 0 0 {name=l42 sig_type=std_logic lab=o1}
C {lab_pin.sym} 880 -300 0 0 {name=l43 sig_type=std_logic lab=o2}
C {lab_pin.sym} 920 -330 0 0 {name=l44 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 920 -300 0 0 {name=l45 sig_type=std_logic lab=vcc_det}
T {cross-coupled load} 940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1100 -300 0 0 {name=MP2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1120 -270 0 0 {name=l46 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1080 -300 0 0 {name=l47 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1120 -330 0 0 {name=l48 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 1120 -300 0 0 {name=l49 sig_type=std_logic lab=vcc_det}
T {cross-coupled load} 1140 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -300 0 0 {name=MR1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -270 0 0 {name=l50 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1280 -300 0 0 {name=l51 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} 1320 -330 0 0 {name=l52 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 1320 -300 0 0 {name=l53 sig_type=std_logic lab=vcc_det}
T {reset} 1340 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1500 -300 0 0 {name=MR2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1520 -270 0 0 {name=l54 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1480 -300 0 0 {name=l55 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} 1520 -330 0 0 {name=l56 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 1520 -300 0 0 {name=l57 sig_type=std_logic lab=vcc_det}
T {reset} 1540 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1700 -300 0 0 {name=MR3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1720 -270 0 0 {name=l58 sig_type=std_logic lab=x1}
C {lab_pin.sym} 1680 -300 0 0 {name=l59 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} 1720 -330 0 0 {name=l60 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 1720 -300 0 0 {name=l61 sig_type=std_logic lab=vcc_det}
T {reset} 1740 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1900 -300 0 0 {name=MR4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1920 -270 0 0 {name=l62 sig_type=std_logic lab=x2}
C {lab_pin.sym} 1880 -300 0 0 {name=l63 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} 1920 -330 0 0 {name=l64 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 1920 -300 0 0 {name=l65 sig_type=std_logic lab=vcc_det}
T {reset} 1940 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2300 -100 0 0 {name=MDP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2320 -70 0 0 {name=l66 sig_type=std_logic lab=z}
C {lab_pin.sym} 2280 -100 0 0 {name=l67 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2320 -130 0 0 {name=l68 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 2320 -100 0 0 {name=l69 sig_type=std_logic lab=vdd_core}
T {off while o1 is above vdd_core} 2340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 100 0 0 {name=MDN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 70 0 0 {name=l70 sig_type=std_logic lab=z}
C {lab_pin.sym} 2280 100 0 0 {name=l71 sig_type=std_logic lab=o1}
C {lab_pin.sym} 2320 130 0 0 {name=l72 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2320 100 0 0 {name=l73 sig_type=std_logic lab=gnd}
T {takes the 3.3 V gate swing} 2340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2600 -100 0 0 {name=MEP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2620 -70 0 0 {name=l74 sig_type=std_logic lab=zd}
C {lab_pin.sym} 2580 -100 0 0 {name=l75 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2620 -130 0 0 {name=l76 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 2620 -100 0 0 {name=l77 sig_type=std_logic lab=vdd_core}
T {dummy, balances the latch load} 2640 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 100 0 0 {name=MEN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 70 0 0 {name=l78 sig_type=std_logic lab=zd}
C {lab_pin.sym} 2580 100 0 0 {name=l79 sig_type=std_logic lab=o2}
C {lab_pin.sym} 2620 130 0 0 {name=l80 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2620 100 0 0 {name=l81 sig_type=std_logic lab=gnd}
T {dummy} 2640 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -100 0 0 {name=MOP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} 2920 -70 0 0 {name=l82 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2880 -100 0 0 {name=l83 sig_type=std_logic lab=z}
C {lab_pin.sym} 2920 -130 0 0 {name=l84 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 2920 -100 0 0 {name=l85 sig_type=std_logic lab=vdd_core}
T {core driver into the sequencer bridge} 2940 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 100 0 0 {name=MON
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 70 0 0 {name=l86 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2880 100 0 0 {name=l87 sig_type=std_logic lab=z}
C {lab_pin.sym} 2920 130 0 0 {name=l88 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2920 100 0 0 {name=l89 sig_type=std_logic lab=gnd}
T {core driver} 2940 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 0 370 0 0 {name=l90 sig_type=std_logic lab=inp}
C {lab_pin.sym} 0 430 0 0 {name=l91 sig_type=std_logic lab=gnd}
T {wire load inp} 40 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 400 0 0 {name=CW2 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 300 370 0 0 {name=l92 sig_type=std_logic lab=inn}
C {lab_pin.sym} 300 430 0 0 {name=l93 sig_type=std_logic lab=gnd}
T {wire load inn} 340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 400 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 370 0 0 {name=l94 sig_type=std_logic lab=pa}
C {lab_pin.sym} 600 430 0 0 {name=l95 sig_type=std_logic lab=gnd}
T {wire load pa} 640 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 700 370 0 0 {name=l96 sig_type=std_logic lab=pb}
C {lab_pin.sym} 700 430 0 0 {name=l97 sig_type=std_logic lab=gnd}
T {wire load pb} 740 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 400 0 0 {name=CW5 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1300 370 0 0 {name=l98 sig_type=std_logic lab=o1}
C {lab_pin.sym} 1300 430 0 0 {name=l99 sig_type=std_logic lab=gnd}
T {wire load o1} 1340 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1400 400 0 0 {name=CW6 model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1400 370 0 0 {name=l100 sig_type=std_logic lab=o2}
C {lab_pin.sym} 1400 430 0 0 {name=l101 sig_type=std_logic lab=gnd}
T {wire load o2} 1440 380 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2900 400 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 2900 370 0 0 {name=l102 sig_type=std_logic lab=cmp}
C {lab_pin.sym} 2900 430 0 0 {name=l103 sig_type=std_logic lab=gnd}
T {wire load cmp} 2940 380 0 0 0.2 0.2 {}
