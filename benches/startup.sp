* startup   driver start-up with vcc first and en toggled
* ------------------------------------------------------------------------------
* startup.sp   start-up, settling and power-down of the whole block
* ------------------------------------------------------------------------------

* Supply currents are those of the hard block and its terminations, and leave
* out the platform reference, which is fed from vcc outside the block.

.include spice/dhowdriver.spice
.include benches/lib/detector_off.spice

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

.param t_vcc   = 200n
.param t_core  = 190n
.param t_off   = 500n
.param t_on    = 700n
.param edge    = 100p

* vcc ramps first, vdd_core arrives as vcc passes 95 %
vsup   vsup     0 dc {vdd} pwl 0 0 {t_vcc} {vdd}
vam    vsup     vcc 0
vcore  vdd_core 0 dc {vdd_core} pwl 0 0 {t_core} 0 {t_core + 20n} {vdd_core}

* en at core level behind 1 kohm, test_en held low
ven    en_src   0 dc {vdd_core} pwl 0 0 {t_core} 0 {t_core + 20n} {vdd_core}
+ {t_off} {vdd_core} {t_off + edge} 0 {t_on} 0 {t_on + edge} {vdd_core}
ren    en_src   en      1k
rtest  0        test_en 1k

* platform reference on vcc: 1.2 V across 12k rppd, copied into iref
vref   ref_a    0 dc 1.2 pwl 0 0 {t_vcc} 1.2
vrefm  ref_a    ref_b 0
xrref  ref_b    0 0 rppd w=1u l=46.16u
fref   vsup     iref vrefm 1
xpad   iref     0 cparasitic C=100f

* inputs at vcc through the 50 ohm source, outputs into 50 ohm to vcc
rsp    vcc      inp  50
rsn    vcc      inn  50
rlp    outp     vcc  50
rln    outn     vcc  50

* ------------------------------------------------------------------------------
* Block
* ------------------------------------------------------------------------------

* The sequencer is idle with test_en at 0, so the core runs with its outputs at
* their reset levels (code, cmp_clk and det_rst at 0), driven at core level.
xdut   vcc vdd_core 0 inp inn outp outn iref en test_en
+ code4 code3 code2 code1 code0 cmp_clk det_rst cmp dhowdriver_core
rcode4 0 code4   1k
rcode3 0 code3   1k
rcode2 0 code2   1k
rcode1 0 code1   1k
rcode0 0 code0   1k
rclk   0 cmp_clk 1k
rrst   0 det_rst 1k
xwcmp  cmp 0 cparasitic C=10f

.control
set num_threads=1
set filetype=binary

* ------------------------------------------------------------------------------
* Operating point with every source at its final value
* ------------------------------------------------------------------------------

op
let op_vcc_ma = i(vam) * 1e3
echo op_vcc_ma = $&op_vcc_ma
set op_vcc_ma = $&op_vcc_ma

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

tran 0.5n 1000n
write startup.raw

* supply current, and each bias branch as the voltage across its own resistor
let b0 = i(vam)
let b1 = v(xdut.xbias.ref_e)
let b2 = v(xdut.xbias.q3_e)
let b3 = v(xdut.xbias.qn_e)
let b4 = v(xdut.xbias.qt_e)
let b5 = v(xdut.xbias.s1_e)
let b6 = v(xdut.xbias.db) - v(xdut.vbd)

* final values of each window
meas tran b0_first avg b0 from=480n to=495n
meas tran b1_first avg b1 from=480n to=495n
meas tran b2_first avg b2 from=480n to=495n
meas tran b3_first avg b3 from=480n to=495n
meas tran b4_first avg b4 from=480n to=495n
meas tran b5_first avg b5 from=480n to=495n
meas tran b6_first avg b6 from=480n to=495n
meas tran b0_last  avg b0 from=980n to=995n
meas tran b1_last  avg b1 from=980n to=995n
meas tran b2_last  avg b2 from=980n to=995n
meas tran b3_last  avg b3 from=980n to=995n
meas tran b4_last  avg b4 from=980n to=995n
meas tran b5_last  avg b5 from=980n to=995n
meas tran b6_last  avg b6 from=980n to=995n

* ------------------------------------------------------------------------------
* Settling
* ------------------------------------------------------------------------------

* reference instants: vcc at 95 %, en rising at half of vdd_core
let vcc95   = 0.95 * v(vsup)[length(time) - 1]
let en_half = 0.5 * v(vdd_core)[length(time) - 1]
meas tran t_vcc95 when v(vsup)=$&vcc95 rise=1
meas tran t_en    when v(en)=$&en_half rise=2

* each branch leaves its 2 % band for the last time
let e0 = abs(b0 / b0_first - 1) - 0.02
let e1 = abs(b1 / b1_first - 1) - 0.02
let e2 = abs(b2 / b2_first - 1) - 0.02
let e3 = abs(b3 / b3_first - 1) - 0.02
let e4 = abs(b4 / b4_first - 1) - 0.02
let e5 = abs(b5 / b5_first - 1) - 0.02
let e6 = abs(b6 / b6_first - 1) - 0.02
let f0 = abs(b0 / b0_last - 1) - 0.02
let f1 = abs(b1 / b1_last - 1) - 0.02
let f2 = abs(b2 / b2_last - 1) - 0.02
let f3 = abs(b3 / b3_last - 1) - 0.02
let f4 = abs(b4 / b4_last - 1) - 0.02
let f5 = abs(b5 / b5_last - 1) - 0.02
let f6 = abs(b6 / b6_last - 1) - 0.02
meas tran s0 when e0=0 cross=last from=0 to=495n
meas tran s1 when e1=0 cross=last from=0 to=495n
meas tran s2 when e2=0 cross=last from=0 to=495n
meas tran s3 when e3=0 cross=last from=0 to=495n
meas tran s4 when e4=0 cross=last from=0 to=495n
meas tran s5 when e5=0 cross=last from=0 to=495n
meas tran s6 when e6=0 cross=last from=0 to=495n
meas tran u0 when f0=0 cross=last from=600n to=995n
meas tran u1 when f1=0 cross=last from=600n to=995n
meas tran u2 when f2=0 cross=last from=600n to=995n
meas tran u3 when f3=0 cross=last from=600n to=995n
meas tran u4 when f4=0 cross=last from=600n to=995n
meas tran u5 when f5=0 cross=last from=600n to=995n
meas tran u6 when f6=0 cross=last from=600n to=995n
let band_first = vector(7)
let band_last  = vector(7)
let band_first[0] = s0
let band_first[1] = s1
let band_first[2] = s2
let band_first[3] = s3
let band_first[4] = s4
let band_first[5] = s5
let band_first[6] = s6
let band_last[0]  = u0
let band_last[1]  = u1
let band_last[2]  = u2
let band_last[3]  = u3
let band_last[4]  = u4
let band_last[5]  = u5
let band_last[6]  = u6
let settle_vcc_ns = (vecmax(band_first) - t_vcc95) * 1e9
let settle_en_ns  = (vecmax(band_last) - t_en) * 1e9
let settle_ns     = settle_vcc_ns
if settle_en_ns > settle_ns
  let settle_ns = settle_en_ns
end

* ------------------------------------------------------------------------------
* Supply current
* ------------------------------------------------------------------------------

let current_error_pct = abs(b0_last * 1e3 / $op_vcc_ma - 1) * 100
meas tran ioff avg b0 from=600n to=690n
let powerdown_ua = ioff * 1e6
meas tran iref_end avg v(iref) from=980n to=995n
let iref_v = iref_end

echo settle_vcc_ns = $&settle_vcc_ns
echo settle_en_ns = $&settle_en_ns
echo settle_ns = $&settle_ns
echo current_error_pct = $&current_error_pct
echo powerdown_ua = $&powerdown_ua
echo iref_v = $&iref_v
.endc
.end
