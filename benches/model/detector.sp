* model_detector   detector law and ladder thresholds
* ------------------------------------------------------------------------------
* detector.sp   detector law and ladder thresholds
* ------------------------------------------------------------------------------

.include spice/detector.spice
.include benches/lib/fixture.spice

* supplies, reference and bias as in the block, test mode on
vvcc    vcc      0 {vdd}
vcore   vdd_core 0 {vdd_core}
xiref   vcc iref 0 iref_reference
ven     en       0 {vdd_core}
vtest   test_en  0 {vdd_core}
xen_up  vdd_core vcc 0 en en_h en_hb level_up
xtest_up vdd_core vcc 0 test_en test_h test_hb level_up
xbias   vcc 0 iref en_h test_hb vbn vbt vbd vcas1 vcas2 vcas3 bias

* Output stand-in: 25 ohm per side at vcc - 0.5 V. The 250 MHz swing steps
* every 120 ns from 40 ns on, through 0.3, 0.55, 0.8, 1.05 and 1.4 Vppd.
vamp    amp 0 pwl 0 0.3 160n 0.3 160.1n 0.55 280n 0.55 280.1n 0.8
+ 400n 0.8 400.1n 1.05 520n 1.05 520.1n 1.4
bemfp   emfp 0 v = v(vcc) - 0.5 + v(amp) * sin(2 * pi * 250e6 * time) / 4
bemfn   emfn 0 v = v(vcc) - 0.5 - v(amp) * sin(2 * pi * 250e6 * time) / 4
rsp     emfp outp 25
rsn     emfn outn 25

* Code 31 passes the ladder current through the whole string, so every tap
* shows its own threshold below det_pk at once. The comparator is not
* clocked, and det_rst discharges the hold nodes at the start of each step.
vhigh   high 0 {vdd_core}
vclk    cmp_clk 0 0
vrst    det_rst 0 pwl 0 0 40n 0 40.05n {vdd_core} 60n {vdd_core} 60.05n 0
+ 160n 0 160.05n {vdd_core} 180n {vdd_core} 180.05n 0
+ 280n 0 280.05n {vdd_core} 300n {vdd_core} 300.05n 0
+ 400n 0 400.05n {vdd_core} 420n {vdd_core} 420.05n 0
+ 520n 0 520.05n {vdd_core} 540n {vdd_core} 540.05n 0
xdet    vcc vdd_core 0 outp outn vbd test_hb high high high high high cmp_clk det_rst cmp
+ detector

.option reltol=1e-3

.control
set num_threads=1
save v(outp) v(outn) v(xdet.det_pk) v(xdet.det_ref) v(xdet.lad)
+ v(xdet.xladder.t0) v(xdet.xladder.t1) v(xdet.xladder.t2) v(xdet.xladder.t3)
+ v(xdet.xladder.t4) v(xdet.xladder.t5) v(xdet.xladder.t6) v(xdet.xladder.t7)
+ v(xdet.xladder.t8) v(xdet.xladder.t9) v(xdet.xladder.t10) v(xdet.xladder.t11)
+ v(xdet.xladder.t12) v(xdet.xladder.t13) v(xdet.xladder.t14) v(xdet.xladder.t15)
+ v(xdet.xladder.t16) v(xdet.xladder.t17) v(xdet.xladder.t18) v(xdet.xladder.t19)
+ v(xdet.xladder.t20) v(xdet.xladder.t21) v(xdet.xladder.t22) v(xdet.xladder.t23)
+ v(xdet.xladder.t24) v(xdet.xladder.t25) v(xdet.xladder.t26) v(xdet.xladder.t27)
+ v(xdet.xladder.t28) v(xdet.xladder.t29) v(xdet.xladder.t30) v(xdet.xladder.t31)
tran 100p 640n
let swing = v(outp) - v(outn)
let law = v(xdet.det_pk) - v(xdet.det_ref)

* law.dat: one line a step, the swing in Vppd and det_pk - det_ref in V
echo swing law > law.dat
let step = 0
while step < 5
  let t_to   = 160n + 120n * step
  let t_from = t_to - 40n
  meas tran swing_max max swing from=$&t_from to=$&t_to
  meas tran swing_min min swing from=$&t_from to=$&t_to
  meas tran law_avg avg law from=$&t_from to=$&t_to
  let swing_pp = swing_max - swing_min
  echo $&swing_pp $&law_avg >> law.dat
  let step = step + 1
end

* ladder.dat: one line a code, det_pk less the tap of that code, in the
* last 40 ns of the 0.8 Vppd step
echo code drop > ladder.dat
foreach tap 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31
  let drop = v(xdet.det_pk) - v(xdet.xladder.t$tap)
  meas tran drop_avg avg drop from=360n to=400n
  echo $tap $&drop_avg >> ladder.dat
end
.endc
.end
