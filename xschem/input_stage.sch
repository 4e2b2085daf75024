v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -900 -400 0 0 {name=p_vcc lab=vcc}
C {iopin.sym} -900 500 0 0 {name=p_gnd lab=gnd}
C {ipin.sym} -900 -100 0 0 {name=p_inp lab=inp}
C {ipin.sym} 900 -100 0 1 {name=p_inn lab=inn}
C {opin.sym} -250 -50 0 1 {name=p_s1p lab=s1p}
C {opin.sym} 250 -50 0 0 {name=p_s1n lab=s1n}
C {ipin.sym} -900 400 0 0 {name=p_vbn lab=vbn}
C {ipin.sym} -900 440 0 0 {name=p_vcas1 lab=vcas1}
N -900 -400 900 -400 {}
N -900 500 900 500 {}
N 0 -220 0 -160 {}
N 0 -280 0 -400 {}
N 180 -360 180 -400 {}
C {sg13g2_pr/rsil.sym} -820 -250 2 0 {name=RTp w=2.000u l=13.065u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {50 ohm termination to vcc} -120 -270 0 0 0.2 0.2 {}
C {sg13g2_pr/rsil.sym} -760 -100 1 0 {name=RBp w=2.000u l=3.015u model=rsil body=gnd spiceprefix=X b=0 m=1}
T {EF1 base damping\nagainst the bump} -800 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -680 -100 0 0 {name=QEFp[5:0] model=npn13G2 spiceprefix=X Nx=1}
T {EF1, 6 mA in 6 separate\nNx=1 units, each with\nits own mismatch} -640 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -660 0 0 0 {name=RLSp w=32.000u l=5.880u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.3 V level shift at 6 mA,\n32 um wide against mismatch} -860 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -580 0 0 0 {name=CLSp model=cap_cmim w=14.142u l=14.142u m=1 spiceprefix=X}
T {bypasses the level\nshift above 5 GHz} -560 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -660 120 0 0 {name=RCp w=8.000u l=4.353u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {absorbs 0.9 V of the sink\ndrop, 8 um for density} -860 100 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -680 200 0 0 {name=QSEFp[11:0] model=npn13G2 spiceprefix=X Nx=1}
T {EF1 sink, 12 Nx=1 units: its\nmismatch lands 1:1 on RLS} -880 240 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -660 300 0 0 {name=RSEFp w=32.000u l=5.880u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {50 ohm, 0.3 V at 6 mA,\nwide against mismatch} -860 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -500 170 0 0 {name=CBp model=cparasitic C=10f spiceprefix=X}
T {b1 wiring} -560 230 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 100 0 0 {name=QPp[8:0] model=npn13G2 spiceprefix=X Nx=1}
T {input pair, 3 mA in 9 Nx=1\nunits, area against self-\nheating and offset} -470 60 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 0 0 0 {name=QCp model=npn13G2 spiceprefix=X Nx=3}
T {cascode holds the\npair at 0.75 V} -520 -30 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 -100 0 0 {name=RLp w=16.000u l=2.815u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.15 V per side, long\nagainst mismatch} -520 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/npn13G2.sym} -400 200 0 0 {name=QSTp[2:0] model=npn13G2 spiceprefix=X Nx=1}
T {pair tail, 3 mA from\nvbn, 3 Nx=1 units} -470 250 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -380 300 0 0 {name=RSTp w=4.000u l=1.271u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {100 ohm, 0.3 V at 3 mA} -470 350 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -320 100 0 0 {name=CKp model=cparasitic C=5f spiceprefix=X}
T {cascode emitter\nwiring} -310 80 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 190 0 0 {name=CEp model=cparasitic C=7f spiceprefix=X}
T {pair emitter\nwiring} -290 200 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} -300 -20 0 0 {name=CWp model=cparasitic C=5f spiceprefix=X}
T {s1 wiring} -290 -20 0 0 0.2 0.2 {}
N -900 -100 -820 -100 {}
N -820 -220 -820 -100 {}
N -820 -100 -790 -100 {}
N -820 -280 -820 -400 {}
N -730 -100 -700 -100 {lab=befp}
C {lab_wire.sym} -715 -100 0 0 {name=l1 sig_type=std_logic lab=befp}
N -660 -130 -660 -400 {}
N -660 -70 -660 -50 {lab=efp}
C {lab_wire.sym} -660 -60 0 0 {name=l2 sig_type=std_logic lab=efp}
N -660 -50 -660 -30 {}
N -660 -50 -580 -50 {}
N -580 -50 -580 -30 {}
N -660 30 -660 50 {}
N -580 30 -580 50 {}
N -660 50 -580 50 {}
N -580 50 -500 50 {lab=b1p}
C {lab_wire.sym} -540 50 0 0 {name=l3 sig_type=std_logic lab=b1p}
N -660 50 -660 90 {}
N -500 50 -500 100 {}
N -500 100 -420 100 {}
N -500 100 -500 140 {}
N -500 200 -500 500 {}
N -660 150 -660 170 {lab=scp}
C {lab_wire.sym} -660 160 0 0 {name=l4 sig_type=std_logic lab=scp}
N -660 230 -660 270 {lab=eSEFp}
C {lab_wire.sym} -660 250 0 0 {name=l5 sig_type=std_logic lab=eSEFp}
N -660 330 -660 500 {}
N -380 30 -380 50 {}
N -380 50 -380 70 {}
N -380 50 -320 50 {lab=c1p}
C {lab_wire.sym} -350 50 0 0 {name=l6 sig_type=std_logic lab=c1p}
N -320 50 -320 70 {}
N -380 -70 -380 -50 {}
N -380 -50 -380 -30 {}
N -380 -50 -300 -50 {}
N -300 -50 -250 -50 {}
N -380 -130 -380 -160 {}
N -380 -160 0 -160 {lab=cm}
C {lab_wire.sym} -190 -160 0 0 {name=l7 sig_type=std_logic lab=cm}
N -380 130 -380 150 {}
N -380 150 -380 170 {}
N -380 150 -300 150 {lab=e1p}
C {lab_wire.sym} -340 150 0 0 {name=l8 sig_type=std_logic lab=e1p}
N -300 150 -60 150 {}
N -60 150 -30 150 {}
N -60 150 -60 230 {}
N -60 230 -30 230 {}
N -300 150 -300 160 {}
N -380 230 -380 270 {lab=eSTp}
C {lab_wire.sym} -380 250 0 0 {name=l9 sig_type=std_logic lab=eSTp}
N -380 330 -380 500 {}
C {lab_pin.sym} -660 -100 0 0 {name=l10 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -700 200 0 0 {name=l11 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -660 200 0 0 {name=l12 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -320 130 0 0 {name=l13 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -420 0 0 0 {name=l14 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} -380 0 0 0 {name=l15 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -380 100 0 0 {name=l16 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -300 10 0 0 {name=l17 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -300 220 0 0 {name=l18 sig_type=std_logic lab=gnd}
C {lab_pin.sym} -420 200 0 0 {name=l19 sig_type=std_logic lab=vbn}
C {lab_pin.sym} -380 200 0 0 {name=l20 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rsil.sym} 820 -250 2 1 {name=RTn w=2.000u l=13.065u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/rsil.sym} 760 -100 1 1 {name=RBn w=2.000u l=3.015u model=rsil body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 680 -100 0 1 {name=QEFn[5:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 660 0 0 1 {name=RLSn w=32.000u l=5.880u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cmim.sym} 580 0 0 1 {name=CLSn model=cap_cmim w=14.142u l=14.142u m=1 spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 120 0 1 {name=RCn w=8.000u l=4.353u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 680 200 0 1 {name=QSEFn[11:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 660 300 0 1 {name=RSEFn w=32.000u l=5.880u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 500 170 0 1 {name=CBn model=cparasitic C=10f spiceprefix=X}
C {sg13g2_pr/npn13G2.sym} 400 100 0 1 {name=QPn[8:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/npn13G2.sym} 400 0 0 1 {name=QCn model=npn13G2 spiceprefix=X Nx=3}
C {sg13g2_pr/rppd.sym} 380 -100 0 1 {name=RLn w=16.000u l=2.815u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/npn13G2.sym} 400 200 0 1 {name=QSTn[2:0] model=npn13G2 spiceprefix=X Nx=1}
C {sg13g2_pr/rppd.sym} 380 300 0 1 {name=RSTn w=4.000u l=1.271u model=rppd body=gnd spiceprefix=X b=0 m=1}
C {sg13g2_pr/cap_cpara.sym} 320 100 0 1 {name=CKn model=cparasitic C=5f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 190 0 1 {name=CEn model=cparasitic C=7f spiceprefix=X}
C {sg13g2_pr/cap_cpara.sym} 300 -20 0 1 {name=CWn model=cparasitic C=5f spiceprefix=X}
N 900 -100 820 -100 {}
N 820 -220 820 -100 {}
N 820 -100 790 -100 {}
N 820 -280 820 -400 {}
N 730 -100 700 -100 {lab=befn}
C {lab_wire.sym} 715 -100 0 0 {name=l21 sig_type=std_logic lab=befn}
N 660 -130 660 -400 {}
N 660 -70 660 -50 {lab=efn}
C {lab_wire.sym} 660 -60 0 0 {name=l22 sig_type=std_logic lab=efn}
N 660 -50 660 -30 {}
N 660 -50 580 -50 {}
N 580 -50 580 -30 {}
N 660 30 660 50 {}
N 580 30 580 50 {}
N 660 50 580 50 {}
N 580 50 500 50 {lab=b1n}
C {lab_wire.sym} 540 50 0 0 {name=l23 sig_type=std_logic lab=b1n}
N 660 50 660 90 {}
N 500 50 500 100 {}
N 500 100 420 100 {}
N 500 100 500 140 {}
N 500 200 500 500 {}
N 660 150 660 170 {lab=scn}
C {lab_wire.sym} 660 160 0 0 {name=l24 sig_type=std_logic lab=scn}
N 660 230 660 270 {lab=eSEFn}
C {lab_wire.sym} 660 250 0 0 {name=l25 sig_type=std_logic lab=eSEFn}
N 660 330 660 500 {}
N 380 30 380 50 {}
N 380 50 380 70 {}
N 380 50 320 50 {lab=c1n}
C {lab_wire.sym} 350 50 0 0 {name=l26 sig_type=std_logic lab=c1n}
N 320 50 320 70 {}
N 380 -70 380 -50 {}
N 380 -50 380 -30 {}
N 380 -50 300 -50 {}
N 300 -50 250 -50 {}
N 380 -130 380 -160 {}
N 380 -160 0 -160 {lab=cm}
N 380 130 380 150 {}
N 380 150 380 170 {}
N 380 150 300 150 {lab=e1n}
C {lab_wire.sym} 340 150 0 0 {name=l27 sig_type=std_logic lab=e1n}
N 300 150 60 150 {}
N 60 150 30 150 {}
N 60 150 60 230 {}
N 60 230 30 230 {}
N 300 150 300 160 {}
N 380 230 380 270 {lab=eSTn}
C {lab_wire.sym} 380 250 0 0 {name=l28 sig_type=std_logic lab=eSTn}
N 380 330 380 500 {}
C {lab_pin.sym} 660 -100 0 1 {name=l29 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 700 200 0 1 {name=l30 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 660 200 0 1 {name=l31 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 320 130 0 1 {name=l32 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 0 0 1 {name=l33 sig_type=std_logic lab=vcas1}
C {lab_pin.sym} 380 0 0 1 {name=l34 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 380 100 0 1 {name=l35 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 300 10 0 1 {name=l36 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 300 220 0 1 {name=l37 sig_type=std_logic lab=gnd}
C {lab_pin.sym} 420 200 0 1 {name=l38 sig_type=std_logic lab=vbn}
C {lab_pin.sym} 380 200 0 1 {name=l39 sig_type=std_logic lab=gnd}
C {sg13g2_pr/rppd.sym} 0 150 1 0 {name=RE w=8.000u l=1.300u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {sets +3 dB with the HBT emitter\nresistance, and holds the thermal\nshare of the pair near 1 %} -60 170 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 0 230 1 0 {name=CRE model=cap_cmim w=7.000u l=7.000u m=1 spiceprefix=X}
T {RC degeneration,\nzero near 40 GHz} -60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -250 0 0 {name=RCM w=8.000u l=0.500u model=rppd body=gnd spiceprefix=X b=0 m=1}
T {0.15 V common, holds s1\nbelow vcc - 0.15 V in limiting} 20 -260 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 180 -330 2 0 {name=CCAS model=cap_cmim w=12.910u l=12.910u m=1 spiceprefix=X}
T {cascode base bypass\nat the devices} 200 -350 0 0 0.2 0.2 {}
C {lab_pin.sym} 180 -300 0 1 {name=l40 sig_type=std_logic lab=vcas1}
T {n half mirrors the p half} 420 420 0 0 0.2 0.2 {}
