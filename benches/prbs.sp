* prbs.sp   PRBS7 eye at 28 Gb/s, 0.25 Vppd input

* ------------------------------------------------------------------------------
* Whole block between a PRBS7 source and the modulator
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice
.include benches/lib/detector_off.spice
.include benches/lib/prbs7_28g.spice

vcc   vcc      0 {vdd}
vcore vdd_core 0 {vdd_core}
xref  vcc iref 0 iref_reference

ven   en      0 {vdd_core}
vtest test_en 0 0

* sequencer outputs at their idle levels
vcode code4 0 0
vc3   code3 0 0
vc2   code2 0 0
vc1   code1 0 0
vc0   code0 0 0
vcclk cmp_clk 0 0
vdrst det_rst 0 0

* The pattern is 0.25 Vppd of EMF. The generator EMF is twice that, so the
* matched input pads see 0.25 Vppd.
vmid  mid 0 0
xprbs pat_p pat_n mid prbs7_28g
esp emfp vcc pat_p holdp 2
esn emfn vcc pat_n holdn 2

* The operating point is taken with the source at its middle level rather
* than at the pattern's first level, so every HBT starts near the mean
* temperature that the pattern holds it at. The hold is released along the
* first edge, and the first pattern period settles the rest.
vholdp holdp mid pwl 0 -0.0625 15p 0
vholdn holdn mid pwl 0  0.0625 15p 0
xsp emfp bp source_side
xsn emfn bn source_side
xbp bp inp 0 bump_pad
xbn bn inn 0 bump_pad

xdut vcc vdd_core 0 inp inn outp outn iref en test_en
+ code4 code3 code2 code1 code0 cmp_clk det_rst cmp dhowdriver_core

xbop mp outp 0 bump_pad
xbon mn outn 0 bump_pad
xmp  mp vcc modulator
xmn  mn vcc modulator

* ------------------------------------------------------------------------------
* Three repetitions of the pattern, the first for settling
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8
save v(outp) v(outn) v(inp) v(inn)
tran 1p 13.7n 0 2p
linearize v(outp) v(outn)
wrdata prbs.dat v(outp) v(outn)
.endc
.end
