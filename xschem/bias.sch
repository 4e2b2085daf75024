v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1760 -820 0 0 {name=p1 lab=vcc}
C {iopin.sym} -1760 100 0 0 {name=p2 lab=gnd}
C {ipin.sym} -1080 -240 0 0 {name=p3 lab=iref}
C {ipin.sym} -1720 -480 0 0 {name=p4 lab=en_h}
C {ipin.sym} -1720 -200 0 0 {name=p11 lab=test_hb}
C {opin.sym} 1400 -450 0 0 {name=p5 lab=vbn}
C {opin.sym} 2300 -450 0 0 {name=p6 lab=vbt}
C {opin.sym} 500 -360 0 0 {name=p7 lab=vbd}
C {opin.sym} 2920 -620 0 0 {name=p8 lab=vcas1}
C {opin.sym} 3120 -500 0 0 {name=p9 lab=vcas2}
C {opin.sym} 3320 -380 0 0 {name=p10 lab=vcas3}
C {sg13g2_pr/sg13_hv_pmos.sym} -1600 -560 0 0 {name=MINP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 -400 0 0 {name=MINN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1300 -560 0 0 {name=MSUP
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1300 -340 0 0 {name=MSUD
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1160 -340 0 0 {name=MSUOFF
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1020 -450 0 0 {name=MSU
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -480 -400 0 0 {name=RHREF
w=0.5e-6
l=41.57e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} -500 -230 0 0 {name=QHREF
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} -600 -230 0 0 {name=RREFC
w=1e-6
l=22.945e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} -580 -120 0 1 {name=QREF
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} -600 0 0 0 {name=RREFE
w=1e-6
l=11.337e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} -480 0 0 0 {name=RBX
w=0.5e-6
l=42.543e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} -820 -200 0 0 {name=MREFOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -360 0 0 0 {name=MVXOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -100 -700 0 0 {name=MP0
l=1u
w=20u
ng=4
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -240 -700 0 0 {name=MPOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} -80 -560 0 0 {name=RQ3C
w=2e-6
l=5.131e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} -100 -450 0 0 {name=QM
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/rppd.sym} -80 -340 0 0 {name=RQ3E
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -700 0 0 {name=MPD
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 80 -440 0 0 {name=RDD
w=1e-6
l=46.16e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 60 -300 0 0 {name=MD
l=2u
w=2u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 180 -300 0 0 {name=MVBDOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 60 -560 0 0 {name=MDSW
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 320 -300 0 0 {name=MVBDTOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 880 -700 0 0 {name=MPN
l=1u
w=20u
ng=4
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 900 -560 0 0 {name=RNC
w=2e-6
l=6.057e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 920 -450 0 1 {name=QN
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 900 -340 0 0 {name=RNE
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 760 -450 0 0 {name=MNBOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1100 -740 0 0 {name=RHN
w=1e-6
l=9.015e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 1080 -620 0 0 {name=QHN
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 1100 -300 0 0 {name=RBN
w=1e-6
l=10.95e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1200 -300 0 0 {name=MVBNOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1780 -700 0 0 {name=MPT
l=1u
w=20u
ng=4
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1800 -560 0 0 {name=RTC
w=2e-6
l=6.057e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 1820 -450 0 1 {name=QT
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 1800 -340 0 0 {name=RTE
w=4e-6
l=1.271e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 -450 0 0 {name=MTBOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2000 -740 0 0 {name=RHT
w=1e-6
l=10.95e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 1980 -620 0 0 {name=QHT
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 2000 -300 0 0 {name=RBT
w=1e-6
l=9.015e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2100 -300 0 0 {name=MVBTOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2600 -740 0 0 {name=RA
w=4e-6
l=1.564e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2600 -560 0 0 {name=RB
w=5e-6
l=0.655e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2600 -440 0 0 {name=RC
w=4e-6
l=0.84e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2500 -300 0 0 {name=RS1
w=2e-6
l=10.531e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 2520 -190 0 1 {name=QS1
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/rppd.sym} 2500 -80 0 0 {name=RS1E
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2700 -300 0 0 {name=RS2
w=2e-6
l=10.531e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 2680 -190 0 0 {name=QS2
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/rppd.sym} 2700 -80 0 0 {name=RS2E
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2850 -680 2 0 {name=RD1
w=10e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 2850 -760 2 0 {name=CD1
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 3050 -680 2 0 {name=RD2
w=10e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 3050 -760 2 0 {name=CD2
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 3250 -680 2 0 {name=RD3
w=10e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 3250 -760 2 0 {name=CD3
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -960 -230 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -250 -20 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} -20 -610 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 660 -450 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1560 -450 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1320 -420 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2220 -420 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 420 -330 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2780 -590 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2980 -470 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3180 -350 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
N -1760 -820 -1580 -820 {}
N -1580 -820 -1280 -820 {}
N -1280 -820 -1000 -820 {}
N -1000 -820 -480 -820 {}
N -480 -820 -220 -820 {}
N -220 -820 -80 -820 {}
N -80 -820 80 -820 {}
N 80 -820 900 -820 {}
N 900 -820 1100 -820 {}
N 1100 -820 1800 -820 {}
N 1800 -820 2000 -820 {}
N 2000 -820 2600 -820 {}
N 2600 -820 2850 -820 {}
N 2850 -820 3050 -820 {}
N 3050 -820 3250 -820 {}
N -1760 100 -1580 100 {}
N -1580 100 -1280 100 {}
N -1280 100 -1140 100 {}
N -1140 100 -800 100 {}
N -800 100 -600 100 {}
N -600 100 -480 100 {}
N -480 100 -340 100 {}
N -340 100 -80 100 {}
N -80 100 80 100 {}
N 80 100 200 100 {}
N 200 100 340 100 {}
N 340 100 780 100 {}
N 780 100 900 100 {}
N 900 100 1100 100 {}
N 1100 100 1220 100 {}
N 1220 100 1680 100 {}
N 1680 100 1800 100 {}
N 1800 100 2000 100 {}
N 2000 100 2120 100 {}
N 2120 100 2500 100 {}
N 2500 100 2700 100 {}
N -1580 -590 -1580 -820 {}
N -1280 -590 -1280 -820 {}
N -1000 -480 -1000 -820 {}
N -480 -430 -480 -820 {}
N -220 -730 -220 -820 {}
N -80 -730 -80 -820 {}
N 80 -730 80 -820 {}
N 900 -730 900 -820 {}
N 1100 -770 1100 -820 {}
N 1800 -730 1800 -820 {}
N 2000 -770 2000 -820 {}
N 2600 -770 2600 -820 {}
N 2850 -790 2850 -820 {}
N 3050 -790 3050 -820 {}
N 3250 -790 3250 -820 {}
N -1580 -370 -1580 100 {}
N -1280 -310 -1280 100 {}
N -1140 -310 -1140 100 {}
N -800 -170 -800 100 {}
N -600 30 -600 100 {}
N -480 30 -480 100 {}
N -340 30 -340 100 {}
N -80 -310 -80 100 {}
N 80 -270 80 100 {}
N 200 -270 200 100 {}
N 340 -270 340 100 {}
N 780 -420 780 100 {}
N 900 -310 900 100 {}
N 1100 -270 1100 100 {}
N 1220 -270 1220 100 {}
N 1680 -420 1680 100 {}
N 1800 -310 1800 100 {}
N 2000 -270 2000 100 {}
N 2120 -270 2120 100 {}
N 2500 -50 2500 100 {}
N 2700 -50 2700 100 {}
N -1580 -530 -1580 -480 {}
N -1580 -480 -1580 -430 {}
N -1580 -480 -1500 -480 {}
N -1620 -560 -1640 -560 {}
N -1640 -560 -1640 -480 {}
N -1640 -480 -1640 -400 {}
N -1640 -400 -1620 -400 {}
N -1720 -480 -1640 -480 {}
N -1280 -530 -1280 -450 {}
N -1280 -450 -1280 -370 {}
N -1280 -450 -1220 -450 {}
N -1220 -450 -1140 -450 {}
N -1140 -450 -1140 -370 {}
N -1140 -450 -1040 -450 {}
N -1000 -420 -1000 -300 {}
N -1080 -240 -1000 -240 {}
N -1000 -240 -1000 -300 {}
N -1000 -300 -960 -300 {}
N -960 -300 -800 -300 {}
N -800 -300 -600 -300 {}
N -600 -300 -520 -300 {}
N -520 -300 -520 -230 {}
N -960 -300 -960 -260 {}
N -800 -300 -800 -230 {}
N -600 -300 -600 -260 {}
N -600 -200 -600 -175 {}
N -600 -175 -600 -150 {}
N -600 -90 -600 -60 {}
N -600 -60 -600 -30 {}
N -480 -370 -480 -315 {}
N -480 -315 -480 -260 {}
N -480 -200 -480 -120 {}
N -480 -120 -560 -120 {}
N -480 -120 -480 -80 {}
N -480 -80 -480 -30 {}
N -480 -80 -420 -80 {}
N -420 -80 -340 -80 {}
N -340 -80 -250 -80 {}
N -250 -80 -160 -80 {}
N -160 -80 -160 -450 {}
N -160 -450 -120 -450 {}
N -340 -80 -340 -30 {}
N -250 -80 -250 -50 {}
N -220 -670 -220 -640 {}
N -220 -640 -170 -640 {}
N -170 -640 -120 -640 {}
N -120 -640 -80 -640 {}
N -80 -640 -20 -640 {}
N -20 -640 40 -640 {}
N 40 -640 40 -700 {}
N -120 -700 -120 -640 {}
N -80 -670 -80 -640 {}
N -80 -640 -80 -590 {}
N -80 -530 -80 -505 {}
N -80 -505 -80 -480 {}
N -80 -420 -80 -395 {}
N -80 -395 -80 -370 {}
N 80 -670 80 -620 {}
N 80 -620 80 -590 {}
N 80 -530 80 -500 {}
N 80 -500 80 -470 {}
N 80 -410 80 -360 {}
N 80 -360 80 -330 {}
N 40 -300 40 -360 {}
N 40 -360 80 -360 {}
N 80 -360 200 -360 {}
N 200 -360 340 -360 {}
N 340 -360 420 -360 {}
N 420 -360 500 -360 {}
N 200 -360 200 -330 {}
N 340 -360 340 -330 {}
N 900 -670 900 -620 {}
N 900 -620 900 -590 {}
N 900 -530 900 -505 {}
N 900 -505 900 -480 {}
N 900 -420 900 -395 {}
N 900 -395 900 -370 {}
N 660 -620 780 -620 {}
N 780 -620 840 -620 {}
N 840 -620 900 -620 {}
N 900 -620 1060 -620 {}
N 660 -620 660 -480 {}
N 780 -620 780 -480 {}
N 1100 -710 1100 -680 {}
N 1100 -680 1100 -650 {}
N 1100 -590 1100 -450 {}
N 1100 -450 1100 -330 {}
N 940 -450 1100 -450 {}
N 1100 -450 1220 -450 {}
N 1220 -450 1320 -450 {}
N 1320 -450 1400 -450 {}
N 1220 -450 1220 -330 {}
N 1800 -670 1800 -620 {}
N 1800 -620 1800 -590 {}
N 1800 -530 1800 -505 {}
N 1800 -505 1800 -480 {}
N 1800 -420 1800 -395 {}
N 1800 -395 1800 -370 {}
N 1560 -620 1680 -620 {}
N 1680 -620 1740 -620 {}
N 1740 -620 1800 -620 {}
N 1800 -620 1960 -620 {}
N 1560 -620 1560 -480 {}
N 1680 -620 1680 -480 {}
N 2000 -710 2000 -680 {}
N 2000 -680 2000 -650 {}
N 2000 -590 2000 -450 {}
N 2000 -450 2000 -330 {}
N 1840 -450 2000 -450 {}
N 2000 -450 2120 -450 {}
N 2120 -450 2220 -450 {}
N 2220 -450 2300 -450 {}
N 2120 -450 2120 -330 {}
N 2600 -710 2600 -620 {}
N 2600 -620 2600 -590 {}
N 2600 -530 2600 -500 {}
N 2600 -500 2600 -470 {}
N 2600 -410 2600 -380 {}
N 2500 -330 2500 -380 {}
N 2500 -380 2600 -380 {}
N 2600 -380 2700 -380 {}
N 2700 -380 3180 -380 {}
N 3180 -380 3250 -380 {}
N 2700 -380 2700 -330 {}
N 2500 -270 2500 -245 {}
N 2500 -245 2500 -220 {}
N 2500 -160 2500 -135 {}
N 2500 -135 2500 -110 {}
N 2700 -270 2700 -245 {}
N 2700 -245 2700 -220 {}
N 2700 -160 2700 -135 {}
N 2700 -135 2700 -110 {}
N 2540 -190 2600 -190 {}
N 2600 -190 2660 -190 {}
N 2600 -190 2600 -130 {}
N 2600 -620 2780 -620 {}
N 2780 -620 2850 -620 {}
N 2850 -620 2920 -620 {}
N 2600 -500 2980 -500 {}
N 2980 -500 3050 -500 {}
N 3050 -500 3120 -500 {}
N 3250 -380 3320 -380 {}
N 2850 -730 2850 -720 {}
N 2850 -720 2850 -710 {}
N 2850 -650 2850 -620 {}
N 3050 -730 3050 -720 {}
N 3050 -720 3050 -710 {}
N 3050 -650 3050 -500 {}
N 3250 -730 3250 -720 {}
N 3250 -720 3250 -710 {}
N 3250 -650 3250 -380 {}
C {lab_pin.sym} -1500 -480 0 1 {name=l1 sig_type=std_logic lab=en_hb}
C {lab_wire.sym} -1220 -450 0 0 {name=w2 sig_type=std_logic lab=g_su}
C {lab_wire.sym} -480 -315 0 0 {name=w3 sig_type=std_logic lab=hr_c}
C {lab_wire.sym} -600 -175 0 0 {name=w4 sig_type=std_logic lab=ref_c}
C {lab_wire.sym} -600 -60 0 0 {name=w5 sig_type=std_logic lab=ref_e}
C {lab_wire.sym} -420 -80 0 0 {name=w6 sig_type=std_logic lab=vx}
C {lab_wire.sym} -170 -640 0 0 {name=w7 sig_type=std_logic lab=pg}
C {lab_wire.sym} -80 -505 0 0 {name=w8 sig_type=std_logic lab=q3_c}
C {lab_wire.sym} -80 -395 0 0 {name=w9 sig_type=std_logic lab=q3_e}
C {lab_wire.sym} 80 -620 0 0 {name=w10 sig_type=std_logic lab=db}
C {lab_wire.sym} 80 -500 0 0 {name=w11 sig_type=std_logic lab=dg}
C {lab_wire.sym} 840 -620 0 0 {name=w12 sig_type=std_logic lab=nb}
C {lab_wire.sym} 900 -505 0 0 {name=w13 sig_type=std_logic lab=qn_c}
C {lab_wire.sym} 900 -395 0 0 {name=w14 sig_type=std_logic lab=qn_e}
C {lab_wire.sym} 1100 -680 0 0 {name=w15 sig_type=std_logic lab=hn_c}
C {lab_wire.sym} 1740 -620 0 0 {name=w16 sig_type=std_logic lab=tb}
C {lab_wire.sym} 1800 -505 0 0 {name=w17 sig_type=std_logic lab=qt_c}
C {lab_wire.sym} 1800 -395 0 0 {name=w18 sig_type=std_logic lab=qt_e}
C {lab_wire.sym} 2000 -680 0 0 {name=w19 sig_type=std_logic lab=ht_c}
C {lab_wire.sym} 2500 -245 0 0 {name=w20 sig_type=std_logic lab=s1_c}
C {lab_wire.sym} 2500 -135 0 0 {name=w21 sig_type=std_logic lab=s1_e}
C {lab_wire.sym} 2700 -245 0 0 {name=w22 sig_type=std_logic lab=s2_c}
C {lab_wire.sym} 2700 -135 0 0 {name=w23 sig_type=std_logic lab=s2_e}
C {lab_wire.sym} 2850 -720 0 0 {name=w24 sig_type=std_logic lab=d1}
C {lab_wire.sym} 3050 -720 0 0 {name=w25 sig_type=std_logic lab=d2}
C {lab_wire.sym} 3250 -720 0 0 {name=w26 sig_type=std_logic lab=d3}
C {lab_pin.sym} 2600 -130 0 0 {name=l27 sig_type=std_logic lab=vx}
C {lab_pin.sym} -1320 -560 0 0 {name=l28 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -1320 -340 0 0 {name=l29 sig_type=std_logic lab=vx}
C {lab_pin.sym} -1180 -340 0 0 {name=l30 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -840 -200 0 0 {name=l31 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -380 0 0 0 {name=l32 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -260 -700 0 0 {name=l33 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 40 -560 0 0 {name=l34 sig_type=std_logic lab=test_hb}
C {lab_pin.sym} 160 -300 0 0 {name=l35 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 300 -300 0 0 {name=l36 sig_type=std_logic lab=test_hb}
C {lab_pin.sym} 860 -700 0 0 {name=l37 sig_type=std_logic lab=pg}
C {lab_pin.sym} 740 -450 0 0 {name=l38 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 1180 -300 0 0 {name=l39 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 1760 -700 0 0 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 1640 -450 0 0 {name=l41 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 2080 -300 0 0 {name=l42 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -1580 -560 0 1 {name=l43 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -1580 -400 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1280 -560 0 1 {name=l45 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -1280 -340 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1140 -340 0 1 {name=l47 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -1000 -450 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -480 -230 0 1 {name=l49 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -600 -120 0 0 {name=l50 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -800 -200 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -340 0 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -80 -700 0 1 {name=l53 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -220 -700 0 1 {name=l54 sig_type=std_logic lab=vcc}
C {lab_pin.sym} -80 -450 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 -700 0 1 {name=l56 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 80 -300 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 200 -300 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 80 -560 0 1 {name=l59 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 340 -300 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 900 -700 0 1 {name=l61 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 900 -450 0 0 {name=l62 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 780 -450 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1100 -620 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1220 -300 0 1 {name=l65 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1800 -700 0 1 {name=l66 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 1800 -450 0 0 {name=l67 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1680 -450 0 1 {name=l68 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2000 -620 0 1 {name=l69 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 -300 0 1 {name=l70 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2500 -190 0 0 {name=l71 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2700 -190 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -960 -200 0 1 {name=l73 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -250 10 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -20 -580 0 1 {name=l75 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 660 -420 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1560 -420 0 1 {name=l77 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1320 -390 0 1 {name=l78 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2220 -390 0 1 {name=l79 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 -300 0 1 {name=l80 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2780 -560 0 1 {name=l81 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2980 -440 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3180 -320 0 1 {name=l83 sig_type=std_logic lab=gnd}
T {bias.sch   npn13G2 bias lines from iref with en gating} -1760 -1000 0 0 0.4 0.4 {}
T {enable inverter} -1660 -900 0 0 0.3 0.3 {}
T {MINP: drives only clamp gates} -1550 -595 0 0 0.2 0.2 {}
T {MINN: half of MINP for a mid trip point} -1550 -435 0 0 0.2 0.2 {}
T {start-up leg} -1340 -900 0 0 0.3 0.3 {}
T {MSUP: long and weak: a few uA that MSUD must overpower} -1250 -595 0 0 0.2 0.2 {}
T {MSUD: turns the leg off once vx passes its threshold} -1250 -375 0 0 0.2 0.2 {}
T {MSUOFF: holds the leg off in power-down} -1110 -375 0 0 0.2 0.2 {}
T {MSU: kicks the iref pin up, off with gate low} -970 -485 0 0 0.2 0.2 {}
T {reference and its helper} -1000 -900 0 0 0.3 0.3 {}
T {RHREF: 21.5k: QHREF under 1.5 V at 3.465 V} -460 -425 0 0 0.2 0.2 {}
T {QHREF: beta helper, about 50 uA} -450 -265 0 0 0.2 0.2 {}
T {RREFC: 6k: drops 0.6 V so QREF stays under 1.5 V} -580 -255 0 0 0.2 0.2 {}
T {QREF: unit device at 100 uA} -530 -155 0 0 0.2 0.2 {}
T {RREFE: 3k: 0.3 V, ten times the 300 ohm sinks} -580 -25 0 0 0.2 0.2 {}
T {RBX: 22k bleed sets the helper current} -460 -25 0 0 0.2 0.2 {}
T {MREFOFF: steers iref to gnd and clamps the helper base} -770 -235 0 0 0.2 0.2 {}
T {MVXOFF: holds vx low: with 22k alone, avalanche base current of QS1 and QS2 latches them on} -310 -35 0 0 0.2 0.2 {}
T {pmos mirror and vbd} -260 -900 0 0 0.3 0.3 {}
T {MP0: 1 mA in ten units, so pg settles in ns} -50 -735 0 0 0.2 0.2 {}
T {MPOFF: pulls pg to vcc in power-down} -190 -735 0 0 0.2 0.2 {}
T {RQ3C: 700: QM under 1.5 V, Vbc under 0.3 V} -60 -585 0 0 0.2 0.2 {}
T {QM: Nx 10 at QREF density: 1 mA} -50 -485 0 0 0.2 0.2 {}
T {RQ3E: 300: same 0.3 V as RREFE} -60 -365 0 0 0.2 0.2 {}
T {MPD: one unit: 100 uA} 110 -735 0 0 0.2 0.2 {}
T {RDD: 12k lifts MPD drain to match MP0} 100 -465 0 0 0.2 0.2 {}
T {MD: ten detector sink units at 10 uA each} 110 -335 0 0 0.2 0.2 {}
T {MVBDOFF: clamps vbd in power-down} 230 -335 0 0 0.2 0.2 {}
T {MDSW: opens the vbd branch while test mode is off} 110 -595 0 0 0.2 0.2 {}
T {MVBDTOFF: clamps vbd with test mode off} 370 -335 0 0 0.2 0.2 {}
T {vbn replica} 640 -900 0 0 0.3 0.3 {}
T {MPN: copies MP0: 1 mA} 930 -735 0 0 0.2 0.2 {}
T {RNC: 820: QN at the 0.9 V Vce of the sinks} 920 -585 0 0 0.2 0.2 {}
T {QN: replica of one 1 mA sink} 970 -485 0 0 0.2 0.2 {}
T {RNE: 300, as in the sinks} 920 -365 0 0 0.2 0.2 {}
T {MNBOFF: clamps the helper base in power-down} 810 -485 0 0 0.2 0.2 {}
T {RHN: 2.4k: QHN under 1.5 V, Vbc under 0.3 V} 1120 -765 0 0 0.2 0.2 {}
T {QHN: beta helper for 44 sink bases} 1130 -655 0 0 0.2 0.2 {}
T {RBN: 2.9k: 400 uA floor for the helper} 1120 -325 0 0 0.2 0.2 {}
T {MVBNOFF: holds the sink bases at their emitters when off} 1250 -335 0 0 0.2 0.2 {}
T {vbt replica} 1540 -900 0 0 0.3 0.3 {}
T {MPT: copies MP0: 1 mA} 1830 -735 0 0 0.2 0.2 {}
T {RTC: 820: QT at the 0.9 V Vce of the tails} 1820 -585 0 0 0.2 0.2 {}
T {QT: replica of one tail unit} 1870 -485 0 0 0.2 0.2 {}
T {RTE: 100: 0.1 V drop of the tails} 1820 -365 0 0 0.2 0.2 {}
T {MTBOFF: clamps the helper base in power-down} 1710 -485 0 0 0.2 0.2 {}
T {RHT: 2.9k: QHT under 1.5 V, Vbc under 0.3 V} 2020 -765 0 0 0.2 0.2 {}
T {QHT: beta helper for the tail bases} 2030 -655 0 0 0.2 0.2 {}
T {RBT: 2.4k: 400 uA floor for the helper} 2020 -325 0 0 0.2 0.2 {}
T {MVBTOFF: holds the tail bases at their emitters when off} 2150 -335 0 0 0.2 0.2 {}
T {cascode base string} 2400 -900 0 0 0.3 0.3 {}
T {RA: 119: 0.25 V with 2 mA and typical base load} 2620 -765 0 0 0.2 0.2 {}
T {RB: 48: 0.1 V more} 2620 -585 0 0 0.2 0.2 {}
T {RC: 72: 0.15 V more} 2620 -465 0 0 0.2 0.2 {}
T {RS1: 1.4k: QS1 under 1.5 V} 2520 -325 0 0 0.2 0.2 {}
T {QS1: 1 mA of the string} 2570 -225 0 0 0.2 0.2 {}
T {RS1E: 300, as RQ3E} 2520 -105 0 0 0.2 0.2 {}
T {RS2: 1.4k: QS2 under 1.5 V} 2720 -325 0 0 0.2 0.2 {}
T {QS2: 1 mA of the string} 2730 -225 0 0 0.2 0.2 {}
T {RS2E: 300, as RQ3E} 2720 -105 0 0 0.2 0.2 {}
T {decoupling to vcc} 2800 -900 0 0 0.3 0.3 {}
T {RD1: 20: damps the line} 2870 -705 0 0 0.2 0.2 {}
T {CD1: about 2 pF, bottom plate on vcc} 2870 -785 0 0 0.2 0.2 {}
T {RD2: 20: damps the line} 3070 -705 0 0 0.2 0.2 {}
T {CD2: about 2 pF} 3070 -785 0 0 0.2 0.2 {}
T {RD3: 20: damps the line} 3270 -705 0 0 0.2 0.2 {}
T {CD3: about 2 pF} 3270 -785 0 0 0.2 0.2 {}
