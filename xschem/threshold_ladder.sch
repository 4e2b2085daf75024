v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {threshold_ladder.sch   threshold string and tap selection tree} 0 -900 0 0 0.4 0.4 {}
N 0 0 90 0 {}
N 150 0 240 0 {}
N 240 0 440 0 {}
N 440 0 520 0 {}
N 240 0 240 80 {}
N 240 140 240 820 {}
N 600 0 690 0 {bus=true}
N 750 0 840 0 {bus=true}
N 900 0 990 0 {}
N 1050 0 1140 0 {}
N 1200 0 1290 0 {bus=true}
N 1350 0 1440 0 {bus=true}
N 1500 0 1590 0 {}
N 1650 0 1740 0 {}
N 1800 0 1890 0 {bus=true}
N 1950 0 2040 0 {bus=true}
N 2100 0 2190 0 {}
N 2250 0 2340 0 {}
N 2400 0 2490 0 {bus=true}
N 2550 0 2640 0 {bus=true}
N 2720 0 2800 0 {}
N 2800 0 2850 0 {}
N 2800 0 2800 80 {}
N 2800 140 2800 820 {}
N 2910 0 3280 0 {}
N 440 0 440 80 {}
N 440 140 440 820 {}
N 2940 480 3050 480 {}
N 3110 480 3200 480 {}
N 3200 480 3280 480 {}
N 3200 480 3200 560 {}
N 3200 620 3200 820 {}
N 660 450 660 380 {bus=true}
N 620 480 580 480 {}
N 660 480 700 480 {}
N 700 480 700 530 {}
N 660 510 660 580 {bus=true}
N 960 450 960 380 {bus=true}
N 920 480 880 480 {}
N 960 480 1000 480 {}
N 1000 480 1000 530 {}
N 960 510 960 580 {bus=true}
N 1260 450 1260 380 {bus=true}
N 1220 480 1180 480 {}
N 1260 480 1300 480 {}
N 1300 480 1300 530 {}
N 1260 510 1260 580 {bus=true}
N 1560 450 1560 380 {bus=true}
N 1520 480 1480 480 {}
N 1560 480 1600 480 {}
N 1600 480 1600 530 {}
N 1560 510 1560 580 {bus=true}
N 1860 450 1860 380 {bus=true}
N 1820 480 1780 480 {}
N 1860 480 1900 480 {}
N 1900 480 1900 530 {}
N 1860 510 1860 580 {}
N 1860 580 2180 580 {}
N 2180 580 2260 580 {}
N 2260 580 2260 650 {}
N 2100 680 2220 680 {}
N 2260 710 2260 820 {}
N 2260 680 2300 680 {}
N 2300 680 2300 820 {}
N 0 820 240 820 {}
N 240 820 440 820 {}
N 440 820 2260 820 {}
N 2260 820 2300 820 {}
N 2300 820 2800 820 {}
N 2800 820 3200 820 {}
C {iopin.sym} 0 -160 0 1 {name=p1 lab=vcc_det}
C {iopin.sym} 0 820 0 1 {name=p2 lab=gnd}
C {ipin.sym} 0 0 0 0 {name=p3 lab=det_pk}
C {opin.sym} 3280 0 0 0 {name=p4 lab=lad}
C {ipin.sym} 100 580 0 0 {name=p5 lab=b4}
C {ipin.sym} 100 510 0 0 {name=p6 lab=b3}
C {ipin.sym} 100 440 0 0 {name=p7 lab=b2}
C {ipin.sym} 100 370 0 0 {name=p8 lab=b1}
C {ipin.sym} 100 300 0 0 {name=p9 lab=b0}
C {ipin.sym} 100 610 0 0 {name=p10 lab=bb4}
C {ipin.sym} 100 540 0 0 {name=p11 lab=bb3}
C {ipin.sym} 100 470 0 0 {name=p12 lab=bb2}
C {ipin.sym} 100 400 0 0 {name=p13 lab=bb1}
C {ipin.sym} 100 330 0 0 {name=p14 lab=bb0}
C {ipin.sym} 2100 680 0 0 {name=p15 lab=vbd}
C {ipin.sym} 2940 480 0 0 {name=p16 lab=det_ref}
C {opin.sym} 3280 480 0 0 {name=p17 lab=ref}
C {sg13g2_pr/rppd.sym} 120 0 3 0 {name=R0
w=8e-6
l=24.09e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {R0: fixed part of every threshold,
0.79 kohm at 83 uA,
fitted to the detector law} 20 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 110 0 0 {name=CF
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
T {CF: 2 pF, with R0 a 2 ns pole,
settled within a trial,
hold ripple cut to 15 %} 40 170 0 0 0.2 0.2 {}
C {lab_wire.sym} 520 0 0 0 {name=l1 sig_type=std_logic lab=t0}
C {sg13g2_pr/rppd.sym} 720 0 3 0 {name=R[1..5]
w=8e-6
l=2.03e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {steps 1 to 5, 74.6 ohm,
from the detector law} 640 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 600 0 0 1 {name=l2 sig_type=std_logic lab=t[0..4]}
C {lab_wire.sym} 840 0 0 0 {name=l3 sig_type=std_logic lab=t[1..5]}
C {sg13g2_pr/rppd.sym} 1020 0 3 0 {name=R6
w=8e-6
l=2.08e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {step 6, 76.2 ohm,
from the detector law} 940 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 900 0 0 1 {name=l4 sig_type=std_logic lab=t5}
C {lab_wire.sym} 1140 0 0 0 {name=l5 sig_type=std_logic lab=t6}
C {sg13g2_pr/rppd.sym} 1320 0 3 0 {name=R[7..11]
w=8e-6
l=2.11e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {steps 7 to 11, 77.2 ohm,
from the detector law} 1240 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 1200 0 0 1 {name=l6 sig_type=std_logic lab=t[6..10]}
C {lab_wire.sym} 1440 0 0 0 {name=l7 sig_type=std_logic lab=t[7..11]}
C {sg13g2_pr/rppd.sym} 1620 0 3 0 {name=R12
w=8e-6
l=2.12e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {step 12, 77.5 ohm,
from the detector law} 1540 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 1500 0 0 1 {name=l8 sig_type=std_logic lab=t11}
C {lab_wire.sym} 1740 0 0 0 {name=l9 sig_type=std_logic lab=t12}
C {sg13g2_pr/rppd.sym} 1920 0 3 0 {name=R[13..21]
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {steps 13 to 21, 79.2 ohm,
from the detector law} 1840 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 1800 0 0 1 {name=l10 sig_type=std_logic lab=t[12..20]}
C {lab_wire.sym} 2040 0 0 0 {name=l11 sig_type=std_logic lab=t[13..21]}
C {sg13g2_pr/rppd.sym} 2220 0 3 0 {name=R22
w=8e-6
l=2.15e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {step 22, 78.5 ohm,
from the detector law} 2140 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 2100 0 0 1 {name=l12 sig_type=std_logic lab=t21}
C {lab_wire.sym} 2340 0 0 0 {name=l13 sig_type=std_logic lab=t22}
C {sg13g2_pr/rppd.sym} 2520 0 3 0 {name=R[23..31]
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {steps 23 to 31, 77.9 ohm,
from the detector law} 2440 40 0 0 0.2 0.2 {}
C {lab_wire.sym} 2400 0 0 1 {name=l14 sig_type=std_logic lab=t[22..30]}
C {lab_wire.sym} 2640 0 0 0 {name=l15 sig_type=std_logic lab=t[23..31]}
C {lab_wire.sym} 2720 0 0 1 {name=l16 sig_type=std_logic lab=t31}
C {sg13g2_pr/cap_cpara.sym} 440 110 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
T {C1: wire load
string top} 455 160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2800 110 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
T {C2: wire load
string end} 2815 160 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2880 0 3 0 {name=RL
w=8e-6
l=0.50e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {RL: short link to
the comparator input} 2840 40 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3080 480 3 0 {name=RREF
w=8e-6
l=62e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {RREF: matches the string seen from lad,
so strobe kickback is common mode} 2980 520 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3200 590 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
T {C3: wire load ref} 3215 640 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 640 480 0 0 {name=MS0_[0..31]
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {level 0, 32 switches on b0,
carry 83 uA, off the signal path} 540 620 0 0 0.2 0.2 {}
C {lab_wire.sym} 660 380 0 1 {name=l17 sig_type=std_logic lab=t[0..31]}
C {lab_pin.sym} 580 480 0 0 {name=l18 sig_type=std_logic lab=16*(bb0,b0)}
C {lab_pin.sym} 700 530 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 660 580 0 1 {name=l20 sig_type=std_logic lab=m1_[0..15]*2}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 480 0 0 {name=MS1_[0..15]
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {level 1, 16 switches on b1,
carry 83 uA, off the signal path} 840 620 0 0 0.2 0.2 {}
C {lab_wire.sym} 960 380 0 1 {name=l21 sig_type=std_logic lab=m1_[0..15]}
C {lab_pin.sym} 880 480 0 0 {name=l22 sig_type=std_logic lab=8*(bb1,b1)}
C {lab_pin.sym} 1000 530 0 1 {name=l23 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 960 580 0 1 {name=l24 sig_type=std_logic lab=m2_[0..7]*2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1240 480 0 0 {name=MS2_[0..7]
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {level 2, 8 switches on b2,
carry 83 uA, off the signal path} 1140 620 0 0 0.2 0.2 {}
C {lab_wire.sym} 1260 380 0 1 {name=l25 sig_type=std_logic lab=m2_[0..7]}
C {lab_pin.sym} 1180 480 0 0 {name=l26 sig_type=std_logic lab=4*(bb2,b2)}
C {lab_pin.sym} 1300 530 0 1 {name=l27 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 1260 580 0 1 {name=l28 sig_type=std_logic lab=m3_[0..3]*2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 480 0 0 {name=MS3_[0..3]
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {level 3, 4 switches on b3,
carry 83 uA, off the signal path} 1440 620 0 0 0.2 0.2 {}
C {lab_wire.sym} 1560 380 0 1 {name=l29 sig_type=std_logic lab=m3_[0..3]}
C {lab_pin.sym} 1480 480 0 0 {name=l30 sig_type=std_logic lab=2*(bb3,b3)}
C {lab_pin.sym} 1600 530 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 1560 580 0 1 {name=l32 sig_type=std_logic lab=m4_[0..1]*2}
C {sg13g2_pr/sg13_hv_nmos.sym} 1840 480 0 0 {name=MS4_[0..1]
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {level 4, 2 switches on b4,
carry 83 uA, off the signal path} 1740 620 0 0 0.2 0.2 {}
C {lab_wire.sym} 1860 380 0 1 {name=l33 sig_type=std_logic lab=m4_[0..1]}
C {lab_pin.sym} 1780 480 0 0 {name=l34 sig_type=std_logic lab=bb4,b4}
C {lab_pin.sym} 1900 530 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 2180 580 0 0 {name=l36 sig_type=std_logic lab=sink}
C {sg13g2_pr/sg13_hv_nmos.sym} 2240 680 0 0 {name=MK[7:0]
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MK[7:0]: 8 square 64 um2 sinks, 83 uA,
also the hold current of det_pk} 2320 720 0 0 0.2 0.2 {}
