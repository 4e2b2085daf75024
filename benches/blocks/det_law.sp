* det_law   peak detector law against amplitude
* ------------------------------------------------------------------------------
* det_law.sp   peak detector law against amplitude
* ------------------------------------------------------------------------------

.include spice/detector.spice

* supplies and the vbd reference
vvcc    vcc      0 {vdd}
vcore   vdd_core 0 {vdd_core}
ivbd    vcc vbd 10u
xvbd    vbd vbd 0 0 sg13_hv_nmos w=2u l=2u ng=1 m=1

* output stand-in: 25 ohm per side at vcc - 0.5 V, amplitude steps every 200 ns
bemfp   emfp 0 v = v(vcc) - 0.5 + v(amp) * sin(2 * pi * 250e6 * time)
bemfn   emfn 0 v = v(vcc) - 0.5 - v(amp) * sin(2 * pi * 250e6 * time)
vamp    amp  0 pwl 0 0.1 200n 0.1 200.1n 0.125 400n 0.125 400.1n 0.175
+ 600n 0.175 600.1n 0.25 800n 0.25 800.1n 0.325
rsp     emfp outp 25
rsn     emfn outn 25

* controls: code 0, no strobe, reset at the start of each step
vcode   code 0 0
vclk    cmp_clk 0 0
vrst    det_rst 0 pwl 0 0 1n 0 1.05n {vdd_core} 20n {vdd_core} 20.05n 0
+ 200n 0 200.05n {vdd_core} 220n {vdd_core} 220.05n 0
+ 400n 0 400.05n {vdd_core} 420n {vdd_core} 420.05n 0
+ 600n 0 600.05n {vdd_core} 620n {vdd_core} 620.05n 0
+ 800n 0 800.05n {vdd_core} 820n {vdd_core} 820.05n 0
xdet    vcc vdd_core 0 outp outn vbd 0 code code code code code cmp_clk det_rst cmp detector

.control
set num_threads=1
save v(xdet.det_pk) v(xdet.det_ref) v(xdet.xladder.t0) v(xdet.vcc_det) v(outp) v(outn) i(vvcc)
tran 100p 1000n
let diff = v(xdet.det_pk) - v(xdet.det_ref)
meas tran law_100 avg diff from=160n to=200n
meas tran law_125 avg diff from=360n to=400n
meas tran law_175 avg diff from=560n to=600n
meas tran law_250 avg diff from=760n to=800n
meas tran law_325 avg diff from=960n to=1000n
meas tran settle_125 avg diff from=300n to=320n
meas tran ripple_max max v(xdet.det_pk) from=360n to=400n
meas tran ripple_min min v(xdet.det_pk) from=360n to=400n
meas tran ref_level avg v(xdet.det_ref) from=360n to=400n
meas tran supply avg i(vvcc) from=360n to=400n
.endc
.end
