* fullswing_prbs.sp   collector-emitter voltages under PRBS7 at full swing

* ------------------------------------------------------------------------------
* Whole block between a PRBS7 source at full swing and the modulator
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice
.include benches/lib/detector_off.spice
.include benches/lib/prbs7_28g.spice

* The pattern is 0.25 Vppd (p - n) with 12 ps edges. The control block sets
* the EMF gain from the operating point so that the settled bits at the pads
* lie 0.5 Vppd apart, because the rsil termination moves with corner and
* temperature. The edges overshoot that by a few percent.
.param gain = 4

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

vmid  mid 0 0
xprbs pat_p pat_n mid prbs7_28g
esp emfp vcc pat_p mid {gain}
esn emfn vcc pat_n mid {gain}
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
* One pattern period, recorded for the HBT sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
set filetype=binary
option numdgt=8

* drive level from the settled last bit at the operating point
op
let pads_per_emf = (v(inp) - v(inn)) / (v(emfp) - v(emfn))
let gain_level = 0.5 / 0.25 / pads_per_emf
echo pads_per_emf = $&pads_per_emf
echo gain_level = $&gain_level
alterparam gain = $&gain_level
reset

* The transient starts settled on the pattern's last bit, so 0.2 ns of
* history ahead of the recorded period is enough for every bit's neighbours.
tran 1p 4.74n 0.2n 2p
let vd = v(outp) - v(outn)
meas tran out_vppd pp vd from=0.2n to=4.74n
write fullswing_prbs.raw
.endc
.end
