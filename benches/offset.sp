* offset.sp   output offset at rest

* ------------------------------------------------------------------------------
* Whole block at rest between the source and the modulator
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice
.include benches/lib/detector_off.spice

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

* inputs at vcc through the 50 ohm source
xsp vcc bp source_side
xsn vcc bn source_side
xbp bp  inp 0 bump_pad
xbn bn  inn 0 bump_pad

xdut vcc vdd_core 0 inp inn outp outn iref en test_en
+ code4 code3 code2 code1 code0 cmp_clk det_rst cmp dhowdriver_core

xbop mp outp 0 bump_pad
xbon mn outn 0 bump_pad
xmp  mp vcc modulator
xmn  mn vcc modulator

* ------------------------------------------------------------------------------
* Offset from a transient at rest
* ------------------------------------------------------------------------------

* The offset is read from a short transient at rest rather than from the
* operating point alone, because a failed operating point would hand its
* last iterate on without a word.
.control
set num_threads=1
option numdgt=8
save v(outp) v(outn) v(xdut.s1p) v(xdut.s1n) v(xdut.s2p) v(xdut.s2n)
tran 50p 15n
let out = v(outp) - v(outn)
let s1  = v(xdut.s1p) - v(xdut.s1n)
let s2  = v(xdut.s2p) - v(xdut.s2n)
meas tran out_mv avg out from=10n to=15n
meas tran s1_mv  avg s1  from=10n to=15n
meas tran s2_mv  avg s2  from=10n to=15n
let offset_signed_mv = out_mv * 1e3
let offset_mv = abs(offset_signed_mv)
let s1_offset_mv = s1_mv * 1e3
let s2_offset_mv = s2_mv * 1e3
echo offset_signed_mv = $&offset_signed_mv
echo offset_mv = $&offset_mv
echo s1_offset_mv = $&s1_offset_mv
echo s2_offset_mv = $&s2_offset_mv
.endc
.end
