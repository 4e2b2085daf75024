* det_read   detector and sequencer reading three swings
* ------------------------------------------------------------------------------
* det_read.sp   detector and sequencer reading three swings
* ------------------------------------------------------------------------------

.include spice/detector.spice
.include spice/swing_seq.spice

* sequencer image for the co-simulation
.model seq_logic d_cosim simulation="ivlng" delay=100e-12
+ sim_args=["$ROOT/build/rtl/swing_seq.vvp"]

* supplies and the vbd reference
vvcc    vcc      0 {vdd}
vcore   vdd_core 0 {vdd_core}
ivbd    vcc vbd 10u
xvbd    vbd vbd 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* output stand-in: 25 ohm per side at vcc - 0.5 V, 0.5, 1.0, then 0.5 Vppd
vamp    amp  0 pwl 0 0.125 290n 0.125 292n 0.25 540n 0.25 542n 0.125
bemfp   emfp 0 v = v(vcc) - 0.5 + v(amp) * sin(2 * pi * 250e6 * time)
bemfn   emfn 0 v = v(vcc) - 0.5 - v(amp) * sin(2 * pi * 250e6 * time)
rsp     emfp outp 25
rsn     emfn outn 25

* tester, as in the testmode bench
vclk    clk     0 pulse 0 {vdd_core} 4.975n 50p 50p 4.95n 10n
vrst    rst_n   0 pwl 0 0 3n 0 3.05n {vdd_core}
vtest   test_en 0 pwl 0 0 10n 0 10.05n {vdd_core}
vstart  start   0 pwl 0 0 51n 0 51.05n {vdd_core} 59n {vdd_core} 59.05n 0
+ 301n 0 301.05n {vdd_core} 309n {vdd_core} 309.05n 0
+ 551n 0 551.05n {vdd_core} 559n {vdd_core} 559.05n 0

* device
xtest   vdd_core vcc 0 test_en test_h test_hb level_up
xdet    vcc vdd_core 0 outp outn vbd test_hb code4 code3 code2 code1 code0 cmp_clk det_rst cmp
+ detector
xseq    vdd_core 0 clk rst_n test_en start cmp code4 code3 code2 code1 code0 done cmp_clk det_rst
+ swing_seq_cosim

.control
set num_threads=1
save v(xdet.det_pk) v(xdet.det_ref) v(done) v(code4) v(code3) v(code2) v(code1) v(code0)
+ v(vdd_core)
tran 100p 800n

let half = v(vdd_core)[0] / 2
let diff = v(xdet.det_pk) - v(xdet.det_ref)

* settled detector output before each done
meas tran law_1 avg diff from=250n to=285n
meas tran law_2 avg diff from=500n to=535n
meas tran law_3 avg diff from=750n to=785n

* codes 2 ns after each done edge
meas tran t_done_1 when v(done)=$&half rise=1
meas tran t_done_2 when v(done)=$&half rise=2
meas tran t_done_3 when v(done)=$&half rise=3
let t_1 = t_done_1 + 2n
let t_2 = t_done_2 + 2n
let t_3 = t_done_3 + 2n
meas tran c4_1 find v(code4) at=$&t_1
meas tran c3_1 find v(code3) at=$&t_1
meas tran c2_1 find v(code2) at=$&t_1
meas tran c1_1 find v(code1) at=$&t_1
meas tran c0_1 find v(code0) at=$&t_1
meas tran c4_2 find v(code4) at=$&t_2
meas tran c3_2 find v(code3) at=$&t_2
meas tran c2_2 find v(code2) at=$&t_2
meas tran c1_2 find v(code1) at=$&t_2
meas tran c0_2 find v(code0) at=$&t_2
meas tran c4_3 find v(code4) at=$&t_3
meas tran c3_3 find v(code3) at=$&t_3
meas tran c2_3 find v(code2) at=$&t_3
meas tran c1_3 find v(code1) at=$&t_3
meas tran c0_3 find v(code0) at=$&t_3
let code_1 = 16*(c4_1 gt half) + 8*(c3_1 gt half) + 4*(c2_1 gt half) + 2*(c1_1 gt half) + (c0_1 gt half)
let code_2 = 16*(c4_2 gt half) + 8*(c3_2 gt half) + 4*(c2_2 gt half) + 2*(c1_2 gt half) + (c0_2 gt half)
let code_3 = 16*(c4_3 gt half) + 8*(c3_3 gt half) + 4*(c2_3 gt half) + 2*(c1_3 gt half) + (c0_3 gt half)
echo code_1 = $&code_1
echo code_2 = $&code_2
echo code_3 = $&code_3
.endc
.end
