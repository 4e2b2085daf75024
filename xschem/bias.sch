v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias.sch   npn13G2 bias lines from iref with en gating} -1200 -800 0 0 0.4 0.4 {}
C {iopin.sym} -1200 -600 0 0 {name=p1 lab=vcc}
C {iopin.sym} -1200 -570 0 0 {name=p2 lab=gnd}
C {ipin.sym} -1200 -540 0 0 {name=p3 lab=iref}
C {ipin.sym} -1200 -510 0 0 {name=p4 lab=en_h}
C {ipin.sym} -1200 -300 0 0 {name=p11 lab=test_hb}
C {opin.sym} -1200 -480 0 0 {name=p5 lab=vbn}
C {opin.sym} -1200 -450 0 0 {name=p6 lab=vbt}
C {opin.sym} -1200 -420 0 0 {name=p7 lab=vbd}
C {opin.sym} -1200 -390 0 0 {name=p8 lab=vcas1}
C {opin.sym} -1200 -360 0 0 {name=p9 lab=vcas2}
C {opin.sym} -1200 -330 0 0 {name=p10 lab=vcas3}

T {enable inverter} -960 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -600 0 0 {name=MINP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -880 -630 0 1 {name=l1 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -920 -600 0 0 {name=l2 sig_type=std_logic lab=en_h}
C {lab_pin.sym} -880 -570 0 1 {name=l3 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -880 -600 0 1 {name=l4 sig_type=std_logic lab=vcc}
T {drives only clamp gates} -860 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 -450 0 0 {name=MINN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 -480 0 1 {name=l5 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -920 -450 0 0 {name=l6 sig_type=std_logic lab=en_h}
C {lab_pin.sym} -880 -420 0 1 {name=l7 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -880 -450 0 1 {name=l8 sig_type=std_logic lab=gnd}
T {half of MINP for a mid trip point} -860 -510 0 0 0.2 0.2 {}

T {start-up leg} -960 -250 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -900 -150 0 0 {name=MSUP
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -880 -180 0 1 {name=l9 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -920 -150 0 0 {name=l10 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -880 -120 0 1 {name=l11 sig_type=std_logic lab=g_su}
C {lab_pin.sym} -880 -150 0 1 {name=l12 sig_type=std_logic lab=vcc}
T {long and weak: a few uA that MSUD must overpower} -860 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 0 0 0 {name=MSUD
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 -30 0 1 {name=l13 sig_type=std_logic lab=g_su}
C {lab_pin.sym} -920 0 0 0 {name=l14 sig_type=std_logic lab=vx}
C {lab_pin.sym} -880 30 0 1 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -880 0 0 1 {name=l16 sig_type=std_logic lab=gnd}
T {turns the leg off once vx passes its threshold} -860 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 150 0 0 {name=MSUOFF
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 120 0 1 {name=l17 sig_type=std_logic lab=g_su}
C {lab_pin.sym} -920 150 0 0 {name=l18 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -880 180 0 1 {name=l19 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -880 150 0 1 {name=l20 sig_type=std_logic lab=gnd}
T {holds the leg off in power-down} -860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -900 300 0 0 {name=MSU
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -880 270 0 1 {name=l21 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -920 300 0 0 {name=l22 sig_type=std_logic lab=g_su}
C {lab_pin.sym} -880 330 0 1 {name=l23 sig_type=std_logic lab=iref}
C {lab_pin.sym} -880 300 0 1 {name=l24 sig_type=std_logic lab=gnd}
T {kicks the iref pin up, off with gate low} -860 240 0 0 0.2 0.2 {}

T {reference and its helper} -660 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} -600 -600 0 0 {name=RHREF
w=0.5e-6
l=41.57e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -600 -630 0 0 {name=l25 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -600 -570 0 0 {name=l26 sig_type=std_logic lab=hr_c}
T {21.5k: QHREF under 1.5 V at 3.465 V} -580 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -600 -450 0 0 {name=QHREF
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -580 -480 0 1 {name=l27 sig_type=std_logic lab=hr_c}
C {lab_pin.sym} -620 -450 0 0 {name=l28 sig_type=std_logic lab=iref}
C {lab_pin.sym} -580 -420 0 1 {name=l29 sig_type=std_logic lab=vx}
C {lab_pin.sym} -580 -450 0 1 {name=l30 sig_type=std_logic lab=gnd}
T {beta helper, about 50 uA} -560 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -300 0 0 {name=RREFC
w=1e-6
l=22.945e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -600 -330 0 0 {name=l31 sig_type=std_logic lab=iref}
C {lab_pin.sym} -600 -270 0 0 {name=l32 sig_type=std_logic lab=ref_c}
T {6k: drops 0.6 V so QREF stays under 1.5 V} -580 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -600 -150 0 0 {name=QREF
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} -580 -180 0 1 {name=l33 sig_type=std_logic lab=ref_c}
C {lab_pin.sym} -620 -150 0 0 {name=l34 sig_type=std_logic lab=vx}
C {lab_pin.sym} -580 -120 0 1 {name=l35 sig_type=std_logic lab=ref_e}
C {lab_pin.sym} -580 -150 0 1 {name=l36 sig_type=std_logic lab=gnd}
T {unit device at 100 uA} -560 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 0 0 0 {name=RREFE
w=1e-6
l=11.337e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -600 -30 0 0 {name=l37 sig_type=std_logic lab=ref_e}
C {lab_pin.sym} -600 30 0 0 {name=l38 sig_type=std_logic lab=gnd}
T {3k: 0.3 V, ten times the 300 ohm sinks} -580 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 150 0 0 {name=RBX
w=0.5e-6
l=42.543e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -600 120 0 0 {name=l39 sig_type=std_logic lab=vx}
C {lab_pin.sym} -600 180 0 0 {name=l40 sig_type=std_logic lab=gnd}
T {22k bleed sets the helper current} -580 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 300 0 0 {name=MREFOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 270 0 1 {name=l41 sig_type=std_logic lab=iref}
C {lab_pin.sym} -620 300 0 0 {name=l42 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -580 330 0 1 {name=l43 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -580 300 0 1 {name=l44 sig_type=std_logic lab=gnd}
T {steers iref to gnd and clamps the helper base} -560 240 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -600 450 0 0 {name=MVXOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -580 420 0 1 {name=l179 sig_type=std_logic lab=vx}
C {lab_pin.sym} -620 450 0 0 {name=l180 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -580 480 0 1 {name=l181 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -580 450 0 1 {name=l182 sig_type=std_logic lab=gnd}
T {holds vx low: with 22k alone, avalanche base current of QS1 and QS2 latches them on} -560 390 0 0 0.2 0.2 {}

T {pmos mirror and vbd} -360 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -600 0 0 {name=MP0
l=1u
w=20u
ng=4
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -630 0 1 {name=l45 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -320 -600 0 0 {name=l46 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 -570 0 1 {name=l47 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 -600 0 1 {name=l48 sig_type=std_logic lab=vcc}
T {1 mA in ten units, so pg settles in ns} -260 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 -450 0 0 {name=MPOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 -480 0 1 {name=l49 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -320 -450 0 0 {name=l50 sig_type=std_logic lab=en_h}
C {lab_pin.sym} -280 -420 0 1 {name=l51 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 -450 0 1 {name=l52 sig_type=std_logic lab=vcc}
T {pulls pg to vcc in power-down} -260 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 -300 0 0 {name=RQ3C
w=2e-6
l=5.131e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -330 0 0 {name=l53 sig_type=std_logic lab=pg}
C {lab_pin.sym} -300 -270 0 0 {name=l54 sig_type=std_logic lab=q3_c}
T {700: QM under 1.5 V, Vbc under 0.3 V} -280 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -300 -150 0 0 {name=QM
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} -280 -180 0 1 {name=l55 sig_type=std_logic lab=q3_c}
C {lab_pin.sym} -320 -150 0 0 {name=l56 sig_type=std_logic lab=vx}
C {lab_pin.sym} -280 -120 0 1 {name=l57 sig_type=std_logic lab=q3_e}
C {lab_pin.sym} -280 -150 0 1 {name=l58 sig_type=std_logic lab=gnd}
T {Nx 10 at QREF density: 1 mA} -260 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 0 0 0 {name=RQ3E
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 -30 0 0 {name=l59 sig_type=std_logic lab=q3_e}
C {lab_pin.sym} -300 30 0 0 {name=l60 sig_type=std_logic lab=gnd}
T {300: same 0.3 V as RREFE} -280 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -300 150 0 0 {name=MPD
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -280 120 0 1 {name=l61 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -320 150 0 0 {name=l62 sig_type=std_logic lab=pg}
C {lab_pin.sym} -280 180 0 1 {name=l63 sig_type=std_logic lab=db}
C {lab_pin.sym} -280 150 0 1 {name=l64 sig_type=std_logic lab=vcc}
T {one unit: 100 uA} -260 90 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -300 300 0 0 {name=RDD
w=1e-6
l=46.16e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} -300 270 0 0 {name=l65 sig_type=std_logic lab=dg}
C {lab_pin.sym} -300 330 0 0 {name=l66 sig_type=std_logic lab=vbd}
T {12k lifts MPD drain to match MP0} -280 280 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 450 0 0 {name=MD
l=2u
w=2u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 420 0 1 {name=l67 sig_type=std_logic lab=vbd}
C {lab_pin.sym} -320 450 0 0 {name=l68 sig_type=std_logic lab=vbd}
C {lab_pin.sym} -280 480 0 1 {name=l69 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -280 450 0 1 {name=l70 sig_type=std_logic lab=gnd}
T {ten detector sink units at 10 uA each} -260 390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -300 600 0 0 {name=MVBDOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -280 570 0 1 {name=l71 sig_type=std_logic lab=vbd}
C {lab_pin.sym} -320 600 0 0 {name=l72 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -280 630 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -280 600 0 1 {name=l74 sig_type=std_logic lab=gnd}
T {clamps vbd in power-down} -260 540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_pmos.sym} -150 225 0 0 {name=MDSW
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} -130 195 0 1 {name=l300 sig_type=std_logic lab=db}
C {lab_pin.sym} -170 225 0 0 {name=l301 sig_type=std_logic lab=test_hb}
C {lab_pin.sym} -130 255 0 1 {name=l302 sig_type=std_logic lab=dg}
C {lab_pin.sym} -130 225 0 1 {name=l303 sig_type=std_logic lab=vcc}
T {opens the vbd branch while test mode is off} -110 165 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} -150 600 0 0 {name=MVBDTOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} -130 570 0 1 {name=l304 sig_type=std_logic lab=vbd}
C {lab_pin.sym} -170 600 0 0 {name=l305 sig_type=std_logic lab=test_hb}
C {lab_pin.sym} -130 630 0 1 {name=l306 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -130 600 0 1 {name=l307 sig_type=std_logic lab=gnd}
T {clamps vbd with test mode off} -110 540 0 0 0.2 0.2 {}

T {vbn replica} -60 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 0 -600 0 0 {name=MPN
l=1u
w=20u
ng=4
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 20 -630 0 1 {name=l75 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -20 -600 0 0 {name=l76 sig_type=std_logic lab=pg}
C {lab_pin.sym} 20 -570 0 1 {name=l77 sig_type=std_logic lab=nb}
C {lab_pin.sym} 20 -600 0 1 {name=l78 sig_type=std_logic lab=vcc}
T {copies MP0: 1 mA} 40 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -450 0 0 {name=RNC
w=2e-6
l=6.057e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -480 0 0 {name=l79 sig_type=std_logic lab=nb}
C {lab_pin.sym} 0 -420 0 0 {name=l80 sig_type=std_logic lab=qn_c}
T {820: QN at the 0.9 V Vce of the sinks} 20 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 -300 0 0 {name=QN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 20 -330 0 1 {name=l81 sig_type=std_logic lab=qn_c}
C {lab_pin.sym} -20 -300 0 0 {name=l82 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 20 -270 0 1 {name=l83 sig_type=std_logic lab=qn_e}
C {lab_pin.sym} 20 -300 0 1 {name=l84 sig_type=std_logic lab=gnd}
T {replica of one 1 mA sink} 40 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -150 0 0 {name=RNE
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 0 -180 0 0 {name=l85 sig_type=std_logic lab=qn_e}
C {lab_pin.sym} 0 -120 0 0 {name=l86 sig_type=std_logic lab=gnd}
T {300, as in the sinks} 20 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 0 0 0 0 {name=MNBOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l87 sig_type=std_logic lab=nb}
C {lab_pin.sym} -20 0 0 0 {name=l88 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 20 30 0 1 {name=l89 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 20 0 0 1 {name=l90 sig_type=std_logic lab=gnd}
T {clamps the helper base in power-down} 40 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -600 0 0 {name=RHN
w=1e-6
l=9.015e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -630 0 0 {name=l91 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 300 -570 0 0 {name=l92 sig_type=std_logic lab=hn_c}
T {2.4k: QHN under 1.5 V, Vbc under 0.3 V} 320 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 300 -450 0 0 {name=QHN
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 320 -480 0 1 {name=l93 sig_type=std_logic lab=hn_c}
C {lab_pin.sym} 280 -450 0 0 {name=l94 sig_type=std_logic lab=nb}
C {lab_pin.sym} 320 -420 0 1 {name=l95 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 320 -450 0 1 {name=l96 sig_type=std_logic lab=gnd}
T {beta helper for 44 sink bases} 340 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 300 -300 0 0 {name=RBN
w=1e-6
l=10.95e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 300 -330 0 0 {name=l97 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 300 -270 0 0 {name=l98 sig_type=std_logic lab=gnd}
T {2.9k: 400 uA floor for the helper} 320 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 300 -150 0 0 {name=MVBNOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 320 -180 0 1 {name=l183 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 280 -150 0 0 {name=l184 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 320 -120 0 1 {name=l185 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 -150 0 1 {name=l186 sig_type=std_logic lab=gnd}
T {holds the sink bases at their emitters when off} 340 -210 0 0 0.2 0.2 {}

T {vbt replica} 540 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_hv_pmos.sym} 600 -600 0 0 {name=MPT
l=1u
w=20u
ng=4
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {lab_pin.sym} 620 -630 0 1 {name=l99 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 580 -600 0 0 {name=l100 sig_type=std_logic lab=pg}
C {lab_pin.sym} 620 -570 0 1 {name=l101 sig_type=std_logic lab=tb}
C {lab_pin.sym} 620 -600 0 1 {name=l102 sig_type=std_logic lab=vcc}
T {copies MP0: 1 mA} 640 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -450 0 0 {name=RTC
w=2e-6
l=6.057e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -480 0 0 {name=l103 sig_type=std_logic lab=tb}
C {lab_pin.sym} 600 -420 0 0 {name=l104 sig_type=std_logic lab=qt_c}
T {820: QT at the 0.9 V Vce of the tails} 620 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 600 -300 0 0 {name=QT
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 620 -330 0 1 {name=l105 sig_type=std_logic lab=qt_c}
C {lab_pin.sym} 580 -300 0 0 {name=l106 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 620 -270 0 1 {name=l107 sig_type=std_logic lab=qt_e}
C {lab_pin.sym} 620 -300 0 1 {name=l108 sig_type=std_logic lab=gnd}
T {replica of one tail unit} 640 -360 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 600 -150 0 0 {name=RTE
w=4e-6
l=1.271e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 600 -180 0 0 {name=l109 sig_type=std_logic lab=qt_e}
C {lab_pin.sym} 600 -120 0 0 {name=l110 sig_type=std_logic lab=gnd}
T {100: 0.1 V drop of the tails} 620 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 600 0 0 0 {name=MTBOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 1 {name=l111 sig_type=std_logic lab=tb}
C {lab_pin.sym} 580 0 0 0 {name=l112 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 620 30 0 1 {name=l113 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 620 0 0 1 {name=l114 sig_type=std_logic lab=gnd}
T {clamps the helper base in power-down} 640 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -600 0 0 {name=RHT
w=1e-6
l=10.95e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -630 0 0 {name=l115 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 900 -570 0 0 {name=l116 sig_type=std_logic lab=ht_c}
T {2.9k: QHT under 1.5 V, Vbc under 0.3 V} 920 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 900 -450 0 0 {name=QHT
model=npn13G2
spiceprefix=X
Nx=1
}
C {lab_pin.sym} 920 -480 0 1 {name=l117 sig_type=std_logic lab=ht_c}
C {lab_pin.sym} 880 -450 0 0 {name=l118 sig_type=std_logic lab=tb}
C {lab_pin.sym} 920 -420 0 1 {name=l119 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 920 -450 0 1 {name=l120 sig_type=std_logic lab=gnd}
T {beta helper for the tail bases} 940 -510 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -300 0 0 {name=RBT
w=1e-6
l=9.015e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 900 -330 0 0 {name=l121 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 900 -270 0 0 {name=l122 sig_type=std_logic lab=gnd}
T {2.4k: 400 uA floor for the helper} 920 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_hv_nmos.sym} 900 -150 0 0 {name=MVBTOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_pin.sym} 920 -180 0 1 {name=l187 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 880 -150 0 0 {name=l188 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 920 -120 0 1 {name=l189 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 -150 0 1 {name=l190 sig_type=std_logic lab=gnd}
T {holds the tail bases at their emitters when off} 940 -210 0 0 0.2 0.2 {}

T {cascode base string} 1140 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 -600 0 0 {name=RA
w=4e-6
l=1.564e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -630 0 0 {name=l123 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1200 -570 0 0 {name=l124 sig_type=std_logic lab=vcas1}
T {119: 0.25 V with 2 mA and typical base load} 1220 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -450 0 0 {name=RB
w=5e-6
l=0.655e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -480 0 0 {name=l125 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 1200 -420 0 0 {name=l126 sig_type=std_logic lab=vcas2}
T {48: 0.1 V more} 1220 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -300 0 0 {name=RC
w=4e-6
l=0.84e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -330 0 0 {name=l127 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 1200 -270 0 0 {name=l128 sig_type=std_logic lab=vcas3}
T {72: 0.15 V more} 1220 -320 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 -150 0 0 {name=RS1
w=2e-6
l=10.531e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 -180 0 0 {name=l129 sig_type=std_logic lab=vcas3}
C {lab_pin.sym} 1200 -120 0 0 {name=l130 sig_type=std_logic lab=s1_c}
T {1.4k: QS1 under 1.5 V} 1220 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1200 0 0 0 {name=QS1
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 1220 -30 0 1 {name=l131 sig_type=std_logic lab=s1_c}
C {lab_pin.sym} 1180 0 0 0 {name=l132 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1220 30 0 1 {name=l133 sig_type=std_logic lab=s1_e}
C {lab_pin.sym} 1220 0 0 1 {name=l134 sig_type=std_logic lab=gnd}
T {1 mA of the string} 1240 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 150 0 0 {name=RS1E
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1200 120 0 0 {name=l135 sig_type=std_logic lab=s1_e}
C {lab_pin.sym} 1200 180 0 0 {name=l136 sig_type=std_logic lab=gnd}
T {300, as RQ3E} 1220 130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 -150 0 0 {name=RS2
w=2e-6
l=10.531e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 -180 0 0 {name=l137 sig_type=std_logic lab=vcas3}
C {lab_pin.sym} 1500 -120 0 0 {name=l138 sig_type=std_logic lab=s2_c}
T {1.4k: QS2 under 1.5 V} 1520 -170 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1500 0 0 0 {name=QS2
model=npn13G2
spiceprefix=X
Nx=10
}
C {lab_pin.sym} 1520 -30 0 1 {name=l139 sig_type=std_logic lab=s2_c}
C {lab_pin.sym} 1480 0 0 0 {name=l140 sig_type=std_logic lab=vx}
C {lab_pin.sym} 1520 30 0 1 {name=l141 sig_type=std_logic lab=s2_e}
C {lab_pin.sym} 1520 0 0 1 {name=l142 sig_type=std_logic lab=gnd}
T {1 mA of the string} 1540 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1500 150 0 0 {name=RS2E
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1500 120 0 0 {name=l143 sig_type=std_logic lab=s2_e}
C {lab_pin.sym} 1500 180 0 0 {name=l144 sig_type=std_logic lab=gnd}
T {300, as RQ3E} 1520 130 0 0 0.2 0.2 {}

T {decoupling to vcc} 1740 -700 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1800 -600 0 0 {name=RD1
w=10e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 1800 -630 0 0 {name=l145 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 1800 -570 0 0 {name=l146 sig_type=std_logic lab=d1}
T {20: damps the line} 1820 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -450 0 0 {name=CD1
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 1800 -480 0 0 {name=l147 sig_type=std_logic lab=d1}
C {lab_pin.sym} 1800 -420 0 0 {name=l148 sig_type=std_logic lab=vcc}
T {about 2 pF, bottom plate on vcc} 1820 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2000 -600 0 0 {name=RD2
w=10e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2000 -630 0 0 {name=l149 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 2000 -570 0 0 {name=l150 sig_type=std_logic lab=d2}
T {20: damps the line} 2020 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2000 -450 0 0 {name=CD2
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2000 -480 0 0 {name=l151 sig_type=std_logic lab=d2}
C {lab_pin.sym} 2000 -420 0 0 {name=l152 sig_type=std_logic lab=vcc}
T {about 2 pF} 2020 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2200 -600 0 0 {name=RD3
w=10e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {lab_pin.sym} 2200 -630 0 0 {name=l153 sig_type=std_logic lab=vcas3}
C {lab_pin.sym} 2200 -570 0 0 {name=l154 sig_type=std_logic lab=d3}
T {20: damps the line} 2220 -620 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2200 -450 0 0 {name=CD3
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {lab_pin.sym} 2200 -480 0 0 {name=l155 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2200 -420 0 0 {name=l156 sig_type=std_logic lab=vcc}
T {about 2 pF} 2220 -470 0 0 0.2 0.2 {}

T {wire loads} -60 360 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 0 450 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 0 420 0 0 {name=l157 sig_type=std_logic lab=iref}
C {lab_pin.sym} 0 480 0 0 {name=l158 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 150 450 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 150 420 0 0 {name=l159 sig_type=std_logic lab=vx}
C {lab_pin.sym} 150 480 0 0 {name=l160 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 300 450 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {lab_pin.sym} 300 420 0 0 {name=l161 sig_type=std_logic lab=pg}
C {lab_pin.sym} 300 480 0 0 {name=l162 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 450 450 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 450 420 0 0 {name=l163 sig_type=std_logic lab=nb}
C {lab_pin.sym} 450 480 0 0 {name=l164 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 600 450 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 420 0 0 {name=l165 sig_type=std_logic lab=tb}
C {lab_pin.sym} 600 480 0 0 {name=l166 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 750 450 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 750 420 0 0 {name=l167 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 750 480 0 0 {name=l168 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 900 450 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 900 420 0 0 {name=l169 sig_type=std_logic lab=vbt}
C {lab_pin.sym} 900 480 0 0 {name=l170 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1050 450 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1050 420 0 0 {name=l171 sig_type=std_logic lab=vbd}
C {lab_pin.sym} 1050 480 0 0 {name=l172 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1200 450 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1200 420 0 0 {name=l173 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 1200 480 0 0 {name=l174 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1350 450 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1350 420 0 0 {name=l175 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 1350 480 0 0 {name=l176 sig_type=std_logic lab=gnd}
C {sg13g2_pr/cap_cpara.sym} 1500 450 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 1500 420 0 0 {name=l177 sig_type=std_logic lab=vcas3}
C {lab_pin.sym} 1500 480 0 0 {name=l178 sig_type=std_logic lab=gnd}
