v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage.sch   EF3 into paralleled cascode pairs with back-terminations} -1800 -980 0 0 0.4 0.4 {}
C {iopin.sym} -450 -850 0 1 {name=p_vcc lab=vcc}
C {iopin.sym} 0 760 1 0 {name=p_gnd lab=gnd}
C {ipin.sym} -1790 -440 0 0 {name=p_s2p lab=s2p}
C {ipin.sym} 1790 -440 0 1 {name=p_s2n lab=s2n}
C {opin.sym} -1150 -400 0 1 {name=p_outp lab=outp}
C {opin.sym} 1150 -380 0 0 {name=p_outn lab=outn}
C {iopin.sym} -250 -600 3 0 {name=p_ltp lab=ltp}
C {iopin.sym} 250 -600 3 0 {name=p_ltn lab=ltn}
C {ipin.sym} -1800 420 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -1800 460 0 0 {name=p_vbt lab=vbt}
C {ipin.sym} -1800 500 0 0 {name=p_vcas3 lab=vcas3}
N -450 -850 -150 -850 {}
N -150 -850 0 -850 {}
N -1650 700 -1000 700 {}
N -1000 700 -550 700 {}
N -550 700 0 700 {}
N 0 700 550 700 {}
N 550 700 1000 700 {}
N 1000 700 1650 700 {}
N 0 700 0 760 {}
N -1650 -740 0 -740 {}
N 0 -740 150 -740 {}
N 150 -740 1650 -740 {}
C {lab_wire.sym} 0 -740 0 0 {name=l1 lab=cef}
C {sg13g2_pr/rppd.sym} 0 -800 0 0 {name=RCE w=16.000u l=1.270u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 -850 0 -830 {}
N 0 -770 0 -740 {}
T {drops 0.3 V so EF3 stays under} 20 -825 0 0 0.2 0.2 {}
T {1.5 V in limiting, 12 mA} 20 -805 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 150 -710 0 0 {name=CCE model=cap_cmim w=25.820u l=25.820u m=1 spiceprefix=X}
C {lab_pin.sym} 150 -680 0 1 {name=l2 lab=gnd}
T {decouples the EF3 collectors} 170 -720 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -150 -800 2 0 {name=CCAS model=cap_cmim w=18.255u l=18.255u m=1 spiceprefix=X}
N -150 -850 -150 -830 {}
C {lab_pin.sym} -150 -770 0 0 {name=l3 lab=vcas3}
T {cascode base bypass} -420 -810 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1670 -440 0 0 {name=QEFp[4:0] model=npn13G2 spiceprefix=X Nx=1}
N -1790 -440 -1690 -440 {}
N -1650 -470 -1650 -740 {}
N -1650 -440 -1620 -440 {}
C {lab_pin.sym} -1620 -440 0 1 {name=l4 lab=gnd}
T {EF3, 6 mA, five Nx 1 units, each its own} -1580 -495 0 0 0.2 0.2 {}
T {mismatch draw, keep s2 light} -1580 -478 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -1650 -350 0 0 {name=RDp w=12.000u l=9.005u model=rsil body=gnd spiceprefix=X b=0 m=1}
N -1650 -410 -1650 -380 {}
C {lab_wire.sym} -1650 -410 0 0 {name=l5 lab=efp}
T {EF3 damping, 6 mA, 12 um for its contacts} -1580 -360 0 0 0.2 0.2 {}
N -1650 -320 -1650 -305 {}
N -1650 -305 -1650 -290 {}
C {sg13g2_pr/rppd.sym} -1650 -260 0 0 {name=RCp w=8.000u l=3.335u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {absorbs 0.7 V of the sink drop,} -1580 -275 0 0 0.2 0.2 {}
T {8 um wide for 6 mA at its contacts} -1580 -255 0 0 0.2 0.2 {}
N -1650 -230 -1650 -200 {}
C {lab_wire.sym} -1650 -230 0 0 {name=l6 lab=scp}
C {sg13g2_pr/npn13G2.sym} -1670 -170 0 0 {name=QSEFp model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} -1690 -170 0 0 {name=l7 lab=vbn}
N -1650 -170 -1620 -170 {}
C {lab_pin.sym} -1620 -170 0 1 {name=l8 lab=gnd}
T {EF3 sink, 6 mA from vbn} -1580 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1650 -80 0 0 {name=RSEFp w=8.000u l=1.270u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -1650 -140 -1650 -110 {}
C {lab_wire.sym} -1650 -140 0 0 {name=l9 lab=eSEFp}
T {50 ohm, 0.3 V at 6 mA, 8 um wide} -1580 -90 0 0 0.2 0.2 {}
N -1650 -50 -1650 700 {}
N -1650 -305 -1300 -305 {}
N -1300 -305 -1060 -305 {}
C {lab_wire.sym} -1300 -305 0 0 {name=l10 lab=b3p}
N -1060 -305 -1060 -110 {}
N -1060 -110 -1060 -40 {}
N -1060 -40 -1040 -40 {}
N -1060 -110 -610 -110 {}
N -610 -110 -610 -40 {}
N -610 -40 -590 -40 {}
C {sg13g2_pr/npn13G2.sym} -1020 -200 0 0 {name=QCpa model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -1040 -200 0 0 {name=l11 lab=vcas3}
C {sg13g2_pr/npn13G2.sym} -1020 -40 0 0 {name=QPpa model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} -1020 120 0 0 {name=QTpa model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -1040 120 0 0 {name=l12 lab=vbt}
C {sg13g2_pr/rppd.sym} -1000 240 0 0 {name=RTpa w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -1000 -200 -970 -200 {}
C {lab_pin.sym} -970 -200 0 1 {name=l13 lab=gnd}
N -1000 -40 -970 -40 {}
C {lab_pin.sym} -970 -40 0 1 {name=l14 lab=gnd}
N -1000 120 -970 120 {}
C {lab_pin.sym} -970 120 0 1 {name=l15 lab=gnd}
N -1000 -170 -1000 -70 {}
C {lab_wire.sym} -1000 -170 0 0 {name=l16 lab=c3pa}
N -1000 -10 -1000 30 {}
N -1000 30 -1000 90 {}
C {lab_wire.sym} -1000 30 0 0 {name=l17 lab=e3pa}
N -1000 150 -1000 210 {}
C {lab_wire.sym} -1000 150 0 0 {name=l18 lab=etpa}
N -1000 270 -1000 700 {}
T {cascode, crossed to outn} -930 -225 0 0 0.2 0.2 {}
T {pair, 10 mA near peak fT} -930 -65 0 0 0.2 0.2 {}
T {tail, 10 mA from vbt} -930 95 0 0 0.2 0.2 {}
T {10 ohm, 0.1 V leaves} -930 215 0 0 0.2 0.2 {}
T {the tail its headroom} -930 235 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -570 -200 0 0 {name=QCpb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -590 -200 0 0 {name=l19 lab=vcas3}
C {sg13g2_pr/npn13G2.sym} -570 -40 0 0 {name=QPpb model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} -570 120 0 0 {name=QTpb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -590 120 0 0 {name=l20 lab=vbt}
C {sg13g2_pr/rppd.sym} -550 240 0 0 {name=RTpb w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -550 -200 -520 -200 {}
C {lab_pin.sym} -520 -200 0 1 {name=l21 lab=gnd}
N -550 -40 -520 -40 {}
C {lab_pin.sym} -520 -40 0 1 {name=l22 lab=gnd}
N -550 120 -520 120 {}
C {lab_pin.sym} -520 120 0 1 {name=l23 lab=gnd}
N -550 -170 -550 -70 {}
C {lab_wire.sym} -550 -170 0 0 {name=l24 lab=c3pb}
N -550 -10 -550 60 {}
N -550 60 -550 90 {}
C {lab_wire.sym} -550 60 0 0 {name=l25 lab=e3pb}
N -550 150 -550 210 {}
C {lab_wire.sym} -550 150 0 0 {name=l26 lab=etpb}
N -550 270 -550 700 {}
T {cascode, crossed to outn} -480 -225 0 0 0.2 0.2 {}
T {pair, 10 mA near peak fT} -480 -65 0 0 0.2 0.2 {}
T {tail, 10 mA from vbt} -480 95 0 0 0.2 0.2 {}
T {10 ohm, 0.1 V leaves} -480 215 0 0 0.2 0.2 {}
T {the tail its headroom} -480 235 0 0 0.2 0.2 {}
N -1000 -230 -1000 -380 {}
N -550 -230 -550 -380 {}
N -1000 -380 -550 -380 {}
N -550 -380 250 -380 {}
N 250 -380 1150 -380 {}
C {sg13g2_pr/rppd.sym} 250 -480 0 0 {name=RBTn w=20.000u l=3.580u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 250 -450 250 -380 {}
N 250 -510 250 -600 {}
T {50 ohm back-termination, 10 mA} 270 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1670 -440 0 1 {name=QEFn[4:0] model=npn13G2 spiceprefix=X Nx=1}
N 1790 -440 1690 -440 {}
N 1650 -470 1650 -740 {}
N 1650 -440 1620 -440 {}
C {lab_pin.sym} 1620 -440 0 0 {name=l27 lab=gnd}
T {EF3, 6 mA, five Nx 1 units, each its own} 1340 -495 0 0 0.2 0.2 {}
T {mismatch draw, keep s2 light} 1412 -478 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1650 -350 0 0 {name=RDn w=12.000u l=9.005u model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1650 -410 1650 -380 {}
C {lab_wire.sym} 1650 -410 0 0 {name=l28 lab=efn}
T {EF3 damping, 6 mA, 12 um for its contacts} 1334 -360 0 0 0.2 0.2 {}
N 1650 -320 1650 -305 {}
N 1650 -305 1650 -290 {}
C {sg13g2_pr/rppd.sym} 1650 -260 0 0 {name=RCn w=8.000u l=3.335u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {absorbs 0.7 V of the sink drop,} 1394 -275 0 0 0.2 0.2 {}
T {8 um wide for 6 mA at its contacts} 1376 -255 0 0 0.2 0.2 {}
N 1650 -230 1650 -200 {}
C {lab_wire.sym} 1650 -230 0 0 {name=l29 lab=scn}
C {sg13g2_pr/npn13G2.sym} 1670 -170 0 1 {name=QSEFn model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1690 -170 0 1 {name=l30 lab=vbn}
N 1650 -170 1620 -170 {}
C {lab_pin.sym} 1620 -170 0 0 {name=l31 lab=gnd}
T {EF3 sink, 6 mA from vbn} 1442 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1650 -80 0 0 {name=RSEFn w=8.000u l=1.270u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1650 -140 1650 -110 {}
C {lab_wire.sym} 1650 -140 0 0 {name=l32 lab=eSEFn}
T {50 ohm, 0.3 V at 6 mA, 8 um wide} 1388 -90 0 0 0.2 0.2 {}
N 1650 -50 1650 700 {}
N 1650 -305 1300 -305 {}
N 1300 -305 1060 -305 {}
C {lab_wire.sym} 1300 -305 0 0 {name=l33 lab=b3n}
N 1060 -305 1060 -110 {}
N 1060 -110 1060 -40 {}
N 1060 -40 1040 -40 {}
N 1060 -110 610 -110 {}
N 610 -110 610 -40 {}
N 610 -40 590 -40 {}
C {sg13g2_pr/npn13G2.sym} 1020 -200 0 1 {name=QCna model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1040 -200 0 1 {name=l34 lab=vcas3}
C {sg13g2_pr/npn13G2.sym} 1020 -40 0 1 {name=QPna model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 1020 120 0 1 {name=QTna model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1040 120 0 1 {name=l35 lab=vbt}
C {sg13g2_pr/rppd.sym} 1000 240 0 0 {name=RTna w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1000 -200 970 -200 {}
C {lab_pin.sym} 970 -200 0 0 {name=l36 lab=gnd}
N 1000 -40 970 -40 {}
C {lab_pin.sym} 970 -40 0 0 {name=l37 lab=gnd}
N 1000 120 970 120 {}
C {lab_pin.sym} 970 120 0 0 {name=l38 lab=gnd}
N 1000 -170 1000 -70 {}
C {lab_wire.sym} 1000 -170 0 0 {name=l39 lab=c3na}
N 1000 -10 1000 30 {}
N 1000 30 1000 90 {}
C {lab_wire.sym} 1000 30 0 0 {name=l40 lab=e3na}
N 1000 150 1000 210 {}
C {lab_wire.sym} 1000 150 0 0 {name=l41 lab=etna}
N 1000 270 1000 700 {}
T {cascode, crossed to outp} 786 -225 0 0 0.2 0.2 {}
T {pair, 10 mA near peak fT} 786 -65 0 0 0.2 0.2 {}
T {tail, 10 mA from vbt} 810 95 0 0 0.2 0.2 {}
T {10 ohm, 0.1 V leaves} 810 215 0 0 0.2 0.2 {}
T {the tail its headroom} 804 235 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 570 -200 0 1 {name=QCnb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 590 -200 0 1 {name=l42 lab=vcas3}
C {sg13g2_pr/npn13G2.sym} 570 -40 0 1 {name=QPnb model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 570 120 0 1 {name=QTnb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 590 120 0 1 {name=l43 lab=vbt}
C {sg13g2_pr/rppd.sym} 550 240 0 0 {name=RTnb w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 550 -200 520 -200 {}
C {lab_pin.sym} 520 -200 0 0 {name=l44 lab=gnd}
N 550 -40 520 -40 {}
C {lab_pin.sym} 520 -40 0 0 {name=l45 lab=gnd}
N 550 120 520 120 {}
C {lab_pin.sym} 520 120 0 0 {name=l46 lab=gnd}
N 550 -170 550 -70 {}
C {lab_wire.sym} 550 -170 0 0 {name=l47 lab=c3nb}
N 550 -10 550 60 {}
N 550 60 550 90 {}
C {lab_wire.sym} 550 60 0 0 {name=l48 lab=e3nb}
N 550 150 550 210 {}
C {lab_wire.sym} 550 150 0 0 {name=l49 lab=etnb}
N 550 270 550 700 {}
T {cascode, crossed to outp} 336 -225 0 0 0.2 0.2 {}
T {pair, 10 mA near peak fT} 336 -65 0 0 0.2 0.2 {}
T {tail, 10 mA from vbt} 360 95 0 0 0.2 0.2 {}
T {10 ohm, 0.1 V leaves} 360 215 0 0 0.2 0.2 {}
T {the tail its headroom} 354 235 0 0 0.2 0.2 {}
N 1000 -230 1000 -400 {}
N 550 -230 550 -400 {}
N 1000 -400 550 -400 {}
N 550 -400 -250 -400 {}
N -250 -400 -1150 -400 {}
C {sg13g2_pr/rppd.sym} -250 -480 0 0 {name=RBTp w=20.000u l=3.580u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -250 -450 -250 -400 {}
N -250 -510 -250 -600 {}
T {50 ohm back-termination, 10 mA} -450 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 30 3 0 {name=REa w=8.000u l=0.685u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -1000 30 -30 30 {}
N 30 30 1000 30 {}
C {sg13g2_pr/rppd.sym} 0 60 3 0 {name=REb w=8.000u l=0.685u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -550 60 -30 60 {}
N 30 60 550 60 {}
T {RE sets +7.5 dB, half-tail swing at 1 Vppd} -180 0 0 0 0.2 0.2 {}
