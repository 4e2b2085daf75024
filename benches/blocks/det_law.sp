* det_law   peak detector law against amplitude
* ------------------------------------------------------------------------------
* det_law.sp   peak detector law against amplitude
* ------------------------------------------------------------------------------

.include spice/detector.spice

* Supplies ramp up from zero and the first 400 ns only settle the detector's
* coupling and hold nodes, because at ff with wcs passives the operating point
* of the whole detector fails in gmin stepping.
vvcc    vcc      0 pwl 0 0 10n {vdd}
vcore   vdd_core 0 pwl 0 0 10n {vdd_core}
ivbd    vcc vbd 10u
xvbd    vbd vbd 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* output stand-in: 25 ohm per side at vcc - 0.5 V, amplitude steps every 200 ns
* after the settling time
bemfp   emfp 0 v = v(vcc) - 0.5 + v(amp) * sin(2 * pi * 250e6 * time)
bemfn   emfn 0 v = v(vcc) - 0.5 - v(amp) * sin(2 * pi * 250e6 * time)
vamp    amp  0 pwl 0 0.1 600n 0.1 600.1n 0.125 800n 0.125 800.1n 0.175
+ 1000n 0.175 1000.1n 0.25 1200n 0.25 1200.1n 0.325
rsp     emfp outp 25
rsn     emfn outn 25

* controls: code 0, no strobe, reset at the start of each step
vcode   code 0 0
vclk    cmp_clk 0 0
vrst    det_rst 0 pwl 0 0 400n 0 400.05n {vdd_core} 420n {vdd_core} 420.05n 0
+ 600n 0 600.05n {vdd_core} 620n {vdd_core} 620.05n 0
+ 800n 0 800.05n {vdd_core} 820n {vdd_core} 820.05n 0
+ 1000n 0 1000.05n {vdd_core} 1020n {vdd_core} 1020.05n 0
+ 1200n 0 1200.05n {vdd_core} 1220n {vdd_core} 1220.05n 0
xdet    vcc vdd_core 0 outp outn vbd 0 code code code code code cmp_clk det_rst cmp detector

.control
set num_threads=1
save v(xdet.det_pk) v(xdet.det_ref) v(xdet.xladder.t0) v(xdet.vcc_det) v(outp) v(outn) i(vvcc)
tran 100p 1400n uic
let diff = v(xdet.det_pk) - v(xdet.det_ref)
meas tran law_100 avg diff from=560n to=600n
meas tran law_125 avg diff from=760n to=800n
meas tran law_175 avg diff from=960n to=1000n
meas tran law_250 avg diff from=1160n to=1200n
meas tran law_325 avg diff from=1360n to=1400n
meas tran settle_125 avg diff from=700n to=720n
meas tran ripple_max max v(xdet.det_pk) from=760n to=800n
meas tran ripple_min min v(xdet.det_pk) from=760n to=800n
meas tran ref_level avg v(xdet.det_ref) from=760n to=800n
meas tran supply avg i(vvcc) from=760n to=800n
.endc
.end
