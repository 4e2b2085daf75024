* lowfreq.sp   gain from DC to 1 GHz by a held step and a DC sweep

* ------------------------------------------------------------------------------
* Whole block between the source and the modulator
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice
.include benches/lib/detector_off.spice

.param tstep = 5n
.param edge  = 15p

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

* Each side's EMF is vcc + x and vcc - x, so the matched pads see x of
* differential voltage and Sdd21 is the differential output over x. vhold
* sets x before the step and vstep adds the step.
vhold xa   0  dc 0 ac 1
vstep x    xa dc 0 pwl 0 0 {tstep} 0 {tstep + edge} 0.05
esp   emfp vcc x 0  1
esn   emfn vcc x 0 -1
xsp   emfp bp source_side
xsn   emfn bn source_side
xbp   bp inp 0 bump_pad
xbn   bn inn 0 bump_pad

xdut vcc vdd_core 0 inp inn outp outn iref en test_en
+ code4 code3 code2 code1 code0 cmp_clk det_rst cmp dhowdriver_core

xbop mp outp 0 bump_pad
xbon mn outn 0 bump_pad
xmp  mp vcc modulator
xmn  mn vcc modulator

.control
set num_threads=1
option numdgt=8
save v(mp) v(mn) v(x)

* ------------------------------------------------------------------------------
* Sdd21 at 1 GHz, at rest
* ------------------------------------------------------------------------------

ac lin 1 1e9 1e9
let g_1g = abs(v(mp) - v(mn))
echo g_1g = $&g_1g
set g_1g = $&g_1g

* ------------------------------------------------------------------------------
* DC gain across the small step, 0.05 Vppd at the pads
* ------------------------------------------------------------------------------

* self-heating settles at every point of a DC sweep
dc vhold -0.025 0.025 0.05
let vo = v(mp) - v(mn)
let g_dc = (vo[1] - vo[0]) / 0.05
echo g_dc = $&g_dc
set g_dc = $&g_dc
let lf_gain_error_db = 20 * log10(g_dc / $g_1g)
echo lf_gain_error_db = $&lf_gain_error_db

* ------------------------------------------------------------------------------
* Small step held 200 ns
* ------------------------------------------------------------------------------

* The tail runs from 0.3 ns after the edge, when the electrical response has
* settled, to the end of the hold.
alter vhold dc = -0.025
tran 2p 205n 0 1n
let vo = v(mp) - v(mn)
meas tran small_before find vo at=4.9n
meas tran small_early  find vo at=5.3n
meas tran small_late   avg  vo from=200n to=205n
let tail_pct = 100 * ((small_late - small_before) / (small_early - small_before) - 1)
let step_dc_error_pct = 100 * ((small_late - small_before) / 0.05 / $g_dc - 1)
echo tail_pct = $&tail_pct
echo step_dc_error_pct = $&step_dc_error_pct

* ------------------------------------------------------------------------------
* Large step held 200 ns, 0.25 Vppd at the pads
* ------------------------------------------------------------------------------

alter vhold dc = -0.125
alter @vstep[pwl] = [ 0 0 5n 0 5.015n 0.25 ]
tran 2p 205n 0 1n
let vo = v(mp) - v(mn)
meas tran large_before find vo at=4.9n
meas tran large_early  find vo at=5.3n
meas tran large_late   avg  vo from=200n to=205n
let tail_large_pct = 100 * ((large_late - large_before) / (large_early - large_before) - 1)
echo tail_large_pct = $&tail_large_pct
.endc
.end
