PRBS7 source sides and middle node
* ------------------------------------------------------------------------------
* prbs_source.sp   kit-free run of the generated PRBS7 source
* ------------------------------------------------------------------------------

* Three pattern periods of the source with its middle node at 1.0 V and
* 100 ohm loads. The test copies the generated source file into the run folder.

.include prbs7_28g.spice

vmid m 0 dc 1.0
xsource p n m prbs7_28g
rp p 0 100
rn n 0 100

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 13.7n
linearize v(p) v(n) v(m)
wrdata source.dat v(p) v(n) v(m)
.endc
.end
