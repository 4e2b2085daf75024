v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} -300 -180 0 0 {name=p_gnd lab=gnd}
C {ipin.sym} -300 -160 0 0 {name=p_s2p lab=s2p}
C {ipin.sym} -300 -140 0 0 {name=p_s2n lab=s2n}
C {opin.sym} -300 -120 0 0 {name=p_outp lab=outp}
C {opin.sym} -300 -100 0 0 {name=p_outn lab=outn}
C {iopin.sym} -300 -80 0 0 {name=p_ltp lab=ltp}
C {iopin.sym} -300 -60 0 0 {name=p_ltn lab=ltn}
C {ipin.sym} -300 -40 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -300 -20 0 0 {name=p_vbt lab=vbt}
C {ipin.sym} -300 0 0 0 {name=p_vcas3 lab=vcas3}
C {sg13g2_pr/npn13G2.sym} 0 0 0 0 {name=QEFp model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 20 -30 0 1 {name=l1 lab=cef}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=s2p}
C {lab_pin.sym} 20 30 0 1 {name=l3 lab=efp}
C {lab_pin.sym} 20 0 0 1 {name=l4 lab=gnd}
T {EF3, 6 mA at 1.2 mA per Nx for a light s2} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 260 0 0 0 {name=RDp w=8.000u l=5.58u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 1 {name=l5 lab=efp}
C {lab_pin.sym} 260 30 0 1 {name=l6 lab=b3p}
T {EF3 emitter damping, 6 mA} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RCp w=6.000u l=2.435u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=b3p}
C {lab_pin.sym} 520 30 0 1 {name=l8 lab=scp}
T {absorbs 0.7 V of the EF3 sink drop} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=QSEFp model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=scp}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=eSEFp}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=gnd}
T {EF3 sink, 6 mA from vbn} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RSEFp w=6.000u l=0.885u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=eSEFp}
C {lab_pin.sym} 1040 30 0 1 {name=l14 lab=gnd}
T {50 ohm, 0.3 V at 6 mA} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=QPpa model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1320 -30 0 1 {name=l15 lab=c3pa}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=b3p}
C {lab_pin.sym} 1320 30 0 1 {name=l17 lab=e3pa}
C {lab_pin.sym} 1320 0 0 1 {name=l18 lab=gnd}
T {output pair, 10 mA near peak fT} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QTpa model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=e3pa}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=vbt}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=etpa}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=gnd}
T {tail, 10 mA from vbt} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RTpa w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 1 {name=l23 lab=etpa}
C {lab_pin.sym} 260 230 0 1 {name=l24 lab=gnd}
T {0.1 V leaves the tail its headroom} 220 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 200 0 0 {name=QCpa model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 540 170 0 1 {name=l25 lab=outn}
C {lab_pin.sym} 500 200 0 0 {name=l26 lab=vcas3}
C {lab_pin.sym} 540 230 0 1 {name=l27 lab=c3pa}
C {lab_pin.sym} 540 200 0 1 {name=l28 lab=gnd}
T {cascode, crossed to outn for a non-inverting chain} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 200 0 0 {name=QPpb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 800 170 0 1 {name=l29 lab=c3pb}
C {lab_pin.sym} 760 200 0 0 {name=l30 lab=b3p}
C {lab_pin.sym} 800 230 0 1 {name=l31 lab=e3pb}
C {lab_pin.sym} 800 200 0 1 {name=l32 lab=gnd}
T {output pair, 10 mA near peak fT} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 200 0 0 {name=QTpb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1060 170 0 1 {name=l33 lab=e3pb}
C {lab_pin.sym} 1020 200 0 0 {name=l34 lab=vbt}
C {lab_pin.sym} 1060 230 0 1 {name=l35 lab=etpb}
C {lab_pin.sym} 1060 200 0 1 {name=l36 lab=gnd}
T {tail, 10 mA from vbt} 1000 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 200 0 0 {name=RTpb w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 170 0 1 {name=l37 lab=etpb}
C {lab_pin.sym} 1300 230 0 1 {name=l38 lab=gnd}
T {0.1 V leaves the tail its headroom} 1260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 400 0 0 {name=QCpb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 370 0 1 {name=l39 lab=outn}
C {lab_pin.sym} -20 400 0 0 {name=l40 lab=vcas3}
C {lab_pin.sym} 20 430 0 1 {name=l41 lab=c3pb}
C {lab_pin.sym} 20 400 0 1 {name=l42 lab=gnd}
T {cascode, crossed to outn for a non-inverting chain} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 400 0 0 {name=RBTp w=20.000u l=3.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 370 0 1 {name=l43 lab=outp}
C {lab_pin.sym} 260 430 0 1 {name=l44 lab=ltp}
T {50 ohm back-termination, 10 mA} 220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 600 0 0 {name=QEFn model=npn13G2 spiceprefix=X Nx=5}
C {lab_pin.sym} 540 570 0 1 {name=l57 lab=cef}
C {lab_pin.sym} 500 600 0 0 {name=l58 lab=s2n}
C {lab_pin.sym} 540 630 0 1 {name=l59 lab=efn}
C {lab_pin.sym} 540 600 0 1 {name=l60 lab=gnd}
T {EF3, 6 mA at 1.2 mA per Nx for a light s2} 480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 780 600 0 0 {name=RDn w=8.000u l=5.58u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 1 {name=l61 lab=efn}
C {lab_pin.sym} 780 630 0 1 {name=l62 lab=b3n}
T {EF3 emitter damping, 6 mA} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=RCn w=6.000u l=2.435u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 570 0 1 {name=l63 lab=b3n}
C {lab_pin.sym} 1040 630 0 1 {name=l64 lab=scn}
T {absorbs 0.7 V of the EF3 sink drop} 1000 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 600 0 0 {name=QSEFn model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1320 570 0 1 {name=l65 lab=scn}
C {lab_pin.sym} 1280 600 0 0 {name=l66 lab=vbn}
C {lab_pin.sym} 1320 630 0 1 {name=l67 lab=eSEFn}
C {lab_pin.sym} 1320 600 0 1 {name=l68 lab=gnd}
T {EF3 sink, 6 mA from vbn} 1260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RSEFn w=6.000u l=0.885u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l69 lab=eSEFn}
C {lab_pin.sym} 0 830 0 1 {name=l70 lab=gnd}
T {50 ohm, 0.3 V at 6 mA} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 800 0 0 {name=QPna model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 280 770 0 1 {name=l71 lab=c3na}
C {lab_pin.sym} 240 800 0 0 {name=l72 lab=b3n}
C {lab_pin.sym} 280 830 0 1 {name=l73 lab=e3na}
C {lab_pin.sym} 280 800 0 1 {name=l74 lab=gnd}
T {output pair, 10 mA near peak fT} 220 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 800 0 0 {name=QTna model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 540 770 0 1 {name=l75 lab=e3na}
C {lab_pin.sym} 500 800 0 0 {name=l76 lab=vbt}
C {lab_pin.sym} 540 830 0 1 {name=l77 lab=etna}
C {lab_pin.sym} 540 800 0 1 {name=l78 lab=gnd}
T {tail, 10 mA from vbt} 480 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=RTna w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 770 0 1 {name=l79 lab=etna}
C {lab_pin.sym} 780 830 0 1 {name=l80 lab=gnd}
T {0.1 V leaves the tail its headroom} 740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 800 0 0 {name=QCna model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1060 770 0 1 {name=l81 lab=outp}
C {lab_pin.sym} 1020 800 0 0 {name=l82 lab=vcas3}
C {lab_pin.sym} 1060 830 0 1 {name=l83 lab=c3na}
C {lab_pin.sym} 1060 800 0 1 {name=l84 lab=gnd}
T {cascode, crossed to outp for a non-inverting chain} 1000 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 800 0 0 {name=QPnb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 1320 770 0 1 {name=l85 lab=c3nb}
C {lab_pin.sym} 1280 800 0 0 {name=l86 lab=b3n}
C {lab_pin.sym} 1320 830 0 1 {name=l87 lab=e3nb}
C {lab_pin.sym} 1320 800 0 1 {name=l88 lab=gnd}
T {output pair, 10 mA near peak fT} 1260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 1000 0 0 {name=QTnb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 20 970 0 1 {name=l89 lab=e3nb}
C {lab_pin.sym} -20 1000 0 0 {name=l90 lab=vbt}
C {lab_pin.sym} 20 1030 0 1 {name=l91 lab=etnb}
C {lab_pin.sym} 20 1000 0 1 {name=l92 lab=gnd}
T {tail, 10 mA from vbt} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=RTnb w=20.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 970 0 1 {name=l93 lab=etnb}
C {lab_pin.sym} 260 1030 0 1 {name=l94 lab=gnd}
T {0.1 V leaves the tail its headroom} 220 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 1000 0 0 {name=QCnb model=npn13G2 spiceprefix=X Nx=10}
C {lab_pin.sym} 540 970 0 1 {name=l95 lab=outp}
C {lab_pin.sym} 500 1000 0 0 {name=l96 lab=vcas3}
C {lab_pin.sym} 540 1030 0 1 {name=l97 lab=c3nb}
C {lab_pin.sym} 540 1000 0 1 {name=l98 lab=gnd}
T {cascode, crossed to outp for a non-inverting chain} 480 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 1000 0 0 {name=RBTn w=20.000u l=3.58u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 970 0 1 {name=l99 lab=outn}
C {lab_pin.sym} 780 1030 0 1 {name=l100 lab=ltn}
T {50 ohm back-termination, 10 mA} 740 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1200 0 0 {name=REa w=8.000u l=0.685u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 1170 0 1 {name=l113 lab=e3pa}
C {lab_pin.sym} 1040 1230 0 1 {name=l114 lab=e3na}
T {sets +7.5 dB, half-tail swing at 1 Vppd} 1000 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1200 0 0 {name=REb w=8.000u l=0.685u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 1170 0 1 {name=l115 lab=e3pb}
C {lab_pin.sym} 1300 1230 0 1 {name=l116 lab=e3nb}
T {sets +7.5 dB, half-tail swing at 1 Vppd} 1260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 1400 0 0 {name=RCE w=16.000u l=1.270u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 1370 0 1 {name=l117 lab=cef}
C {lab_pin.sym} 0 1430 0 1 {name=l118 lab=vcc}
T {drops 0.3 V so EF3 stays under 1.5 V in limiting} -40 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 260 1400 0 0 {name=CCE model=cap_cmim w=25.820u l=25.820u m=1 spiceprefix=X}
C {lab_pin.sym} 260 1370 0 1 {name=l119 lab=cef}
C {lab_pin.sym} 260 1430 0 1 {name=l120 lab=gnd}
T {decouples the EF3 collectors} 220 1450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1400 0 0 {name=CCAS model=cap_cmim w=18.255u l=18.255u m=1 spiceprefix=X}
C {lab_pin.sym} 520 1370 0 1 {name=l121 lab=vcas3}
C {lab_pin.sym} 520 1430 0 1 {name=l122 lab=vcc}
T {cascode base bypass at the devices} 480 1450 0 0 0.2 0.2 {}
