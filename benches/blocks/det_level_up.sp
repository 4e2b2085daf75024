* det_level_up   level shifter off state and delay
* ------------------------------------------------------------------------------
* det_level_up.sp   level shifter off state and delay
* ------------------------------------------------------------------------------

* supplies, vdd_core late
vvh    vh  0 {vdd}
vcore  vdd_core 0 pwl 0 0 40n 0 41n {vdd_core}

* input at core level, 50 ps edges behind 1 kohm
va     a_src 0 pulse 0 {vdd_core} 60n 50p 50p 4.95n 10n
ra     a_src a 1k
ca     a 0 2f

* device and its loads
xdut   vdd_core vh 0 a y yb level_up
cy     y  0 10f
cyb    yb 0 10f

* start the operating point from the on state, so a second state is kept if one exists
.nodeset v(xdut.n1)=0 v(xdut.n2)=3.1

.control
set num_threads=1
tran 5p 90n

* off state before vdd_core
meas tran y_off     avg v(y)   from=20n to=38n
meas tran yb_off    avg v(yb)  from=20n to=38n
meas tran ivh_off   avg i(vvh) from=20n to=38n

* static current with vdd_core up and a low
meas tran ivh_core  avg i(vvh) from=50n to=59n

* delays
let half_core = v(vdd_core)[length(time)-1] / 2
let half_high = v(vh)[length(time)-1] / 2
meas tran t_rise    trig v(a) val=$&half_core rise=1 targ v(y)  val=$&half_high rise=1
meas tran t_fall    trig v(a) val=$&half_core fall=1 targ v(y)  val=$&half_high fall=1
meas tran t_yb_rise trig v(a) val=$&half_core fall=1 targ v(yb) val=$&half_high rise=1
meas tran y_high    avg v(y) from=63n to=64.5n

let off_y_v    = y_off
let off_yb_v   = yb_off
let off_ivh_ua = -ivh_off * 1e6
let core_ivh_ua = -ivh_core * 1e6
let high_y_v   = y_high
let rise_ns    = t_rise * 1e9
let fall_ns    = t_fall * 1e9
let yb_rise_ns = t_yb_rise * 1e9
echo off_y_v = $&off_y_v
echo off_yb_v = $&off_yb_v
echo off_ivh_ua = $&off_ivh_ua
echo core_ivh_ua = $&core_ivh_ua
echo high_y_v = $&high_y_v
echo rise_ns = $&rise_ns
echo fall_ns = $&fall_ns
echo yb_rise_ns = $&yb_rise_ns
.endc
.end
