* thd.sp   harmonic distortion at 1.0 Vppd output, 2 GHz

* ------------------------------------------------------------------------------
* Whole block between its source and the modulator
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice
.include benches/lib/detector_off.spice

.param ain   = 0.09
.param ftone = 2e9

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

* 50 ohm sources at vcc, ain is the EMF amplitude per side
vsp emfp 0 dc {vdd} ac 0.5     sin({vdd} {ain} {ftone} 0 0 0)
vsn emfn 0 dc {vdd} ac 0.5 180 sin({vdd} {ain} {ftone} 0 0 180)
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
* Input set for 1.0 Vppd, then the record
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

* small-signal gain from the differential EMF (1 V) to the output
ac lin 1 2e9 2e9
let gain = mag(v(outp) - v(outn))
let amp = 1.0 / 4 / gain
set ampval = $&amp

* two transients, the second corrected for compression to 1.0 Vppd
set passes = ( 1 2 )
foreach pass $passes
  alterparam ain = $ampval
  reset
  tran 1p 3.5n 0 2p
  let vd = v(outp) - v(outn)
  meas tran vpp pp vd from=1.5n to=3.5n
  let amp = $ampval * 1.0 / vpp
  set ampval = $&amp
end

* DC output offset, the mean over the four analysed periods
meas tran out_offset_v avg vd from=1.5n to=3.5n

echo "out_vppd_set = $&vpp"
echo "input_emf_amplitude = $ampval"
linearize v(outp) v(outn)
wrdata thd.dat v(outp) v(outn)
.endc
.end
