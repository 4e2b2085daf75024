* bias_startup   bias alone: start-up with vcc first and en toggled
* ------------------------------------------------------------------------------
* bias_startup.sp   bias alone start-up, settling and power-down
* ------------------------------------------------------------------------------

* The bias block runs here with its real en level shifter and the sinks of the
* driver as its load (bias_sinks). Supply currents exclude the platform
* reference, which sits outside the hard block.

.include benches/blocks/bias_sinks.sp

* ------------------------------------------------------------------------------
* Stimulus
* ------------------------------------------------------------------------------

.param t_vcc   = 200n
.param t_core  = 190n
.param t_off   = 500n
.param t_on    = 700n
.param t_end   = 1000n
.param edge    = 100p

* vcc ramps first, vdd_core arrives as vcc passes 95 %
vsup   vsup     0 dc {vdd} pwl 0 0 {t_vcc} {vdd}
vcore  vdd_core 0 dc {vdd_core} pwl 0 0 {t_core} 0 {t_core + 20n} {vdd_core}

* en at core level, behind 1 kohm
ven    en_src   0 dc {vdd_core} pwl 0 0 {t_core} 0 {t_core + 20n} {vdd_core}
+ {t_off} {vdd_core} {t_off + edge} 0 {t_on} 0 {t_on + edge} {vdd_core}
ren    en_src   en 1k
xwen   en       0 cparasitic C=20f

* platform reference: 1.2 V across 12k rppd, copied into iref from vcc
vref   ref_a    0 1.2
vrefm  ref_a    ref_b 0
xrref  ref_b    0 0 rppd w=1u l=46.16u
fref   vsup     iref vrefm 1
xpad   iref     0 cparasitic C=100f

* ------------------------------------------------------------------------------
* Block and load
* ------------------------------------------------------------------------------

vam    vsup     vcc 0
vload  vsup     vcc_load 0
xen    vdd_core vcc 0 en en_h en_hb level_up
vtest  test_hb  0 0
xdut   vcc 0 iref en_h test_hb vbn vbt vbd vcas1 vcas2 vcas3 bias
xsink  vcc_load 0 vbn vbt vbd vcas1 vcas2 vcas3 vsup_n vsup_t mon_n mon_t mon_d bias_sinks

vcoln  vsup_n   0 dc 1.2 pwl 0 0 {t_vcc} {vdd - 2.1}
vcolt  vsup_t   0 dc 1.0 pwl 0 0 {t_vcc} {vdd - 2.3}
vmn    vsup_n   mon_n 0
vmt    vsup_t   mon_t 0
vmd    vsup_n   mon_d 0

.control
set num_threads=1

* ------------------------------------------------------------------------------
* Operating point with every source at its final value
* ------------------------------------------------------------------------------

op
let op_vcc_ma = (i(vam) + i(vload) - i(vcoln) - i(vcolt)) * 1e3
echo op_vcc_ma = $&op_vcc_ma
set op_vcc_ma = $&op_vcc_ma

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

tran 0.5n 1000n

let ivcc  = i(vam) + i(vload) - i(vcoln) - i(vcolt)
let ibias = i(vam)
let isink = i(vload)
let imn   = i(vmn)
let imt   = i(vmt)
let imd   = i(vmd)
let icas  = v(vcc) - v(vcas3)

* final values of each window
meas tran ivcc_first  avg ivcc  from=480n to=495n
meas tran ibias_first avg ibias from=480n to=495n
meas tran isink_first avg isink from=480n to=495n
meas tran imn_first   avg imn   from=480n to=495n
meas tran imt_first   avg imt   from=480n to=495n
meas tran imd_first   avg imd   from=480n to=495n
meas tran icas_first  avg icas  from=480n to=495n
meas tran ivcc_last   avg ivcc  from=980n to=995n
meas tran ibias_last  avg ibias from=980n to=995n
meas tran isink_last  avg isink from=980n to=995n
meas tran imn_last    avg imn   from=980n to=995n
meas tran imt_last    avg imt   from=980n to=995n
meas tran imd_last    avg imd   from=980n to=995n
meas tran icas_last   avg icas  from=980n to=995n

* reference instants: vcc at 95 %, en rising at half of vdd_core
let vcc95   = 0.95 * v(vsup)[length(time) - 1]
let en_half = 0.5 * v(vdd_core)[length(time) - 1]
meas tran t_vcc95 when v(vsup)=$&vcc95 rise=1
meas tran t_en    when v(en)=$&en_half rise=2

* each branch leaves the 2 % band for the last time
let band_first = vector(7)
let band_last  = vector(7)
let e0 = abs(ibias / ibias_first - 1) - 0.02
let e1 = abs(isink / isink_first - 1) - 0.02
let e2 = abs(imn / imn_first - 1) - 0.02
let e3 = abs(imt / imt_first - 1) - 0.02
let e4 = abs(imd / imd_first - 1) - 0.02
let e5 = abs(icas / icas_first - 1) - 0.02
let e6 = abs(ivcc / ivcc_first - 1) - 0.02
let f0 = abs(ibias / ibias_last - 1) - 0.02
let f1 = abs(isink / isink_last - 1) - 0.02
let f2 = abs(imn / imn_last - 1) - 0.02
let f3 = abs(imt / imt_last - 1) - 0.02
let f4 = abs(imd / imd_last - 1) - 0.02
let f5 = abs(icas / icas_last - 1) - 0.02
let f6 = abs(ivcc / ivcc_last - 1) - 0.02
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

* supply current against the operating point, and in power-down
let current_error_pct = abs(ivcc_last * 1e3 / $op_vcc_ma - 1) * 100
meas tran ioff avg ivcc from=600n to=690n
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
