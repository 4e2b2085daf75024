* fullswing.sp   collector-emitter voltages at full input swing

* ------------------------------------------------------------------------------
* Whole block driven into limiting
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice

* The EMF amplitude per side is set in the control block so that the pads see
* 0.5 Vppd, because the rsil termination moves with corner and temperature.
.param ain   = 0.25
.param ftone = 2e9
.csparam tone_hz = {ftone}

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

vsp emfp 0 dc {vdd} ac 1     sin({vdd} {ain} {ftone} 0 0 0)
vsn emfn 0 dc {vdd} ac 1 180 sin({vdd} {ain} {ftone} 0 0 180)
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
* Record every node for the HBT sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
set filetype=binary
option numdgt=8

* drive level from the pads' response at the tone
ac lin 1 $&tone_hz $&tone_hz
let pads_per_emf = abs(v(inp) - v(inn))
let ain_level = 0.5 / 2 / pads_per_emf
echo pads_per_emf = $&pads_per_emf
echo ain_level = $&ain_level
alterparam ain = $&ain_level
reset

tran 1p 3n 1n 1p
let vd = v(outp) - v(outn)
let vi = v(inp) - v(inn)
meas tran out_vppd pp vd from=1n to=3n
meas tran in_vppd pp vi from=1n to=3n
linearize
write fullswing.raw
.endc
.end
