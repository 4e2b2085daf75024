* det_offset   comparator offset from slow input ramps
* ------------------------------------------------------------------------------
* det_offset.sp   comparator offset from slow input ramps
* ------------------------------------------------------------------------------

* The positive input ramps 30 mV up and then down around det_ref's level while
* the comparator is strobed every 20 ns as in a reading. The first decision of
* 1 on the way up and the first 0 on the way down give the offset, and their
* difference shows any memory from one decision to the next.

.param v_ref = 2.05
.param ramp  = 0.030
.param t_ramp = 3u

vvcc    vcc      0 {vdd}
vcore   vdd_core 0 {vdd_core}
vinn    inn 0 {v_ref}
vinp    inp 0 pwl 0 {v_ref - ramp / 2} {t_ramp} {v_ref + ramp / 2} {2 * t_ramp} {v_ref - ramp / 2}
rinp    inp inp_r 8k
rinn    inn inn_r 8k
cinp    inp_r 0 1p
cinn    inn_r 0 1p

* strobe as from the sequencer: 10 ns high every 20 ns, through a level shifter
vclk    clk 0 pulse 0 {vdd_core} 20n 30p 30p 10n 20n
xup     vdd_core vcc 0 clk clk_h clk_hb level_up
xdut    vcc vdd_core 0 inp_r inn_r clk_h cmp comparator
ccmp    cmp 0 5f

.option reltol=1e-4

.control
set num_threads=1
save v(inp_r) v(inn_r) v(cmp) v(vdd_core)
tran 50p 6u
let half = v(vdd_core)[0] / 2
let input = v(inp_r) - v(inn_r)

* decisions where the sequencer samples them, at the end of each strobe
let strobes = 298
let k = 0
let previous = 0
let offset_up = 1
let offset_down = 1
while k < strobes
  let t_sample = 29.8n + 20n * k
  meas tran bit find v(cmp) at=$&t_sample
  meas tran level find input at=$&t_sample
  let decision = bit gt half
  if decision > previous
    if offset_up > 0.5
      let offset_up = level
    end
  end
  if decision < previous
    if offset_down > 0.5
      let offset_down = level
    end
  end
  let previous = decision
  let k = k + 1
end
let offset_mv = (offset_up + offset_down) / 2 * 1000
let memory_mv = (offset_up - offset_down) * 1000
echo offset_mv = $&offset_mv
echo memory_mv = $&memory_mv
.endc
.end
