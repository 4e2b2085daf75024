* fullswing.sp   collector-emitter voltages at full input swing

* ------------------------------------------------------------------------------
* Whole block driven into limiting, test mode off and on
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice

* The EMF amplitude per side is set in the control block so that the pads see
* 0.5 Vppd at each tone, because the rsil termination moves with corner and
* temperature.
.param ain     = 0.25
.param ftone   = 2e9
.param test_on = 0
.param t_reset = 20n

vcc   vcc      0 {vdd}
vcore vdd_core 0 {vdd_core}
xref  vcc iref 0 iref_reference

ven   en      0 {vdd_core}
vtest test_en 0 {test_on * vdd_core}

* sequencer outputs: idle with test_en at 0; in test mode a detector reset of
* t_reset from 0.5 ns, as in cycles 1 and 2 of a reading, then the MSB trial
* code and a comparator strobe, so the hold nodes charge up again at full swing
vcode code4 0 pwl 0 0 {t_reset + 1.5n} 0 {t_reset + 1.55n} {test_on * vdd_core}
vc3   code3 0 0
vc2   code2 0 0
vc1   code1 0 0
vc0   code0 0 0
vcclk cmp_clk 0 pulse 0 {test_on * vdd_core} {t_reset + 2.5n} 50p 50p 4.95n 10n
vdrst det_rst 0 pwl 0 0 0.5n 0 0.55n {test_on * vdd_core} {t_reset + 0.5n} {test_on * vdd_core}
+ {t_reset + 0.55n} 0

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
* Three runs, every node recorded for the HBT sweep
* ------------------------------------------------------------------------------

.control
set num_threads=1
set filetype=binary
option numdgt=8

* drive levels from the pads' response at both tones, kept as variables
* because each vector stays in its own plot
ac lin 1 250e6 250e6
let ain_250m = 0.5 / 2 / abs(v(inp) - v(inn))
echo ain_250m = $&ain_250m
set ain_250m = $&ain_250m
ac lin 1 2e9 2e9
let ain_2g = 0.5 / 2 / abs(v(inp) - v(inn))
echo ain_2g = $&ain_2g
set ain_2g = $&ain_2g

* test mode off, 2 GHz
alterparam ain = $ain_2g
reset
tran 1p 3n 1n 1p
let vd = v(outp) - v(outn)
let vi = v(inp) - v(inn)
meas tran out_vppd pp vd from=1n to=3n
meas tran in_vppd pp vi from=1n to=3n
linearize
write fullswing.raw

* test mode on, 2 GHz, through a detector reset and the first strobe
alterparam test_on = 1
alterparam t_reset = 3n
reset
tran 2p 10n 0 2p
let vd = v(outp) - v(outn)
let vi = v(inp) - v(inn)
meas tran out_vppd_test_2g pp vd from=1n to=10n
meas tran in_vppd_test_2g pp vi from=1n to=10n
linearize
write fullswing_test_2g.raw

* test mode on, 250 MHz, a reset as long as the sequencer's
alterparam ftone = 250e6
alterparam ain = $ain_250m
alterparam t_reset = 20n
reset
tran 20p 32n 0 20p
let vd = v(outp) - v(outn)
let vi = v(inp) - v(inn)
meas tran out_vppd_test_250m pp vd from=1n to=32n
meas tran in_vppd_test_250m pp vi from=1n to=32n
linearize
write fullswing_test_250m.raw
.endc
.end
