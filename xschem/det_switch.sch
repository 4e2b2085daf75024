v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -240 -260 20 -260 {}
N 20 -260 40 -260 {}
N 20 -180 20 -260 {}
N 20 -150 40 -150 {}
N 40 -150 40 -260 {}
N -240 260 -120 260 {}
N -120 260 20 260 {}
N 20 260 40 260 {}
N 40 260 300 260 {}
N 20 180 20 260 {}
N 20 150 40 150 {}
N 40 150 40 260 {}
N -240 0 -120 0 {}
N -120 0 -60 0 {}
N -60 0 -60 -150 {}
N -60 -150 -20 -150 {}
N -60 0 -60 150 {}
N -60 150 -20 150 {}
N -120 0 -120 50 {}
N -120 110 -120 260 {}
N 20 -120 20 0 {}
N 20 0 20 120 {}
N 20 0 300 0 {}
N 300 0 420 0 {}
N 300 0 300 50 {}
N 300 110 300 260 {}
T {det_switch.sch   detector supply switch with off pull-down} -240 -400 0 0 0.4 0.4 {}
C {iopin.sym} -240 -260 0 1 {name=p1 lab=vcc}
C {iopin.sym} -240 260 0 1 {name=p2 lab=gnd}
C {ipin.sym} -240 0 0 0 {name=p3 lab=on_b}
C {opin.sym} 420 0 0 0 {name=p4 lab=vcc_det}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -150 0 0 {name=MSW
l=0.45u
w=1000u
ng=100
m=1
model=sg13_hv_pmos
spiceprefix=X
}
T {MSW: about 7 ohm at slow_cold,} 110 -190 0 0 0.2 0.2 {}
T {3 mA drops 20 mV} 110 -175 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 150 0 0 {name=MPD
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
T {MPD: holds vcc_det at gnd} 110 190 0 0 0.2 0.2 {}
T {when off} 110 205 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 300 80 0 0 {name=CW1 model=cparasitic C=50f spiceprefix=X}
T {CW1: wire load vcc_det} 320 120 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -120 80 0 0 {name=CW2 model=cparasitic C=20f spiceprefix=X}
T {CW2: wire load on_b} -240 120 0 0 0.2 0.2 {}
