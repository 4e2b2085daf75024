* det_noise   noise estimate of the comparator, hold node and ladder
* ------------------------------------------------------------------------------
* det_noise.sp   noise estimate of the comparator, hold node and ladder
* ------------------------------------------------------------------------------

.include spice/detector.spice
.include benches/lib/fixture.spice

* ngspice has no periodic noise analysis, so every figure here is an estimate
* from .noise about a fixed operating point: the read chain holding with no
* swing, and the comparator preamplifier at its inputs' levels, whose output
* is what the latch decides on. The latch's own noise is referred
* through the preamplifier gain by hand.

* supplies, reference and bias as in the block, test mode on
vvcc    vcc      0 {vdd}
vcore   vdd_core 0 {vdd_core}
xiref   vcc iref 0 iref_reference
ven_h   en_h     0 {vdd}
vtest_b test_hb  0 0
xbias   vcc 0 iref en_h test_hb vbn vbt vbd vcas1 vcas2 vcas3 bias

* ------------------------------------------------------------------------------
* Read chain holding at code 4, comparator in reset
* ------------------------------------------------------------------------------

* The detector's blocks are placed without its level shifters and supply
* switch, whose bistable nodes stop the operating point of .noise; vcc_det
* and the code lines come from sources at their levels.
vemfp   emfp 0 {vdd - 0.5} ac 1e-9
vemfn   emfn 0 {vdd - 0.5}
rsp     emfp outp 25
rsn     emfn outn 25
vdet    vcc_det 0 {vdd}
vhi     hi  0 {vdd}
vlo     lo  0 0
xpeak   vcc vcc_det 0 outp outn det_pk det_ref lo vbd lo peak_detector
xladder vcc_det 0 det_pk lad lo lo hi lo lo hi hi lo hi hi vbd det_ref ref threshold_ladder
xcmp    vcc_det vdd_core 0 lad ref lo cmp comparator

* ------------------------------------------------------------------------------
* Comparator copy at the chain's input levels
* ------------------------------------------------------------------------------

* preamplifier, latch in reset
bpre_p  pre_ps 0 v = v(lad)
bpre_n  pre_n  0 v = v(ref)
vpre    pre_ps pre_p 0 ac 1
xpre    vcc_det vdd_core 0 pre_p pre_n lo cmp_pre comparator

.control
set num_threads=1

* hold node and ladder at the comparator input
noise v(lad, ref) vemfp dec 20 1k 100g
setplot noise2
let hold_uv = onoise_total * 1e6
echo hold_ladder_noise_uv_rms = $&hold_uv

* preamplifier output, where the latch decides, referred to the comparator
* input by the low-frequency gain; its inputs copy lad and ref, so this is the
* total of the chain and the preamplifier
ac lin 1 1k 1k
let pre_gain = abs(v(xpre.pa) - v(xpre.pb))
echo pre_gain = $&pre_gain
set pre_gain_value = $&pre_gain
noise v(xpre.pa, xpre.pb) vpre dec 20 1k 100g
setplot noise4
let pre_uv = onoise_total / $pre_gain_value * 1e6
echo comparator_pre_noise_uv_rms = $&pre_uv
.endc
.end
