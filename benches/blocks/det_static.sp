* det_static   static errors of the detector and ladder
* ------------------------------------------------------------------------------
* det_static.sp   static errors of the detector and ladder
* ------------------------------------------------------------------------------

.include spice/detector.spice
.include benches/lib/fixture.spice

* The read chain holds at zero swing, where every peak device conducts, so
* det_pk - det_ref is the offset of peak against replica. The ladder drop at
* code 4 gives the threshold error of the sink and the resistors, and
* lad - ref the comparator input at zero swing.

vvcc    vcc      0 {vdd}
vcore   vdd_core 0 {vdd_core}
xiref   vcc iref 0 iref_reference
ven     en       0 {vdd_core}
vtest   test_en  0 {vdd_core}
xen_up  vdd_core vcc 0 en en_h en_hb level_up
xtest_up vdd_core vcc 0 test_en test_h test_hb level_up
xbias   vcc 0 iref en_h test_hb vbn vbt vbd vcas1 vcas2 vcas3 bias

vemfp   emfp 0 {vdd - 0.5}
vemfn   emfn 0 {vdd - 0.5}
rsp     emfp outp 25
rsn     emfn outn 25
vhigh   high 0 {vdd_core}
vlow    low  0 0
xdet    vcc vdd_core 0 outp outn vbd test_hb low low high low low low low cmp
+ detector

.option reltol=1e-4

* The operating point of the detector does not converge on its own, so the
* levels are read at the end of short transients, one at each code.
.control
set num_threads=1
save v(xdet.det_pk) v(xdet.det_ref) v(xdet.lad) v(xdet.ref)
tran 1n 300n
let last = length(time) - 1
let peak_offset_mv = (v(xdet.det_pk)[last] - v(xdet.det_ref)[last]) * 1000
let drop_4_mv = (v(xdet.det_pk)[last] - v(xdet.lad)[last]) * 1000
let input_4_mv = (v(xdet.lad)[last] - v(xdet.ref)[last]) * 1000
echo peak_offset_mv = $&peak_offset_mv
echo drop_4_mv = $&drop_4_mv
echo input_4_mv = $&input_4_mv
.endc
.end
