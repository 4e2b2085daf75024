v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vdd_core}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=vh}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=gnd}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=a}
C {opin.sym} -400 -280 0 0 {name=p5 lab=y}
C {opin.sym} -400 -250 0 0 {name=p6 lab=yb}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPI
l=0.13u
w=1.0u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {lab_pin.sym} -180 -70 0 0 {name=l7 sig_type=std_logic lab=ab}
C {lab_pin.sym} -220 -100 0 0 {name=l8 sig_type=std_logic lab=a}
C {lab_pin.sym} -180 -130 0 0 {name=l9 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} -180 -100 0 0 {name=l10 sig_type=std_logic lab=vdd_core}
T {core-side inverter, 2:1 for equal edges} -160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MNI
l=0.13u
w=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {lab_pin.sym} -180 70 0 0 {name=l11 sig_type=std_logic lab=ab}
C {lab_pin.sym} -220 100 0 0 {name=l12 sig_type=std_logic lab=a}
C {lab_pin.sym} -180 130 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -180 100 0 0 {name=l14 sig_type=std_logic lab=gnd}
T {minimum core nmos} -160 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 100 0 0 {name=MN1
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 120 70 0 0 {name=l15 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 100 0 0 {name=l16 sig_type=std_logic lab=a}
C {lab_pin.sym} 120 130 0 0 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 120 100 0 0 {name=l18 sig_type=std_logic lab=gnd}
T {wide: must overpower MP1 with 1.08 V gate drive} 140 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 400 100 0 0 {name=MN2
l=0.45u
w=4u
ng=2
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 420 70 0 0 {name=l19 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 100 0 0 {name=l20 sig_type=std_logic lab=ab}
C {lab_pin.sym} 420 130 0 0 {name=l21 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 100 0 0 {name=l22 sig_type=std_logic lab=gnd}
T {matches MN1} 440 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 100 -100 0 0 {name=MP1
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 120 -70 0 0 {name=l23 sig_type=std_logic lab=n1}
C {lab_pin.sym} 80 -100 0 0 {name=l24 sig_type=std_logic lab=n2}
C {lab_pin.sym} 120 -130 0 0 {name=l25 sig_type=std_logic lab=vh}
C {lab_pin.sym} 120 -100 0 0 {name=l26 sig_type=std_logic lab=vh}
T {weak latch load, ratioed against MN1} 140 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 400 -100 0 0 {name=MP2
l=1.0u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 420 -70 0 0 {name=l27 sig_type=std_logic lab=n2}
C {lab_pin.sym} 380 -100 0 0 {name=l28 sig_type=std_logic lab=n1}
C {lab_pin.sym} 420 -130 0 0 {name=l29 sig_type=std_logic lab=vh}
C {lab_pin.sym} 420 -100 0 0 {name=l30 sig_type=std_logic lab=vh}
T {matches MP1} 440 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 700 -100 0 0 {name=MPD
l=40u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 720 -70 0 0 {name=l61 sig_type=std_logic lab=nc}
C {lab_pin.sym} 680 -100 0 0 {name=l62 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 720 -130 0 0 {name=l63 sig_type=std_logic lab=vh}
C {lab_pin.sym} 720 -100 0 0 {name=l64 sig_type=std_logic lab=vh}
T {40 um long: under 1 uA with vdd_core up} 740 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 100 0 0 {name=MND
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 720 70 0 0 {name=l31 sig_type=std_logic lab=nc}
C {lab_pin.sym} 680 100 0 0 {name=l32 sig_type=std_logic lab=vdd_core}
C {lab_pin.sym} 720 130 0 0 {name=l33 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 720 100 0 0 {name=l34 sig_type=std_logic lab=gnd}
T {vdd_core present: nc near 0,} 740 80 0 0 0.2 0.2 {}
T {beats MPD at 1.08 V, ss, -20 C} 740 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 100 0 0 {name=MNK
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 70 0 0 {name=l65 sig_type=std_logic lab=n2}
C {lab_pin.sym} 980 100 0 0 {name=l66 sig_type=std_logic lab=nc}
C {lab_pin.sym} 1020 130 0 0 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 100 0 0 {name=l68 sig_type=std_logic lab=gnd}
T {clears n2 without vdd_core even} 1040 80 0 0 0.2 0.2 {}
T {with MP2 fully on, off with vdd_core} 1040 95 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1300 -100 0 0 {name=MPY
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1320 -70 0 0 {name=l35 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 -100 0 0 {name=l36 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 -130 0 0 {name=l37 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1320 -100 0 0 {name=l38 sig_type=std_logic lab=vh}
T {output inverter, drives a few gates} 1340 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 100 0 0 {name=MNY
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1320 70 0 0 {name=l39 sig_type=std_logic lab=y}
C {lab_pin.sym} 1280 100 0 0 {name=l40 sig_type=std_logic lab=n1}
C {lab_pin.sym} 1320 130 0 0 {name=l41 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 100 0 0 {name=l42 sig_type=std_logic lab=gnd}
T {output inverter} 1340 80 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1600 -100 0 0 {name=MPYB
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 1620 -70 0 0 {name=l43 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1580 -100 0 0 {name=l44 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1620 -130 0 0 {name=l45 sig_type=std_logic lab=vh}
C {lab_pin.sym} 1620 -100 0 0 {name=l46 sig_type=std_logic lab=vh}
T {complement inverter} 1640 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1600 100 0 0 {name=MNYB
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1620 70 0 0 {name=l47 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1580 100 0 0 {name=l48 sig_type=std_logic lab=n2}
C {lab_pin.sym} 1620 130 0 0 {name=l49 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1620 100 0 0 {name=l50 sig_type=std_logic lab=gnd}
T {complement inverter} 1640 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -200 300 0 0 {name=C1 model=cparasitic C=1f spiceprefix=X}
C {lab_pin.sym} -200 270 0 0 {name=l51 sig_type=std_logic lab=ab}
C {lab_pin.sym} -200 330 0 0 {name=l52 sig_type=std_logic lab=gnd}
T {wire load ab} -160 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 100 300 0 0 {name=C2 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 100 270 0 0 {name=l53 sig_type=std_logic lab=n1}
C {lab_pin.sym} 100 330 0 0 {name=l54 sig_type=std_logic lab=gnd}
T {wire load n1} 140 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 300 0 0 {name=C3 model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l55 sig_type=std_logic lab=n2}
C {lab_pin.sym} 400 330 0 0 {name=l56 sig_type=std_logic lab=gnd}
T {wire load n2} 440 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 300 0 0 {name=C4 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 270 0 0 {name=l57 sig_type=std_logic lab=y}
C {lab_pin.sym} 1300 330 0 0 {name=l58 sig_type=std_logic lab=gnd}
T {wire load y, route to the driven block} 1340 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 300 0 0 {name=C5 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1600 270 0 0 {name=l59 sig_type=std_logic lab=yb}
C {lab_pin.sym} 1600 330 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {wire load yb, route to the driven block} 1640 280 0 0 0.2 0.2 {}
