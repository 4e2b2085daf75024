v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} -300 -180 0 0 {name=p_gnd lab=gnd}
C {ipin.sym} -300 -160 0 0 {name=p_inp lab=inp}
C {ipin.sym} -300 -140 0 0 {name=p_inn lab=inn}
C {opin.sym} -300 -120 0 0 {name=p_s1p lab=s1p}
C {opin.sym} -300 -100 0 0 {name=p_s1n lab=s1n}
C {ipin.sym} -300 -80 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -300 -60 0 0 {name=p_vcas1 lab=vcas1}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RTp w=2.000u l=13.065u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=inp}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=vcc}
T {50 ohm termination to vcc} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 260 0 0 0 {name=RBp w=2.000u l=3.015u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -30 0 1 {name=l3 lab=inp}
C {lab_pin.sym} 260 30 0 1 {name=l4 lab=befp}
T {EF1 base damping against the bump} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 0 0 0 {name=QEFp[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 -30 0 1 {name=l5 lab=vcc}
C {lab_pin.sym} 500 0 0 0 {name=l6 lab=befp}
C {lab_pin.sym} 540 30 0 1 {name=l7 lab=efp}
C {lab_pin.sym} 540 0 0 1 {name=l8 lab=gnd}
T {EF1, 3 separate Nx=1 units, each drawing its own mismatch} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 0 0 0 {name=RLSp w=8.000u l=2.810u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 -30 0 1 {name=l9 lab=efp}
C {lab_pin.sym} 780 30 0 1 {name=l10 lab=b1p}
T {0.3 V level shift at 3 mA, wide to cut its mismatch} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1040 0 0 0 {name=CLSp model=cap_cmim w=14.142u l=14.142u m=1 spiceprefix=X}
C {lab_pin.sym} 1040 -30 0 1 {name=l11 lab=efp}
C {lab_pin.sym} 1040 30 0 1 {name=l12 lab=b1p}
T {bypasses the level shift above 5 GHz} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 0 0 0 {name=RCp w=4.000u l=4.353u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 -30 0 1 {name=l13 lab=b1p}
C {lab_pin.sym} 1300 30 0 1 {name=l14 lab=scp}
T {absorbs 0.9 V of the EF1 sink drop, 4 um for density} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QSEFp[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l15 lab=scp}
C {lab_pin.sym} -20 200 0 0 {name=l16 lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l17 lab=eSEFp}
C {lab_pin.sym} 20 200 0 1 {name=l18 lab=gnd}
T {EF1 sink, 3 Nx=1 units, its mismatch lands 1:1 on the level shift} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RSEFp w=8.000u l=2.810u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 1 {name=l19 lab=eSEFp}
C {lab_pin.sym} 260 230 0 1 {name=l20 lab=gnd}
T {100 ohm, 0.3 V at 3 mA, wide to cut its mismatch} 220 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 200 0 0 {name=QPp[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 170 0 1 {name=l21 lab=c1p}
C {lab_pin.sym} 500 200 0 0 {name=l22 lab=b1p}
C {lab_pin.sym} 540 230 0 1 {name=l23 lab=e1p}
C {lab_pin.sym} 540 200 0 1 {name=l24 lab=gnd}
T {input pair, 3 Nx=1 units for a lower offset} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 200 0 0 {name=QSTp[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 170 0 1 {name=l25 lab=e1p}
C {lab_pin.sym} 760 200 0 0 {name=l26 lab=vbn}
C {lab_pin.sym} 800 230 0 1 {name=l27 lab=eSTp}
C {lab_pin.sym} 800 200 0 1 {name=l28 lab=gnd}
T {pair tail, 3 mA from vbn, 3 Nx=1 units} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 200 0 0 {name=RSTp w=4.000u l=1.271u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 170 0 1 {name=l29 lab=eSTp}
C {lab_pin.sym} 1040 230 0 1 {name=l30 lab=gnd}
T {100 ohm, 0.3 V at 3 mA} 1000 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 200 0 0 {name=QCp model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1320 170 0 1 {name=l31 lab=s1p}
C {lab_pin.sym} 1280 200 0 0 {name=l32 lab=vcas1}
C {lab_pin.sym} 1320 230 0 1 {name=l33 lab=c1p}
C {lab_pin.sym} 1320 200 0 1 {name=l34 lab=gnd}
T {cascode keeps the pair under 1 V} 1260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 400 0 0 {name=RLp w=4.000u l=0.501u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 370 0 1 {name=l35 lab=s1p}
C {lab_pin.sym} 0 430 0 1 {name=l36 lab=cm}
T {0.15 V per side, pole near 90 GHz} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 400 0 0 {name=CWp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l37 lab=s1p}
C {lab_pin.sym} 260 430 0 1 {name=l38 lab=gnd}
T {s1 wiring} 220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 400 0 0 {name=CBp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 520 370 0 1 {name=l39 lab=b1p}
C {lab_pin.sym} 520 430 0 1 {name=l40 lab=gnd}
T {b1 wiring} 480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 400 0 0 {name=CEp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 780 370 0 1 {name=l41 lab=e1p}
C {lab_pin.sym} 780 430 0 1 {name=l42 lab=gnd}
T {pair emitter wiring} 740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 400 0 0 {name=CKp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 1040 370 0 1 {name=l43 lab=c1p}
C {lab_pin.sym} 1040 430 0 1 {name=l44 lab=gnd}
T {cascode emitter wiring} 1000 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 1300 400 0 0 {name=RTn w=2.000u l=13.065u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 370 0 1 {name=l45 lab=inn}
C {lab_pin.sym} 1300 430 0 1 {name=l46 lab=vcc}
T {50 ohm termination to vcc} 1260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 0 600 0 0 {name=RBn w=2.000u l=3.015u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l47 lab=inn}
C {lab_pin.sym} 0 630 0 1 {name=l48 lab=befn}
T {EF1 base damping against the bump} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 600 0 0 {name=QEFn[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 570 0 1 {name=l49 lab=vcc}
C {lab_pin.sym} 240 600 0 0 {name=l50 lab=befn}
C {lab_pin.sym} 280 630 0 1 {name=l51 lab=efn}
C {lab_pin.sym} 280 600 0 1 {name=l52 lab=gnd}
T {EF1, 3 separate Nx=1 units, each drawing its own mismatch} 220 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 600 0 0 {name=RLSn w=8.000u l=2.810u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 570 0 1 {name=l53 lab=efn}
C {lab_pin.sym} 520 630 0 1 {name=l54 lab=b1n}
T {0.3 V level shift at 3 mA, wide to cut its mismatch} 480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 780 600 0 0 {name=CLSn model=cap_cmim w=14.142u l=14.142u m=1 spiceprefix=X}
C {lab_pin.sym} 780 570 0 1 {name=l55 lab=efn}
C {lab_pin.sym} 780 630 0 1 {name=l56 lab=b1n}
T {bypasses the level shift above 5 GHz} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 600 0 0 {name=RCn w=4.000u l=4.353u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 570 0 1 {name=l57 lab=b1n}
C {lab_pin.sym} 1040 630 0 1 {name=l58 lab=scn}
T {absorbs 0.9 V of the EF1 sink drop, 4 um for density} 1000 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 600 0 0 {name=QSEFn[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 570 0 1 {name=l59 lab=scn}
C {lab_pin.sym} 1280 600 0 0 {name=l60 lab=vbn}
C {lab_pin.sym} 1320 630 0 1 {name=l61 lab=eSEFn}
C {lab_pin.sym} 1320 600 0 1 {name=l62 lab=gnd}
T {EF1 sink, 3 Nx=1 units, its mismatch lands 1:1 on the level shift} 1260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 800 0 0 {name=RSEFn w=8.000u l=2.810u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 770 0 1 {name=l63 lab=eSEFn}
C {lab_pin.sym} 0 830 0 1 {name=l64 lab=gnd}
T {100 ohm, 0.3 V at 3 mA, wide to cut its mismatch} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 800 0 0 {name=QPn[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 770 0 1 {name=l65 lab=c1n}
C {lab_pin.sym} 240 800 0 0 {name=l66 lab=b1n}
C {lab_pin.sym} 280 830 0 1 {name=l67 lab=e1n}
C {lab_pin.sym} 280 800 0 1 {name=l68 lab=gnd}
T {input pair, 3 Nx=1 units for a lower offset} 220 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 800 0 0 {name=QSTn[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 770 0 1 {name=l69 lab=e1n}
C {lab_pin.sym} 500 800 0 0 {name=l70 lab=vbn}
C {lab_pin.sym} 540 830 0 1 {name=l71 lab=eSTn}
C {lab_pin.sym} 540 800 0 1 {name=l72 lab=gnd}
T {pair tail, 3 mA from vbn, 3 Nx=1 units} 480 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 800 0 0 {name=RSTn w=4.000u l=1.271u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 770 0 1 {name=l73 lab=eSTn}
C {lab_pin.sym} 780 830 0 1 {name=l74 lab=gnd}
T {100 ohm, 0.3 V at 3 mA} 740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 800 0 0 {name=QCn model=npn13G2 spiceprefix=X Nx=3}
C {lab_pin.sym} 1060 770 0 1 {name=l75 lab=s1n}
C {lab_pin.sym} 1020 800 0 0 {name=l76 lab=vcas1}
C {lab_pin.sym} 1060 830 0 1 {name=l77 lab=c1n}
C {lab_pin.sym} 1060 800 0 1 {name=l78 lab=gnd}
T {cascode keeps the pair under 1 V} 1000 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=RLn w=4.000u l=0.501u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 770 0 1 {name=l79 lab=s1n}
C {lab_pin.sym} 1300 830 0 1 {name=l80 lab=cm}
T {0.15 V per side, pole near 90 GHz} 1260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 1000 0 0 {name=CWn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l81 lab=s1n}
C {lab_pin.sym} 0 1030 0 1 {name=l82 lab=gnd}
T {s1 wiring} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 1000 0 0 {name=CBn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 970 0 1 {name=l83 lab=b1n}
C {lab_pin.sym} 260 1030 0 1 {name=l84 lab=gnd}
T {b1 wiring} 220 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 1000 0 0 {name=CEn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=e1n}
C {lab_pin.sym} 520 1030 0 1 {name=l86 lab=gnd}
T {pair emitter wiring} 480 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 1000 0 0 {name=CKn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 970 0 1 {name=l87 lab=c1n}
C {lab_pin.sym} 780 1030 0 1 {name=l88 lab=gnd}
T {cascode emitter wiring} 740 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 1000 0 0 {name=RE w=8.000u l=0.562u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 970 0 1 {name=l89 lab=e1p}
C {lab_pin.sym} 1040 1030 0 1 {name=l90 lab=e1n}
T {sets +4 dB with the HBT emitter resistance} 1000 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 1000 0 0 {name=RCM w=8.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 970 0 1 {name=l91 lab=cm}
C {lab_pin.sym} 1300 1030 0 1 {name=l92 lab=vcc}
T {0.15 V common, holds s1 in limiting} 1260 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1200 0 0 {name=CCAS model=cap_cmim w=12.910u l=12.910u m=1 spiceprefix=X}
C {lab_pin.sym} 0 1170 0 1 {name=l93 lab=vcas1}
C {lab_pin.sym} 0 1230 0 1 {name=l94 lab=vcc}
T {cascode base bypass at the devices} -40 1250 0 0 0.2 0.2 {}
