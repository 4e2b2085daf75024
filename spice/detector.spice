* ------------------------------------------------------------------------------
* detector.spice   test-mode swing detector
* ------------------------------------------------------------------------------

.subckt detector vcc vdd_core gnd outp outn vbd on_b code4 code3 code2 code1 code0
+ cmp_clk det_rst cmp

* supply switch
xswitch vcc gnd on_b vcc_det det_switch

* peak detector, ladder and comparator
xpeak   vcc vcc_det gnd outp outn det_pk det_ref rst_h vbd on_b peak_detector
xladder vcc_det gnd det_pk lad b4 b3 b2 b1 b0 bb4 bb3 bb2 bb1 bb0 vbd det_ref ref
+ threshold_ladder
xcmp    vcc_det vdd_core gnd lad ref clk_h cmp comparator

* controls up to vcc_det
xup4    vdd_core vcc_det gnd code4   b4    bb4    level_up
xup3    vdd_core vcc_det gnd code3   b3    bb3    level_up
xup2    vdd_core vcc_det gnd code2   b2    bb2    level_up
xup1    vdd_core vcc_det gnd code1   b1    bb1    level_up
xup0    vdd_core vcc_det gnd code0   b0    bb0    level_up
xupclk  vdd_core vcc_det gnd cmp_clk clk_h clk_hb level_up
xuprst  vdd_core vcc_det gnd det_rst rst_h rst_hb level_up

.ends detector
