* bias_det_switch   detector supply switch drop and off state
* ------------------------------------------------------------------------------
* bias_det_switch.sp   det_switch on drop and off state
* ------------------------------------------------------------------------------

* supply and gate drive behind 1 kohm with real edges
vsup   vcc    0 {vdd}
von    on_src 0 pwl 0 {vdd} 20n {vdd} 20.1n 0 60n 0 60.1n {vdd}
ron    on_src on_b 1k

* device with the detector as a 3 mA load and its decoupling
xdut   vcc 0 on_b vcc_det det_switch
xdec   vcc_det 0 cparasitic C=2p
xrdet  vcc_det 0 0 rppd w=2u l=8.22u

.control
set num_threads=1
tran 10p 100n
let drop = v(vcc) - v(vcc_det)
let isup = -i(vsup)
let v95  = 0.95 * v(vcc)[length(time) - 1]
meas tran m_drop avg drop from=50n to=58n
meas tran m_on   avg isup from=50n to=58n
meas tran m_det  avg v(vcc_det) from=10n to=18n
meas tran m_off  avg isup from=10n to=18n
meas tran t_on when v(vcc_det)=$&v95 rise=1
let on_drop_v = m_drop
let on_ma     = m_on * 1e3
let off_det_v = m_det
let off_ua    = m_off * 1e6
let on_ns     = (t_on - 20n) * 1e9
echo on_drop_v = $&on_drop_v
echo on_ma = $&on_ma
echo off_det_v = $&off_det_v
echo off_ua = $&off_ua
echo on_ns = $&on_ns
.endc
.end
