* power.sp   supply power with test mode off

* ------------------------------------------------------------------------------
* Whole block at rest, inputs and outputs terminated
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice

* sequencer image for the co-simulation
.model seq_logic d_cosim simulation="ivlng" delay=100e-12
+ sim_args=["$ROOT/build/rtl/swing_seq.vvp"]

vcc   vcc      0 {vdd}
vcore vdd_core 0 {vdd_core}
xref  vcc iref 0 iref_reference

ven   en      0 pwl(0 0 1n {vdd_core})
vtest test_en 0 0
vclk  clk     0 0
vrst  rst_n   0 0
vst   start   0 0

vsp emfp 0 {vdd}
vsn emfn 0 {vdd}
xsp emfp bp source_side
xsn emfn bn source_side
xbp bp inp 0 bump_pad
xbn bn inn 0 bump_pad

xdut vcc vdd_core 0 inp inn outp outn iref en test_en clk rst_n start
+ code4 code3 code2 code1 code0 done dhowdriver

xbop mp outp 0 bump_pad
xbon mn outn 0 bump_pad
xmp  mp vcc modulator
xmn  mn vcc modulator

* ------------------------------------------------------------------------------
* Supply power from a transient, branch currents beside their plan
* ------------------------------------------------------------------------------

* The idle current is taken from a transient, because a failed operating
* point would quietly become a transient one.

.control
set num_threads=1
option numdgt=8
save all @q.xdut.xcore.xout.xqtpa.qnpn13g2[ic] @q.xdut.xcore.xout.xqsefp.qnpn13g2[ic]
+ @n.xdut.xcore.xinter.xrstp.nr1[ibody] @n.xdut.xcore.xinter.xrsefp.nr1[ibody]
+ @n.xdut.xcore.xinput.xrstp.nr1[ibody] @n.xdut.xcore.xinput.xrsefp.nr1[ibody]
+ @n.xdut.xcore.xdet.xswitch.xmsw.nsg13_hv_pmos[ids]
+ @q.xdut.xcore.xdet.xpeak.xqbp.qnpn13g2[ic] @q.xdut.xcore.xdet.xpeak.xqbn.qnpn13g2[ic]
+ @n.xdut.xcore.xbias.xmpd.nsg13_hv_pmos[ids]
tran 10p 40n 0 10p
let pvcc  = -v(vcc) * i(vcc)
let pcore = -v(vdd_core) * i(vcore)
meas tran pvcc_avg  avg pvcc  from=30n to=40n
meas tran pcore_avg avg pcore from=30n to=40n
let supply = (pvcc_avg + pcore_avg) * 1000
echo "supply_mw = $&supply"
let icc = pvcc_avg / v(vcc)[0] * 1000
echo "vcc_ma = $&icc"

* branch currents against the plan, mA. The first two stages' sinks are built
* from separate units, so their emitter resistors' currents are read instead.
let i_out_tail  = @q.xdut.xcore.xout.xqtpa.qnpn13g2[ic][length(time)-1] * 1000
let i_ef3       = @q.xdut.xcore.xout.xqsefp.qnpn13g2[ic][length(time)-1] * 1000
let i_inter     = abs(@n.xdut.xcore.xinter.xrstp.nr1[ibody][length(time)-1]) * 1000
let i_ef2       = abs(@n.xdut.xcore.xinter.xrsefp.nr1[ibody][length(time)-1]) * 1000
let i_input     = abs(@n.xdut.xcore.xinput.xrstp.nr1[ibody][length(time)-1]) * 1000
let i_ef1       = abs(@n.xdut.xcore.xinput.xrsefp.nr1[ibody][length(time)-1]) * 1000
echo "branch output tail   $&i_out_tail mA, plan 10"
echo "branch EF3 side      $&i_ef3 mA, plan 6"
echo "branch inter tail    $&i_inter mA, plan 6"
echo "branch EF2 side      $&i_ef2 mA, plan 4"
echo "branch input tail    $&i_input mA, plan 3"
echo "branch EF1 side      $&i_ef1 mA, plan 3"

* detector draw from vcc with test mode off: switch, input buffers and the
* vbd branch of the bias
let i_switch = abs(@n.xdut.xcore.xdet.xswitch.xmsw.nsg13_hv_pmos[ids][length(time)-1])
let i_buffer = abs(@q.xdut.xcore.xdet.xpeak.xqbp.qnpn13g2[ic][length(time)-1])
+ + abs(@q.xdut.xcore.xdet.xpeak.xqbn.qnpn13g2[ic][length(time)-1])
let i_vbd    = abs(@n.xdut.xcore.xbias.xmpd.nsg13_hv_pmos[ids][length(time)-1])
let i_switch_ua = i_switch * 1e6
let i_buffer_ua = i_buffer * 1e6
let i_vbd_ua    = i_vbd * 1e6
let i_detector  = (i_switch + i_buffer + i_vbd) * 1e6
echo "detector switch      $&i_switch_ua uA"
echo "detector buffers     $&i_buffer_ua uA"
echo "detector vbd branch  $&i_vbd_ua uA"
echo "detector_off_ua = $&i_detector"
.endc
.end
