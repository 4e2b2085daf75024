HBTs held off in power-down, with known voltages
* ------------------------------------------------------------------------------
* vce_powerdown.sp   kit-free start-up deck with an enable
* ------------------------------------------------------------------------------

* en is low up to 1 ns and high from 1.1 ns. Up to 0.9 ns xqheld (base at its
* emitter) has 2.5 V collector to base and xqnear (base 0.05 V above its
* emitter) 1.95 V, and both are judged on that. xqopen, whose base floats at
* 0.5 V, keeps 1.45 V collector to emitter throughout, the largest Vce. From
* 1 ns xqheld has 1.2 V and xqnear 1.0 V collector to emitter.

.include cells.spice

ven   en   0 pwl(0 0 1n 0 1.1n 1.2 2n 1.2)
vhigh high 0 pwl(0 2.5 0.9n 2.5 1n 1.2 2n 1.2)
vmid  mid  0 pwl(0 2.0 0.9n 2.0 1n 1.0 2n 1.0)
vnear near 0 dc 0.05
vopen open 0 dc 0.5
vrail rail 0 dc 1.45

xqheld high 0 0 0 npn13G2
xqnear mid near 0 0 npn13G2
xqopen rail open 0 0 npn13G2

.control
set num_threads=1
set filetype=ascii
tran 20p 2n
write startup.raw
.endc
.end
