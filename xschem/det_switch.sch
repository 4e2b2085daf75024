v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {det_switch.sch   detector supply switch with off pull-down} -400 -500 0 0 0.4 0.4 {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=vcc}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=gnd}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=on_b}
C {opin.sym} -400 -310 0 0 {name=p4 lab=vcc_det}

C {sg13g2_pr/sg13_hv_pmos.sym} 0 -300 0 0 {name=MSW
l=0.45u
w=1000u
ng=100
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -330 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 -300 0 0 {name=l2 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 20 -270 0 1 {name=l3 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 20 -300 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {about 7 ohm at slow_cold: 3 mA drops 20 mV} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 -100 0 0 {name=MPD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -130 0 1 {name=l5 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} -20 -100 0 0 {name=l6 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 20 -70 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 -100 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {holds vcc_det at gnd when off} 40 -160 0 0 0.2 0.2 {}

C {sg13g2_pr/cap_cpara.sym} 300 -200 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 300 -230 0 0 {name=l9 sig_type=std_logic lab=vcc_det}
C {lab_pin.sym} 300 -170 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 450 -200 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 450 -230 0 0 {name=l11 sig_type=std_logic lab=on_b}
C {lab_pin.sym} 450 -170 0 0 {name=l12 sig_type=std_logic lab=gnd}
