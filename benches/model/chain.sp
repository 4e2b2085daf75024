* model_chain   small-signal, transfer and 1 GHz compression of the chain
* ------------------------------------------------------------------------------
* chain.sp   small-signal, transfer and 1 GHz compression of the chain
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice
.include benches/lib/detector_off.spice

* Small-signal gain from the differential EMF to the modulator at 1 GHz, set
* from the .ac before the tone runs.
.param gain_1g = 3.0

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

* ------------------------------------------------------------------------------
* Source, block and modulator
* ------------------------------------------------------------------------------

* The differential EMF is a DC level for the sweep, 1 V for the .ac, and a
* 1 GHz tone whose amplitude steps every 1 ns at a zero crossing. The steps
* are the output swings, in Vppd, that the small-signal gain would give.
vlevel level 0 dc 0 ac 1
vamp  amp 0 pwl 0 {0.2 / 2 / gain_1g}
+ 1n     {0.2 / 2 / gain_1g} 1.001n   {0.6 / 2 / gain_1g}
+ 2n     {0.6 / 2 / gain_1g} 2.001n   {0.9 / 2 / gain_1g}
+ 3n     {0.9 / 2 / gain_1g} 3.001n   {1.1 / 2 / gain_1g}
+ 4n     {1.1 / 2 / gain_1g} 4.001n   {1.3 / 2 / gain_1g}
+ 5n     {1.3 / 2 / gain_1g} 5.001n   {1.5 / 2 / gain_1g}
+ 6n     {1.5 / 2 / gain_1g} 6.001n   {1.7 / 2 / gain_1g}
+ 7n     {1.7 / 2 / gain_1g} 7.001n   {1.9 / 2 / gain_1g}
+ 8n     {1.9 / 2 / gain_1g} 8.001n   {2.1 / 2 / gain_1g}
+ 9n     {2.1 / 2 / gain_1g} 9.001n   {2.3 / 2 / gain_1g}
+ 10n    {2.3 / 2 / gain_1g} 10.001n  {2.6 / 2 / gain_1g}
+ 11n    {2.6 / 2 / gain_1g} 11.001n  {3.0 / 2 / gain_1g}
bemfp emfp 0 v = v(vcc) + (v(level) + v(amp) * sin(2 * pi * 1e9 * time)) / 2
bemfn emfn 0 v = v(vcc) - (v(level) + v(amp) * sin(2 * pi * 1e9 * time)) / 2
xsp   emfp bp source_side
xsn   emfn bn source_side
xbp   bp inp 0 bump_pad
xbn   bn inn 0 bump_pad

xdut vcc vdd_core 0 inp inn outp outn iref en test_en
+ code4 code3 code2 code1 code0 cmp_clk det_rst cmp dhowdriver_core

xbop  mp outp 0 bump_pad
xbon  mn outn 0 bump_pad
xmp   mp vcc modulator
xmn   mn vcc modulator

* ------------------------------------------------------------------------------
* Analyses
* ------------------------------------------------------------------------------

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9
save v(mp) v(mn) v(emfp) v(emfn)

* gain against frequency
ac dec 20 1e8 1e11
let gain_re = real(v(mp) - v(mn))
let gain_im = imag(v(mp) - v(mn))
wrdata ac.dat gain_re gain_im
let gain_mag = mag(v(mp) - v(mn))
meas ac gain_1g_mag find gain_mag at=1e9
echo "chain_gain_1g = $&gain_1g_mag"
alterparam gain_1g = $&gain_1g_mag

* transfer from the differential EMF, both signs
dc vlevel -0.5 0.5 0.01
let out = v(mp) - v(mn)
wrdata dc.dat out

* tone, amplitude stepped
reset
tran 2p 12n 0 10p
let emf = v(emfp) - v(emfn)
let out = v(mp) - v(mn)
linearize emf out
wrdata tone.dat emf out
.endc
.end
