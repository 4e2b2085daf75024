v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vcc_det}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=gnd}
C {ipin.sym} -600 -740 0 0 {name=p3 lab=det_pk}
C {opin.sym} -600 -710 0 0 {name=p4 lab=lad}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=b4}
C {ipin.sym} -600 -650 0 0 {name=p6 lab=b3}
C {ipin.sym} -600 -620 0 0 {name=p7 lab=b2}
C {ipin.sym} -600 -590 0 0 {name=p8 lab=b1}
C {ipin.sym} -600 -560 0 0 {name=p9 lab=b0}
C {ipin.sym} -600 -530 0 0 {name=p10 lab=bb4}
C {ipin.sym} -600 -500 0 0 {name=p11 lab=bb3}
C {ipin.sym} -600 -470 0 0 {name=p12 lab=bb2}
C {ipin.sym} -600 -440 0 0 {name=p13 lab=bb1}
C {ipin.sym} -600 -410 0 0 {name=p14 lab=bb0}
C {ipin.sym} -600 -380 0 0 {name=p15 lab=vbd}
C {ipin.sym} -600 -350 0 0 {name=p16 lab=det_ref}
C {opin.sym} -600 -320 0 0 {name=p17 lab=ref}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R0
w=8e-6
l=24.09e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -30 0 0 {name=l16 sig_type=std_logic lab=det_pk}
C {lab_pin.sym} 0 30 0 0 {name=l17 sig_type=std_logic lab=t0}
T {fixed part of every threshold, 0.79 kohm at 83 uA, fitted to the detector law} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 150 0 0 {name=CF
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 0 120 0 0 {name=l18 sig_type=std_logic lab=t0}
C {lab_pin.sym} 0 180 0 0 {name=l19 sig_type=std_logic lab=gnd}
T {2 pF: with R0 a 2 ns pole, settled within a trial, hold ripple cut to 15 %} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 200 0 0 0 {name=R1
w=8e-6
l=2.03e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 200 -30 0 0 {name=l20 sig_type=std_logic lab=t0}
C {lab_pin.sym} 200 30 0 0 {name=l21 sig_type=std_logic lab=t1}
T {step 1, 75 ohm from the detector law} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 0 0 0 {name=R2
w=8e-6
l=2.03e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -30 0 0 {name=l22 sig_type=std_logic lab=t1}
C {lab_pin.sym} 400 30 0 0 {name=l23 sig_type=std_logic lab=t2}
T {step 2, 75 ohm from the detector law} 440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 0 0 0 {name=R3
w=8e-6
l=2.03e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -30 0 0 {name=l24 sig_type=std_logic lab=t2}
C {lab_pin.sym} 600 30 0 0 {name=l25 sig_type=std_logic lab=t3}
T {step 3, 75 ohm from the detector law} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 800 0 0 0 {name=R4
w=8e-6
l=2.03e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 800 -30 0 0 {name=l26 sig_type=std_logic lab=t3}
C {lab_pin.sym} 800 30 0 0 {name=l27 sig_type=std_logic lab=t4}
T {step 4, 75 ohm from the detector law} 840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 0 0 0 {name=R5
w=8e-6
l=2.03e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -30 0 0 {name=l28 sig_type=std_logic lab=t4}
C {lab_pin.sym} 1000 30 0 0 {name=l29 sig_type=std_logic lab=t5}
T {step 5, 75 ohm from the detector law} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 0 0 0 {name=R6
w=8e-6
l=2.08e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -30 0 0 {name=l30 sig_type=std_logic lab=t5}
C {lab_pin.sym} 1200 30 0 0 {name=l31 sig_type=std_logic lab=t6}
T {step 6, 293 ohm from the detector law} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 0 0 0 {name=R7
w=8e-6
l=2.11e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -30 0 0 {name=l32 sig_type=std_logic lab=t6}
C {lab_pin.sym} 1400 30 0 0 {name=l33 sig_type=std_logic lab=t7}
T {step 7, 297 ohm from the detector law} 1440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1600 0 0 0 {name=R8
w=8e-6
l=2.11e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1600 -30 0 0 {name=l34 sig_type=std_logic lab=t7}
C {lab_pin.sym} 1600 30 0 0 {name=l35 sig_type=std_logic lab=t8}
T {step 8, 297 ohm from the detector law} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1800 0 0 0 {name=R9
w=8e-6
l=2.11e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -30 0 0 {name=l36 sig_type=std_logic lab=t8}
C {lab_pin.sym} 1800 30 0 0 {name=l37 sig_type=std_logic lab=t9}
T {step 9, 297 ohm from the detector law} 1840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 0 0 0 {name=R10
w=8e-6
l=2.11e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 -30 0 0 {name=l38 sig_type=std_logic lab=t9}
C {lab_pin.sym} 2000 30 0 0 {name=l39 sig_type=std_logic lab=t10}
T {step 10, 297 ohm from the detector law} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 0 0 0 {name=R11
w=8e-6
l=2.11e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 -30 0 0 {name=l40 sig_type=std_logic lab=t10}
C {lab_pin.sym} 2200 30 0 0 {name=l41 sig_type=std_logic lab=t11}
T {step 11, 297 ohm from the detector law} 2240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 0 0 0 {name=R12
w=8e-6
l=2.12e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2400 -30 0 0 {name=l42 sig_type=std_logic lab=t11}
C {lab_pin.sym} 2400 30 0 0 {name=l43 sig_type=std_logic lab=t12}
T {step 12, 298 ohm from the detector law} 2440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2600 0 0 0 {name=R13
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2600 -30 0 0 {name=l44 sig_type=std_logic lab=t12}
C {lab_pin.sym} 2600 30 0 0 {name=l45 sig_type=std_logic lab=t13}
T {step 13, 304 ohm from the detector law} 2640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2800 0 0 0 {name=R14
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2800 -30 0 0 {name=l46 sig_type=std_logic lab=t13}
C {lab_pin.sym} 2800 30 0 0 {name=l47 sig_type=std_logic lab=t14}
T {step 14, 304 ohm from the detector law} 2840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 0 0 0 {name=R15
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 -30 0 0 {name=l48 sig_type=std_logic lab=t14}
C {lab_pin.sym} 3000 30 0 0 {name=l49 sig_type=std_logic lab=t15}
T {step 15, 304 ohm from the detector law} 3040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3200 0 0 0 {name=R16
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3200 -30 0 0 {name=l50 sig_type=std_logic lab=t15}
C {lab_pin.sym} 3200 30 0 0 {name=l51 sig_type=std_logic lab=t16}
T {step 16, 304 ohm from the detector law} 3240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3400 0 0 0 {name=R17
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3400 -30 0 0 {name=l52 sig_type=std_logic lab=t16}
C {lab_pin.sym} 3400 30 0 0 {name=l53 sig_type=std_logic lab=t17}
T {step 17, 304 ohm from the detector law} 3440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 0 0 0 {name=R18
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3600 -30 0 0 {name=l54 sig_type=std_logic lab=t17}
C {lab_pin.sym} 3600 30 0 0 {name=l55 sig_type=std_logic lab=t18}
T {step 18, 304 ohm from the detector law} 3640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3800 0 0 0 {name=R19
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3800 -30 0 0 {name=l56 sig_type=std_logic lab=t18}
C {lab_pin.sym} 3800 30 0 0 {name=l57 sig_type=std_logic lab=t19}
T {step 19, 304 ohm from the detector law} 3840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 0 0 0 {name=R20
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4000 -30 0 0 {name=l58 sig_type=std_logic lab=t19}
C {lab_pin.sym} 4000 30 0 0 {name=l59 sig_type=std_logic lab=t20}
T {step 20, 304 ohm from the detector law} 4040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 0 0 0 {name=R21
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4200 -30 0 0 {name=l60 sig_type=std_logic lab=t20}
C {lab_pin.sym} 4200 30 0 0 {name=l61 sig_type=std_logic lab=t21}
T {step 21, 304 ohm from the detector law} 4240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4400 0 0 0 {name=R22
w=8e-6
l=2.15e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4400 -30 0 0 {name=l62 sig_type=std_logic lab=t21}
C {lab_pin.sym} 4400 30 0 0 {name=l63 sig_type=std_logic lab=t22}
T {step 22, 302 ohm from the detector law} 4440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4600 0 0 0 {name=R23
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4600 -30 0 0 {name=l64 sig_type=std_logic lab=t22}
C {lab_pin.sym} 4600 30 0 0 {name=l65 sig_type=std_logic lab=t23}
T {step 23, 299 ohm from the detector law} 4640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4800 0 0 0 {name=R24
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4800 -30 0 0 {name=l66 sig_type=std_logic lab=t23}
C {lab_pin.sym} 4800 30 0 0 {name=l67 sig_type=std_logic lab=t24}
T {step 24, 299 ohm from the detector law} 4840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5000 0 0 0 {name=R25
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5000 -30 0 0 {name=l68 sig_type=std_logic lab=t24}
C {lab_pin.sym} 5000 30 0 0 {name=l69 sig_type=std_logic lab=t25}
T {step 25, 299 ohm from the detector law} 5040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5200 0 0 0 {name=R26
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5200 -30 0 0 {name=l70 sig_type=std_logic lab=t25}
C {lab_pin.sym} 5200 30 0 0 {name=l71 sig_type=std_logic lab=t26}
T {step 26, 299 ohm from the detector law} 5240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5400 0 0 0 {name=R27
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5400 -30 0 0 {name=l72 sig_type=std_logic lab=t26}
C {lab_pin.sym} 5400 30 0 0 {name=l73 sig_type=std_logic lab=t27}
T {step 27, 299 ohm from the detector law} 5440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5600 0 0 0 {name=R28
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5600 -30 0 0 {name=l74 sig_type=std_logic lab=t27}
C {lab_pin.sym} 5600 30 0 0 {name=l75 sig_type=std_logic lab=t28}
T {step 28, 299 ohm from the detector law} 5640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 5800 0 0 0 {name=R29
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 5800 -30 0 0 {name=l76 sig_type=std_logic lab=t28}
C {lab_pin.sym} 5800 30 0 0 {name=l77 sig_type=std_logic lab=t29}
T {step 29, 299 ohm from the detector law} 5840 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6000 0 0 0 {name=R30
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6000 -30 0 0 {name=l78 sig_type=std_logic lab=t29}
C {lab_pin.sym} 6000 30 0 0 {name=l79 sig_type=std_logic lab=t30}
T {step 30, 299 ohm from the detector law} 6040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6200 0 0 0 {name=R31
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6200 -30 0 0 {name=l80 sig_type=std_logic lab=t30}
C {lab_pin.sym} 6200 30 0 0 {name=l81 sig_type=std_logic lab=t31}
T {step 31, 299 ohm from the detector law} 6240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 300 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l82 sig_type=std_logic lab=t0}
C {lab_pin.sym} 0 330 0 0 {name=l83 sig_type=std_logic lab=gnd}
T {wire load string top} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 200 300 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 200 270 0 0 {name=l84 sig_type=std_logic lab=t31}
C {lab_pin.sym} 200 330 0 0 {name=l85 sig_type=std_logic lab=gnd}
T {wire load lad} 240 280 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6400 0 0 0 {name=RL
w=8e-6
l=0.50e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6400 -30 0 0 {name=l86 sig_type=std_logic lab=t31}
C {lab_pin.sym} 6400 30 0 0 {name=l87 sig_type=std_logic lab=lad}
T {short link to the comparator input} 6440 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 6400 300 0 0 {name=RREF
w=8e-6
l=62e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 6400 270 0 0 {name=l400 sig_type=std_logic lab=det_ref}
C {lab_pin.sym} 6400 330 0 0 {name=l401 sig_type=std_logic lab=ref}
T {matches the string seen from lad, so strobe kickback is common mode} 6440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6600 330 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6600 300 0 0 {name=l402 sig_type=std_logic lab=ref}
C {lab_pin.sym} 6600 360 0 0 {name=l403 sig_type=std_logic lab=gnd}
T {wire load ref} 6640 310 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 600 0 0 {name=MS0_0
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l88 sig_type=std_logic lab=t0}
C {lab_pin.sym} -20 600 0 0 {name=l89 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 20 630 0 0 {name=l90 sig_type=std_logic lab=m1_0}
C {lab_pin.sym} 20 600 0 0 {name=l91 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 40 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 600 0 0 {name=MS0_1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 570 0 0 {name=l92 sig_type=std_logic lab=t1}
C {lab_pin.sym} 80 600 0 0 {name=l93 sig_type=std_logic lab=b0}
C {lab_pin.sym} 120 630 0 0 {name=l94 sig_type=std_logic lab=m1_0}
C {lab_pin.sym} 120 600 0 0 {name=l95 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 200 600 0 0 {name=MS0_2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l96 sig_type=std_logic lab=t2}
C {lab_pin.sym} 180 600 0 0 {name=l97 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 220 630 0 0 {name=l98 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 220 600 0 0 {name=l99 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 600 0 0 {name=MS0_3
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 570 0 0 {name=l100 sig_type=std_logic lab=t3}
C {lab_pin.sym} 280 600 0 0 {name=l101 sig_type=std_logic lab=b0}
C {lab_pin.sym} 320 630 0 0 {name=l102 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 320 600 0 0 {name=l103 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 600 0 0 {name=MS0_4
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l104 sig_type=std_logic lab=t4}
C {lab_pin.sym} 380 600 0 0 {name=l105 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 420 630 0 0 {name=l106 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 420 600 0 0 {name=l107 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 500 600 0 0 {name=MS0_5
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 520 570 0 0 {name=l108 sig_type=std_logic lab=t5}
C {lab_pin.sym} 480 600 0 0 {name=l109 sig_type=std_logic lab=b0}
C {lab_pin.sym} 520 630 0 0 {name=l110 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 520 600 0 0 {name=l111 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 600 0 0 {name=MS0_6
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 570 0 0 {name=l112 sig_type=std_logic lab=t6}
C {lab_pin.sym} 580 600 0 0 {name=l113 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 620 630 0 0 {name=l114 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 620 600 0 0 {name=l115 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 600 0 0 {name=MS0_7
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 570 0 0 {name=l116 sig_type=std_logic lab=t7}
C {lab_pin.sym} 680 600 0 0 {name=l117 sig_type=std_logic lab=b0}
C {lab_pin.sym} 720 630 0 0 {name=l118 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 720 600 0 0 {name=l119 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 600 0 0 {name=MS0_8
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 820 570 0 0 {name=l120 sig_type=std_logic lab=t8}
C {lab_pin.sym} 780 600 0 0 {name=l121 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 820 630 0 0 {name=l122 sig_type=std_logic lab=m1_4}
C {lab_pin.sym} 820 600 0 0 {name=l123 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 600 0 0 {name=MS0_9
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 570 0 0 {name=l124 sig_type=std_logic lab=t9}
C {lab_pin.sym} 880 600 0 0 {name=l125 sig_type=std_logic lab=b0}
C {lab_pin.sym} 920 630 0 0 {name=l126 sig_type=std_logic lab=m1_4}
C {lab_pin.sym} 920 600 0 0 {name=l127 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 600 0 0 {name=MS0_10
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l128 sig_type=std_logic lab=t10}
C {lab_pin.sym} 980 600 0 0 {name=l129 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1020 630 0 0 {name=l130 sig_type=std_logic lab=m1_5}
C {lab_pin.sym} 1020 600 0 0 {name=l131 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 1040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1100 600 0 0 {name=MS0_11
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1120 570 0 0 {name=l132 sig_type=std_logic lab=t11}
C {lab_pin.sym} 1080 600 0 0 {name=l133 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1120 630 0 0 {name=l134 sig_type=std_logic lab=m1_5}
C {lab_pin.sym} 1120 600 0 0 {name=l135 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 600 0 0 {name=MS0_12
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l136 sig_type=std_logic lab=t12}
C {lab_pin.sym} 1180 600 0 0 {name=l137 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1220 630 0 0 {name=l138 sig_type=std_logic lab=m1_6}
C {lab_pin.sym} 1220 600 0 0 {name=l139 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 1240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 600 0 0 {name=MS0_13
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 570 0 0 {name=l140 sig_type=std_logic lab=t13}
C {lab_pin.sym} 1280 600 0 0 {name=l141 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1320 630 0 0 {name=l142 sig_type=std_logic lab=m1_6}
C {lab_pin.sym} 1320 600 0 0 {name=l143 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1400 600 0 0 {name=MS0_14
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1420 570 0 0 {name=l144 sig_type=std_logic lab=t14}
C {lab_pin.sym} 1380 600 0 0 {name=l145 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1420 630 0 0 {name=l146 sig_type=std_logic lab=m1_7}
C {lab_pin.sym} 1420 600 0 0 {name=l147 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 1440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1500 600 0 0 {name=MS0_15
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1520 570 0 0 {name=l148 sig_type=std_logic lab=t15}
C {lab_pin.sym} 1480 600 0 0 {name=l149 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1520 630 0 0 {name=l150 sig_type=std_logic lab=m1_7}
C {lab_pin.sym} 1520 600 0 0 {name=l151 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 600 0 0 {name=MS0_16
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 570 0 0 {name=l152 sig_type=std_logic lab=t16}
C {lab_pin.sym} 1580 600 0 0 {name=l153 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1620 630 0 0 {name=l154 sig_type=std_logic lab=m1_8}
C {lab_pin.sym} 1620 600 0 0 {name=l155 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 1640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1700 600 0 0 {name=MS0_17
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1720 570 0 0 {name=l156 sig_type=std_logic lab=t17}
C {lab_pin.sym} 1680 600 0 0 {name=l157 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1720 630 0 0 {name=l158 sig_type=std_logic lab=m1_8}
C {lab_pin.sym} 1720 600 0 0 {name=l159 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 1800 600 0 0 {name=MS0_18
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1820 570 0 0 {name=l160 sig_type=std_logic lab=t18}
C {lab_pin.sym} 1780 600 0 0 {name=l161 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1820 630 0 0 {name=l162 sig_type=std_logic lab=m1_9}
C {lab_pin.sym} 1820 600 0 0 {name=l163 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 1840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 600 0 0 {name=MS0_19
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1920 570 0 0 {name=l164 sig_type=std_logic lab=t19}
C {lab_pin.sym} 1880 600 0 0 {name=l165 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1920 630 0 0 {name=l166 sig_type=std_logic lab=m1_9}
C {lab_pin.sym} 1920 600 0 0 {name=l167 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 600 0 0 {name=MS0_20
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 570 0 0 {name=l168 sig_type=std_logic lab=t20}
C {lab_pin.sym} 1980 600 0 0 {name=l169 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 2020 630 0 0 {name=l170 sig_type=std_logic lab=m1_10}
C {lab_pin.sym} 2020 600 0 0 {name=l171 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 2040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 600 0 0 {name=MS0_21
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2120 570 0 0 {name=l172 sig_type=std_logic lab=t21}
C {lab_pin.sym} 2080 600 0 0 {name=l173 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2120 630 0 0 {name=l174 sig_type=std_logic lab=m1_10}
C {lab_pin.sym} 2120 600 0 0 {name=l175 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 600 0 0 {name=MS0_22
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2220 570 0 0 {name=l176 sig_type=std_logic lab=t22}
C {lab_pin.sym} 2180 600 0 0 {name=l177 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 2220 630 0 0 {name=l178 sig_type=std_logic lab=m1_11}
C {lab_pin.sym} 2220 600 0 0 {name=l179 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 2240 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2300 600 0 0 {name=MS0_23
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2320 570 0 0 {name=l180 sig_type=std_logic lab=t23}
C {lab_pin.sym} 2280 600 0 0 {name=l181 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2320 630 0 0 {name=l182 sig_type=std_logic lab=m1_11}
C {lab_pin.sym} 2320 600 0 0 {name=l183 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2400 600 0 0 {name=MS0_24
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2420 570 0 0 {name=l184 sig_type=std_logic lab=t24}
C {lab_pin.sym} 2380 600 0 0 {name=l185 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 2420 630 0 0 {name=l186 sig_type=std_logic lab=m1_12}
C {lab_pin.sym} 2420 600 0 0 {name=l187 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 2440 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 600 0 0 {name=MS0_25
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2520 570 0 0 {name=l188 sig_type=std_logic lab=t25}
C {lab_pin.sym} 2480 600 0 0 {name=l189 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2520 630 0 0 {name=l190 sig_type=std_logic lab=m1_12}
C {lab_pin.sym} 2520 600 0 0 {name=l191 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2600 600 0 0 {name=MS0_26
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2620 570 0 0 {name=l192 sig_type=std_logic lab=t26}
C {lab_pin.sym} 2580 600 0 0 {name=l193 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 2620 630 0 0 {name=l194 sig_type=std_logic lab=m1_13}
C {lab_pin.sym} 2620 600 0 0 {name=l195 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 2640 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2700 600 0 0 {name=MS0_27
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2720 570 0 0 {name=l196 sig_type=std_logic lab=t27}
C {lab_pin.sym} 2680 600 0 0 {name=l197 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2720 630 0 0 {name=l198 sig_type=std_logic lab=m1_13}
C {lab_pin.sym} 2720 600 0 0 {name=l199 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 2800 600 0 0 {name=MS0_28
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2820 570 0 0 {name=l200 sig_type=std_logic lab=t28}
C {lab_pin.sym} 2780 600 0 0 {name=l201 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 2820 630 0 0 {name=l202 sig_type=std_logic lab=m1_14}
C {lab_pin.sym} 2820 600 0 0 {name=l203 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 2840 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2900 600 0 0 {name=MS0_29
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2920 570 0 0 {name=l204 sig_type=std_logic lab=t29}
C {lab_pin.sym} 2880 600 0 0 {name=l205 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2920 630 0 0 {name=l206 sig_type=std_logic lab=m1_14}
C {lab_pin.sym} 2920 600 0 0 {name=l207 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=MS0_30
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 570 0 0 {name=l208 sig_type=std_logic lab=t30}
C {lab_pin.sym} 2980 600 0 0 {name=l209 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 3020 630 0 0 {name=l210 sig_type=std_logic lab=m1_15}
C {lab_pin.sym} 3020 600 0 0 {name=l211 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 3040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 600 0 0 {name=MS0_31
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3120 570 0 0 {name=l212 sig_type=std_logic lab=t31}
C {lab_pin.sym} 3080 600 0 0 {name=l213 sig_type=std_logic lab=b0}
C {lab_pin.sym} 3120 630 0 0 {name=l214 sig_type=std_logic lab=m1_15}
C {lab_pin.sym} 3120 600 0 0 {name=l215 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3200 900 0 0 {name=MS1_0
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3220 870 0 0 {name=l216 sig_type=std_logic lab=m1_0}
C {lab_pin.sym} 3180 900 0 0 {name=l217 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 3220 930 0 0 {name=l218 sig_type=std_logic lab=m2_0}
C {lab_pin.sym} 3220 900 0 0 {name=l219 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 3240 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3300 900 0 0 {name=MS1_1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3320 870 0 0 {name=l220 sig_type=std_logic lab=m1_1}
C {lab_pin.sym} 3280 900 0 0 {name=l221 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3320 930 0 0 {name=l222 sig_type=std_logic lab=m2_0}
C {lab_pin.sym} 3320 900 0 0 {name=l223 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 900 0 0 {name=MS1_2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 870 0 0 {name=l224 sig_type=std_logic lab=m1_2}
C {lab_pin.sym} 3380 900 0 0 {name=l225 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 3420 930 0 0 {name=l226 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 3420 900 0 0 {name=l227 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 3440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3500 900 0 0 {name=MS1_3
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3520 870 0 0 {name=l228 sig_type=std_logic lab=m1_3}
C {lab_pin.sym} 3480 900 0 0 {name=l229 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3520 930 0 0 {name=l230 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 3520 900 0 0 {name=l231 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3600 900 0 0 {name=MS1_4
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3620 870 0 0 {name=l232 sig_type=std_logic lab=m1_4}
C {lab_pin.sym} 3580 900 0 0 {name=l233 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 3620 930 0 0 {name=l234 sig_type=std_logic lab=m2_2}
C {lab_pin.sym} 3620 900 0 0 {name=l235 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 3640 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 900 0 0 {name=MS1_5
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3720 870 0 0 {name=l236 sig_type=std_logic lab=m1_5}
C {lab_pin.sym} 3680 900 0 0 {name=l237 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3720 930 0 0 {name=l238 sig_type=std_logic lab=m2_2}
C {lab_pin.sym} 3720 900 0 0 {name=l239 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 3800 900 0 0 {name=MS1_6
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3820 870 0 0 {name=l240 sig_type=std_logic lab=m1_6}
C {lab_pin.sym} 3780 900 0 0 {name=l241 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 3820 930 0 0 {name=l242 sig_type=std_logic lab=m2_3}
C {lab_pin.sym} 3820 900 0 0 {name=l243 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 3840 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3900 900 0 0 {name=MS1_7
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3920 870 0 0 {name=l244 sig_type=std_logic lab=m1_7}
C {lab_pin.sym} 3880 900 0 0 {name=l245 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3920 930 0 0 {name=l246 sig_type=std_logic lab=m2_3}
C {lab_pin.sym} 3920 900 0 0 {name=l247 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4000 900 0 0 {name=MS1_8
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4020 870 0 0 {name=l248 sig_type=std_logic lab=m1_8}
C {lab_pin.sym} 3980 900 0 0 {name=l249 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 4020 930 0 0 {name=l250 sig_type=std_logic lab=m2_4}
C {lab_pin.sym} 4020 900 0 0 {name=l251 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 4040 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4100 900 0 0 {name=MS1_9
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4120 870 0 0 {name=l252 sig_type=std_logic lab=m1_9}
C {lab_pin.sym} 4080 900 0 0 {name=l253 sig_type=std_logic lab=b1}
C {lab_pin.sym} 4120 930 0 0 {name=l254 sig_type=std_logic lab=m2_4}
C {lab_pin.sym} 4120 900 0 0 {name=l255 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4200 900 0 0 {name=MS1_10
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4220 870 0 0 {name=l256 sig_type=std_logic lab=m1_10}
C {lab_pin.sym} 4180 900 0 0 {name=l257 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 4220 930 0 0 {name=l258 sig_type=std_logic lab=m2_5}
C {lab_pin.sym} 4220 900 0 0 {name=l259 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 4240 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 900 0 0 {name=MS1_11
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4320 870 0 0 {name=l260 sig_type=std_logic lab=m1_11}
C {lab_pin.sym} 4280 900 0 0 {name=l261 sig_type=std_logic lab=b1}
C {lab_pin.sym} 4320 930 0 0 {name=l262 sig_type=std_logic lab=m2_5}
C {lab_pin.sym} 4320 900 0 0 {name=l263 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4400 900 0 0 {name=MS1_12
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4420 870 0 0 {name=l264 sig_type=std_logic lab=m1_12}
C {lab_pin.sym} 4380 900 0 0 {name=l265 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 4420 930 0 0 {name=l266 sig_type=std_logic lab=m2_6}
C {lab_pin.sym} 4420 900 0 0 {name=l267 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 4440 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4500 900 0 0 {name=MS1_13
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4520 870 0 0 {name=l268 sig_type=std_logic lab=m1_13}
C {lab_pin.sym} 4480 900 0 0 {name=l269 sig_type=std_logic lab=b1}
C {lab_pin.sym} 4520 930 0 0 {name=l270 sig_type=std_logic lab=m2_6}
C {lab_pin.sym} 4520 900 0 0 {name=l271 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4600 900 0 0 {name=MS1_14
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4620 870 0 0 {name=l272 sig_type=std_logic lab=m1_14}
C {lab_pin.sym} 4580 900 0 0 {name=l273 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 4620 930 0 0 {name=l274 sig_type=std_logic lab=m2_7}
C {lab_pin.sym} 4620 900 0 0 {name=l275 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 4640 880 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4700 900 0 0 {name=MS1_15
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4720 870 0 0 {name=l276 sig_type=std_logic lab=m1_15}
C {lab_pin.sym} 4680 900 0 0 {name=l277 sig_type=std_logic lab=b1}
C {lab_pin.sym} 4720 930 0 0 {name=l278 sig_type=std_logic lab=m2_7}
C {lab_pin.sym} 4720 900 0 0 {name=l279 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 4800 1200 0 0 {name=MS2_0
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4820 1170 0 0 {name=l280 sig_type=std_logic lab=m2_0}
C {lab_pin.sym} 4780 1200 0 0 {name=l281 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 4820 1230 0 0 {name=l282 sig_type=std_logic lab=m3_0}
C {lab_pin.sym} 4820 1200 0 0 {name=l283 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 4840 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 1200 0 0 {name=MS2_1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 4920 1170 0 0 {name=l284 sig_type=std_logic lab=m2_1}
C {lab_pin.sym} 4880 1200 0 0 {name=l285 sig_type=std_logic lab=b2}
C {lab_pin.sym} 4920 1230 0 0 {name=l286 sig_type=std_logic lab=m3_0}
C {lab_pin.sym} 4920 1200 0 0 {name=l287 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5000 1200 0 0 {name=MS2_2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5020 1170 0 0 {name=l288 sig_type=std_logic lab=m2_2}
C {lab_pin.sym} 4980 1200 0 0 {name=l289 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 5020 1230 0 0 {name=l290 sig_type=std_logic lab=m3_1}
C {lab_pin.sym} 5020 1200 0 0 {name=l291 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 5040 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5100 1200 0 0 {name=MS2_3
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5120 1170 0 0 {name=l292 sig_type=std_logic lab=m2_3}
C {lab_pin.sym} 5080 1200 0 0 {name=l293 sig_type=std_logic lab=b2}
C {lab_pin.sym} 5120 1230 0 0 {name=l294 sig_type=std_logic lab=m3_1}
C {lab_pin.sym} 5120 1200 0 0 {name=l295 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5200 1200 0 0 {name=MS2_4
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5220 1170 0 0 {name=l296 sig_type=std_logic lab=m2_4}
C {lab_pin.sym} 5180 1200 0 0 {name=l297 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 5220 1230 0 0 {name=l298 sig_type=std_logic lab=m3_2}
C {lab_pin.sym} 5220 1200 0 0 {name=l299 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 5240 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5300 1200 0 0 {name=MS2_5
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5320 1170 0 0 {name=l300 sig_type=std_logic lab=m2_5}
C {lab_pin.sym} 5280 1200 0 0 {name=l301 sig_type=std_logic lab=b2}
C {lab_pin.sym} 5320 1230 0 0 {name=l302 sig_type=std_logic lab=m3_2}
C {lab_pin.sym} 5320 1200 0 0 {name=l303 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5400 1200 0 0 {name=MS2_6
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5420 1170 0 0 {name=l304 sig_type=std_logic lab=m2_6}
C {lab_pin.sym} 5380 1200 0 0 {name=l305 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 5420 1230 0 0 {name=l306 sig_type=std_logic lab=m3_3}
C {lab_pin.sym} 5420 1200 0 0 {name=l307 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 5440 1180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 1200 0 0 {name=MS2_7
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5520 1170 0 0 {name=l308 sig_type=std_logic lab=m2_7}
C {lab_pin.sym} 5480 1200 0 0 {name=l309 sig_type=std_logic lab=b2}
C {lab_pin.sym} 5520 1230 0 0 {name=l310 sig_type=std_logic lab=m3_3}
C {lab_pin.sym} 5520 1200 0 0 {name=l311 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5600 1500 0 0 {name=MS3_0
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5620 1470 0 0 {name=l312 sig_type=std_logic lab=m3_0}
C {lab_pin.sym} 5580 1500 0 0 {name=l313 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 5620 1530 0 0 {name=l314 sig_type=std_logic lab=m4_0}
C {lab_pin.sym} 5620 1500 0 0 {name=l315 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 5640 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5700 1500 0 0 {name=MS3_1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5720 1470 0 0 {name=l316 sig_type=std_logic lab=m3_1}
C {lab_pin.sym} 5680 1500 0 0 {name=l317 sig_type=std_logic lab=b3}
C {lab_pin.sym} 5720 1530 0 0 {name=l318 sig_type=std_logic lab=m4_0}
C {lab_pin.sym} 5720 1500 0 0 {name=l319 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 5800 1500 0 0 {name=MS3_2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5820 1470 0 0 {name=l320 sig_type=std_logic lab=m3_2}
C {lab_pin.sym} 5780 1500 0 0 {name=l321 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 5820 1530 0 0 {name=l322 sig_type=std_logic lab=m4_1}
C {lab_pin.sym} 5820 1500 0 0 {name=l323 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 5840 1480 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 5900 1500 0 0 {name=MS3_3
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 5920 1470 0 0 {name=l324 sig_type=std_logic lab=m3_3}
C {lab_pin.sym} 5880 1500 0 0 {name=l325 sig_type=std_logic lab=b3}
C {lab_pin.sym} 5920 1530 0 0 {name=l326 sig_type=std_logic lab=m4_1}
C {lab_pin.sym} 5920 1500 0 0 {name=l327 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 6000 1800 0 0 {name=MS4_0
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6020 1770 0 0 {name=l328 sig_type=std_logic lab=m4_0}
C {lab_pin.sym} 5980 1800 0 0 {name=l329 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 6020 1830 0 0 {name=l330 sig_type=std_logic lab=sink}
C {lab_pin.sym} 6020 1800 0 0 {name=l331 sig_type=std_logic lab=gnd}
T {tree switch, carries 83 uA, off the signal path} 6040 1780 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 1800 0 0 {name=MS4_1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 6120 1770 0 0 {name=l332 sig_type=std_logic lab=m4_1}
C {lab_pin.sym} 6080 1800 0 0 {name=l333 sig_type=std_logic lab=b4}
C {lab_pin.sym} 6120 1830 0 0 {name=l334 sig_type=std_logic lab=sink}
C {lab_pin.sym} 6120 1800 0 0 {name=l335 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 2400 0 0 {name=MK[7:0]
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 2370 0 0 {name=l336 sig_type=std_logic lab=sink}
C {lab_pin.sym} -20 2400 0 0 {name=l337 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 20 2430 0 0 {name=l338 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 2400 0 0 {name=l339 sig_type=std_logic lab=gnd}
T {8 square 64 um2 sinks: 83 uA, also the hold current of det_pk} 40 2380 0 0 0.2 0.2 {}
