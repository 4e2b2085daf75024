2 GHz tone with known second and third harmonics
* ------------------------------------------------------------------------------
* thd_tone.sp   kit-free thd.dat with known harmonics
* ------------------------------------------------------------------------------

* outp - outn = 0.5 sin(wt) - 0.02 sin(2wt + 0.3) - 0.01 cos(3wt) on a 1 V
* common mode, so out_vppd is 1.0, h2 is -27.96 dBc, h3 is -33.98 dBc and THD
* is 4.472 %. The record starts at 0.7 ns and holds 9.2 periods.

voutp outp 0 dc 1 sin(1 0.25 2e9)
eoutn outn 0 vol='1 - 0.25*sin(2*pi*2e9*time) + 0.01*cos(2*pi*6e9*time) + 0.02*sin(2*pi*4e9*time + 0.3)'

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 1p 5.3n 0.7n
linearize v(outp) v(outn)
wrdata thd.dat v(outp) v(outn)
.endc
.end
