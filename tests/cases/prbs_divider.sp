PRBS7 source into resistive dividers
* ------------------------------------------------------------------------------
* prbs_divider.sp   kit-free prbs.dat from the generated PRBS7 source
* ------------------------------------------------------------------------------

* Each side of the source drives 50 ohm into 50 ohm to the middle node, so
* outp - outn is half the source, +-62.5 mV. The eye is 0.125 V high and one
* UI wide, and the run covers four pattern periods. The test copies the
* generated source file into the run folder.

.include prbs7_28g.spice

vmid mid 0 dc 1.0
xsource p n mid prbs7_28g
rsp p    outp 50
rlp outp mid  50
rsn n    outn 50
rln outn mid  50

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.5p 18.15n
linearize v(outp) v(outn)
wrdata prbs.dat v(outp) v(outn)
.endc
.end
