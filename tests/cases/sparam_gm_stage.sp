gm stage with known mixed-mode S-parameters
* ------------------------------------------------------------------------------
* sparam_gm_stage.sp   kit-free four-port with known S-parameters
* ------------------------------------------------------------------------------

* A differential transconductor of 0.1 S into 50 ohm per side, with 150 ohm
* input shunts. The output capacitance puts one pole at 20 GHz in load,
* load_match, stab1, stab4, stab5 and supply, at 40 GHz in port_match, and at
* 25 GHz and 16.67 GHz (the load capacitance less and plus 20 %) in stab2 and
* stab3. The match networks run on their own grid from 0.1 to 14 GHz.

vinp  inp  0 dc 0 ac 1 portnum 1 z0 50
vinn  inn  0 dc 0 ac 1 portnum 2 z0 50
voutp outp 0 dc 0 ac 1 portnum 3 z0 50
voutn outn 0 dc 0 ac 1 portnum 4 z0 50

rinp  inp  0    150
rinn  inn  0    150
gm    outn outp inp inn 0.1
routp outp 0    50
routn outn 0    50
coutp outp 0    318.30989e-15
coutn outn 0    318.30989e-15

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
sp lin 1000 0.1e9 100e9 0
wrdata sparam_load.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 1000 0.1e9 100e9 0
wrdata sparam_stab1.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 1000 0.1e9 100e9 0
wrdata sparam_stab4.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 1000 0.1e9 100e9 0
wrdata sparam_stab5.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 1000 0.1e9 100e9 0
wrdata sparam_supply.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
sp lin 140 0.1e9 14e9 0
wrdata sparam_load_match.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alter coutp 159.15494e-15
alter coutn 159.15494e-15
sp lin 140 0.1e9 14e9 0
wrdata sparam_port_match.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alter coutp 254.64791e-15
alter coutn 254.64791e-15
sp lin 1000 0.1e9 100e9 0
wrdata sparam_stab2.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
alter coutp 381.97186e-15
alter coutn 381.97186e-15
sp lin 1000 0.1e9 100e9 0
wrdata sparam_stab3.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
.endc
.end
