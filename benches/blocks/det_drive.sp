* det_drive   250 MHz gain of the core at the test-mode swings
* ------------------------------------------------------------------------------
* det_drive.sp   250 MHz gain of the core at the test-mode swings
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice

* EMF steps as in the testmode bench with a gain of 6.0
.param emf_low  = {0.5 / 6.0}
.param emf_high = {1.0 / 6.0}

* supplies and reference
vvcc    vcc      0 {vdd}
vcore   vdd_core 0 {vdd_core}
xiref   vcc iref 0 iref_reference

* tone: low swing, then high swing
vamp    amp 0 pwl 0 {emf_low} 40n {emf_low} 42n {emf_high}
bemfp   emfp 0 v = v(vcc) + v(amp) * sin(2 * pi * 250e6 * time) / 2
bemfn   emfn 0 v = v(vcc) - v(amp) * sin(2 * pi * 250e6 * time) / 2
xsrcp   emfp srcp source_side
xsrcn   emfn srcn source_side
xbumpip srcp inp 0 bump_pad
xbumpin srcn inn 0 bump_pad

* modulator
xbumpop modp outp 0 bump_pad
xbumpon modn outn 0 bump_pad
xmodp   modp vcc modulator
xmodn   modn vcc modulator

* test mode on, sequencer outputs idle
ven     en      0 {vdd_core}
vtest   test_en 0 {vdd_core}
vidle   idle    0 0
xdut vcc vdd_core 0 inp inn outp outn iref en test_en
+ idle idle idle idle idle idle idle cmp dhowdriver_core

.option reltol=1e-3

.control
set num_threads=1
save v(outp) v(outn) v(inp) v(inn)
tran 20p 80n

* gain from the EMF, which is what the testmode bench sets
let swing = v(outp) - v(outn)
meas tran low_max  max swing from=24n to=40n
meas tran low_min  min swing from=24n to=40n
meas tran high_max max swing from=64n to=80n
meas tran high_min min swing from=64n to=80n
let swing_low  = low_max - low_min
let swing_high = high_max - high_min
let gain_low  = swing_low / (0.5 / 6.0)
let gain_high = swing_high / (1.0 / 6.0)
echo swing_low_vppd  = $&swing_low
echo swing_high_vppd = $&swing_high
echo gain_low  = $&gain_low
echo gain_high = $&gain_high
.endc
.end
