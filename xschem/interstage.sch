v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} -900 500 0 0 {name=p_gnd lab=gnd}
C {ipin.sym} -900 -100 0 0 {name=p_s1p lab=s1p}
C {ipin.sym} 900 -100 0 1 {name=p_s1n lab=s1n}
C {opin.sym} -250 -50 0 1 {name=p_s2p lab=s2p}
C {opin.sym} 250 -50 0 0 {name=p_s2n lab=s2n}
C {ipin.sym} -900 400 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -900 440 0 0 {name=p_vcas2 lab=vcas2}
N -900 -400 900 -400 {}
N -900 500 900 500 {}
N 0 -400 0 -380 {}
N 0 -320 0 -300 {}
N 0 -300 0 -280 {}
N -200 -200 -200 -160 {}
N -200 -260 -200 -400 {}
N 240 -380 240 -400 {}
C {sg13g2_pr/rsil.sym} -840 -100 1 0 {name=RBp w=2.000u l=1.579u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {EF2 base damping} -880 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -700 -100 0 0 {name=QEFp[3:0] model=npn13G2 spiceprefix=X Nx=1}
T {EF2, 6 mA in 4 separate Nx=1\nunits: 1.5 mA a unit, whose own\nheating offsets part of the pair's} -660 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -680 0 0 0 {name=RCp w=7.500u l=4.062u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {absorbs 0.9 V of the sink\ndrop, 7.5 um for density} -880 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -700 200 0 0 {name=QSEFp[5:0] model=npn13G2 spiceprefix=X Nx=1}
T {EF2 sink, 6 mA from vbn,\n6 Nx=1 units} -900 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -680 300 0 0 {name=RSEFp w=7.500u l=1.175u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 ohm, 0.3 V at 6 mA,\n7.5 um for density} -880 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 170 0 0 {name=CBp model=cparasitic C=9f spiceprefix=X}
T {b2 wiring} -560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 100 0 0 {name=QPp[17:0] model=npn13G2 spiceprefix=X Nx=1}
T {interstage pair, 6 mA in\n18 Nx=1 units, area\nagainst self-heating} -480 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 0 0 0 {name=QCp model=npn13G2 spiceprefix=X Nx=6}
T {cascode, pair\nVce 0.7 V} -490 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 -100 0 0 {name=RLp w=8.000u l=1.015u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.25 V per side, low-ohmic\nload, 8 um for density} -600 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 200 0 0 {name=QSTp[5:0] model=npn13G2 spiceprefix=X Nx=1}
T {pair tail, 6 mA from\nvbn, 6 Nx=1 units} -480 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 300 0 0 {name=RSTp w=8.000u l=1.271u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 ohm, 0.3 V at 6 mA,\n8 um for density} -480 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -320 100 0 0 {name=CKp model=cparasitic C=5f spiceprefix=X}
T {cascode emitter\nwiring} -310 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 190 0 0 {name=CEp model=cparasitic C=7f spiceprefix=X}
T {pair emitter\nwiring} -290 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -20 0 0 {name=CWp model=cparasitic C=5f spiceprefix=X}
T {s2 wiring} -290 -20 0 0 0.2 0.2 {}
N -900 -100 -870 -100 {}
N -810 -100 -720 -100 {lab=befp}
C {lab_wire.sym} -765 -100 0 0 {name=l1 sig_type=std_logic lab=befp}
N -680 -130 -680 -300 {}
N -680 -300 0 -300 {lab=cef}
C {lab_wire.sym} -340 -300 0 0 {name=l2 sig_type=std_logic lab=cef}
N -680 -70 -680 -50 {}
N -680 -50 -680 -30 {}
N -680 -50 -500 -50 {lab=b2p}
C {lab_wire.sym} -590 -50 0 0 {name=l3 sig_type=std_logic lab=b2p}
N -500 -50 -500 100 {}
N -500 100 -420 100 {}
N -500 100 -500 140 {}
N -500 200 -500 500 {}
N -680 30 -680 170 {lab=scp}
C {lab_wire.sym} -680 100 0 0 {name=l4 sig_type=std_logic lab=scp}
N -680 230 -680 270 {lab=eSEFp}
C {lab_wire.sym} -680 250 0 0 {name=l5 sig_type=std_logic lab=eSEFp}
N -680 330 -680 500 {}
N -380 30 -380 50 {}
N -380 50 -380 70 {}
N -380 50 -320 50 {lab=c2p}
C {lab_wire.sym} -350 50 0 0 {name=l6 sig_type=std_logic lab=c2p}
N -320 50 -320 70 {}
N -380 -70 -380 -50 {}
N -380 -50 -380 -30 {}
N -380 -50 -300 -50 {}
N -300 -50 -250 -50 {}
N -380 -130 -380 -160 {}
N -380 -160 -200 -160 {lab=cm}
C {lab_wire.sym} -290 -160 0 0 {name=l7 sig_type=std_logic lab=cm}
N -200 -160 0 -160 {}
N -380 130 -380 150 {}
N -380 150 -380 170 {}
N -380 150 -300 150 {lab=e2p}
C {lab_wire.sym} -340 150 0 0 {name=l8 sig_type=std_logic lab=e2p}
N -300 150 -60 150 {}
N -60 150 -30 150 {}
N -60 150 -60 230 {}
N -60 230 -30 230 {}
N -300 150 -300 160 {}
N -380 230 -380 270 {lab=eSTp}
C {lab_wire.sym} -380 250 0 0 {name=l9 sig_type=std_logic lab=eSTp}
N -380 330 -380 500 {}
C {lab_pin.sym} -680 -100 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -720 200 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -680 200 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -320 130 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -420 0 0 0 {name=l14 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} -380 0 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -380 100 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -300 10 0 0 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -300 220 0 0 {name=l18 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -420 200 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -380 200 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 840 -100 1 1 {name=RBn w=2.000u l=1.579u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 700 -100 0 1 {name=QEFn[3:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 680 0 0 1 {name=RCn w=7.500u l=4.062u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 700 200 0 1 {name=QSEFn[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 680 300 0 1 {name=RSEFn w=7.500u l=1.175u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 500 170 0 1 {name=CBn model=cparasitic C=9f spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 400 100 0 1 {name=QPn[17:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 0 0 1 {name=QCn model=npn13G2 spiceprefix=X Nx=6}
C {sg13g2_pr/rppd.sym} 380 -100 0 1 {name=RLn w=8.000u l=1.015u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 400 200 0 1 {name=QSTn[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 380 300 0 1 {name=RSTn w=8.000u l=1.271u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 320 100 0 1 {name=CKn model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 190 0 1 {name=CEn model=cparasitic C=7f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 -20 0 1 {name=CWn model=cparasitic C=5f spiceprefix=X}
N 900 -100 870 -100 {}
N 810 -100 720 -100 {lab=befn}
C {lab_wire.sym} 765 -100 0 0 {name=l21 sig_type=std_logic lab=befn}
N 680 -130 680 -300 {}
N 680 -300 0 -300 {lab=cef}
N 680 -70 680 -50 {}
N 680 -50 680 -30 {}
N 680 -50 500 -50 {lab=b2n}
C {lab_wire.sym} 590 -50 0 0 {name=l22 sig_type=std_logic lab=b2n}
N 500 -50 500 100 {}
N 500 100 420 100 {}
N 500 100 500 140 {}
N 500 200 500 500 {}
N 680 30 680 170 {lab=scn}
C {lab_wire.sym} 680 100 0 0 {name=l23 sig_type=std_logic lab=scn}
N 680 230 680 270 {lab=eSEFn}
C {lab_wire.sym} 680 250 0 0 {name=l24 sig_type=std_logic lab=eSEFn}
N 680 330 680 500 {}
N 380 30 380 50 {}
N 380 50 380 70 {}
N 380 50 320 50 {lab=c2n}
C {lab_wire.sym} 350 50 0 0 {name=l25 sig_type=std_logic lab=c2n}
N 320 50 320 70 {}
N 380 -70 380 -50 {}
N 380 -50 380 -30 {}
N 380 -50 300 -50 {}
N 300 -50 250 -50 {}
N 380 -130 380 -160 {}
N 380 -160 200 -160 {lab=cm}
N 200 -160 0 -160 {}
N 380 130 380 150 {}
N 380 150 380 170 {}
N 380 150 300 150 {lab=e2n}
C {lab_wire.sym} 340 150 0 0 {name=l26 sig_type=std_logic lab=e2n}
N 300 150 60 150 {}
N 60 150 30 150 {}
N 60 150 60 230 {}
N 60 230 30 230 {}
N 300 150 300 160 {}
N 380 230 380 270 {lab=eSTn}
C {lab_wire.sym} 380 250 0 0 {name=l27 sig_type=std_logic lab=eSTn}
N 380 330 380 500 {}
C {lab_pin.sym} 680 -100 0 1 {name=l28 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 720 200 0 1 {name=l29 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 680 200 0 1 {name=l30 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 130 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 0 0 1 {name=l32 sig_type=std_logic lab=vcas2}
C {lab_pin.sym} 380 0 0 1 {name=l33 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 100 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 300 10 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 300 220 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 200 0 1 {name=l37 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 200 0 1 {name=l38 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 150 1 0 {name=RE w=8.000u l=0.700u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {sets +5 dB with the HBT emitter\nresistance, 18 units hold the\nthermal share near 1 %} -60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 230 1 0 {name=CRE model=cap_cmim w=5.000u l=5.000u m=1 spiceprefix=X}
T {RC degeneration,\nzero near 50 GHz} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -350 0 0 {name=RCE w=12.000u l=0.885u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {drops 0.2 V so EF2 stays\nunder 1.5 V in limiting} 20 -370 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 -250 0 0 {name=CCE model=cap_cmim w=25.820u l=25.820u m=1 spiceprefix=X}
T {decouples the EF2\ncollectors} 20 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -200 -230 0 0 {name=RCM w=16.000u l=1.011u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.25 V common, holds s2 in\nlimiting, 16 um for density} -190 -250 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 240 -350 2 0 {name=CCAS model=cap_cmim w=12.910u l=12.910u m=1 spiceprefix=X}
T {cascode base bypass\nat the devices} 260 -370 0 0 0.2 0.2 {}
C {lab_pin.sym} 0 -220 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 240 -320 0 1 {name=l40 sig_type=std_logic lab=vcas2}
T {n half mirrors the p half} 420 420 0 0 0.2 0.2 {}
