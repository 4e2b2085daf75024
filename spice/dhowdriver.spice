* ------------------------------------------------------------------------------
* dhowdriver.spice   top level of the driver hard block
* ------------------------------------------------------------------------------

.include spice/peaking_coil.spice
.include spice/detector.spice
.include spice/swing_seq.spice

* ------------------------------------------------------------------------------
* Analog core
* ------------------------------------------------------------------------------

* Everything but the sequencer. Benches whose logic is idle (test_en at 0) use
* the core with the sequencer's outputs held at their idle levels, because an
* Icarus co-simulation cannot be reset or run twice in one ngspice session.

.subckt dhowdriver_core vcc vdd_core gnd inp inn outp outn iref en test_en
+ code4 code3 code2 code1 code0 cmp_clk det_rst cmp

* enables
xen_up   vdd_core vcc gnd en en_h en_hb level_up
xtest_up vdd_core vcc gnd test_en test_h test_hb level_up

* bias
xbias vcc gnd iref en_h test_hb vbn vbt vbd vcas1 vcas2 vcas3 bias

* signal path
xinput vcc gnd inp inn s1p s1n vbn vcas1 input_stage
xinter vcc gnd s1p s1n s2p s2n vbn vcas2 interstage
xout   vcc gnd s2p s2n outp outn ltp ltn vbn vbt vcas3 output_stage
xcoilp ltp vcc gnd peaking_coil
xcoiln ltn vcc gnd peaking_coil

* supply decoupling
* 105 pF of MIM (seven 100 um squares) in series with 1.25 ohm of rsil, the
* characteristic impedance of that capacitance with the 160 pH loop of the vcc
* and gnd bumps. The die's supply then stays below 1.9 ohm. Without the
* resistor the loop rings near 1.3 GHz at 11 ohm, and without decoupling it
* reaches 7 ohm near 20 GHz against the block's own capacitance.
xdecap  vcc decap cap_cmim w=100u l=100u m=7
xrdecap decap gnd gnd rsil w=10u l=0.5u m=1 b=0

* test detector
xdet vcc vdd_core gnd outp outn vbd test_hb code4 code3 code2 code1 code0 cmp_clk det_rst cmp
+ detector

.ends dhowdriver_core

* ------------------------------------------------------------------------------
* Hard block
* ------------------------------------------------------------------------------

.subckt dhowdriver vcc vdd_core gnd inp inn outp outn iref en test_en clk rst_n start
+ code4 code3 code2 code1 code0 done

xcore vcc vdd_core gnd inp inn outp outn iref en test_en
+ code4 code3 code2 code1 code0 cmp_clk det_rst cmp dhowdriver_core

xseq vdd_core gnd clk rst_n test_en start cmp code4 code3 code2 code1 code0 done cmp_clk det_rst
+ swing_seq_cosim

.ends dhowdriver
