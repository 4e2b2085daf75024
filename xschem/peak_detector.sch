v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -900 -570 -900 -620 {}
N 900 -570 900 -620 {}
N -900 -510 -900 -500 {}
N -900 -500 -900 -370 {}
N 900 -510 900 -500 {}
N 900 -500 900 -370 {}
N -900 -310 -900 -270 {}
N -900 -270 -900 -230 {}
N 900 -310 900 -270 {}
N 900 -270 900 -230 {}
N -900 -270 -760 -270 {}
N 900 -270 760 -270 {}
N -900 -170 -900 -90 {}
N 900 -170 900 -90 {}
N -900 -30 -900 400 {}
N 900 -30 900 400 {}
N -900 -60 -880 -60 {}
N -880 -60 -880 -30 {}
N -880 -30 -900 -30 {}
N 900 -60 880 -60 {}
N 880 -60 880 -30 {}
N 880 -30 900 -30 {}
N -900 -200 -880 -200 {}
N -880 -200 -880 -150 {}
N 900 -200 880 -200 {}
N 880 -200 880 -150 {}
N -900 -340 -820 -340 {}
N 900 -340 820 -340 {}
N -1100 -340 -1060 -340 {}
N -1060 -340 -1020 -340 {}
N -1020 -340 -940 -340 {}
N 1100 -340 1060 -340 {}
N 1060 -340 1020 -340 {}
N 1020 -340 940 -340 {}
N -1020 -340 -1020 -320 {}
N 1020 -340 1020 -320 {}
N -1020 -260 -1020 400 {}
N 1020 -260 1020 400 {}
N -760 -210 -760 -150 {}
N -760 -150 -760 -110 {}
N 760 -210 760 -150 {}
N 760 -150 760 -110 {}
N -760 -150 -640 -150 {}
N -640 -150 -500 -150 {}
N 760 -150 640 -150 {}
N 640 -150 500 -150 {}
N -640 -90 -640 400 {}
N 640 -90 640 400 {}
N -460 -180 -460 -560 {}
N 460 -180 460 -560 {}
N -460 -120 -460 -60 {}
N 460 -120 460 -60 {}
N -460 -150 -380 -150 {}
N 460 -150 380 -150 {}
N -1400 -620 -900 -620 {}
N -900 -620 900 -620 {}
N -640 -560 -460 -560 {}
N -460 -560 460 -560 {}
N 460 -560 1740 -560 {}
N 1740 -560 2620 -560 {}
N 2620 -560 2720 -560 {}
N -1400 400 -1020 400 {}
N -1020 400 -900 400 {}
N -900 400 -640 400 {}
N -640 400 -240 400 {}
N -240 400 -80 400 {}
N -80 400 80 400 {}
N 80 400 640 400 {}
N 640 400 900 400 {}
N 900 400 1020 400 {}
N 1020 400 1400 400 {}
N 1400 400 1460 400 {}
N 1460 400 1840 400 {}
N 1840 400 2040 400 {}
N 2040 400 2220 400 {}
N 2220 400 2320 400 {}
N 2320 400 2460 400 {}
N 2460 400 2720 400 {}
N -1400 -340 -1100 -340 {}
N -1060 -500 -900 -500 {}
N -1060 -440 -1060 -340 {}
N -1060 -470 -1030 -470 {}
N 1060 -500 900 -500 {}
N 1060 -440 1060 -340 {}
N 1060 -470 1030 -470 {}
N -460 -60 -240 -60 {}
N -240 -60 -80 -60 {}
N -80 -60 80 -60 {}
N 80 -60 240 -60 {}
N 240 -60 460 -60 {}
N -240 -60 -240 -30 {}
N -240 30 -240 400 {}
N -80 -60 -80 -30 {}
N -80 30 -80 400 {}
N 80 -60 80 10 {}
N 80 70 80 150 {}
N 80 210 80 400 {}
N 80 40 100 40 {}
N 100 40 100 100 {}
N 80 180 100 180 {}
N 100 180 100 210 {}
N 100 210 80 210 {}
N 240 -60 240 -110 {}
N 240 -110 280 -110 {}
N 1700 -150 1560 -150 {}
N 1560 -150 1560 -40 {}
N 1560 -40 1560 110 {}
N 1560 110 1560 240 {}
N 1560 -40 1400 -40 {}
N 1400 20 1400 400 {}
N 1560 110 1460 110 {}
N 1460 170 1460 400 {}
N 1740 -180 1740 -560 {}
N 1740 -150 1820 -150 {}
N 1740 -120 1740 -60 {}
N 1740 -60 1840 -60 {}
N 1840 -60 2040 -60 {}
N 2040 -60 2220 -60 {}
N 2220 -60 2320 -60 {}
N 2320 -60 2400 -60 {}
N 1840 -60 1840 -40 {}
N 1840 20 1840 400 {}
N 2040 -60 2040 -30 {}
N 2040 30 2040 110 {}
N 2040 170 2040 400 {}
N 2040 0 2060 0 {}
N 2060 0 2060 60 {}
N 2040 140 2060 140 {}
N 2060 140 2060 170 {}
N 2060 170 2040 170 {}
N 2220 -60 2220 -30 {}
N 2220 30 2220 400 {}
N 2220 0 2240 0 {}
N 2240 0 2240 30 {}
N 2240 30 2220 30 {}
N 2320 -60 2320 -40 {}
N 2320 20 2320 400 {}
N 2620 -510 2620 -560 {}
N 2720 -510 2720 -560 {}
N 2620 -450 2620 -430 {}
N 2720 -450 2720 -430 {}
N 2720 -430 2720 -410 {}
N 2460 -430 2620 -430 {}
N 2620 -430 2720 -430 {}
N 2460 -370 2460 400 {}
N 2720 -350 2720 400 {}
C {iopin.sym} -1400 -620 0 1 {name=p1 lab=vcc}
C {iopin.sym} -640 -560 0 1 {name=p2 lab=vcc_det}
C {iopin.sym} -1400 400 0 1 {name=p3 lab=gnd}
C {ipin.sym} -1400 -340 0 0 {name=p4 lab=outp}
C {ipin.sym} 1100 -340 0 1 {name=p5 lab=outn}
C {opin.sym} 280 -110 0 0 {name=p6 lab=det_pk}
C {opin.sym} 2400 -60 0 0 {name=p7 lab=det_ref}
C {ipin.sym} -1400 200 0 0 {name=p8 lab=det_rst}
C {ipin.sym} -1400 260 0 0 {name=p9 lab=vbd}
C {ipin.sym} -1400 320 0 0 {name=p10 lab=on_b}
C {sg13g2_pr/npn13G2.sym} -920 -340 0 0 {name=QBp
model=npn13G2
spiceprefix=X
Nx=1
}
T {single Nx=1, about 2 fF on the
output, offset removed by
the coupling} -1330 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -540 0 0 {name=RCp
w=2e-6
l=16.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {RCp over MSp: 2.2 kohm and the switch's
1.4 kohm from vcc to outp in test mode, so
the collector follows 0.4 of the output} -1400 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -1080 -470 0 0 {name=MSp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {divider switch, 1.4 kohm on,
2 fF on outp while open
with test_en at 0} -1330 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} -1100 -470 0 0 {name=l34 sig_type=std_logic lab=on_b}
C {lab_pin.sym} -1030 -470 0 1 {name=l35 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -200 0 0 {name=MGp
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {test-mode gate, no output
current while vcc_det is off} -1330 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -920 -60 0 0 {name=MBp
l=2u
w=40u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {20 vbd units, 200 uA: slews bp
down 100 mV/ns when vb and ap
rise at power-up} -1330 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -760 -240 0 0 {name=CCp
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
T {2 pF, 30 times the base
load of the peak devices} -740 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -760 -80 0 0 {name=RAp
w=1e-6
l=19.21e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {5 kohm, 10 ns recovery,
16 MHz high-pass corner} -860 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -480 -150 0 0 {name=QPp[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
T {16 separate instances for
matching against the replica} -440 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -1020 -290 0 0 {name=CW1p model=cparasitic C=3f spiceprefix=X}
T {wire load
output tap} -1005 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -640 -120 0 0 {name=CW2p model=cparasitic C=10f spiceprefix=X}
T {wire load
peak bases} -625 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 920 -340 0 1 {name=QBn
model=npn13G2
spiceprefix=X
Nx=1
}
T {single Nx=1, about 2 fF on the
output, offset removed by
the coupling} 1180 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -540 0 1 {name=RCn
w=2e-6
l=16.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {RCn over MSn: 2.2 kohm and the switch's
1.4 kohm from vcc to outn in test mode, so
the collector follows 0.4 of the output} 1180 -610 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 1080 -470 0 1 {name=MSn
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {divider switch, 1.4 kohm on,
2 fF on outn while open
with test_en at 0} 1180 -440 0 0 0.2 0.2 {}
C {lab_pin.sym} 1100 -470 0 1 {name=l36 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 1030 -470 0 0 {name=l37 sig_type=std_logic lab=vcc}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -200 0 1 {name=MGn
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {test-mode gate, no output
current while vcc_det is off} 1180 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 920 -60 0 1 {name=MBn
l=2u
w=40u
ng=20
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {20 vbd units, 200 uA: slews bn
down 100 mV/ns when vb and an
rise at power-up} 1180 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 760 -240 0 1 {name=CCn
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
T {2 pF, 30 times the base
load of the peak devices} 600 -200 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 760 -80 0 1 {name=RAn
w=1e-6
l=19.21e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {5 kohm, 10 ns recovery,
16 MHz high-pass corner} 730 0 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 480 -150 0 1 {name=QPn[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
T {16 separate instances for
matching against the replica} 290 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1020 -290 0 1 {name=CW1n model=cparasitic C=3f spiceprefix=X}
T {wire load
output tap} 1035 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 640 -120 0 1 {name=CW2n model=cparasitic C=10f spiceprefix=X}
T {wire load
peak bases} 540 -95 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -80 0 0 0 {name=CPK[1:0]
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
T {2 x 2 pF hold, 1.3 ns
settling time constant
at the ladder's 83 uA} -200 120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 40 0 0 {name=MXP
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {reset switch} 180 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 180 0 0 {name=MXPS
l=2u
w=20u
ng=10
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {100 uA reset sink,
removes 130 mV in 5 ns} 180 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -240 0 0 0 {name=CW3 model=cparasitic C=10f spiceprefix=X}
T {wire load
det_pk} -225 40 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1720 -150 0 0 {name=QR[15:0]
model=npn13G2
spiceprefix=X
Nx=1
}
T {16 instances at 3 times the
current density: Vt ln 3
PTAT offset} 1760 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1560 270 0 0 {name=RAR[2:0]
w=1e-6
l=19.21e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {three copies of RAp for equal base-current drop} 1580 330 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1400 -10 0 0 {name=CAR[2:0]
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
T {three copies of CCp
for equal reset dips} 1415 40 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1840 -10 0 0 {name=CRF[2:0]
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
T {3 x 2 pF, same time
constant at 124 uA} 1855 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 0 0 0 {name=MXR
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {reset switch} 1990 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 140 0 0 {name=MXRS
l=2u
w=30u
ng=15
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {150 uA, 1.5 times
the peak-side reset} 2080 180 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 2200 0 0 0 {name=MR[11:0]
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {12 square 64 um2 sinks, 124 uA,
1.5 times the ladder,
0.9 mV Vth sigma each} 2200 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2320 -10 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
T {wire load det_ref} 2335 20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1460 140 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
T {wire load
replica bases} 1475 190 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 -480 0 0 {name=RVB
w=4e-6
l=8.95e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {RVB: 0.58 kohm over 3.7 kohm puts vb near
vcc_det - 0.45 V, 0.5 kohm source so it
settles within 10 ns of power-up} 2600 -700 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2720 -380 0 0 {name=RVG
w=4e-6
l=56.7e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
T {lower leg of the vb divider} 2735 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2620 -480 0 0 {name=CVB
model=cap_cmim
w=26e-6
l=26e-6
m=1
spiceprefix=X
}
T {1 pF decoupling
of vb} 2600 -410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2460 -400 0 0 {name=CW6 model=cparasitic C=5f spiceprefix=X}
T {wire load vb} 2475 -360 0 0 0.2 0.2 {}
C {lab_pin.sym} -940 -200 0 0 {name=l1 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 940 -200 0 1 {name=l2 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} -940 -60 0 0 {name=l3 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 940 -60 0 1 {name=l4 sig_type=std_logic lab=vbd}
C {lab_pin.sym} -880 -150 0 1 {name=l5 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 880 -150 0 0 {name=l6 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -820 -340 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 820 -340 0 0 {name=l8 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -760 -50 0 0 {name=l9 sig_type=std_logic lab=vb}
C {lab_pin.sym} 760 -50 0 1 {name=l10 sig_type=std_logic lab=vb}
C {lab_pin.sym} -380 -150 0 1 {name=l11 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 -150 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 40 40 0 0 {name=l13 sig_type=std_logic lab=det_rst}
C {lab_pin.sym} 100 100 0 1 {name=l14 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 40 180 0 0 {name=l15 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1820 -150 0 1 {name=l16 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 300 0 0 {name=l17 sig_type=std_logic lab=vb}
C {lab_pin.sym} 2000 0 0 0 {name=l18 sig_type=std_logic lab=det_rst}
C {lab_pin.sym} 2060 60 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2000 140 0 0 {name=l20 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 2180 0 0 0 {name=l21 sig_type=std_logic lab=vbd}
C {lab_wire.sym} -900 -410 0 0 {name=l22 sig_type=std_logic lab=bcp}
C {lab_wire.sym} -900 -120 0 0 {name=l23 sig_type=std_logic lab=sp}
C {lab_wire.sym} -820 -270 0 0 {name=l24 sig_type=std_logic lab=bp}
C {lab_wire.sym} -700 -150 0 0 {name=l25 sig_type=std_logic lab=ap}
C {lab_wire.sym} 900 -410 0 1 {name=l26 sig_type=std_logic lab=bcn}
C {lab_wire.sym} 900 -120 0 1 {name=l27 sig_type=std_logic lab=sn}
C {lab_wire.sym} 840 -270 0 0 {name=l28 sig_type=std_logic lab=bn}
C {lab_wire.sym} 580 -150 0 0 {name=l29 sig_type=std_logic lab=an}
C {lab_wire.sym} 80 120 0 0 {name=l30 sig_type=std_logic lab=xp}
C {lab_wire.sym} 2040 80 0 0 {name=l31 sig_type=std_logic lab=xr}
C {lab_wire.sym} 1640 -150 0 0 {name=l32 sig_type=std_logic lab=ar}
C {lab_wire.sym} 2560 -430 0 0 {name=l33 sig_type=std_logic lab=vb}
