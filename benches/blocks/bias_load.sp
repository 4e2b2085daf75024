* bias_load   bias lines into their sinks, on and off
* ------------------------------------------------------------------------------
* bias_load.sp   bias line levels and currents under load
* ------------------------------------------------------------------------------

.include benches/blocks/bias_sinks.sp

* supplies
vsup   vsup  0 {vdd}
vam    vsup  vcc 0
vload  vsup  vcc_load 0
ven    en_h  0 {vdd}
vtest  test_hb 0 0

* platform reference: 1.2 V across 12k rppd, copied into iref from vcc
vref   ref_a 0 1.2
vrefm  ref_a ref_b 0
xrref  ref_b 0 0 rppd w=1u l=46.16u
fref   vsup  iref vrefm 1
xpad   iref  0 cparasitic C=100f

* device and its load
xdut   vcc 0 iref en_h test_hb vbn vbt vbd vcas1 vcas2 vcas3 bias
xsink  vcc_load 0 vbn vbt vbd vcas1 vcas2 vcas3 coln colt mon_n mon_t mon_d bias_sinks

* monitored sinks at the collector levels of the driver
vcoln  coln  0 {vdd-2.1}
vcolt  colt  0 {vdd-2.3}
vmn    coln  mon_n 0
vmt    colt  mon_t 0
vmd    coln  mon_d 0

.control
set num_threads=1

* on
op
let iref_ua     = i(vrefm) * 1e6
let iref_v      = v(iref)
let vbn_sink_ma = i(vmn) * 1e3
let vbt_sink_ma = i(vmt) * 1e3
let vbd_sink_ua = i(vmd) * 1e6
let vbn_ratio_pct = (vbn_sink_ma / (iref_ua * 1e-2) - 1) * 100
let vbt_ratio_pct = (vbt_sink_ma / (iref_ua * 1e-2) - 1) * 100
let vbd_ratio_pct = (vbd_sink_ua / (iref_ua * 0.1) - 1) * 100
let vcas1_drop_v = v(vcc) - v(vcas1)
let vcas2_drop_v = v(vcc) - v(vcas2)
let vcas3_drop_v = v(vcc) - v(vcas3)
let bias_ma     = i(vam) * 1e3
let load_ma     = i(vload) * 1e3 + i(vcoln) * (-1e3) + i(vcolt) * (-1e3)

* largest Vce and Vbc of the block's own HBTs
let vce = vector(9)
let vce[0] = v(xdut.ref_c) - v(xdut.ref_e)
let vce[1] = v(xdut.hr_c)  - v(xdut.vx)
let vce[2] = v(xdut.q3_c)  - v(xdut.q3_e)
let vce[3] = v(xdut.qn_c)  - v(xdut.qn_e)
let vce[4] = v(xdut.hn_c)  - v(vbn)
let vce[5] = v(xdut.qt_c)  - v(xdut.qt_e)
let vce[6] = v(xdut.ht_c)  - v(vbt)
let vce[7] = v(xdut.s1_c)  - v(xdut.s1_e)
let vce[8] = v(xdut.s2_c)  - v(xdut.s2_e)
let vbc = vector(9)
let vbc[0] = v(xdut.vx)  - v(xdut.ref_c)
let vbc[1] = v(iref)     - v(xdut.hr_c)
let vbc[2] = v(xdut.vx)  - v(xdut.q3_c)
let vbc[3] = v(vbn)      - v(xdut.qn_c)
let vbc[4] = v(xdut.nb)  - v(xdut.hn_c)
let vbc[5] = v(vbt)      - v(xdut.qt_c)
let vbc[6] = v(xdut.tb)  - v(xdut.ht_c)
let vbc[7] = v(xdut.vx)  - v(xdut.s1_c)
let vbc[8] = v(xdut.vx)  - v(xdut.s2_c)
let bias_vce_max_v = vecmax(vce)
let bias_vbc_max_v = vecmax(vbc)

echo iref_ua = $&iref_ua
echo iref_v = $&iref_v
echo vbn_sink_ma = $&vbn_sink_ma
echo vbn_ratio_pct = $&vbn_ratio_pct
echo vbt_sink_ma = $&vbt_sink_ma
echo vbt_ratio_pct = $&vbt_ratio_pct
echo vbd_sink_ua = $&vbd_sink_ua
echo vbd_ratio_pct = $&vbd_ratio_pct
echo vcas1_drop_v = $&vcas1_drop_v
echo vcas2_drop_v = $&vcas2_drop_v
echo vcas3_drop_v = $&vcas3_drop_v
echo bias_ma = $&bias_ma
echo load_ma = $&load_ma
echo bias_vce_max_v = $&bias_vce_max_v
echo bias_vbc_max_v = $&bias_vbc_max_v

* off
alter ven dc=0
op
let off_ua      = i(vam) * 1e6
let offv = vector(3)
let offv[0] = v(vbn)
let offv[1] = v(vbt)
let offv[2] = v(vbd)
let off_line_v = vecmax(offv)
let off_vcas3_drop_v = v(vcc) - v(vcas3)
let off_load_ua = (i(vload) - i(vcoln) - i(vcolt)) * 1e6

echo off_ua = $&off_ua
echo off_load_ua = $&off_load_ua
echo off_line_v = $&off_line_v
echo off_vcas3_drop_v = $&off_vcas3_drop_v
.endc
.end
