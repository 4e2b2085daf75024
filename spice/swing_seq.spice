* ------------------------------------------------------------------------------
* swing_seq.spice   sequencer in Icarus through d_cosim
* ------------------------------------------------------------------------------

* The model seq_logic, which names the Icarus image, is defined by each deck
* that instantiates the sequencer, because only a deck's own lines see $ROOT
* and a run folder's depth below the project root varies.

.subckt swing_seq_cosim vdd_core gnd clk rst_n test_en start cmp
+ code4 code3 code2 code1 code0 done cmp_clk det_rst

* inputs
aadc [clk rst_n test_en start cmp] [clk_d rst_n_d test_en_d start_d cmp_d] seq_in

* logic
aseq [clk_d rst_n_d test_en_d start_d cmp_d]
+ [code4_d code3_d code2_d code1_d code0_d done_d cmp_clk_d det_rst_d] seq_logic

* outputs
adac [code4_d code3_d code2_d code1_d code0_d done_d cmp_clk_d det_rst_d]
+ [code4 code3 code2 code1 code0 done cmp_clk det_rst] seq_out

.model seq_in    adc_bridge in_low={0.5*vdd_core} in_high={0.5*vdd_core}
+ rise_delay=1e-12 fall_delay=1e-12
.model seq_out   dac_bridge out_low=0 out_high={vdd_core} out_undef=0
+ t_rise=30e-12 t_fall=30e-12

.ends swing_seq_cosim
