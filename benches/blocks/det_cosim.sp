* det_cosim   sequencer through d_cosim
* ------------------------------------------------------------------------------
* det_cosim.sp   sequencer through d_cosim
* ------------------------------------------------------------------------------

.include spice/swing_seq.spice

* sequencer image for the co-simulation
.model seq_logic d_cosim simulation="ivlng" delay=100e-12
+ sim_args=["$ROOT/build/rtl/swing_seq.vvp"]

* tester side, 100 MHz with 50 ps edges
vcore   vdd_core 0 {vdd_core}
vclk    clk      0 pulse 0 {vdd_core} 5n 50p 50p 4.95n 10n
vrst    rst_n    0 pwl 0 0 12n 0 12.05n {vdd_core}
vtest   test_en  0 {vdd_core}
vstart  start    0 pwl 0 0 20n 0 20.05n {vdd_core} 30n {vdd_core} 30.05n 0

* comparator stand-in: 1 for the first strobe only, so the code must read 10000
vcmp    cmp      0 pwl 0 0 110n 0 110.05n {vdd_core} 127n {vdd_core} 127.05n 0

xseq vdd_core 0 clk rst_n test_en start cmp code4 code3 code2 code1 code0 done cmp_clk
+ det_rst swing_seq_cosim
cload4 code4 0 5f
cload0 code0 0 5f
cdone  done  0 5f

.control
set num_threads=1
tran 10p 260n

* edges after the start sample at 25 ns
let half = v(vdd_core)[0] / 2
meas tran t_rst  when v(det_rst)=$&half rise=1
meas tran t_cmp  when v(cmp_clk)=$&half rise=1
meas tran t_done when v(done)=$&half rise=1
let rst_cycle  = floor((t_rst  - 25e-9) / 10e-9) + 1
let cmp_cycle  = floor((t_cmp  - 25e-9) / 10e-9) + 1
let done_cycle = floor((t_done - 25e-9) / 10e-9) + 1
let final = length(time) - 1
let code = 16 * (v(code4)[final] gt half) + 8 * (v(code3)[final] gt half)
let code = code + 4 * (v(code2)[final] gt half) + 2 * (v(code1)[final] gt half)
let code = code + (v(code0)[final] gt half)
echo rst_cycle = $&rst_cycle
echo cmp_cycle = $&cmp_cycle
echo done_cycle = $&done_cycle
echo final_code = $&code
.endc
.end
