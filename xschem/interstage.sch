v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -200 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} -300 -180 0 0 {name=p_gnd lab=gnd}
C {ipin.sym} -300 -160 0 0 {name=p_s1p lab=s1p}
C {ipin.sym} -300 -140 0 0 {name=p_s1n lab=s1n}
C {opin.sym} -300 -120 0 0 {name=p_s2p lab=s2p}
C {opin.sym} -300 -100 0 0 {name=p_s2n lab=s2n}
C {ipin.sym} -300 -80 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -300 -60 0 0 {name=p_vcas2 lab=vcas2}
C {sg13g2_pr/rsil.sym} 0 0 0 0 {name=RBp w=2.000u l=1.579u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 1 {name=l1 lab=s1p}
C {lab_pin.sym} 0 30 0 1 {name=l2 lab=befp}
T {EF2 base damping} -40 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 0 0 0 {name=QEFp[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 -30 0 1 {name=l3 lab=cef}
C {lab_pin.sym} 240 0 0 0 {name=l4 lab=befp}
C {lab_pin.sym} 280 30 0 1 {name=l5 lab=b2p}
C {lab_pin.sym} 280 0 0 1 {name=l6 lab=gnd}
T {EF2, 4 separate Nx=1 units, each drawing its own mismatch} 220 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 520 0 0 0 {name=RCp w=5.000u l=4.062u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 -30 0 1 {name=l7 lab=b2p}
C {lab_pin.sym} 520 30 0 1 {name=l8 lab=scp}
T {absorbs 0.9 V of the EF2 sink drop, 5 um for density} 480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 0 0 0 {name=QSEFp[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 -30 0 1 {name=l9 lab=scp}
C {lab_pin.sym} 760 0 0 0 {name=l10 lab=vbn}
C {lab_pin.sym} 800 30 0 1 {name=l11 lab=eSEFp}
C {lab_pin.sym} 800 0 0 1 {name=l12 lab=gnd}
T {EF2 sink, 4 mA from vbn, 4 Nx=1 units} 740 50 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 0 0 0 {name=RSEFp w=5.000u l=1.175u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 -30 0 1 {name=l13 lab=eSEFp}
C {lab_pin.sym} 1040 30 0 1 {name=l14 lab=gnd}
T {75 ohm, 0.3 V at 4 mA, 5 um for density} 1000 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 0 0 0 {name=QPp[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 -30 0 1 {name=l15 lab=c2p}
C {lab_pin.sym} 1280 0 0 0 {name=l16 lab=b2p}
C {lab_pin.sym} 1320 30 0 1 {name=l17 lab=e2p}
C {lab_pin.sym} 1320 0 0 1 {name=l18 lab=gnd}
T {interstage pair, 6 Nx=1 units for a lower offset} 1260 50 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 0 200 0 0 {name=QSTp[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 20 170 0 1 {name=l19 lab=e2p}
C {lab_pin.sym} -20 200 0 0 {name=l20 lab=vbn}
C {lab_pin.sym} 20 230 0 1 {name=l21 lab=eSTp}
C {lab_pin.sym} 20 200 0 1 {name=l22 lab=gnd}
T {pair tail, 6 mA from vbn, 6 Nx=1 units} -40 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 200 0 0 {name=RSTp w=8.000u l=1.271u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 170 0 1 {name=l23 lab=eSTp}
C {lab_pin.sym} 260 230 0 1 {name=l24 lab=gnd}
T {50 ohm, 0.3 V at 6 mA, 8 um for density} 220 250 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 200 0 0 {name=QCp model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 540 170 0 1 {name=l25 lab=s2p}
C {lab_pin.sym} 500 200 0 0 {name=l26 lab=vcas2}
C {lab_pin.sym} 540 230 0 1 {name=l27 lab=c2p}
C {lab_pin.sym} 540 200 0 1 {name=l28 lab=gnd}
T {cascode, pair Vce 0.85 V} 480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 200 0 0 {name=RLp w=8.000u l=1.015u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 170 0 1 {name=l29 lab=s2p}
C {lab_pin.sym} 780 230 0 1 {name=l30 lab=cm}
T {0.25 V per side, low-ohmic load, 8 um for density} 740 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1040 200 0 0 {name=CWp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1040 170 0 1 {name=l31 lab=s2p}
C {lab_pin.sym} 1040 230 0 1 {name=l32 lab=gnd}
T {s2 wiring} 1000 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 1300 200 0 0 {name=CBp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1300 170 0 1 {name=l33 lab=b2p}
C {lab_pin.sym} 1300 230 0 1 {name=l34 lab=gnd}
T {b2 wiring} 1260 250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 400 0 0 {name=CEp model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 0 370 0 1 {name=l35 lab=e2p}
C {lab_pin.sym} 0 430 0 1 {name=l36 lab=gnd}
T {pair emitter wiring} -40 450 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 400 0 0 {name=CKp model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 260 370 0 1 {name=l37 lab=c2p}
C {lab_pin.sym} 260 430 0 1 {name=l38 lab=gnd}
T {cascode emitter wiring} 220 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} 520 400 0 0 {name=RBn w=2.000u l=1.579u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 520 370 0 1 {name=l39 lab=s1n}
C {lab_pin.sym} 520 430 0 1 {name=l40 lab=befn}
T {EF2 base damping} 480 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 780 400 0 0 {name=QEFn[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 800 370 0 1 {name=l41 lab=cef}
C {lab_pin.sym} 760 400 0 0 {name=l42 lab=befn}
C {lab_pin.sym} 800 430 0 1 {name=l43 lab=b2n}
C {lab_pin.sym} 800 400 0 1 {name=l44 lab=gnd}
T {EF2, 4 separate Nx=1 units, each drawing its own mismatch} 740 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 400 0 0 {name=RCn w=5.000u l=4.062u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 370 0 1 {name=l45 lab=b2n}
C {lab_pin.sym} 1040 430 0 1 {name=l46 lab=scn}
T {absorbs 0.9 V of the EF2 sink drop, 5 um for density} 1000 450 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1300 400 0 0 {name=QSEFn[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 1320 370 0 1 {name=l47 lab=scn}
C {lab_pin.sym} 1280 400 0 0 {name=l48 lab=vbn}
C {lab_pin.sym} 1320 430 0 1 {name=l49 lab=eSEFn}
C {lab_pin.sym} 1320 400 0 1 {name=l50 lab=gnd}
T {EF2 sink, 4 mA from vbn, 4 Nx=1 units} 1260 450 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 600 0 0 {name=RSEFn w=5.000u l=1.175u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 570 0 1 {name=l51 lab=eSEFn}
C {lab_pin.sym} 0 630 0 1 {name=l52 lab=gnd}
T {75 ohm, 0.3 V at 4 mA, 5 um for density} -40 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 260 600 0 0 {name=QPn[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 280 570 0 1 {name=l53 lab=c2n}
C {lab_pin.sym} 240 600 0 0 {name=l54 lab=b2n}
C {lab_pin.sym} 280 630 0 1 {name=l55 lab=e2n}
C {lab_pin.sym} 280 600 0 1 {name=l56 lab=gnd}
T {interstage pair, 6 Nx=1 units for a lower offset} 220 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 520 600 0 0 {name=QSTn[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {lab_pin.sym} 540 570 0 1 {name=l57 lab=e2n}
C {lab_pin.sym} 500 600 0 0 {name=l58 lab=vbn}
C {lab_pin.sym} 540 630 0 1 {name=l59 lab=eSTn}
C {lab_pin.sym} 540 600 0 1 {name=l60 lab=gnd}
T {pair tail, 6 mA from vbn, 6 Nx=1 units} 480 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 780 600 0 0 {name=RSTn w=8.000u l=1.271u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 780 570 0 1 {name=l61 lab=eSTn}
C {lab_pin.sym} 780 630 0 1 {name=l62 lab=gnd}
T {50 ohm, 0.3 V at 6 mA, 8 um for density} 740 650 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} 1040 600 0 0 {name=QCn model=npn13G2 spiceprefix=X Nx=6}
C {lab_pin.sym} 1060 570 0 1 {name=l63 lab=s2n}
C {lab_pin.sym} 1020 600 0 0 {name=l64 lab=vcas2}
C {lab_pin.sym} 1060 630 0 1 {name=l65 lab=c2n}
C {lab_pin.sym} 1060 600 0 1 {name=l66 lab=gnd}
T {cascode, pair Vce 0.85 V} 1000 650 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 600 0 0 {name=RLn w=8.000u l=1.015u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 570 0 1 {name=l67 lab=s2n}
C {lab_pin.sym} 1300 630 0 1 {name=l68 lab=cm}
T {0.25 V per side, low-ohmic load, 8 um for density} 1260 650 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 0 800 0 0 {name=CWn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 0 770 0 1 {name=l69 lab=s2n}
C {lab_pin.sym} 0 830 0 1 {name=l70 lab=gnd}
T {s2 wiring} -40 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 260 800 0 0 {name=CBn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 260 770 0 1 {name=l71 lab=b2n}
C {lab_pin.sym} 260 830 0 1 {name=l72 lab=gnd}
T {b2 wiring} 220 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 520 800 0 0 {name=CEn model=cparasitic C=3f spiceprefix=X}
C {lab_pin.sym} 520 770 0 1 {name=l73 lab=e2n}
C {lab_pin.sym} 520 830 0 1 {name=l74 lab=gnd}
T {pair emitter wiring} 480 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 780 800 0 0 {name=CKn model=cparasitic C=2f spiceprefix=X}
C {lab_pin.sym} 780 770 0 1 {name=l75 lab=c2n}
C {lab_pin.sym} 780 830 0 1 {name=l76 lab=gnd}
T {cascode emitter wiring} 740 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1040 800 0 0 {name=RE w=8.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1040 770 0 1 {name=l77 lab=e2p}
C {lab_pin.sym} 1040 830 0 1 {name=l78 lab=e2n}
T {sets +5 dB with the HBT emitter resistance} 1000 850 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1300 800 0 0 {name=RCE w=12.000u l=0.885u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1300 770 0 1 {name=l79 lab=cef}
C {lab_pin.sym} 1300 830 0 1 {name=l80 lab=vcc}
T {drops 0.2 V so EF2 stays under 1.5 V in limiting} 1260 850 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 1000 0 0 {name=CCE model=cap_cmim w=25.820u l=25.820u m=1 spiceprefix=X}
C {lab_pin.sym} 0 970 0 1 {name=l81 lab=cef}
C {lab_pin.sym} 0 1030 0 1 {name=l82 lab=gnd}
T {decouples the EF2 collectors} -40 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 260 1000 0 0 {name=RCM w=16.000u l=1.011u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 970 0 1 {name=l83 lab=cm}
C {lab_pin.sym} 260 1030 0 1 {name=l84 lab=vcc}
T {0.25 V common, holds s2 in limiting, 16 um for density} 220 1050 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 520 1000 0 0 {name=CCAS model=cap_cmim w=12.910u l=12.910u m=1 spiceprefix=X}
C {lab_pin.sym} 520 970 0 1 {name=l85 lab=vcas2}
C {lab_pin.sym} 520 1030 0 1 {name=l86 lab=vcc}
T {cascode base bypass at the devices} 480 1050 0 0 0.2 0.2 {}
