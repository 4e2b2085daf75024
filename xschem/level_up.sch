v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -580 -180 -580 -260 {}
N -580 -150 -560 -150 {}
N -560 -150 -560 -260 {}
N -580 180 -580 260 {}
N -580 150 -560 150 {}
N -560 150 -560 260 {}
N -760 0 -640 0 {}
N -640 0 -640 -150 {}
N -640 -150 -620 -150 {}
N -640 0 -640 150 {}
N -640 150 -620 150 {}
N -580 -120 -580 0 {}
N -580 0 -580 120 {}
N -580 0 -480 0 {}
N -480 0 -480 120 {}
N -480 180 -480 260 {}
N -480 0 -420 0 {}
N -420 0 -420 210 {}
N -420 210 240 210 {}
N 240 210 240 150 {}
N 240 150 280 150 {}
N 20 -180 20 -260 {}
N 20 -150 40 -150 {}
N 40 -150 40 -260 {}
N 20 180 20 260 {}
N 20 150 40 150 {}
N 40 150 40 260 {}
N 320 -180 320 -260 {}
N 320 -150 340 -150 {}
N 340 -150 340 -260 {}
N 320 180 320 260 {}
N 320 150 340 150 {}
N 340 150 340 260 {}
N 20 -120 20 -60 {}
N 20 -60 20 0 {}
N 20 0 20 120 {}
N 20 -60 200 -60 {}
N 200 -60 200 -150 {}
N 200 -150 280 -150 {}
N 20 0 100 0 {}
N 100 0 100 120 {}
N 100 180 100 260 {}
N 100 0 960 0 {}
N 320 -120 320 -30 {}
N 320 -30 320 30 {}
N 320 30 320 120 {}
N 320 -30 -40 -30 {}
N -40 -30 -40 -150 {}
N -40 -150 -20 -150 {}
N 320 30 400 30 {}
N 400 30 400 120 {}
N 400 180 400 260 {}
N 400 30 820 30 {}
N 620 -180 620 -260 {}
N 620 -150 640 -150 {}
N 640 -150 640 -260 {}
N 620 180 620 260 {}
N 620 150 640 150 {}
N 640 150 640 260 {}
N 620 -120 620 90 {}
N 620 90 620 120 {}
N 620 90 740 90 {}
N 740 90 740 150 {}
N 740 150 780 150 {}
N 820 180 820 260 {}
N 820 150 840 150 {}
N 840 150 840 260 {}
N 820 30 820 120 {}
N 820 30 1260 30 {}
N 1020 -180 1020 -260 {}
N 1020 -150 1040 -150 {}
N 1040 -150 1040 -260 {}
N 1020 180 1020 260 {}
N 1020 150 1040 150 {}
N 1040 150 1040 260 {}
N 960 0 960 -150 {}
N 960 -150 980 -150 {}
N 960 0 960 150 {}
N 960 150 980 150 {}
N 1020 -120 1020 -60 {}
N 1020 -60 1020 120 {}
N 1020 -60 1100 -60 {}
N 1100 -60 1100 120 {}
N 1100 -60 1180 -60 {}
N 1100 180 1100 260 {}
N 1320 -180 1320 -260 {}
N 1320 -150 1340 -150 {}
N 1340 -150 1340 -260 {}
N 1320 180 1320 260 {}
N 1320 150 1340 150 {}
N 1340 150 1340 260 {}
N 1260 30 1260 -150 {}
N 1260 -150 1280 -150 {}
N 1260 30 1260 150 {}
N 1260 150 1280 150 {}
N 1320 -120 1320 -60 {}
N 1320 -60 1320 120 {}
N 1320 -60 1400 -60 {}
N 1400 -60 1400 120 {}
N 1400 -60 1480 -60 {}
N 1400 180 1400 260 {}
N -700 -260 -580 -260 {}
N -580 -260 -560 -260 {}
N -240 -260 20 -260 {}
N 20 -260 40 -260 {}
N 40 -260 320 -260 {}
N 320 -260 340 -260 {}
N 340 -260 620 -260 {}
N 620 -260 640 -260 {}
N 640 -260 1020 -260 {}
N 1020 -260 1040 -260 {}
N 1040 -260 1320 -260 {}
N 1320 -260 1340 -260 {}
N -700 260 -580 260 {}
N -580 260 -560 260 {}
N -560 260 -480 260 {}
N -480 260 20 260 {}
N 20 260 40 260 {}
N 40 260 100 260 {}
N 100 260 320 260 {}
N 320 260 340 260 {}
N 340 260 400 260 {}
N 400 260 620 260 {}
N 620 260 640 260 {}
N 640 260 820 260 {}
N 820 260 840 260 {}
N 840 260 1020 260 {}
N 1020 260 1040 260 {}
N 1040 260 1100 260 {}
N 1100 260 1320 260 {}
N 1320 260 1340 260 {}
N 1340 260 1400 260 {}
C {iopin.sym} -700 -260 0 0 {name=p1 lab=vdd_core}
C {iopin.sym} -240 -260 0 0 {name=p2 lab=vh}
C {iopin.sym} -700 260 0 0 {name=p3 lab=gnd}
C {ipin.sym} -760 0 0 0 {name=p4 lab=a}
C {opin.sym} 1180 -60 0 0 {name=p5 lab=y}
C {opin.sym} 1480 -60 0 0 {name=p6 lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} -600 -150 0 0 {name=MPI
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_lv_nmos.sym} -600 150 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -480 150 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MP1
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MN1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -20 150 0 0 {name=l1 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_hv_pmos.sym} 300 -150 0 0 {name=MP2
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 150 0 0 {name=MN2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 100 150 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 400 150 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -150 0 0 {name=MPD
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 580 -150 0 0 {name=l2 sig_type=std_logic lab=gnd}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 150 0 0 {name=MND
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 580 150 0 0 {name=l3 sig_type=std_logic lab=vdd_core}
C {sg13g2_pr/sg13_hv_nmos.sym} 800 150 0 0 {name=MNK
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1000 -150 0 0 {name=MPY
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MNY
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1100 150 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -150 0 0 {name=MPYB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 150 0 0 {name=MNYB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} 1400 150 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_wire.sym} -480 0 0 0 {name=w1 sig_type=std_logic lab=ab}
C {lab_wire.sym} 100 0 0 0 {name=w2 sig_type=std_logic lab=n1}
C {lab_wire.sym} 400 30 0 0 {name=w3 sig_type=std_logic lab=n2}
C {lab_wire.sym} 620 90 0 0 {name=w4 sig_type=std_logic lab=nc}
T {MPI: 2:1 to MNI for equal edges} -720 -330 0 0 0.2 0.2 {}
T {MNI: minimum core nmos} -720 290 0 0 0.2 0.2 {}
T {C1: wire load ab} -460 120 0 0 0.2 0.2 {}
T {MP1, MP2: weak latch loads,} -60 -360 0 0 0.2 0.2 {}
T {ratioed against MN1, MN2} -60 -345 0 0 0.2 0.2 {}
T {MN1, MN2: wide, overpower MP1, MP2} -60 290 0 0 0.2 0.2 {}
T {with 1.08 V gate drive} -60 305 0 0 0.2 0.2 {}
T {C2: wire load n1} 110 60 0 0 0.2 0.2 {}
T {C3: wire load n2} 410 60 0 0 0.2 0.2 {}
T {MPD: 40 um long, under 1 uA} 560 -360 0 0 0.2 0.2 {}
T {with vdd_core up} 560 -345 0 0 0.2 0.2 {}
T {MND: holds nc near 0} 560 290 0 0 0.2 0.2 {}
T {against MPD at 1.08 V, ss, -20 C} 560 305 0 0 0.2 0.2 {}
T {MNK: clears n2 without vdd_core} 800 320 0 0 0.2 0.2 {}
T {even with MP2 fully on} 800 335 0 0 0.2 0.2 {}
T {MPY, MNY: output inverter,} 960 -360 0 0 0.2 0.2 {}
T {drives a few gates} 960 -345 0 0 0.2 0.2 {}
T {C4: route to} 1110 90 0 0 0.2 0.2 {}
T {the driven block} 1110 105 0 0 0.2 0.2 {}
T {MPYB, MNYB: complement} 1260 -360 0 0 0.2 0.2 {}
T {inverter} 1260 -345 0 0 0.2 0.2 {}
T {C5: route to} 1410 90 0 0 0.2 0.2 {}
T {the driven block} 1410 105 0 0 0.2 0.2 {}
