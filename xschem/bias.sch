v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1760 -820 0 0 {name=p1 lab=vcc}
C {iopin.sym} -1760 170 0 0 {name=p2 lab=gnd}
C {ipin.sym} -860 -170 0 0 {name=p3 lab=iref}
C {ipin.sym} -1720 -410 0 0 {name=p4 lab=en_h}
C {ipin.sym} -1720 -130 0 0 {name=p11 lab=test_hb}
C {opin.sym} 3410 -380 0 0 {name=p5 lab=vbn}
C {opin.sym} 4910 -380 0 0 {name=p6 lab=vbt}
C {opin.sym} 1910 -220 0 0 {name=p7 lab=vbd}
C {opin.sym} 7010 -620 0 0 {name=p8 lab=vcas1}
C {opin.sym} 6590 -430 0 0 {name=p9 lab=vcas2}
C {opin.sym} 6170 -310 0 0 {name=p10 lab=vcas3}
C {sg13g2_pr/sg13_hv_pmos.sym} -1600 -560 0 0 {name=MINP
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1600 -330 0 0 {name=MINN
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} -1240 -560 0 0 {name=MSUP
l=20u
w=0.3u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -1240 -270 0 0 {name=MSUD
l=1u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -940 -270 0 0 {name=MSUOFF
l=0.45u
w=0.5u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} -740 -380 0 0 {name=MSU
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 180 -330 0 0 {name=RHREF
w=0.5e-6
l=41.57e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 160 -160 0 0 {name=QHREF
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} -200 -160 0 0 {name=RREFC
w=1e-6
l=22.945e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} -180 -50 0 1 {name=QREF
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} -200 70 0 0 {name=RREFE
w=1e-6
l=11.337e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 180 70 0 0 {name=RBX
w=0.5e-6
l=42.543e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} -480 -130 0 0 {name=MREFOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 70 0 0 {name=MVXOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 780 -700 0 0 {name=MP0
l=1u
w=20u
ng=4
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 580 -700 0 0 {name=MPOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 800 -560 0 0 {name=RQ3C
w=2e-6
l=5.131e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 780 -380 0 0 {name=QM
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/rppd.sym} 800 -270 0 0 {name=RQ3E
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -700 0 0 {name=MPD
l=1u
w=20u
ng=4
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 1170 -370 0 0 {name=RDD
w=1e-6
l=46.16e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1150 -150 0 0 {name=MD
l=2u
w=2u
ng=1
m=10
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1410 -150 0 0 {name=MVBDOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 1150 -560 0 0 {name=MDSW
l=0.45u
w=4u
ng=1
m=1
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1670 -150 0 0 {name=MVBDTOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 2590 -700 0 0 {name=MPN
l=1u
w=20u
ng=4
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2610 -560 0 0 {name=RNC
w=2e-6
l=6.057e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 2630 -380 0 1 {name=QN
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 2610 -270 0 0 {name=RNE
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2290 -380 0 0 {name=MNBOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 2870 -740 0 0 {name=RHN
w=1e-6
l=9.015e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 2850 -620 0 0 {name=QHN
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 2870 -230 0 0 {name=RBN
w=1e-6
l=10.95e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3150 -130 0 0 {name=MVBNOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_pmos.sym} 4090 -700 0 0 {name=MPT
l=1u
w=20u
ng=4
m=10
model=sg13_hv_pmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 4110 -560 0 0 {name=RTC
w=2e-6
l=6.057e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 4130 -380 0 1 {name=QT
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 4110 -270 0 0 {name=RTE
w=4e-6
l=1.271e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3790 -380 0 0 {name=MTBOFF
l=0.45u
w=1u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 4370 -740 0 0 {name=RHT
w=1e-6
l=10.95e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 4350 -620 0 0 {name=QHT
model=npn13G2
spiceprefix=X
Nx=1
}
C {sg13g2_pr/rppd.sym} 4370 -230 0 0 {name=RBT
w=1e-6
l=9.015e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4650 -130 0 0 {name=MVBTOFF
l=0.45u
w=2u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 5330 -740 0 0 {name=RA
w=4e-6
l=3.021e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5330 -560 0 0 {name=RB
w=10e-6
l=0.643e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5330 -370 0 0 {name=RC
w=8e-6
l=1.193e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5170 -230 0 0 {name=RS1
w=2e-6
l=10.531e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 5190 -120 0 1 {name=QS1
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/rppd.sym} 5170 -10 0 0 {name=RS1E
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5490 -230 0 0 {name=RS2
w=2e-6
l=10.531e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/npn13G2.sym} 5470 -120 0 0 {name=QS2
model=npn13G2
spiceprefix=X
Nx=10
}
C {sg13g2_pr/rppd.sym} 5490 -10 0 0 {name=RS2E
w=2e-6
l=2.045e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 6770 -590 0 0 {name=RD1
w=10e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 6770 -370 0 0 {name=CD1
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 6350 -400 0 0 {name=RD2
w=10e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 6350 -250 0 0 {name=CD2
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 6040 -280 0 0 {name=RD3
w=10e-6
l=0.5e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} 6040 -130 0 0 {name=CD3
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cpara.sym} -680 -160 0 0 {name=CW1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 590 20 0 0 {name=CW2 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 520 -610 0 0 {name=CW3 model=cparasitic C=30f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 2130 -380 0 0 {name=CW4 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3630 -380 0 0 {name=CW5 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 3330 -350 0 0 {name=CW6 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 4830 -350 0 0 {name=CW7 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 1830 -190 0 0 {name=CW8 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6930 -590 0 0 {name=CW9 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 6510 -400 0 0 {name=CW10 model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 5790 -280 0 0 {name=CW11 model=cparasitic C=10f spiceprefix=X}
N -1760 -820 -1580 -820 {}
N -1580 -820 -1560 -820 {}
N -1560 -820 -1220 -820 {}
N -1220 -820 -1200 -820 {}
N -1200 -820 -720 -820 {}
N -720 -820 180 -820 {}
N 180 -820 600 -820 {}
N 600 -820 620 -820 {}
N 620 -820 800 -820 {}
N 800 -820 820 -820 {}
N 820 -820 1170 -820 {}
N 1170 -820 1190 -820 {}
N 1190 -820 2610 -820 {}
N 2610 -820 2630 -820 {}
N 2630 -820 2870 -820 {}
N 2870 -820 4110 -820 {}
N 4110 -820 4130 -820 {}
N 4130 -820 4370 -820 {}
N 4370 -820 5330 -820 {}
N -1760 170 -1580 170 {}
N -1580 170 -1560 170 {}
N -1560 170 -1220 170 {}
N -1220 170 -1200 170 {}
N -1200 170 -920 170 {}
N -920 170 -900 170 {}
N -900 170 -460 170 {}
N -460 170 -440 170 {}
N -440 170 -200 170 {}
N -200 170 180 170 {}
N 180 170 480 170 {}
N 480 170 500 170 {}
N 500 170 800 170 {}
N 800 170 1170 170 {}
N 1170 170 1190 170 {}
N 1190 170 1430 170 {}
N 1430 170 1450 170 {}
N 1450 170 1690 170 {}
N 1690 170 1710 170 {}
N 1710 170 2310 170 {}
N 2310 170 2330 170 {}
N 2330 170 2610 170 {}
N 2610 170 2870 170 {}
N 2870 170 3170 170 {}
N 3170 170 3190 170 {}
N 3190 170 3810 170 {}
N 3810 170 3830 170 {}
N 3830 170 4110 170 {}
N 4110 170 4370 170 {}
N 4370 170 4670 170 {}
N 4670 170 4690 170 {}
N 4690 170 5170 170 {}
N 5170 170 5490 170 {}
N -1580 -590 -1580 -820 {}
N -1220 -590 -1220 -820 {}
N -720 -410 -720 -820 {}
N 180 -360 180 -820 {}
N 600 -730 600 -820 {}
N 800 -730 800 -820 {}
N 1170 -730 1170 -820 {}
N 2610 -730 2610 -820 {}
N 2870 -770 2870 -820 {}
N 4110 -730 4110 -820 {}
N 4370 -770 4370 -820 {}
N 5330 -770 5330 -820 {}
N -1580 -300 -1580 170 {}
N -1220 -240 -1220 170 {}
N -920 -240 -920 170 {}
N -460 -100 -460 170 {}
N -200 100 -200 170 {}
N 180 100 180 170 {}
N 480 100 480 170 {}
N 800 -240 800 170 {}
N 1170 -120 1170 170 {}
N 1430 -120 1430 170 {}
N 1690 -120 1690 170 {}
N 2310 -350 2310 170 {}
N 2610 -240 2610 170 {}
N 2870 -200 2870 170 {}
N 3170 -100 3170 170 {}
N 3810 -350 3810 170 {}
N 4110 -240 4110 170 {}
N 4370 -200 4370 170 {}
N 4670 -100 4670 170 {}
N 5170 20 5170 170 {}
N 5490 20 5490 170 {}
N -1580 -530 -1580 -410 {}
N -1580 -410 -1580 -360 {}
N -1580 -410 -1500 -410 {}
N -1620 -560 -1640 -560 {}
N -1640 -560 -1640 -410 {}
N -1640 -410 -1640 -330 {}
N -1640 -330 -1620 -330 {}
N -1720 -410 -1640 -410 {}
N -1220 -530 -1220 -380 {}
N -1220 -380 -1220 -300 {}
N -1220 -380 -1160 -380 {}
N -1160 -380 -920 -380 {}
N -920 -380 -920 -300 {}
N -920 -380 -760 -380 {}
N -720 -350 -720 -230 {}
N -860 -170 -720 -170 {}
N -720 -170 -720 -230 {}
N -720 -230 -680 -230 {}
N -680 -230 -460 -230 {}
N -460 -230 -200 -230 {}
N -200 -230 140 -230 {}
N 140 -230 140 -160 {}
N -680 -230 -680 -190 {}
N -460 -230 -460 -160 {}
N -200 -230 -200 -190 {}
N -200 -130 -200 -105 {}
N -200 -105 -200 -80 {}
N -200 -20 -200 10 {}
N -200 10 -200 40 {}
N 180 -300 180 -245 {}
N 180 -245 180 -190 {}
N 180 -130 180 -50 {}
N 180 -50 -160 -50 {}
N 180 -50 180 -10 {}
N 180 -10 180 40 {}
N 180 -10 240 -10 {}
N 240 -10 480 -10 {}
N 480 -10 590 -10 {}
N 590 -10 660 -10 {}
N 660 -10 660 -380 {}
N 660 -380 760 -380 {}
N 480 -10 480 40 {}
N 600 -670 600 -640 {}
N 600 -640 650 -640 {}
N 650 -640 760 -640 {}
N 760 -640 800 -640 {}
N 800 -640 1130 -640 {}
N 1130 -640 1130 -700 {}
N 760 -700 760 -640 {}
N 520 -640 600 -640 {}
N 800 -670 800 -640 {}
N 800 -640 800 -590 {}
N 800 -530 800 -435 {}
N 800 -435 800 -410 {}
N 800 -350 800 -325 {}
N 800 -325 800 -300 {}
N 1170 -670 1170 -620 {}
N 1170 -620 1170 -590 {}
N 1170 -530 1170 -430 {}
N 1170 -430 1170 -400 {}
N 1170 -340 1170 -220 {}
N 1170 -220 1170 -180 {}
N 1130 -150 1130 -220 {}
N 1130 -220 1170 -220 {}
N 1170 -220 1430 -220 {}
N 1430 -220 1690 -220 {}
N 1690 -220 1830 -220 {}
N 1830 -220 1910 -220 {}
N 1430 -220 1430 -180 {}
N 1690 -220 1690 -180 {}
N 2610 -670 2610 -620 {}
N 2610 -620 2610 -590 {}
N 2610 -530 2610 -435 {}
N 2610 -435 2610 -410 {}
N 2610 -350 2610 -325 {}
N 2610 -325 2610 -300 {}
N 2130 -620 2310 -620 {}
N 2310 -620 2430 -620 {}
N 2430 -620 2610 -620 {}
N 2610 -620 2830 -620 {}
N 2130 -620 2130 -410 {}
N 2310 -620 2310 -410 {}
N 2870 -710 2870 -680 {}
N 2870 -680 2870 -650 {}
N 2870 -590 2870 -380 {}
N 2870 -380 2870 -260 {}
N 2650 -380 2870 -380 {}
N 2870 -380 3170 -380 {}
N 3170 -380 3330 -380 {}
N 3330 -380 3410 -380 {}
N 3170 -380 3170 -160 {}
N 4110 -670 4110 -620 {}
N 4110 -620 4110 -590 {}
N 4110 -530 4110 -435 {}
N 4110 -435 4110 -410 {}
N 4110 -350 4110 -325 {}
N 4110 -325 4110 -300 {}
N 3630 -620 3810 -620 {}
N 3810 -620 3930 -620 {}
N 3930 -620 4110 -620 {}
N 4110 -620 4330 -620 {}
N 3630 -620 3630 -410 {}
N 3810 -620 3810 -410 {}
N 4370 -710 4370 -680 {}
N 4370 -680 4370 -650 {}
N 4370 -590 4370 -380 {}
N 4370 -380 4370 -260 {}
N 4150 -380 4370 -380 {}
N 4370 -380 4670 -380 {}
N 4670 -380 4830 -380 {}
N 4830 -380 4910 -380 {}
N 4670 -380 4670 -160 {}
N 5330 -710 5330 -620 {}
N 5330 -620 5330 -590 {}
N 5330 -530 5330 -430 {}
N 5330 -430 5330 -400 {}
N 5330 -340 5330 -310 {}
N 5170 -260 5170 -310 {}
N 5170 -310 5330 -310 {}
N 5330 -310 5490 -310 {}
N 5490 -310 5790 -310 {}
N 5790 -310 6040 -310 {}
N 6040 -310 6170 -310 {}
N 5490 -310 5490 -260 {}
N 5170 -200 5170 -175 {}
N 5170 -175 5170 -150 {}
N 5170 -90 5170 -65 {}
N 5170 -65 5170 -40 {}
N 5490 -200 5490 -175 {}
N 5490 -175 5490 -150 {}
N 5490 -90 5490 -65 {}
N 5490 -65 5490 -40 {}
N 5210 -120 5330 -120 {}
N 5330 -120 5450 -120 {}
N 5330 -120 5330 -60 {}
N 5330 -620 6770 -620 {}
N 6770 -620 6930 -620 {}
N 6930 -620 7010 -620 {}
N 5330 -430 6350 -430 {}
N 6350 -430 6510 -430 {}
N 6510 -430 6590 -430 {}
N 6770 -560 6770 -515 {}
N 6770 -515 6770 -400 {}
N 6770 -340 6770 -310 {}
N 6350 -370 6350 -325 {}
N 6350 -325 6350 -280 {}
N 6350 -220 6350 -190 {}
N 6040 -250 6040 -205 {}
N 6040 -205 6040 -160 {}
N 6040 -100 6040 -70 {}
N -1580 -560 -1560 -560 {}
N -1560 -560 -1560 -820 {}
N -1580 -330 -1560 -330 {}
N -1560 -330 -1560 170 {}
N -1220 -560 -1200 -560 {}
N -1200 -560 -1200 -820 {}
N -1220 -270 -1200 -270 {}
N -1200 -270 -1200 170 {}
N -920 -270 -900 -270 {}
N -900 -270 -900 170 {}
N -720 -380 -660 -380 {}
N -460 -130 -440 -130 {}
N -440 -130 -440 170 {}
N 480 70 500 70 {}
N 500 70 500 170 {}
N 800 -700 820 -700 {}
N 820 -700 820 -820 {}
N 600 -700 620 -700 {}
N 620 -700 620 -820 {}
N 1170 -700 1190 -700 {}
N 1190 -700 1190 -820 {}
N 1170 -150 1190 -150 {}
N 1190 -150 1190 170 {}
N 1430 -150 1450 -150 {}
N 1450 -150 1450 170 {}
N 1170 -560 1310 -560 {}
N 1690 -150 1710 -150 {}
N 1710 -150 1710 170 {}
N 2610 -700 2630 -700 {}
N 2630 -700 2630 -820 {}
N 2310 -380 2330 -380 {}
N 2330 -380 2330 170 {}
N 3170 -130 3190 -130 {}
N 3190 -130 3190 170 {}
N 4110 -700 4130 -700 {}
N 4130 -700 4130 -820 {}
N 3810 -380 3830 -380 {}
N 3830 -380 3830 170 {}
N 4670 -130 4690 -130 {}
N 4690 -130 4690 170 {}
N 180 -160 230 -160 {}
N -200 -50 -290 -50 {}
N 800 -380 850 -380 {}
N 2610 -380 2330 -380 {}
N 2870 -620 2920 -620 {}
N 4110 -380 3830 -380 {}
N 4370 -620 4420 -620 {}
N 5170 -120 5080 -120 {}
N 5490 -120 5540 -120 {}
N -680 -130 -680 -100 {}
N 590 50 590 80 {}
N 520 -580 520 -550 {}
N 2130 -350 2130 -320 {}
N 3630 -350 3630 -320 {}
N 3330 -320 3330 -290 {}
N 4830 -320 4830 -290 {}
N 1830 -160 1830 -130 {}
N 6930 -560 6930 -530 {}
N 6510 -370 6510 -340 {}
N 5790 -250 5790 -220 {}
C {lab_pin.sym} -1500 -410 0 1 {name=l1 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 6770 -310 0 0 {name=l2 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 6350 -190 0 0 {name=l3 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 6040 -70 0 0 {name=l4 sig_type=std_logic lab=vcc}
C {lab_wire.sym} -1160 -380 0 0 {name=w5 sig_type=std_logic lab=g_su}
C {lab_wire.sym} 180 -245 0 0 {name=w6 sig_type=std_logic lab=hr_c}
C {lab_wire.sym} -200 -105 0 0 {name=w7 sig_type=std_logic lab=ref_c}
C {lab_wire.sym} -200 10 0 0 {name=w8 sig_type=std_logic lab=ref_e}
C {lab_wire.sym} 240 -10 0 0 {name=w9 sig_type=std_logic lab=vx}
C {lab_wire.sym} 650 -640 0 0 {name=w10 sig_type=std_logic lab=pg}
C {lab_wire.sym} 800 -435 0 0 {name=w11 sig_type=std_logic lab=q3_c}
C {lab_wire.sym} 800 -325 0 0 {name=w12 sig_type=std_logic lab=q3_e}
C {lab_wire.sym} 1170 -620 0 0 {name=w13 sig_type=std_logic lab=db}
C {lab_wire.sym} 1170 -430 0 0 {name=w14 sig_type=std_logic lab=dg}
C {lab_wire.sym} 2430 -620 0 0 {name=w15 sig_type=std_logic lab=nb}
C {lab_wire.sym} 2610 -435 0 0 {name=w16 sig_type=std_logic lab=qn_c}
C {lab_wire.sym} 2610 -325 0 0 {name=w17 sig_type=std_logic lab=qn_e}
C {lab_wire.sym} 2870 -680 0 0 {name=w18 sig_type=std_logic lab=hn_c}
C {lab_wire.sym} 3930 -620 0 0 {name=w19 sig_type=std_logic lab=tb}
C {lab_wire.sym} 4110 -435 0 0 {name=w20 sig_type=std_logic lab=qt_c}
C {lab_wire.sym} 4110 -325 0 0 {name=w21 sig_type=std_logic lab=qt_e}
C {lab_wire.sym} 4370 -680 0 0 {name=w22 sig_type=std_logic lab=ht_c}
C {lab_wire.sym} 5170 -175 0 0 {name=w23 sig_type=std_logic lab=s1_c}
C {lab_wire.sym} 5170 -65 0 0 {name=w24 sig_type=std_logic lab=s1_e}
C {lab_wire.sym} 5490 -175 0 0 {name=w25 sig_type=std_logic lab=s2_c}
C {lab_wire.sym} 5490 -65 0 0 {name=w26 sig_type=std_logic lab=s2_e}
C {lab_wire.sym} 6770 -515 0 0 {name=w27 sig_type=std_logic lab=d1}
C {lab_wire.sym} 6350 -325 0 0 {name=w28 sig_type=std_logic lab=d2}
C {lab_wire.sym} 6040 -205 0 0 {name=w29 sig_type=std_logic lab=d3}
C {lab_pin.sym} 5330 -60 0 0 {name=l30 sig_type=std_logic lab=vx}
C {lab_pin.sym} -1260 -560 0 0 {name=l31 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -1260 -270 0 0 {name=l32 sig_type=std_logic lab=vx}
C {lab_pin.sym} -960 -270 0 0 {name=l33 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -500 -130 0 0 {name=l34 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 440 70 0 0 {name=l35 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 560 -700 0 0 {name=l36 sig_type=std_logic lab=en_h}
C {lab_pin.sym} 1130 -560 0 0 {name=l37 sig_type=std_logic lab=test_hb}
C {lab_pin.sym} 1390 -150 0 0 {name=l38 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 1650 -150 0 0 {name=l39 sig_type=std_logic lab=test_hb}
C {lab_pin.sym} 2570 -700 0 0 {name=l40 sig_type=std_logic lab=pg}
C {lab_pin.sym} 2270 -380 0 0 {name=l41 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 3130 -130 0 0 {name=l42 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 4070 -700 0 0 {name=l43 sig_type=std_logic lab=pg}
C {lab_pin.sym} 3770 -380 0 0 {name=l44 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} 4630 -130 0 0 {name=l45 sig_type=std_logic lab=en_hb}
C {lab_pin.sym} -660 -380 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1310 -560 0 1 {name=l47 sig_type=std_logic lab=vcc}
C {lab_pin.sym} 230 -160 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -290 -50 0 0 {name=l49 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 850 -380 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2920 -620 0 1 {name=l51 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4420 -620 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5080 -120 0 0 {name=l53 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5540 -120 0 1 {name=l54 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -680 -100 0 1 {name=l55 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 590 80 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 520 -550 0 1 {name=l57 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2130 -320 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3630 -320 0 1 {name=l59 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3330 -290 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4830 -290 0 1 {name=l61 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1830 -130 0 1 {name=l62 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6930 -530 0 1 {name=l63 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6510 -340 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5790 -220 0 1 {name=l65 sig_type=std_logic lab=gnd}
T {bias.sch   npn13G2 bias lines from iref with en gating} -1760 -1000 0 0 0.4 0.4 {}
T {enable inverter} -1660 -900 0 0 0.3 0.3 {}
T {MINP: drives only clamp gates} -1550 -640 0 0 0.2 0.2 {}
T {MINN: half of MINP for a mid trip
point} -1550 -285 0 0 0.2 0.2 {}
T {start-up leg} -1280 -900 0 0 0.3 0.3 {}
T {MSUP: long and weak: a few uA that
MSUD must overpower} -1190 -640 0 0 0.2 0.2 {}
T {MSUD: turns the leg off once vx
passes its threshold} -1190 -225 0 0 0.2 0.2 {}
T {MSUOFF: holds the leg off in
power-down} -890 -225 0 0 0.2 0.2 {}
T {MSU: kicks the iref pin up, off with
gate low} -690 -335 0 0 0.2 0.2 {}
T {reference and its helper} -720 -900 0 0 0.3 0.3 {}
T {RHREF: 21.5k: QHREF under 1.5 V at
3.465 V} 195 -282 0 0 0.2 0.2 {}
T {QHREF: beta helper, about 50 uA} 190 -235 0 0 0.2 0.2 {}
T {RREFC: 6k: drops 0.6 V so QREF stays
under 1.5 V} -185 -112 0 0 0.2 0.2 {}
T {QREF: unit device at 100 uA} -170 -18 0 0 0.2 0.2 {}
T {RREFE: 3k: 0.3 V, ten times the 300
ohm sinks} -185 118 0 0 0.2 0.2 {}
T {RBX: 22k bleed sets the helper
current} 195 118 0 0 0.2 0.2 {}
T {MREFOFF: steers iref to gnd and
clamps the helper base} -430 -85 0 0 0.2 0.2 {}
T {MVXOFF: holds vx low: with 22k
alone, avalanche base current of QS1
and QS2 latches them on} 510 115 0 0 0.2 0.2 {}
T {pmos mirror and vbd} 560 -900 0 0 0.3 0.3 {}
T {MP0: 1 mA in ten units, so pg
settles in ns} 830 -780 0 0 0.2 0.2 {}
T {MPOFF: pulls pg to vcc
in power-down} 630 -780 0 0 0.2 0.2 {}
T {RQ3C: 700: QM under 1.5 V, Vbc under
0.3 V} 815 -512 0 0 0.2 0.2 {}
T {QM: Nx 10 at QREF density: 1 mA} 810 -348 0 0 0.2 0.2 {}
T {RQ3E: 300: same 0.3 V as RREFE} 815 -222 0 0 0.2 0.2 {}
T {MPD: one unit: 100 uA} 1200 -780 0 0 0.2 0.2 {}
T {RDD: 12k lifts MPD drain to match
MP0} 1185 -322 0 0 0.2 0.2 {}
T {MD: ten detector sink units at 10 uA
each} 1200 -105 0 0 0.2 0.2 {}
T {MVBDOFF: clamps vbd in power-down} 1460 -105 0 0 0.2 0.2 {}
T {MDSW: opens the vbd branch while
test mode is off} 1200 -515 0 0 0.2 0.2 {}
T {MVBDTOFF: clamps vbd with test mode
off} 1720 -105 0 0 0.2 0.2 {}
T {vbn replica} 2110 -900 0 0 0.3 0.3 {}
T {MPN: copies MP0: 1 mA} 2640 -780 0 0 0.2 0.2 {}
T {RNC: 820: QN at the 0.9 V Vce of the
sinks} 2625 -512 0 0 0.2 0.2 {}
T {QN: replica of one 1 mA sink} 2640 -348 0 0 0.2 0.2 {}
T {RNE: 300, as in the sinks} 2625 -222 0 0 0.2 0.2 {}
T {MNBOFF: clamps the helper base in
power-down} 2340 -335 0 0 0.2 0.2 {}
T {RHN: 2.4k: QHN under 1.5 V, Vbc
under 0.3 V} 2885 -692 0 0 0.2 0.2 {}
T {QHN: beta helper for 44 sink bases} 2880 -588 0 0 0.2 0.2 {}
T {RBN: 2.9k: 400 uA floor for the
helper} 2885 -182 0 0 0.2 0.2 {}
T {MVBNOFF: holds the sink bases at
their emitters when off} 3200 -85 0 0 0.2 0.2 {}
T {vbt replica} 3610 -900 0 0 0.3 0.3 {}
T {MPT: copies MP0: 1 mA} 4140 -780 0 0 0.2 0.2 {}
T {RTC: 820: QT at the 0.9 V Vce of the
tails} 4125 -512 0 0 0.2 0.2 {}
T {QT: replica of one tail unit} 4140 -348 0 0 0.2 0.2 {}
T {RTE: 100: 0.1 V drop of the tails} 4125 -222 0 0 0.2 0.2 {}
T {MTBOFF: clamps the helper base in
power-down} 3840 -335 0 0 0.2 0.2 {}
T {RHT: 2.9k: QHT under 1.5 V, Vbc
under 0.3 V} 4385 -692 0 0 0.2 0.2 {}
T {QHT: beta helper for the tail bases} 4380 -588 0 0 0.2 0.2 {}
T {RBT: 2.4k: 400 uA floor for the
helper} 4385 -182 0 0 0.2 0.2 {}
T {MVBTOFF: holds the tail bases at
their emitters when off} 4700 -85 0 0 0.2 0.2 {}
T {cascode base string} 5120 -900 0 0 0.3 0.3 {}
T {RA: 214: 0.45 V with 2.1 mA, so the
input pair runs at 0.75 V against
self-heating} 5145 -750 0 0 0.2 0.2 {}
T {RB: 24: 0.05 V more} 5145 -570 0 0 0.2 0.2 {}
T {RC: 48: 0.1 V more, as far as the
output cascodes allow under PRBS} 5145 -380 0 0 0.2 0.2 {}
T {RS1: 1.4k: QS1 under 1.5 V} 5185 -182 0 0 0.2 0.2 {}
T {QS1: 1 mA of the string} 4990 -170 0 0 0.2 0.2 {}
T {RS1E: 300, as RQ3E} 5185 38 0 0 0.2 0.2 {}
T {RS2: 1.4k: QS2 under 1.5 V} 5505 -182 0 0 0.2 0.2 {}
T {QS2: 1 mA of the string} 5500 -88 0 0 0.2 0.2 {}
T {RS2E: 300, as RQ3E} 5505 38 0 0 0.2 0.2 {}
T {decoupling to vcc} 5850 -900 0 0 0.3 0.3 {}
T {RD1: 20: damps the line} 6785 -542 0 0 0.2 0.2 {}
T {CD1: about 2 pF, bottom plate on vcc} 6785 -322 0 0 0.2 0.2 {}
T {RD2: 20: damps the line} 6365 -352 0 0 0.2 0.2 {}
T {CD2: about 2 pF} 6365 -202 0 0 0.2 0.2 {}
T {RD3: 20: damps the line} 6055 -232 0 0 0.2 0.2 {}
T {CD3: about 2 pF} 6055 -82 0 0 0.2 0.2 {}
