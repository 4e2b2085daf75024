v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -880 -500 -150 -500 {}
N -150 -500 150 -500 {}
N 150 -500 860 -500 {}
N 860 -500 1090 -500 {}
N 1090 -500 1320 -500 {}
N 1320 -500 1580 -500 {}
N 1580 -500 1810 -500 {}
N 1810 -500 2030 -500 {}
N 2210 -500 2410 -500 {}
N 2410 -500 2610 -500 {}
N 2610 -500 2810 -500 {}
N -880 300 -280 300 {}
N -280 300 0 300 {}
N 0 300 280 300 {}
N 280 300 860 300 {}
N 860 300 1450 300 {}
N 1450 300 2150 300 {}
N 2150 300 2210 300 {}
N 2210 300 2350 300 {}
N 2350 300 2410 300 {}
N 2410 300 2610 300 {}
N 2610 300 2730 300 {}
N -150 -410 -150 -500 {}
N 150 -410 150 -500 {}
N -150 -350 -150 -280 {}
N -150 -280 -150 -250 {}
N 150 -350 150 -320 {}
N 150 -320 150 -250 {}
N -150 -190 -150 -90 {}
N 150 -190 150 -90 {}
N -150 -30 -150 20 {}
N -150 20 0 20 {}
N 0 20 150 20 {}
N 150 20 150 -30 {}
N 0 20 0 70 {}
N 0 130 0 300 {}
N -150 -220 -130 -220 {}
N -130 -220 -130 -160 {}
N 150 -220 130 -220 {}
N 130 -220 130 -160 {}
N -150 -60 -130 -60 {}
N -130 -60 -130 -10 {}
N 150 -60 130 -60 {}
N 130 -60 130 -10 {}
N -880 -60 -280 -60 {}
N -280 -60 -190 -60 {}
N -280 -60 -280 -10 {}
N -280 50 -280 300 {}
N 340 -60 280 -60 {}
N 280 -60 190 -60 {}
N 280 -60 280 -10 {}
N 280 50 280 300 {}
N -150 -280 800 -280 {}
N 800 -280 800 -60 {}
N 800 -60 1050 -60 {}
N 150 -320 760 -320 {}
N 760 -320 760 200 {}
N 760 200 860 200 {}
N 860 200 1910 200 {}
N 1910 200 1910 -60 {}
N 1910 -60 1850 -60 {}
N 860 260 860 300 {}
N 1090 -410 1090 -500 {}
N 1090 -380 1110 -380 {}
N 1110 -380 1110 -410 {}
N 1110 -410 1090 -410 {}
N 1810 -410 1810 -500 {}
N 1810 -380 1790 -380 {}
N 1790 -380 1790 -410 {}
N 1790 -410 1810 -410 {}
N 1320 -410 1320 -500 {}
N 1320 -380 1300 -380 {}
N 1300 -380 1300 -410 {}
N 1300 -410 1320 -410 {}
N 1580 -410 1580 -500 {}
N 1580 -380 1600 -380 {}
N 1600 -380 1600 -410 {}
N 1600 -410 1580 -410 {}
N 860 -410 860 -500 {}
N 860 -380 880 -380 {}
N 880 -380 880 -410 {}
N 880 -410 860 -410 {}
N 2030 -410 2030 -500 {}
N 2030 -380 2010 -380 {}
N 2010 -380 2010 -410 {}
N 2010 -410 2030 -410 {}
N 1090 -350 1090 -320 {}
N 1090 -320 1090 -300 {}
N 1090 -300 1090 -250 {}
N 1810 -350 1810 -330 {}
N 1810 -330 1810 -320 {}
N 1810 -320 1810 -280 {}
N 1810 -280 1810 -250 {}
N 1050 -380 1030 -380 {}
N 1030 -380 1030 -280 {}
N 1030 -280 1030 -220 {}
N 1030 -220 1050 -220 {}
N 1850 -380 1870 -380 {}
N 1870 -380 1870 -300 {}
N 1870 -300 1870 -220 {}
N 1870 -220 1850 -220 {}
N 1090 -300 1870 -300 {}
N 1810 -280 1030 -280 {}
N 1320 -350 1320 -320 {}
N 1320 -320 1090 -320 {}
N 1580 -350 1580 -320 {}
N 1580 -320 1810 -320 {}
N 1090 -190 1090 -140 {}
N 1090 -140 1090 -90 {}
N 1810 -190 1810 -140 {}
N 1810 -140 1810 -90 {}
N 860 -350 860 -140 {}
N 860 -140 1090 -140 {}
N 2030 -350 2030 -140 {}
N 2030 -140 1810 -140 {}
N 1090 -220 1110 -220 {}
N 1110 -220 1110 -160 {}
N 1810 -220 1790 -220 {}
N 1790 -220 1790 -160 {}
N 1090 -60 1110 -60 {}
N 1110 -60 1110 -20 {}
N 1810 -60 1790 -60 {}
N 1790 -60 1790 -20 {}
N 1090 -30 1090 0 {}
N 1090 0 1450 0 {}
N 1450 0 1810 0 {}
N 1810 0 1810 -30 {}
N 1450 0 1450 70 {}
N 1310 100 1410 100 {}
N 1450 130 1450 300 {}
N 1450 100 1470 100 {}
N 1470 100 1470 130 {}
N 1470 130 1450 130 {}
N 2210 -190 2210 -500 {}
N 2210 -160 2230 -160 {}
N 2230 -160 2230 -190 {}
N 2230 -190 2210 -190 {}
N 2210 70 2210 300 {}
N 2210 40 2230 40 {}
N 2230 40 2230 70 {}
N 2230 70 2210 70 {}
N 2210 -130 2210 -30 {}
N 2210 -30 2210 10 {}
N 2150 -330 2150 -160 {}
N 2150 -160 2150 -30 {}
N 2150 -30 2150 40 {}
N 2150 40 2170 40 {}
N 2150 -160 2170 -160 {}
N 2410 -190 2410 -500 {}
N 2410 -160 2430 -160 {}
N 2430 -160 2430 -190 {}
N 2430 -190 2410 -190 {}
N 2410 70 2410 300 {}
N 2410 40 2430 40 {}
N 2430 40 2430 70 {}
N 2430 70 2410 70 {}
N 2410 -130 2410 -30 {}
N 2410 -30 2410 10 {}
N 2350 -300 2350 -160 {}
N 2350 -160 2350 -30 {}
N 2350 -30 2350 40 {}
N 2350 40 2370 40 {}
N 2350 -160 2370 -160 {}
N 2610 -190 2610 -500 {}
N 2610 -160 2630 -160 {}
N 2630 -160 2630 -190 {}
N 2630 -190 2610 -190 {}
N 2610 70 2610 300 {}
N 2610 40 2630 40 {}
N 2630 40 2630 70 {}
N 2630 70 2610 70 {}
N 2610 -130 2610 -30 {}
N 2610 -30 2610 10 {}
N 2550 -30 2550 -160 {}
N 2550 -30 2550 40 {}
N 2550 40 2570 40 {}
N 2550 -160 2570 -160 {}
N 1810 -330 2150 -330 {}
N 1870 -300 2350 -300 {}
N 2410 -30 2550 -30 {}
N 2610 -30 2730 -30 {}
N 2730 -30 2810 -30 {}
N 2730 -30 2730 10 {}
N 2730 70 2730 300 {}
N 2150 40 2150 100 {}
N 2150 160 2150 300 {}
N 2350 40 2350 100 {}
N 2350 160 2350 300 {}
C {iopin.sym} -880 -500 0 1 {name=p1 lab=vcc_det}
C {iopin.sym} 2810 -500 0 0 {name=p2 lab=vdd_core}
C {iopin.sym} -880 300 0 1 {name=p3 lab=gnd}
C {ipin.sym} -880 -60 0 0 {name=p4 lab=inp}
C {ipin.sym} 340 -60 0 1 {name=p5 lab=inn}
C {ipin.sym} 1310 100 0 0 {name=p6 lab=clk_h}
C {opin.sym} 2810 -30 0 0 {name=p7 lab=cmp}
C {sg13g2_pr/sg13_hv_nmos.sym} -170 -60 0 0 {name=MIP
l=2u
w=50u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {100 um2 thick-oxide input,
1.0 mV pair sigma,
no junction on inp} -480 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 170 -60 0 1 {name=MIN
l=2u
w=50u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {matches MIP} 220 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -170 -220 0 0 {name=MKP
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {cascode keeps the latch
kickback off inp and the
Miller load off lad} -480 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 170 -220 0 1 {name=MKN
l=0.45u
w=10u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {matches MKP} 240 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 100 0 0 {name=RT
w=1e-6
l=104.20e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {27 kohm tail,
about 40 uA} 20 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -150 -380 0 1 {name=RLP
w=1e-6
l=61.36e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {16 kohm load, gain near 3
divides the latch offset} -480 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 150 -380 0 0 {name=RLN
w=1e-6
l=61.36e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {matches RLP} 300 -400 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1430 100 0 0 {name=MST
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {latch tail} 1470 150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 -60 0 0 {name=MSA1
l=2u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MSA1: 40 um2 latch input,
1.6 mV pair sigma before
the preamplifier gain} 780 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1830 -60 0 1 {name=MSA2
l=2u
w=20u
ng=4
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {matches MSA1} 1840 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1070 -220 0 0 {name=MC1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MC1, MC2: cross-coupled pair} 1300 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1830 -220 0 1 {name=MC2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1070 -380 0 0 {name=MP1
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {MP1, MP2: cross-coupled load} 1340 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1830 -380 0 1 {name=MP2
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1340 -380 0 1 {name=MR1
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {reset} 1310 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1560 -380 0 0 {name=MR2
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {reset} 1550 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 840 -380 0 0 {name=MR3
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {reset} 800 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2050 -380 0 1 {name=MR4
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {reset} 1920 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2390 -160 0 0 {name=MDP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {MDP: off while o1
is above vdd_core} 2370 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2390 40 0 0 {name=MDN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MDN: takes the 3.3 V
gate swing} 2370 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 2190 -160 0 0 {name=MEP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {MEP: dummy, balances
the latch load} 2170 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2190 40 0 0 {name=MEN
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MEN: dummy} 2170 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2590 -160 0 0 {name=MOP
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
T {MOP: core driver into
the sequencer bridge} 2570 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2590 40 0 0 {name=MON
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
T {MON: core driver} 2570 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -280 20 0 0 {name=CW1 model=cparasitic C=10f spiceprefix=X}
T {wire load inp} -265 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 280 20 0 1 {name=CW2 model=cparasitic C=10f spiceprefix=X}
T {wire load inn} 200 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 880 -30 0 0 {name=CW3 model=cparasitic C=3f spiceprefix=X}
T {wire load pa} 895 10 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 860 230 0 0 {name=CW4 model=cparasitic C=3f spiceprefix=X}
T {wire load pb} 875 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2350 130 0 1 {name=CW5 model=cparasitic C=3f spiceprefix=X}
T {wire load o1} 2270 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2150 130 0 1 {name=CW6 model=cparasitic C=3f spiceprefix=X}
T {wire load o2} 2070 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2730 40 0 0 {name=CW7 model=cparasitic C=5f spiceprefix=X}
T {wire load cmp} 2745 80 0 0 0.2 0.2 {}
C {lab_pin.sym} -190 -220 0 0 {name=l1 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 190 -220 0 1 {name=l2 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} -130 -160 0 1 {name=l3 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 130 -160 0 0 {name=l4 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -130 -10 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 130 -10 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1110 -160 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1790 -160 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1110 -20 0 1 {name=l9 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1790 -20 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 880 0 0 0 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 -380 0 0 {name=l12 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} 1360 -380 0 1 {name=l13 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} 1540 -380 0 0 {name=l14 sig_type=std_logic lab=clk_h}
C {lab_pin.sym} 2070 -380 0 1 {name=l15 sig_type=std_logic lab=clk_h}
C {lab_wire.sym} -60 20 0 0 {name=l16 sig_type=std_logic lab=ct}
C {lab_wire.sym} -150 -120 0 0 {name=l17 sig_type=std_logic lab=qa}
C {lab_wire.sym} 150 -120 0 1 {name=l18 sig_type=std_logic lab=qb}
C {lab_wire.sym} 40 -280 0 0 {name=l19 sig_type=std_logic lab=pa}
C {lab_wire.sym} 260 -320 0 0 {name=l20 sig_type=std_logic lab=pb}
C {lab_wire.sym} 1310 0 0 0 {name=l21 sig_type=std_logic lab=st}
C {lab_wire.sym} 1010 -140 0 0 {name=l22 sig_type=std_logic lab=x1}
C {lab_wire.sym} 1890 -140 0 0 {name=l23 sig_type=std_logic lab=x2}
C {lab_wire.sym} 1170 -300 0 0 {name=l24 sig_type=std_logic lab=o1}
C {lab_wire.sym} 1750 -280 0 0 {name=l25 sig_type=std_logic lab=o2}
C {lab_wire.sym} 2470 -30 0 0 {name=l26 sig_type=std_logic lab=z}
C {lab_wire.sym} 2210 -60 0 0 {name=l27 sig_type=std_logic lab=zd}
