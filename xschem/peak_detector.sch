v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -600 -800 0 0 {name=p1 lab=vcc}
C {iopin.sym} -600 -770 0 0 {name=p2 lab=vcc_det}
C {iopin.sym} -600 -740 0 0 {name=p3 lab=gnd}
C {ipin.sym} -600 -710 0 0 {name=p4 lab=outp}
C {ipin.sym} -600 -680 0 0 {name=p5 lab=outn}
C {opin.sym} -600 -650 0 0 {name=p6 lab=det_pk}
C {opin.sym} -600 -620 0 0 {name=p7 lab=det_ref}
C {ipin.sym} -600 -590 0 0 {name=p8 lab=det_rst}
C {ipin.sym} -600 -560 0 0 {name=p9 lab=vbd}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QBp
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -30 0 0 {name=l10 sig_type=std_logic lab=bcp}
C {lab_pin.sym} -20 0 0 0 {name=l11 sig_type=std_logic lab=outp}
C {lab_pin.sym} 20 30 0 0 {name=l12 sig_type=std_logic lab=bp}
C {lab_pin.sym} 20 0 0 0 {name=l13 sig_type=std_logic lab=gnd}
T {single Nx=1: about 2 fF on the output, offset removed by the coupling} 40 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RCp
w=2e-6
l=9.36e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -180 0 0 {name=l14 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 0 -120 0 0 {name=l15 sig_type=std_logic lab=bcp}
T {1.25 kohm at 200 uA keeps Vce under 1.3 V at the swing trough} 40 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MGp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 120 0 0 {name=l16 sig_type=std_logic lab=bp}
C {lab_pin.sym} -20 150 0 0 {name=l17 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 20 180 0 0 {name=l18 sig_type=std_logic lab=sp}
C {lab_pin.sym} 20 150 0 0 {name=l19 sig_type=std_logic lab=gnd}
T {test-mode gate: no output current while vcc_det is off} 40 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 300 0 0 {name=MBp
l=2u
w=40u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 270 0 0 {name=l20 sig_type=std_logic lab=sp}
C {lab_pin.sym} -20 300 0 0 {name=l21 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 20 330 0 0 {name=l22 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 300 0 0 {name=l23 sig_type=std_logic lab=gnd}
T {20 vbd units, 200 uA: slews bp down 100 mV/ns when vb and ap rise at power-up} 40 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 0 0 0 {name=CCp
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 200 -30 0 0 {name=l24 sig_type=std_logic lab=bp}
C {lab_pin.sym} 200 30 0 0 {name=l25 sig_type=std_logic lab=ap}
T {2 pF, 30 times the base load of the peak devices} 240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -150 0 0 {name=RAp
w=1e-6
l=19.21e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 400 -180 0 0 {name=l26 sig_type=std_logic lab=ap}
C {lab_pin.sym} 400 -120 0 0 {name=l27 sig_type=std_logic lab=vb}
T {5 kohm: 10 ns recovery, 16 MHz high-pass corner} 440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 400 150 0 0 {name=QPp[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 420 120 0 0 {name=l28 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 380 150 0 0 {name=l29 sig_type=std_logic lab=ap}
C {lab_pin.sym} 420 180 0 0 {name=l30 sig_type=std_logic lab=det_pk}
C {lab_pin.sym} 420 150 0 0 {name=l31 sig_type=std_logic lab=gnd}
T {16 separate instances for matching against the replica} 440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 0 0 0 {name=CW1p model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 600 -30 0 0 {name=l32 sig_type=std_logic lab=outp}
C {lab_pin.sym} 600 30 0 0 {name=l33 sig_type=std_logic lab=gnd}
T {wire load output tap} 640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 150 0 0 {name=CW2p model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 120 0 0 {name=l34 sig_type=std_logic lab=ap}
C {lab_pin.sym} 600 180 0 0 {name=l35 sig_type=std_logic lab=gnd}
T {wire load peak bases} 640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1000 0 0 0 {name=QBn
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1020 -30 0 0 {name=l36 sig_type=std_logic lab=bcn}
C {lab_pin.sym} 980 0 0 0 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1020 30 0 0 {name=l38 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1020 0 0 0 {name=l39 sig_type=std_logic lab=gnd}
T {single Nx=1: about 2 fF on the output, offset removed by the coupling} 1040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1000 -150 0 0 {name=RCn
w=2e-6
l=9.36e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1000 -180 0 0 {name=l40 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1000 -120 0 0 {name=l41 sig_type=std_logic lab=bcn}
T {1.25 kohm at 200 uA keeps Vce under 1.3 V at the swing trough} 1040 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 150 0 0 {name=MGn
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 120 0 0 {name=l42 sig_type=std_logic lab=bn}
C {lab_pin.sym} 980 150 0 0 {name=l43 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 1020 180 0 0 {name=l44 sig_type=std_logic lab=sn}
C {lab_pin.sym} 1020 150 0 0 {name=l45 sig_type=std_logic lab=gnd}
T {test-mode gate: no output current while vcc_det is off} 1040 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 1000 300 0 0 {name=MBn
l=2u
w=40u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 1020 270 0 0 {name=l46 sig_type=std_logic lab=sn}
C {lab_pin.sym} 980 300 0 0 {name=l47 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1020 330 0 0 {name=l48 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1020 300 0 0 {name=l49 sig_type=std_logic lab=gnd}
T {20 vbd units, 200 uA: slews bp down 100 mV/ns when vb and ap rise at power-up} 1040 280 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 0 0 0 {name=CCn
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1200 -30 0 0 {name=l50 sig_type=std_logic lab=bn}
C {lab_pin.sym} 1200 30 0 0 {name=l51 sig_type=std_logic lab=an}
T {2 pF, 30 times the base load of the peak devices} 1240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1400 -150 0 0 {name=RAn
w=1e-6
l=19.21e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1400 -180 0 0 {name=l52 sig_type=std_logic lab=an}
C {lab_pin.sym} 1400 -120 0 0 {name=l53 sig_type=std_logic lab=vb}
T {5 kohm: 10 ns recovery, 16 MHz high-pass corner} 1440 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1400 150 0 0 {name=QPn[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 1420 120 0 0 {name=l54 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 1380 150 0 0 {name=l55 sig_type=std_logic lab=an}
C {lab_pin.sym} 1420 180 0 0 {name=l56 sig_type=std_logic lab=det_pk}
C {lab_pin.sym} 1420 150 0 0 {name=l57 sig_type=std_logic lab=gnd}
T {16 separate instances for matching against the replica} 1440 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 0 0 0 {name=CW1n model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 1600 -30 0 0 {name=l58 sig_type=std_logic lab=outn}
C {lab_pin.sym} 1600 30 0 0 {name=l59 sig_type=std_logic lab=gnd}
T {wire load output tap} 1640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1600 150 0 0 {name=CW2n model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1600 120 0 0 {name=l60 sig_type=std_logic lab=an}
C {lab_pin.sym} 1600 180 0 0 {name=l61 sig_type=std_logic lab=gnd}
T {wire load peak bases} 1640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 0 0 0 {name=CPK[1:0]
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2000 -30 0 0 {name=l62 sig_type=std_logic lab=det_pk}
C {lab_pin.sym} 2000 30 0 0 {name=l63 sig_type=std_logic lab=gnd}
T {2 x 2 pF hold: 1.3 ns settling time constant at the ladder's 83 uA} 2040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 200 0 0 {name=MXP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 170 0 0 {name=l64 sig_type=std_logic lab=det_pk}
C {lab_pin.sym} 1980 200 0 0 {name=l65 sig_type=std_logic lab=det_rst}
C {lab_pin.sym} 2020 230 0 0 {name=l66 sig_type=std_logic lab=xp}
C {lab_pin.sym} 2020 200 0 0 {name=l67 sig_type=std_logic lab=gnd}
T {reset switch} 2040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2000 350 0 0 {name=MXPS
l=2u
w=20u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 2020 320 0 0 {name=l68 sig_type=std_logic lab=xp}
C {lab_pin.sym} 1980 350 0 0 {name=l69 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 2020 380 0 0 {name=l70 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2020 350 0 0 {name=l71 sig_type=std_logic lab=gnd}
T {100 uA reset sink: removes 130 mV in 5 ns} 2040 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2200 0 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2200 -30 0 0 {name=l72 sig_type=std_logic lab=det_pk}
C {lab_pin.sym} 2200 30 0 0 {name=l73 sig_type=std_logic lab=gnd}
T {wire load det_pk} 2240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 3000 0 0 0 {name=QR[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 3020 -30 0 0 {name=l74 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 2980 0 0 0 {name=l75 sig_type=std_logic lab=ar}
C {lab_pin.sym} 3020 30 0 0 {name=l76 sig_type=std_logic lab=det_ref}
C {lab_pin.sym} 3020 0 0 0 {name=l77 sig_type=std_logic lab=gnd}
T {16 instances at 3 times the current density: Vt ln 3 PTAT offset} 3040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 -200 0 0 {name=RAR[2:0]
w=1e-6
l=19.21e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 3000 -230 0 0 {name=l78 sig_type=std_logic lab=ar}
C {lab_pin.sym} 3000 -170 0 0 {name=l79 sig_type=std_logic lab=vb}
T {three copies of RAp for equal base-current drop} 3040 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 -200 0 0 {name=CAR[2:0]
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3200 -230 0 0 {name=l80 sig_type=std_logic lab=ar}
C {lab_pin.sym} 3200 -170 0 0 {name=l81 sig_type=std_logic lab=gnd}
T {three copies of CCp for equal reset dips} 3240 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3200 0 0 0 {name=CRF[2:0]
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 3200 -30 0 0 {name=l82 sig_type=std_logic lab=det_ref}
C {lab_pin.sym} 3200 30 0 0 {name=l83 sig_type=std_logic lab=gnd}
T {3 x 2 pF, same time constant at 124 uA} 3240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 200 0 0 {name=MXR
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 170 0 0 {name=l84 sig_type=std_logic lab=det_ref}
C {lab_pin.sym} 3380 200 0 0 {name=l85 sig_type=std_logic lab=det_rst}
C {lab_pin.sym} 3420 230 0 0 {name=l86 sig_type=std_logic lab=xr}
C {lab_pin.sym} 3420 200 0 0 {name=l87 sig_type=std_logic lab=gnd}
T {reset switch} 3440 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3400 350 0 0 {name=MXRS
l=2u
w=30u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3420 320 0 0 {name=l88 sig_type=std_logic lab=xr}
C {lab_pin.sym} 3380 350 0 0 {name=l89 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 3420 380 0 0 {name=l90 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3420 350 0 0 {name=l91 sig_type=std_logic lab=gnd}
T {150 uA, 1.5 times the peak-side reset} 3440 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 3000 600 0 0 {name=MR[11:0]
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 3020 570 0 0 {name=l92 sig_type=std_logic lab=det_ref}
C {lab_pin.sym} 2980 600 0 0 {name=l93 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 3020 630 0 0 {name=l94 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3020 600 0 0 {name=l95 sig_type=std_logic lab=gnd}
T {12 square 64 um2 sinks: 124 uA, 1.5 times the ladder, 0.9 mV Vth sigma each} 3040 580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 0 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3600 -30 0 0 {name=l96 sig_type=std_logic lab=det_ref}
C {lab_pin.sym} 3600 30 0 0 {name=l97 sig_type=std_logic lab=gnd}
T {wire load det_ref} 3640 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 3600 150 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 3600 120 0 0 {name=l98 sig_type=std_logic lab=ar}
C {lab_pin.sym} 3600 180 0 0 {name=l99 sig_type=std_logic lab=gnd}
T {wire load replica bases} 3640 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 0 0 0 {name=RVB
w=4e-6
l=8.95e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4000 -30 0 0 {name=l100 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 4000 30 0 0 {name=l101 sig_type=std_logic lab=vb}
T {0.58 kohm over 3.7 kohm: vb near vcc_det - 0.45 V, 0.5 kohm source so it settles within 10 ns of power-up} 4040 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4000 200 0 0 {name=RVG
w=4e-6
l=56.7e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 4000 170 0 0 {name=l102 sig_type=std_logic lab=vb}
C {lab_pin.sym} 4000 230 0 0 {name=l104 sig_type=std_logic lab=gnd}
T {lower leg of the vb divider} 4040 180 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 0 0 0 {name=CVB
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 4200 -30 0 0 {name=l106 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 4200 30 0 0 {name=l107 sig_type=std_logic lab=vb}
T {1 pF decoupling of vb} 4240 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 4400 0 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 4400 -30 0 0 {name=l108 sig_type=std_logic lab=vb}
C {lab_pin.sym} 4400 30 0 0 {name=l109 sig_type=std_logic lab=gnd}
T {wire load vb} 4440 -20 0 0 0.2 0.2 {}
