v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {output_stage.sch   EF3 into paralleled cascode pairs with back-terminations} -1400 -820 0 0 0.4 0.4 {}
C {iopin.sym} -300 -700 0 1 {name=p_vcc lab=vcc}
C {iopin.sym} 0 760 1 0 {name=p_gnd lab=gnd}
C {ipin.sym} -1440 -440 0 0 {name=p_s2p lab=s2p}
C {ipin.sym} 1440 -440 0 1 {name=p_s2n lab=s2n}
C {opin.sym} -1050 -400 0 1 {name=p_outp lab=outp}
C {opin.sym} 1050 -380 0 0 {name=p_outn lab=outn}
C {iopin.sym} -950 -560 3 0 {name=p_ltp lab=ltp}
C {iopin.sym} 950 -560 3 0 {name=p_ltn lab=ltn}
C {ipin.sym} -1400 420 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -1400 460 0 0 {name=p_vbt lab=vbt}
C {ipin.sym} -1400 500 0 0 {name=p_vcas3 lab=vcas3}
N -300 -700 -200 -700 {lab=vcc}
N -200 -700 0 -700 {lab=vcc}
N -1300 700 -800 700 {lab=gnd}
N -800 700 -500 700 {lab=gnd}
N -500 700 0 700 {lab=gnd}
N 0 700 500 700 {lab=gnd}
N 500 700 800 700 {lab=gnd}
N 800 700 1300 700 {lab=gnd}
N 0 700 0 760 {lab=gnd}
N -1300 -600 0 -600 {lab=cef}
N 0 -600 200 -600 {lab=cef}
N 200 -600 1300 -600 {lab=cef}
C {sg13g2_pr/rppd.sym} 0 -650 0 0 {name=RCE w=16.000u l=1.270u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 0 -700 0 -680 {}
N 0 -620 0 -600 {}
T {drops 0.3 V so EF3 stays} 20 -675 0 0 0.2 0.2 {}
T {under 1.5 V in limiting} 20 -655 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 200 -570 0 0 {name=CCE model=cap_cmim w=25.820u l=25.820u m=1 spiceprefix=X}
C {lab_pin.sym} 200 -540 0 1 {name=l1 lab=gnd}
T {decouples the EF3 collectors} 220 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -200 -650 2 0 {name=CCAS model=cap_cmim w=18.255u l=18.255u m=1 spiceprefix=X}
N -200 -700 -200 -680 {}
C {lab_pin.sym} -200 -620 0 1 {name=l2 lab=vcas3}
C {lab_wire.sym} 0 -600 0 0 {name=l3 lab=cef}
T {cascode base bypass} -420 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -1320 -440 0 0 {name=QEFp model=npn13G2 spiceprefix=X Nx=5}
N -1440 -440 -1340 -440 {lab=s2p}
N -1300 -470 -1300 -600 {lab=cef}
N -1300 -440 -1270 -440 {}
C {lab_pin.sym} -1270 -440 0 1 {name=l4 lab=gnd}
T {EF3, 6 mA, Nx 5 keeps s2 light} -1600 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -1300 -350 0 0 {name=RDp w=8.000u l=5.580u model=rsil body=gnd spiceprefix=X b=0 m=1}
N -1300 -410 -1300 -380 {lab=efp}
C {lab_wire.sym} -1300 -410 0 0 {name=l5 lab=efp}
T {EF3 damping, 6 mA} -1500 -360 0 0 0.2 0.2 {}
N -1300 -320 -1300 -305 {lab=b3p}
N -1300 -305 -1300 -290 {lab=b3p}
C {lab_wire.sym} -1100 -305 0 0 {name=l6 lab=b3p}
C {sg13g2_pr/rppd.sym} -1300 -260 0 0 {name=RCp w=8.000u l=3.335u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {absorbs 0.7 V of the sink drop,} -1600 -275 0 0 0.2 0.2 {}
T {8 um wide for 6 mA at its contacts} -1600 -255 0 0 0.2 0.2 {}
N -1300 -230 -1300 -200 {lab=scp}
C {lab_wire.sym} -1300 -230 0 0 {name=l7 lab=scp}
C {sg13g2_pr/npn13G2.sym} -1320 -170 0 0 {name=QSEFp model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} -1340 -170 0 0 {name=l8 lab=vbn}
N -1300 -170 -1270 -170 {}
C {lab_pin.sym} -1270 -170 0 1 {name=l9 lab=gnd}
T {EF3 sink, 6 mA from vbn} -1560 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -1300 -80 0 0 {name=RSEFp w=8.000u l=1.270u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -1300 -140 -1300 -110 {lab=eSEFp}
C {lab_wire.sym} -1300 -140 0 0 {name=l10 lab=eSEFp}
T {50 ohm, 0.3 V at 6 mA, 8 um wide} -1600 -90 0 0 0.2 0.2 {}
N -1300 -50 -1300 700 {lab=gnd}
N -1300 -305 -1100 -305 {lab=b3p}
N -1100 -305 -860 -305 {lab=b3p}
N -860 -305 -860 -110 {lab=b3p}
N -860 -110 -860 -40 {lab=b3p}
N -860 -40 -840 -40 {lab=b3p}
N -860 -110 -560 -110 {lab=b3p}
N -560 -110 -560 -40 {lab=b3p}
N -560 -40 -540 -40 {lab=b3p}
C {sg13g2_pr/npn13G2.sym} -820 -200 0 0 {name=QCpa model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -840 -200 0 0 {name=l11 lab=vcas3}
C {sg13g2_pr/npn13G2.sym} -820 -40 0 0 {name=QPpa model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} -820 120 0 0 {name=QTpa model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -840 120 0 0 {name=l12 lab=vbt}
C {sg13g2_pr/rppd.sym} -800 240 0 0 {name=RTpa w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -800 -200 -770 -200 {}
C {lab_pin.sym} -770 -200 0 1 {name=l13 lab=gnd}
N -800 -40 -770 -40 {}
C {lab_pin.sym} -770 -40 0 1 {name=l14 lab=gnd}
N -800 120 -770 120 {}
C {lab_pin.sym} -770 120 0 1 {name=l15 lab=gnd}
N -800 -170 -800 -70 {lab=c3pa}
N -800 -10 -800 30 {lab=e3pa}
N -800 30 -800 90 {lab=e3pa}
N -800 150 -800 210 {lab=etpa}
C {lab_wire.sym} -800 -170 0 0 {name=l16 lab=c3pa}
C {lab_wire.sym} -800 30 0 0 {name=l17 lab=e3pa}
C {lab_wire.sym} -800 150 0 0 {name=l18 lab=etpa}
N -800 270 -800 700 {lab=gnd}
T {cascode to outn} -1000 -260 0 0 0.2 0.2 {}
T {pair, 10 mA near peak fT} -1000 -20 0 0 0.2 0.2 {}
T {tail, 10 mA from vbt} -1000 140 0 0 0.2 0.2 {}
T {10 ohm, 0.1 V leaves} -1000 250 0 0 0.2 0.2 {}
T {the tail its headroom} -1000 270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -520 -200 0 0 {name=QCpb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -540 -200 0 0 {name=l19 lab=vcas3}
C {sg13g2_pr/npn13G2.sym} -520 -40 0 0 {name=QPpb model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} -520 120 0 0 {name=QTpb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} -540 120 0 0 {name=l20 lab=vbt}
C {sg13g2_pr/rppd.sym} -500 240 0 0 {name=RTpb w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -500 -200 -470 -200 {}
C {lab_pin.sym} -470 -200 0 1 {name=l21 lab=gnd}
N -500 -40 -470 -40 {}
C {lab_pin.sym} -470 -40 0 1 {name=l22 lab=gnd}
N -500 120 -470 120 {}
C {lab_pin.sym} -470 120 0 1 {name=l23 lab=gnd}
N -500 -170 -500 -70 {lab=c3pb}
N -500 -10 -500 60 {lab=e3pb}
N -500 60 -500 90 {lab=e3pb}
N -500 150 -500 210 {lab=etpb}
C {lab_wire.sym} -500 -170 0 0 {name=l24 lab=c3pb}
C {lab_wire.sym} -500 60 0 0 {name=l25 lab=e3pb}
C {lab_wire.sym} -500 150 0 0 {name=l26 lab=etpb}
N -500 270 -500 700 {lab=gnd}
T {cascode to outn} -700 -260 0 0 0.2 0.2 {}
T {pair, 10 mA near peak fT} -700 -20 0 0 0.2 0.2 {}
T {tail, 10 mA from vbt} -700 140 0 0 0.2 0.2 {}
T {10 ohm, 0.1 V leaves} -700 250 0 0 0.2 0.2 {}
T {the tail its headroom} -700 270 0 0 0.2 0.2 {}
N -800 -230 -800 -380 {lab=outn}
N -500 -230 -500 -380 {lab=outn}
N -800 -380 -500 -380 {lab=outn}
N -500 -380 950 -380 {lab=outn}
C {sg13g2_pr/rppd.sym} 950 -480 0 0 {name=RBTn w=20.000u l=3.580u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 950 -450 950 -380 {lab=outn}
N 950 -510 950 -560 {lab=ltn}
N 950 -380 1050 -380 {lab=outn}
T {50 ohm back-termination, 10 mA} 690 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1320 -440 0 1 {name=QEFn model=npn13G2 spiceprefix=X Nx=5}
N 1440 -440 1340 -440 {lab=s2n}
N 1300 -470 1300 -600 {lab=cef}
N 1300 -440 1270 -440 {}
C {lab_pin.sym} 1270 -440 0 0 {name=l27 lab=gnd}
T {EF3, 6 mA, Nx 5 keeps s2 light} 1320 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 -350 0 0 {name=RDn w=8.000u l=5.580u model=rsil body=gnd spiceprefix=X b=0 m=1}
N 1300 -410 1300 -380 {lab=efn}
C {lab_wire.sym} 1300 -410 0 0 {name=l28 lab=efn}
T {EF3 damping, 6 mA} 1320 -360 0 0 0.2 0.2 {}
N 1300 -320 1300 -305 {lab=b3n}
N 1300 -305 1300 -290 {lab=b3n}
C {lab_wire.sym} 1100 -305 0 0 {name=l29 lab=b3n}
C {sg13g2_pr/rppd.sym} 1300 -260 0 0 {name=RCn w=8.000u l=3.335u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {absorbs 0.7 V of the sink drop,} 1320 -275 0 0 0.2 0.2 {}
T {8 um wide for 6 mA at its contacts} 1320 -255 0 0 0.2 0.2 {}
N 1300 -230 1300 -200 {lab=scn}
C {lab_wire.sym} 1300 -230 0 0 {name=l30 lab=scn}
C {sg13g2_pr/npn13G2.sym} 1320 -170 0 1 {name=QSEFn model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1340 -170 0 1 {name=l31 lab=vbn}
N 1300 -170 1270 -170 {}
C {lab_pin.sym} 1270 -170 0 0 {name=l32 lab=gnd}
T {EF3 sink, 6 mA from vbn} 1320 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 -80 0 0 {name=RSEFn w=8.000u l=1.270u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 1300 -140 1300 -110 {lab=eSEFn}
C {lab_wire.sym} 1300 -140 0 0 {name=l33 lab=eSEFn}
T {50 ohm, 0.3 V at 6 mA, 8 um wide} 1320 -90 0 0 0.2 0.2 {}
N 1300 -50 1300 700 {lab=gnd}
N 1300 -305 1100 -305 {lab=b3n}
N 1100 -305 860 -305 {lab=b3n}
N 860 -305 860 -110 {lab=b3n}
N 860 -110 860 -40 {lab=b3n}
N 860 -40 840 -40 {lab=b3n}
N 860 -110 560 -110 {lab=b3n}
N 560 -110 560 -40 {lab=b3n}
N 560 -40 540 -40 {lab=b3n}
C {sg13g2_pr/npn13G2.sym} 820 -200 0 1 {name=QCna model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 840 -200 0 1 {name=l34 lab=vcas3}
C {sg13g2_pr/npn13G2.sym} 820 -40 0 1 {name=QPna model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 820 120 0 1 {name=QTna model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 840 120 0 1 {name=l35 lab=vbt}
C {sg13g2_pr/rppd.sym} 800 240 0 0 {name=RTna w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 800 -200 770 -200 {}
C {lab_pin.sym} 770 -200 0 0 {name=l36 lab=gnd}
N 800 -40 770 -40 {}
C {lab_pin.sym} 770 -40 0 0 {name=l37 lab=gnd}
N 800 120 770 120 {}
C {lab_pin.sym} 770 120 0 0 {name=l38 lab=gnd}
N 800 -170 800 -70 {lab=c3na}
N 800 -10 800 30 {lab=e3na}
N 800 30 800 90 {lab=e3na}
N 800 150 800 210 {lab=etna}
C {lab_wire.sym} 800 -170 0 0 {name=l39 lab=c3na}
C {lab_wire.sym} 800 30 0 0 {name=l40 lab=e3na}
C {lab_wire.sym} 800 150 0 0 {name=l41 lab=etna}
N 800 270 800 700 {lab=gnd}
T {cascode to outp} 830 -260 0 0 0.2 0.2 {}
T {pair, 10 mA near peak fT} 830 -20 0 0 0.2 0.2 {}
T {tail, 10 mA from vbt} 830 140 0 0 0.2 0.2 {}
T {10 ohm, 0.1 V leaves} 830 250 0 0 0.2 0.2 {}
T {the tail its headroom} 830 270 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 -200 0 1 {name=QCnb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 540 -200 0 1 {name=l42 lab=vcas3}
C {sg13g2_pr/npn13G2.sym} 520 -40 0 1 {name=QPnb model=npn13G2 spiceprefix=X Nx=10}
C {sg13g2_pr/npn13G2.sym} 520 120 0 1 {name=QTnb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 540 120 0 1 {name=l43 lab=vbt}
C {sg13g2_pr/rppd.sym} 500 240 0 0 {name=RTnb w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
N 500 -200 470 -200 {}
C {lab_pin.sym} 470 -200 0 0 {name=l44 lab=gnd}
N 500 -40 470 -40 {}
C {lab_pin.sym} 470 -40 0 0 {name=l45 lab=gnd}
N 500 120 470 120 {}
C {lab_pin.sym} 470 120 0 0 {name=l46 lab=gnd}
N 500 -170 500 -70 {lab=c3nb}
N 500 -10 500 60 {lab=e3nb}
N 500 60 500 90 {lab=e3nb}
N 500 150 500 210 {lab=etnb}
C {lab_wire.sym} 500 -170 0 0 {name=l47 lab=c3nb}
C {lab_wire.sym} 500 60 0 0 {name=l48 lab=e3nb}
C {lab_wire.sym} 500 150 0 0 {name=l49 lab=etnb}
N 500 270 500 700 {lab=gnd}
T {cascode to outp} 530 -260 0 0 0.2 0.2 {}
T {pair, 10 mA near peak fT} 530 -20 0 0 0.2 0.2 {}
T {tail, 10 mA from vbt} 530 140 0 0 0.2 0.2 {}
T {10 ohm, 0.1 V leaves} 530 250 0 0 0.2 0.2 {}
T {the tail its headroom} 530 270 0 0 0.2 0.2 {}
N 800 -230 800 -400 {lab=outp}
N 500 -230 500 -400 {lab=outp}
N 800 -400 500 -400 {lab=outp}
N 500 -400 -950 -400 {lab=outp}
C {sg13g2_pr/rppd.sym} -950 -480 0 0 {name=RBTp w=20.000u l=3.580u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -950 -450 -950 -400 {lab=outp}
N -950 -510 -950 -560 {lab=ltp}
N -950 -400 -1050 -400 {lab=outp}
T {50 ohm back-termination, 10 mA} -930 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 30 3 0 {name=REa w=8.000u l=0.685u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -800 30 -30 30 {lab=e3pa}
N 30 30 800 30 {lab=e3na}
C {sg13g2_pr/rppd.sym} 0 60 3 0 {name=REb w=8.000u l=0.685u model=rppd body=gnd spiceprefix=X b=0 m=1}
N -500 60 -30 60 {lab=e3pb}
N 30 60 500 60 {lab=e3nb}
T {RE sets +7.5 dB, half-tail swing at 1 Vppd} -180 90 0 0 0.2 0.2 {}
