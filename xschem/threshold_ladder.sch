v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -1000 0 -830 0 {}
N -770 0 -560 0 {}
N -560 0 -280 0 {}
N -280 0 0 0 {}
N -560 0 -560 80 {}
N -560 140 -560 1460 {}
N -280 0 -280 80 {}
N -280 140 -280 1460 {}
N 0 0 90 0 {}
N 150 0 240 0 {}
N 240 0 330 0 {}
N 390 0 480 0 {}
N 480 0 570 0 {}
N 630 0 720 0 {}
N 720 0 810 0 {}
N 870 0 960 0 {}
N 960 0 1050 0 {}
N 1110 0 1200 0 {}
N 1200 0 1290 0 {}
N 1350 0 1440 0 {}
N 1440 0 1530 0 {}
N 1590 0 1680 0 {}
N 1680 0 1770 0 {}
N 1830 0 1920 0 {}
N 1920 0 2010 0 {}
N 2070 0 2160 0 {}
N 2160 0 2250 0 {}
N 2310 0 2400 0 {}
N 2400 0 2490 0 {}
N 2550 0 2640 0 {}
N 2640 0 2730 0 {}
N 2790 0 2880 0 {}
N 2880 0 2970 0 {}
N 3030 0 3120 0 {}
N 3120 0 3210 0 {}
N 3270 0 3360 0 {}
N 3360 0 3450 0 {}
N 3510 0 3600 0 {}
N 3600 0 3690 0 {}
N 3750 0 3840 0 {}
N 3840 0 3930 0 {}
N 3990 0 4080 0 {}
N 4080 0 4170 0 {}
N 4230 0 4320 0 {}
N 4320 0 4410 0 {}
N 4470 0 4560 0 {}
N 4560 0 4650 0 {}
N 4710 0 4800 0 {}
N 4800 0 4890 0 {}
N 4950 0 5040 0 {}
N 5040 0 5130 0 {}
N 5190 0 5280 0 {}
N 5280 0 5370 0 {}
N 5430 0 5520 0 {}
N 5520 0 5610 0 {}
N 5670 0 5760 0 {}
N 5760 0 5850 0 {}
N 5910 0 6000 0 {}
N 6000 0 6090 0 {}
N 6150 0 6240 0 {}
N 6240 0 6330 0 {}
N 6390 0 6480 0 {}
N 6480 0 6570 0 {}
N 6630 0 6720 0 {}
N 6720 0 6810 0 {}
N 6870 0 6960 0 {}
N 6960 0 7050 0 {}
N 7110 0 7200 0 {}
N 7200 0 7290 0 {}
N 7350 0 7440 0 {}
N 0 0 0 150 {}
N 0 150 0 270 {}
N 240 0 240 150 {}
N 240 150 240 270 {}
N 480 0 480 150 {}
N 480 150 480 270 {}
N 720 0 720 150 {}
N 720 150 720 270 {}
N 960 0 960 150 {}
N 960 150 960 270 {}
N 1200 0 1200 150 {}
N 1200 150 1200 270 {}
N 1440 0 1440 150 {}
N 1440 150 1440 270 {}
N 1680 0 1680 150 {}
N 1680 150 1680 270 {}
N 1920 0 1920 150 {}
N 1920 150 1920 270 {}
N 2160 0 2160 150 {}
N 2160 150 2160 270 {}
N 2400 0 2400 150 {}
N 2400 150 2400 270 {}
N 2640 0 2640 150 {}
N 2640 150 2640 270 {}
N 2880 0 2880 150 {}
N 2880 150 2880 270 {}
N 3120 0 3120 150 {}
N 3120 150 3120 270 {}
N 3360 0 3360 150 {}
N 3360 150 3360 270 {}
N 3600 0 3600 150 {}
N 3600 150 3600 270 {}
N 3840 0 3840 150 {}
N 3840 150 3840 270 {}
N 4080 0 4080 150 {}
N 4080 150 4080 270 {}
N 4320 0 4320 150 {}
N 4320 150 4320 270 {}
N 4560 0 4560 150 {}
N 4560 150 4560 270 {}
N 4800 0 4800 150 {}
N 4800 150 4800 270 {}
N 5040 0 5040 150 {}
N 5040 150 5040 270 {}
N 5280 0 5280 150 {}
N 5280 150 5280 270 {}
N 5520 0 5520 150 {}
N 5520 150 5520 270 {}
N 5760 0 5760 150 {}
N 5760 150 5760 270 {}
N 6000 0 6000 150 {}
N 6000 150 6000 270 {}
N 6240 0 6240 150 {}
N 6240 150 6240 270 {}
N 6480 0 6480 150 {}
N 6480 150 6480 270 {}
N 6720 0 6720 150 {}
N 6720 150 6720 270 {}
N 6960 0 6960 150 {}
N 6960 150 6960 270 {}
N 7200 0 7200 150 {}
N 7200 150 7200 270 {}
N 7440 0 7440 150 {}
N 7440 150 7440 270 {}
N 7440 0 7640 0 {}
N 7640 0 7770 0 {}
N 7830 0 8000 0 {}
N 7640 0 7640 80 {}
N 7640 140 7640 1460 {}
N 7900 1200 8030 1200 {}
N 8090 1200 8260 1200 {}
N 8260 1200 8420 1200 {}
N 8260 1200 8260 1280 {}
N 8260 1340 8260 1460 {}
N 0 300 40 300 {}
N 40 300 40 360 {}
N 240 300 280 300 {}
N 280 300 280 360 {}
N 480 300 520 300 {}
N 520 300 520 360 {}
N 720 300 760 300 {}
N 760 300 760 360 {}
N 960 300 1000 300 {}
N 1000 300 1000 360 {}
N 1200 300 1240 300 {}
N 1240 300 1240 360 {}
N 1440 300 1480 300 {}
N 1480 300 1480 360 {}
N 1680 300 1720 300 {}
N 1720 300 1720 360 {}
N 1920 300 1960 300 {}
N 1960 300 1960 360 {}
N 2160 300 2200 300 {}
N 2200 300 2200 360 {}
N 2400 300 2440 300 {}
N 2440 300 2440 360 {}
N 2640 300 2680 300 {}
N 2680 300 2680 360 {}
N 2880 300 2920 300 {}
N 2920 300 2920 360 {}
N 3120 300 3160 300 {}
N 3160 300 3160 360 {}
N 3360 300 3400 300 {}
N 3400 300 3400 360 {}
N 3600 300 3640 300 {}
N 3640 300 3640 360 {}
N 3840 300 3880 300 {}
N 3880 300 3880 360 {}
N 4080 300 4120 300 {}
N 4120 300 4120 360 {}
N 4320 300 4360 300 {}
N 4360 300 4360 360 {}
N 4560 300 4600 300 {}
N 4600 300 4600 360 {}
N 4800 300 4840 300 {}
N 4840 300 4840 360 {}
N 5040 300 5080 300 {}
N 5080 300 5080 360 {}
N 5280 300 5320 300 {}
N 5320 300 5320 360 {}
N 5520 300 5560 300 {}
N 5560 300 5560 360 {}
N 5760 300 5800 300 {}
N 5800 300 5800 360 {}
N 6000 300 6040 300 {}
N 6040 300 6040 360 {}
N 6240 300 6280 300 {}
N 6280 300 6280 360 {}
N 6480 300 6520 300 {}
N 6520 300 6520 360 {}
N 6720 300 6760 300 {}
N 6760 300 6760 360 {}
N 6960 300 7000 300 {}
N 7000 300 7000 360 {}
N 7200 300 7240 300 {}
N 7240 300 7240 360 {}
N 7440 300 7480 300 {}
N 7480 300 7480 360 {}
N 0 330 0 390 {}
N 240 330 240 390 {}
N 0 390 120 390 {}
N 120 390 240 390 {}
N 480 330 480 390 {}
N 720 330 720 390 {}
N 480 390 600 390 {}
N 600 390 720 390 {}
N 960 330 960 390 {}
N 1200 330 1200 390 {}
N 960 390 1080 390 {}
N 1080 390 1200 390 {}
N 1440 330 1440 390 {}
N 1680 330 1680 390 {}
N 1440 390 1560 390 {}
N 1560 390 1680 390 {}
N 1920 330 1920 390 {}
N 2160 330 2160 390 {}
N 1920 390 2040 390 {}
N 2040 390 2160 390 {}
N 2400 330 2400 390 {}
N 2640 330 2640 390 {}
N 2400 390 2520 390 {}
N 2520 390 2640 390 {}
N 2880 330 2880 390 {}
N 3120 330 3120 390 {}
N 2880 390 3000 390 {}
N 3000 390 3120 390 {}
N 3360 330 3360 390 {}
N 3600 330 3600 390 {}
N 3360 390 3480 390 {}
N 3480 390 3600 390 {}
N 3840 330 3840 390 {}
N 4080 330 4080 390 {}
N 3840 390 3960 390 {}
N 3960 390 4080 390 {}
N 4320 330 4320 390 {}
N 4560 330 4560 390 {}
N 4320 390 4440 390 {}
N 4440 390 4560 390 {}
N 4800 330 4800 390 {}
N 5040 330 5040 390 {}
N 4800 390 4920 390 {}
N 4920 390 5040 390 {}
N 5280 330 5280 390 {}
N 5520 330 5520 390 {}
N 5280 390 5400 390 {}
N 5400 390 5520 390 {}
N 5760 330 5760 390 {}
N 6000 330 6000 390 {}
N 5760 390 5880 390 {}
N 5880 390 6000 390 {}
N 6240 330 6240 390 {}
N 6480 330 6480 390 {}
N 6240 390 6360 390 {}
N 6360 390 6480 390 {}
N 6720 330 6720 390 {}
N 6960 330 6960 390 {}
N 6720 390 6840 390 {}
N 6840 390 6960 390 {}
N 7200 330 7200 390 {}
N 7440 330 7440 390 {}
N 7200 390 7320 390 {}
N 7320 390 7440 390 {}
N 120 500 160 500 {}
N 160 500 160 560 {}
N 120 390 120 470 {}
N 600 500 640 500 {}
N 640 500 640 560 {}
N 600 390 600 470 {}
N 1080 500 1120 500 {}
N 1120 500 1120 560 {}
N 1080 390 1080 470 {}
N 1560 500 1600 500 {}
N 1600 500 1600 560 {}
N 1560 390 1560 470 {}
N 2040 500 2080 500 {}
N 2080 500 2080 560 {}
N 2040 390 2040 470 {}
N 2520 500 2560 500 {}
N 2560 500 2560 560 {}
N 2520 390 2520 470 {}
N 3000 500 3040 500 {}
N 3040 500 3040 560 {}
N 3000 390 3000 470 {}
N 3480 500 3520 500 {}
N 3520 500 3520 560 {}
N 3480 390 3480 470 {}
N 3960 500 4000 500 {}
N 4000 500 4000 560 {}
N 3960 390 3960 470 {}
N 4440 500 4480 500 {}
N 4480 500 4480 560 {}
N 4440 390 4440 470 {}
N 4920 500 4960 500 {}
N 4960 500 4960 560 {}
N 4920 390 4920 470 {}
N 5400 500 5440 500 {}
N 5440 500 5440 560 {}
N 5400 390 5400 470 {}
N 5880 500 5920 500 {}
N 5920 500 5920 560 {}
N 5880 390 5880 470 {}
N 6360 500 6400 500 {}
N 6400 500 6400 560 {}
N 6360 390 6360 470 {}
N 6840 500 6880 500 {}
N 6880 500 6880 560 {}
N 6840 390 6840 470 {}
N 7320 500 7360 500 {}
N 7360 500 7360 560 {}
N 7320 390 7320 470 {}
N 120 530 120 590 {}
N 600 530 600 590 {}
N 120 590 360 590 {}
N 360 590 600 590 {}
N 1080 530 1080 590 {}
N 1560 530 1560 590 {}
N 1080 590 1320 590 {}
N 1320 590 1560 590 {}
N 2040 530 2040 590 {}
N 2520 530 2520 590 {}
N 2040 590 2280 590 {}
N 2280 590 2520 590 {}
N 3000 530 3000 590 {}
N 3480 530 3480 590 {}
N 3000 590 3240 590 {}
N 3240 590 3480 590 {}
N 3960 530 3960 590 {}
N 4440 530 4440 590 {}
N 3960 590 4200 590 {}
N 4200 590 4440 590 {}
N 4920 530 4920 590 {}
N 5400 530 5400 590 {}
N 4920 590 5160 590 {}
N 5160 590 5400 590 {}
N 5880 530 5880 590 {}
N 6360 530 6360 590 {}
N 5880 590 6120 590 {}
N 6120 590 6360 590 {}
N 6840 530 6840 590 {}
N 7320 530 7320 590 {}
N 6840 590 7080 590 {}
N 7080 590 7320 590 {}
N 360 700 400 700 {}
N 400 700 400 760 {}
N 360 590 360 670 {}
N 1320 700 1360 700 {}
N 1360 700 1360 760 {}
N 1320 590 1320 670 {}
N 2280 700 2320 700 {}
N 2320 700 2320 760 {}
N 2280 590 2280 670 {}
N 3240 700 3280 700 {}
N 3280 700 3280 760 {}
N 3240 590 3240 670 {}
N 4200 700 4240 700 {}
N 4240 700 4240 760 {}
N 4200 590 4200 670 {}
N 5160 700 5200 700 {}
N 5200 700 5200 760 {}
N 5160 590 5160 670 {}
N 6120 700 6160 700 {}
N 6160 700 6160 760 {}
N 6120 590 6120 670 {}
N 7080 700 7120 700 {}
N 7120 700 7120 760 {}
N 7080 590 7080 670 {}
N 360 730 360 790 {}
N 1320 730 1320 790 {}
N 360 790 840 790 {}
N 840 790 1320 790 {}
N 2280 730 2280 790 {}
N 3240 730 3240 790 {}
N 2280 790 2760 790 {}
N 2760 790 3240 790 {}
N 4200 730 4200 790 {}
N 5160 730 5160 790 {}
N 4200 790 4680 790 {}
N 4680 790 5160 790 {}
N 6120 730 6120 790 {}
N 7080 730 7080 790 {}
N 6120 790 6600 790 {}
N 6600 790 7080 790 {}
N 840 900 880 900 {}
N 880 900 880 960 {}
N 840 790 840 870 {}
N 2760 900 2800 900 {}
N 2800 900 2800 960 {}
N 2760 790 2760 870 {}
N 4680 900 4720 900 {}
N 4720 900 4720 960 {}
N 4680 790 4680 870 {}
N 6600 900 6640 900 {}
N 6640 900 6640 960 {}
N 6600 790 6600 870 {}
N 840 930 840 990 {}
N 2760 930 2760 990 {}
N 840 990 1800 990 {}
N 1800 990 2760 990 {}
N 4680 930 4680 990 {}
N 6600 930 6600 990 {}
N 4680 990 5640 990 {}
N 5640 990 6600 990 {}
N 1800 1100 1840 1100 {}
N 1840 1100 1840 1160 {}
N 1800 990 1800 1070 {}
N 5640 1100 5680 1100 {}
N 5680 1100 5680 1160 {}
N 5640 990 5640 1070 {}
N 1800 1130 1800 1190 {}
N 5640 1130 5640 1190 {}
N 1800 1190 3720 1190 {}
N 3720 1190 5640 1190 {}
N 3720 1190 3720 1270 {}
N 3420 1300 3680 1300 {}
N 3720 1330 3720 1460 {}
N 3720 1300 3760 1300 {}
N 3760 1300 3760 1460 {}
N -1000 1460 -560 1460 {}
N -560 1460 -280 1460 {}
N -280 1460 3720 1460 {}
N 3720 1460 3760 1460 {}
N 3760 1460 7640 1460 {}
N 7640 1460 8260 1460 {}
T {threshold_ladder.sch   threshold string and tap selection tree} -1000 -900 0 0 0.4 0.4 {}
C {iopin.sym} -1000 -260 0 1 {name=p1 lab=vcc_det}
C {iopin.sym} -1000 1460 0 1 {name=p2 lab=gnd}
C {ipin.sym} -1000 0 0 0 {name=p3 lab=det_pk}
C {opin.sym} 8000 0 0 0 {name=p4 lab=lad}
C {ipin.sym} -1000 1120 0 0 {name=p5 lab=b4}
C {ipin.sym} -1000 920 0 0 {name=p6 lab=b3}
C {ipin.sym} -1000 720 0 0 {name=p7 lab=b2}
C {ipin.sym} -1000 520 0 0 {name=p8 lab=b1}
C {ipin.sym} -1000 320 0 0 {name=p9 lab=b0}
C {ipin.sym} -1000 1080 0 0 {name=p10 lab=bb4}
C {ipin.sym} -1000 880 0 0 {name=p11 lab=bb3}
C {ipin.sym} -1000 680 0 0 {name=p12 lab=bb2}
C {ipin.sym} -1000 480 0 0 {name=p13 lab=bb1}
C {ipin.sym} -1000 280 0 0 {name=p14 lab=bb0}
C {ipin.sym} 3420 1300 0 0 {name=p15 lab=vbd}
C {ipin.sym} 7900 1200 0 0 {name=p16 lab=det_ref}
C {opin.sym} 8420 1200 0 0 {name=p17 lab=ref}
C {sg13g2_pr/rppd.sym} -800 0 3 0 {name=R0
w=8e-6
l=24.09e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cmim.sym} -560 110 0 0 {name=CF
model=cap_cmim
w=36e-6
l=36e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/rppd.sym} 120 0 3 0 {name=R1
w=8e-6
l=2.03e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 360 0 3 0 {name=R2
w=8e-6
l=2.03e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 600 0 3 0 {name=R3
w=8e-6
l=2.03e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 840 0 3 0 {name=R4
w=8e-6
l=2.03e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1080 0 3 0 {name=R5
w=8e-6
l=2.03e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1320 0 3 0 {name=R6
w=8e-6
l=2.08e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1560 0 3 0 {name=R7
w=8e-6
l=2.11e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 1800 0 3 0 {name=R8
w=8e-6
l=2.11e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2040 0 3 0 {name=R9
w=8e-6
l=2.11e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2280 0 3 0 {name=R10
w=8e-6
l=2.11e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2520 0 3 0 {name=R11
w=8e-6
l=2.11e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 2760 0 3 0 {name=R12
w=8e-6
l=2.12e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3000 0 3 0 {name=R13
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3240 0 3 0 {name=R14
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3480 0 3 0 {name=R15
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3720 0 3 0 {name=R16
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 3960 0 3 0 {name=R17
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 4200 0 3 0 {name=R18
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 4440 0 3 0 {name=R19
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 4680 0 3 0 {name=R20
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 4920 0 3 0 {name=R21
w=8e-6
l=2.17e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5160 0 3 0 {name=R22
w=8e-6
l=2.15e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5400 0 3 0 {name=R23
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5640 0 3 0 {name=R24
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 5880 0 3 0 {name=R25
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 6120 0 3 0 {name=R26
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 6360 0 3 0 {name=R27
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 6600 0 3 0 {name=R28
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 6840 0 3 0 {name=R29
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 7080 0 3 0 {name=R30
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 7320 0 3 0 {name=R31
w=8e-6
l=2.13e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cpara.sym} -280 110 0 0 {name=C1 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 7640 110 0 0 {name=C2 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/rppd.sym} 7800 0 3 0 {name=RL
w=8e-6
l=0.50e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/rppd.sym} 8060 1200 3 0 {name=RREF
w=8e-6
l=62e-6
model=rppd
body=gnd
spiceprefix=X
b=0
m=1
}
C {sg13g2_pr/cap_cpara.sym} 8260 1310 0 0 {name=C3 model=cparasitic C=20f spiceprefix=X}
C {sg13g2_pr/sg13_hv_nmos.sym} -20 300 0 0 {name=MS0_0
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 220 300 0 0 {name=MS0_1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 460 300 0 0 {name=MS0_2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 700 300 0 0 {name=MS0_3
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 940 300 0 0 {name=MS0_4
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1180 300 0 0 {name=MS0_5
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1420 300 0 0 {name=MS0_6
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1660 300 0 0 {name=MS0_7
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1900 300 0 0 {name=MS0_8
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2140 300 0 0 {name=MS0_9
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2380 300 0 0 {name=MS0_10
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2620 300 0 0 {name=MS0_11
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2860 300 0 0 {name=MS0_12
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3100 300 0 0 {name=MS0_13
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3340 300 0 0 {name=MS0_14
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3580 300 0 0 {name=MS0_15
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3820 300 0 0 {name=MS0_16
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4060 300 0 0 {name=MS0_17
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4300 300 0 0 {name=MS0_18
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4540 300 0 0 {name=MS0_19
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4780 300 0 0 {name=MS0_20
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5020 300 0 0 {name=MS0_21
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5260 300 0 0 {name=MS0_22
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5500 300 0 0 {name=MS0_23
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5740 300 0 0 {name=MS0_24
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5980 300 0 0 {name=MS0_25
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6220 300 0 0 {name=MS0_26
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6460 300 0 0 {name=MS0_27
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6700 300 0 0 {name=MS0_28
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6940 300 0 0 {name=MS0_29
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7180 300 0 0 {name=MS0_30
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7420 300 0 0 {name=MS0_31
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 100 500 0 0 {name=MS1_0
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 580 500 0 0 {name=MS1_1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1060 500 0 0 {name=MS1_2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1540 500 0 0 {name=MS1_3
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2020 500 0 0 {name=MS1_4
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2500 500 0 0 {name=MS1_5
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2980 500 0 0 {name=MS1_6
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3460 500 0 0 {name=MS1_7
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3940 500 0 0 {name=MS1_8
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4420 500 0 0 {name=MS1_9
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4900 500 0 0 {name=MS1_10
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5380 500 0 0 {name=MS1_11
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5860 500 0 0 {name=MS1_12
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6340 500 0 0 {name=MS1_13
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6820 500 0 0 {name=MS1_14
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7300 500 0 0 {name=MS1_15
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 340 700 0 0 {name=MS2_0
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1300 700 0 0 {name=MS2_1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2260 700 0 0 {name=MS2_2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3220 700 0 0 {name=MS2_3
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4180 700 0 0 {name=MS2_4
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5140 700 0 0 {name=MS2_5
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6100 700 0 0 {name=MS2_6
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 7060 700 0 0 {name=MS2_7
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 820 900 0 0 {name=MS3_0
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 2740 900 0 0 {name=MS3_1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 4660 900 0 0 {name=MS3_2
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 6580 900 0 0 {name=MS3_3
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 1780 1100 0 0 {name=MS4_0
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 5620 1100 0 0 {name=MS4_1
l=0.45u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {sg13g2_pr/sg13_hv_nmos.sym} 3700 1300 0 0 {name=MK[7:0]
l=8u
w=8u
ng=1
m=1
model=sg13_hv_nmos
spiceprefix=X
}
C {lab_wire.sym} 0 150 0 1 {name=l1 sig_type=std_logic lab=t0}
C {lab_wire.sym} 240 150 0 1 {name=l2 sig_type=std_logic lab=t1}
C {lab_wire.sym} 480 150 0 1 {name=l3 sig_type=std_logic lab=t2}
C {lab_wire.sym} 720 150 0 1 {name=l4 sig_type=std_logic lab=t3}
C {lab_wire.sym} 960 150 0 1 {name=l5 sig_type=std_logic lab=t4}
C {lab_wire.sym} 1200 150 0 1 {name=l6 sig_type=std_logic lab=t5}
C {lab_wire.sym} 1440 150 0 1 {name=l7 sig_type=std_logic lab=t6}
C {lab_wire.sym} 1680 150 0 1 {name=l8 sig_type=std_logic lab=t7}
C {lab_wire.sym} 1920 150 0 1 {name=l9 sig_type=std_logic lab=t8}
C {lab_wire.sym} 2160 150 0 1 {name=l10 sig_type=std_logic lab=t9}
C {lab_wire.sym} 2400 150 0 1 {name=l11 sig_type=std_logic lab=t10}
C {lab_wire.sym} 2640 150 0 1 {name=l12 sig_type=std_logic lab=t11}
C {lab_wire.sym} 2880 150 0 1 {name=l13 sig_type=std_logic lab=t12}
C {lab_wire.sym} 3120 150 0 1 {name=l14 sig_type=std_logic lab=t13}
C {lab_wire.sym} 3360 150 0 1 {name=l15 sig_type=std_logic lab=t14}
C {lab_wire.sym} 3600 150 0 1 {name=l16 sig_type=std_logic lab=t15}
C {lab_wire.sym} 3840 150 0 1 {name=l17 sig_type=std_logic lab=t16}
C {lab_wire.sym} 4080 150 0 1 {name=l18 sig_type=std_logic lab=t17}
C {lab_wire.sym} 4320 150 0 1 {name=l19 sig_type=std_logic lab=t18}
C {lab_wire.sym} 4560 150 0 1 {name=l20 sig_type=std_logic lab=t19}
C {lab_wire.sym} 4800 150 0 1 {name=l21 sig_type=std_logic lab=t20}
C {lab_wire.sym} 5040 150 0 1 {name=l22 sig_type=std_logic lab=t21}
C {lab_wire.sym} 5280 150 0 1 {name=l23 sig_type=std_logic lab=t22}
C {lab_wire.sym} 5520 150 0 1 {name=l24 sig_type=std_logic lab=t23}
C {lab_wire.sym} 5760 150 0 1 {name=l25 sig_type=std_logic lab=t24}
C {lab_wire.sym} 6000 150 0 1 {name=l26 sig_type=std_logic lab=t25}
C {lab_wire.sym} 6240 150 0 1 {name=l27 sig_type=std_logic lab=t26}
C {lab_wire.sym} 6480 150 0 1 {name=l28 sig_type=std_logic lab=t27}
C {lab_wire.sym} 6720 150 0 1 {name=l29 sig_type=std_logic lab=t28}
C {lab_wire.sym} 6960 150 0 1 {name=l30 sig_type=std_logic lab=t29}
C {lab_wire.sym} 7200 150 0 1 {name=l31 sig_type=std_logic lab=t30}
C {lab_wire.sym} 7440 150 0 1 {name=l32 sig_type=std_logic lab=t31}
C {lab_pin.sym} -40 300 0 0 {name=l33 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 40 360 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 200 300 0 0 {name=l35 sig_type=std_logic lab=b0}
C {lab_pin.sym} 280 360 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 440 300 0 0 {name=l37 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 520 360 0 1 {name=l38 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 680 300 0 0 {name=l39 sig_type=std_logic lab=b0}
C {lab_pin.sym} 760 360 0 1 {name=l40 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 920 300 0 0 {name=l41 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1000 360 0 1 {name=l42 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1160 300 0 0 {name=l43 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1240 360 0 1 {name=l44 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1400 300 0 0 {name=l45 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1480 360 0 1 {name=l46 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1640 300 0 0 {name=l47 sig_type=std_logic lab=b0}
C {lab_pin.sym} 1720 360 0 1 {name=l48 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1880 300 0 0 {name=l49 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 1960 360 0 1 {name=l50 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2120 300 0 0 {name=l51 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2200 360 0 1 {name=l52 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2360 300 0 0 {name=l53 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 2440 360 0 1 {name=l54 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2600 300 0 0 {name=l55 sig_type=std_logic lab=b0}
C {lab_pin.sym} 2680 360 0 1 {name=l56 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2840 300 0 0 {name=l57 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 2920 360 0 1 {name=l58 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3080 300 0 0 {name=l59 sig_type=std_logic lab=b0}
C {lab_pin.sym} 3160 360 0 1 {name=l60 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3320 300 0 0 {name=l61 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 3400 360 0 1 {name=l62 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3560 300 0 0 {name=l63 sig_type=std_logic lab=b0}
C {lab_pin.sym} 3640 360 0 1 {name=l64 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3800 300 0 0 {name=l65 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 3880 360 0 1 {name=l66 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4040 300 0 0 {name=l67 sig_type=std_logic lab=b0}
C {lab_pin.sym} 4120 360 0 1 {name=l68 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4280 300 0 0 {name=l69 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 4360 360 0 1 {name=l70 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4520 300 0 0 {name=l71 sig_type=std_logic lab=b0}
C {lab_pin.sym} 4600 360 0 1 {name=l72 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4760 300 0 0 {name=l73 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 4840 360 0 1 {name=l74 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5000 300 0 0 {name=l75 sig_type=std_logic lab=b0}
C {lab_pin.sym} 5080 360 0 1 {name=l76 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5240 300 0 0 {name=l77 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 5320 360 0 1 {name=l78 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5480 300 0 0 {name=l79 sig_type=std_logic lab=b0}
C {lab_pin.sym} 5560 360 0 1 {name=l80 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5720 300 0 0 {name=l81 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 5800 360 0 1 {name=l82 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5960 300 0 0 {name=l83 sig_type=std_logic lab=b0}
C {lab_pin.sym} 6040 360 0 1 {name=l84 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6200 300 0 0 {name=l85 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 6280 360 0 1 {name=l86 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6440 300 0 0 {name=l87 sig_type=std_logic lab=b0}
C {lab_pin.sym} 6520 360 0 1 {name=l88 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6680 300 0 0 {name=l89 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 6760 360 0 1 {name=l90 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6920 300 0 0 {name=l91 sig_type=std_logic lab=b0}
C {lab_pin.sym} 7000 360 0 1 {name=l92 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 7160 300 0 0 {name=l93 sig_type=std_logic lab=bb0}
C {lab_pin.sym} 7240 360 0 1 {name=l94 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 7400 300 0 0 {name=l95 sig_type=std_logic lab=b0}
C {lab_pin.sym} 7480 360 0 1 {name=l96 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 0 390 0 1 {name=l97 sig_type=std_logic lab=m1_0}
C {lab_wire.sym} 480 390 0 1 {name=l98 sig_type=std_logic lab=m1_1}
C {lab_wire.sym} 960 390 0 1 {name=l99 sig_type=std_logic lab=m1_2}
C {lab_wire.sym} 1440 390 0 1 {name=l100 sig_type=std_logic lab=m1_3}
C {lab_wire.sym} 1920 390 0 1 {name=l101 sig_type=std_logic lab=m1_4}
C {lab_wire.sym} 2400 390 0 1 {name=l102 sig_type=std_logic lab=m1_5}
C {lab_wire.sym} 2880 390 0 1 {name=l103 sig_type=std_logic lab=m1_6}
C {lab_wire.sym} 3360 390 0 1 {name=l104 sig_type=std_logic lab=m1_7}
C {lab_wire.sym} 3840 390 0 1 {name=l105 sig_type=std_logic lab=m1_8}
C {lab_wire.sym} 4320 390 0 1 {name=l106 sig_type=std_logic lab=m1_9}
C {lab_wire.sym} 4800 390 0 1 {name=l107 sig_type=std_logic lab=m1_10}
C {lab_wire.sym} 5280 390 0 1 {name=l108 sig_type=std_logic lab=m1_11}
C {lab_wire.sym} 5760 390 0 1 {name=l109 sig_type=std_logic lab=m1_12}
C {lab_wire.sym} 6240 390 0 1 {name=l110 sig_type=std_logic lab=m1_13}
C {lab_wire.sym} 6720 390 0 1 {name=l111 sig_type=std_logic lab=m1_14}
C {lab_wire.sym} 7200 390 0 1 {name=l112 sig_type=std_logic lab=m1_15}
C {lab_pin.sym} 80 500 0 0 {name=l113 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 160 560 0 1 {name=l114 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 560 500 0 0 {name=l115 sig_type=std_logic lab=b1}
C {lab_pin.sym} 640 560 0 1 {name=l116 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1040 500 0 0 {name=l117 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 1120 560 0 1 {name=l118 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1520 500 0 0 {name=l119 sig_type=std_logic lab=b1}
C {lab_pin.sym} 1600 560 0 1 {name=l120 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2000 500 0 0 {name=l121 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 2080 560 0 1 {name=l122 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2480 500 0 0 {name=l123 sig_type=std_logic lab=b1}
C {lab_pin.sym} 2560 560 0 1 {name=l124 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2960 500 0 0 {name=l125 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 3040 560 0 1 {name=l126 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3440 500 0 0 {name=l127 sig_type=std_logic lab=b1}
C {lab_pin.sym} 3520 560 0 1 {name=l128 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3920 500 0 0 {name=l129 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 4000 560 0 1 {name=l130 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4400 500 0 0 {name=l131 sig_type=std_logic lab=b1}
C {lab_pin.sym} 4480 560 0 1 {name=l132 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4880 500 0 0 {name=l133 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 4960 560 0 1 {name=l134 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5360 500 0 0 {name=l135 sig_type=std_logic lab=b1}
C {lab_pin.sym} 5440 560 0 1 {name=l136 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5840 500 0 0 {name=l137 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 5920 560 0 1 {name=l138 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6320 500 0 0 {name=l139 sig_type=std_logic lab=b1}
C {lab_pin.sym} 6400 560 0 1 {name=l140 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6800 500 0 0 {name=l141 sig_type=std_logic lab=bb1}
C {lab_pin.sym} 6880 560 0 1 {name=l142 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 7280 500 0 0 {name=l143 sig_type=std_logic lab=b1}
C {lab_pin.sym} 7360 560 0 1 {name=l144 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 120 590 0 1 {name=l145 sig_type=std_logic lab=m2_0}
C {lab_wire.sym} 1080 590 0 1 {name=l146 sig_type=std_logic lab=m2_1}
C {lab_wire.sym} 2040 590 0 1 {name=l147 sig_type=std_logic lab=m2_2}
C {lab_wire.sym} 3000 590 0 1 {name=l148 sig_type=std_logic lab=m2_3}
C {lab_wire.sym} 3960 590 0 1 {name=l149 sig_type=std_logic lab=m2_4}
C {lab_wire.sym} 4920 590 0 1 {name=l150 sig_type=std_logic lab=m2_5}
C {lab_wire.sym} 5880 590 0 1 {name=l151 sig_type=std_logic lab=m2_6}
C {lab_wire.sym} 6840 590 0 1 {name=l152 sig_type=std_logic lab=m2_7}
C {lab_pin.sym} 320 700 0 0 {name=l153 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 400 760 0 1 {name=l154 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 1280 700 0 0 {name=l155 sig_type=std_logic lab=b2}
C {lab_pin.sym} 1360 760 0 1 {name=l156 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2240 700 0 0 {name=l157 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 2320 760 0 1 {name=l158 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 3200 700 0 0 {name=l159 sig_type=std_logic lab=b2}
C {lab_pin.sym} 3280 760 0 1 {name=l160 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4160 700 0 0 {name=l161 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 4240 760 0 1 {name=l162 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5120 700 0 0 {name=l163 sig_type=std_logic lab=b2}
C {lab_pin.sym} 5200 760 0 1 {name=l164 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6080 700 0 0 {name=l165 sig_type=std_logic lab=bb2}
C {lab_pin.sym} 6160 760 0 1 {name=l166 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 7040 700 0 0 {name=l167 sig_type=std_logic lab=b2}
C {lab_pin.sym} 7120 760 0 1 {name=l168 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 360 790 0 1 {name=l169 sig_type=std_logic lab=m3_0}
C {lab_wire.sym} 2280 790 0 1 {name=l170 sig_type=std_logic lab=m3_1}
C {lab_wire.sym} 4200 790 0 1 {name=l171 sig_type=std_logic lab=m3_2}
C {lab_wire.sym} 6120 790 0 1 {name=l172 sig_type=std_logic lab=m3_3}
C {lab_pin.sym} 800 900 0 0 {name=l173 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 880 960 0 1 {name=l174 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 2720 900 0 0 {name=l175 sig_type=std_logic lab=b3}
C {lab_pin.sym} 2800 960 0 1 {name=l176 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 4640 900 0 0 {name=l177 sig_type=std_logic lab=bb3}
C {lab_pin.sym} 4720 960 0 1 {name=l178 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 6560 900 0 0 {name=l179 sig_type=std_logic lab=b3}
C {lab_pin.sym} 6640 960 0 1 {name=l180 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 840 990 0 1 {name=l181 sig_type=std_logic lab=m4_0}
C {lab_wire.sym} 4680 990 0 1 {name=l182 sig_type=std_logic lab=m4_1}
C {lab_pin.sym} 1760 1100 0 0 {name=l183 sig_type=std_logic lab=bb4}
C {lab_pin.sym} 1840 1160 0 1 {name=l184 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 5600 1100 0 0 {name=l185 sig_type=std_logic lab=b4}
C {lab_pin.sym} 5680 1160 0 1 {name=l186 sig_type=std_logic lab=gnd}
C {lab_wire.sym} 1800 1190 0 1 {name=l187 sig_type=std_logic lab=sink}
T {R0: fixed part of every threshold,} -880 40 0 0 0.2 0.2 {}
T {0.79 kohm at 83 uA,} -880 55 0 0 0.2 0.2 {}
T {fitted to the detector law} -880 70 0 0 0.2 0.2 {}
T {CF: 2 pF, with R0 a 2 ns pole,} -545 180 0 0 0.2 0.2 {}
T {settled within a trial,} -545 195 0 0 0.2 0.2 {}
T {hold ripple cut to 15 %} -545 210 0 0 0.2 0.2 {}
T {C1: wire load string top} -265 180 0 0 0.2 0.2 {}
T {step 1, 75 ohm} 90 28 0 0 0.2 0.2 {}
T {from the detector law} 70 43 0 0 0.2 0.2 {}
T {step 2, 75 ohm} 330 28 0 0 0.2 0.2 {}
T {from the detector law} 310 43 0 0 0.2 0.2 {}
T {step 3, 75 ohm} 570 28 0 0 0.2 0.2 {}
T {from the detector law} 550 43 0 0 0.2 0.2 {}
T {step 4, 75 ohm} 810 28 0 0 0.2 0.2 {}
T {from the detector law} 790 43 0 0 0.2 0.2 {}
T {step 5, 75 ohm} 1050 28 0 0 0.2 0.2 {}
T {from the detector law} 1030 43 0 0 0.2 0.2 {}
T {step 6, 293 ohm} 1280 28 0 0 0.2 0.2 {}
T {from the detector law} 1270 43 0 0 0.2 0.2 {}
T {step 7, 297 ohm} 1520 28 0 0 0.2 0.2 {}
T {from the detector law} 1510 43 0 0 0.2 0.2 {}
T {step 8, 297 ohm} 1760 28 0 0 0.2 0.2 {}
T {from the detector law} 1750 43 0 0 0.2 0.2 {}
T {step 9, 297 ohm} 2000 28 0 0 0.2 0.2 {}
T {from the detector law} 1990 43 0 0 0.2 0.2 {}
T {step 10, 297 ohm} 2240 28 0 0 0.2 0.2 {}
T {from the detector law} 2230 43 0 0 0.2 0.2 {}
T {step 11, 297 ohm} 2480 28 0 0 0.2 0.2 {}
T {from the detector law} 2470 43 0 0 0.2 0.2 {}
T {step 12, 298 ohm} 2720 28 0 0 0.2 0.2 {}
T {from the detector law} 2710 43 0 0 0.2 0.2 {}
T {step 13, 304 ohm} 2960 28 0 0 0.2 0.2 {}
T {from the detector law} 2950 43 0 0 0.2 0.2 {}
T {step 14, 304 ohm} 3200 28 0 0 0.2 0.2 {}
T {from the detector law} 3190 43 0 0 0.2 0.2 {}
T {step 15, 304 ohm} 3440 28 0 0 0.2 0.2 {}
T {from the detector law} 3430 43 0 0 0.2 0.2 {}
T {step 16, 304 ohm} 3680 28 0 0 0.2 0.2 {}
T {from the detector law} 3670 43 0 0 0.2 0.2 {}
T {step 17, 304 ohm} 3920 28 0 0 0.2 0.2 {}
T {from the detector law} 3910 43 0 0 0.2 0.2 {}
T {step 18, 304 ohm} 4160 28 0 0 0.2 0.2 {}
T {from the detector law} 4150 43 0 0 0.2 0.2 {}
T {step 19, 304 ohm} 4400 28 0 0 0.2 0.2 {}
T {from the detector law} 4390 43 0 0 0.2 0.2 {}
T {step 20, 304 ohm} 4640 28 0 0 0.2 0.2 {}
T {from the detector law} 4630 43 0 0 0.2 0.2 {}
T {step 21, 304 ohm} 4880 28 0 0 0.2 0.2 {}
T {from the detector law} 4870 43 0 0 0.2 0.2 {}
T {step 22, 302 ohm} 5120 28 0 0 0.2 0.2 {}
T {from the detector law} 5110 43 0 0 0.2 0.2 {}
T {step 23, 299 ohm} 5360 28 0 0 0.2 0.2 {}
T {from the detector law} 5350 43 0 0 0.2 0.2 {}
T {step 24, 299 ohm} 5600 28 0 0 0.2 0.2 {}
T {from the detector law} 5590 43 0 0 0.2 0.2 {}
T {step 25, 299 ohm} 5840 28 0 0 0.2 0.2 {}
T {from the detector law} 5830 43 0 0 0.2 0.2 {}
T {step 26, 299 ohm} 6080 28 0 0 0.2 0.2 {}
T {from the detector law} 6070 43 0 0 0.2 0.2 {}
T {step 27, 299 ohm} 6320 28 0 0 0.2 0.2 {}
T {from the detector law} 6310 43 0 0 0.2 0.2 {}
T {step 28, 299 ohm} 6560 28 0 0 0.2 0.2 {}
T {from the detector law} 6550 43 0 0 0.2 0.2 {}
T {step 29, 299 ohm} 6800 28 0 0 0.2 0.2 {}
T {from the detector law} 6790 43 0 0 0.2 0.2 {}
T {step 30, 299 ohm} 7040 28 0 0 0.2 0.2 {}
T {from the detector law} 7030 43 0 0 0.2 0.2 {}
T {step 31, 299 ohm} 7280 28 0 0 0.2 0.2 {}
T {from the detector law} 7270 43 0 0 0.2 0.2 {}
T {C2: wire load lad} 7655 180 0 0 0.2 0.2 {}
T {RL: short link to the comparator input} 7740 30 0 0 0.2 0.2 {}
T {C3: wire load ref} 8275 1380 0 0 0.2 0.2 {}
T {RREF: matches the string seen from lad,} 7900 1240 0 0 0.2 0.2 {}
T {so strobe kickback is common mode} 7900 1255 0 0 0.2 0.2 {}
T {MS0_0 to MS0_31: tree switches,} 7680 290 0 0 0.2 0.2 {}
T {carry 83 uA, off the signal path} 7680 305 0 0 0.2 0.2 {}
T {MS1_0 to MS1_15: tree switches,} 7680 490 0 0 0.2 0.2 {}
T {carry 83 uA, off the signal path} 7680 505 0 0 0.2 0.2 {}
T {MS2_0 to MS2_7: tree switches,} 7680 690 0 0 0.2 0.2 {}
T {carry 83 uA, off the signal path} 7680 705 0 0 0.2 0.2 {}
T {MS3_0 to MS3_3: tree switches,} 7680 890 0 0 0.2 0.2 {}
T {carry 83 uA, off the signal path} 7680 905 0 0 0.2 0.2 {}
T {MS4_0 to MS4_1: tree switches,} 7680 1090 0 0 0.2 0.2 {}
T {carry 83 uA, off the signal path} 7680 1105 0 0 0.2 0.2 {}
T {MK[7:0]: 8 square 64 um2 sinks, 83 uA,} 3840 1340 0 0 0.2 0.2 {}
T {also the hold current of det_pk} 3840 1355 0 0 0.2 0.2 {}
