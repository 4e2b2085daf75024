* det_noise   noise estimate of the comparator, hold node and ladder
* ------------------------------------------------------------------------------
* det_noise.sp   noise estimate of the comparator, hold node and ladder
* ------------------------------------------------------------------------------

.include spice/detector.spice
.include benches/lib/fixture.spice

* ngspice has no periodic noise analysis, so every figure here is an estimate
* from .noise about a fixed operating point: the read chain holding with no
* swing, the comparator preamplifier at its inputs' levels, and the latch at
* its balanced point, which stands for the instant of decision.

* supplies, reference and bias as in the block, test mode on
vvcc    vcc      0 {vdd}
vcore   vdd_core 0 {vdd_core}
xiref   vcc iref 0 iref_reference
ven     en       0 {vdd_core}
vtest   test_en  0 {vdd_core}
xen_up  vdd_core vcc 0 en en_h en_hb level_up
xtest_up vdd_core vcc 0 test_en test_h test_hb level_up
xbias   vcc 0 iref en_h test_hb vbn vbt vbd vcas1 vcas2 vcas3 bias

* ------------------------------------------------------------------------------
* Read chain holding at code 4, comparator in reset
* ------------------------------------------------------------------------------

vemfp   emfp 0 {vdd - 0.5}
vemfn   emfn 0 {vdd - 0.5}
rsp     emfp outp 25
rsn     emfn outn 25
vhigh   high 0 {vdd_core}
vlow    low  0 0
xdet    vcc vdd_core 0 outp outn vbd test_hb low low high low low low low cmp
+ detector

* ------------------------------------------------------------------------------
* Comparator copies at the chain's input levels
* ------------------------------------------------------------------------------

* preamplifier, latch in reset
bpre_p  pre_ps 0 v = v(xdet.lad)
bpre_n  pre_n  0 v = v(xdet.ref)
vpre    pre_ps pre_p 0 ac 1
xpre    vcc vdd_core 0 pre_p pre_n low cmp_pre comparator

* latch strobed with equal inputs, held at its balanced point
blat_p  lat_ps 0 v = v(xdet.ref)
blat_n  lat_n  0 v = v(xdet.ref)
vlat    lat_ps lat_p 0 ac 1
vclkh   clk_h 0 {vdd}
xlat    vcc vdd_core 0 lat_p lat_n clk_h cmp_lat comparator

.control
set num_threads=1
op
echo lad_v     = $&v(xdet.lad)
echo ref_v     = $&v(xdet.ref)
echo latch_imbalance_v = $&v(xlat.o1) $&v(xlat.o2)

* hold node and ladder at the comparator input
noise v(xdet.lad, xdet.ref) vemfp dec 20 1k 100g
setplot noise2
let hold_uv = onoise_total * 1e6
echo hold_ladder_noise_uv_rms = $&hold_uv

* preamplifier, referred to its input by the low-frequency gain
ac lin 1 1k 1k
let pre_gain = abs(v(xpre.pa) - v(xpre.pb))
echo pre_gain = $&pre_gain
noise v(xpre.pa, xpre.pb) vpre dec 20 1k 100g
setplot noise4
let pre_uv = onoise_total / pre_gain * 1e6
echo comparator_pre_noise_uv_rms = $&pre_uv

* latch at the balanced point, referred to the input by its gain at 1 kHz
ac lin 1 1k 1k
let lat_gain = abs(v(xlat.o1) - v(xlat.o2))
echo latch_gain = $&lat_gain
let lat_x_gain = abs(v(xlat.x1) - v(xlat.x2))
echo latch_x_gain = $&lat_x_gain
noise v(xlat.x1, xlat.x2) vlat dec 20 1k 100g
setplot noise6
let lat_uv = onoise_total / lat_x_gain * 1e6
echo comparator_latch_noise_uv_rms = $&lat_uv
.endc
.end
