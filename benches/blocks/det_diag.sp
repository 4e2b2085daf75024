* det_diag   read chain waveforms over a list of swings
* ------------------------------------------------------------------------------
* det_diag.sp   read chain waveforms over a list of swings
* ------------------------------------------------------------------------------

* The det_transfer bench with the ladder, hold and sink nodes written to
* diag.txt, for looking at settling between trials.

.include spice/detector.spice
.include spice/swing_seq.spice
.include benches/lib/fixture.spice

* sequencer image for the co-simulation
.model seq_logic d_cosim simulation="ivlng" delay=100e-12
+ sim_args=["$ROOT/build/rtl/swing_seq.vvp"]

* Swing lists from scripts/transfer_curve.tcl, one a part: the sources
* amp_0 and amp_1 (differential peak-to-peak swing, one step every 250 ns) and
* the parameter readings. The parameter part picks one list, so that two runs
* can share a round.
.include $ROOT/build/transfer/diag_levels.spice
.csparam readings = {readings}
bamp    amp 0 v = {part} > 0.5 ? v(amp_1) : v(amp_0)

* supplies, reference and bias as in the block
vvcc    vcc      0 {vdd}
vcore   vdd_core 0 {vdd_core}
xiref   vcc iref 0 iref_reference
ven     en       0 {vdd_core}
vtest   test_en  0 pwl 0 0 10n 0 10.05n {vdd_core}
xen_up  vdd_core vcc 0 en en_h en_hb level_up
xtest_up vdd_core vcc 0 test_en test_h test_hb level_up
xbias   vcc 0 iref en_h test_hb vbn vbt vbd vcas1 vcas2 vcas3 bias

* output stand-in: 25 ohm per side at vcc - 0.5 V
bemfp   emfp 0 v = v(vcc) - 0.5 + v(amp) * sin(2 * pi * 250e6 * time) / 4
bemfn   emfn 0 v = v(vcc) - 0.5 - v(amp) * sin(2 * pi * 250e6 * time) / 4
rsp     emfp outp 25
rsn     emfn outn 25

* tester: 100 MHz clock, start sampled at 55 ns + k 250 ns
vclk    clk     0 pulse 0 {vdd_core} 4.975n 50p 50p 4.95n 10n
vrst    rst_n   0 pwl 0 0 3n 0 3.05n {vdd_core}
vstart  start   0 pulse 0 {vdd_core} 51n 50p 50p 8n 250n

xdet    vcc vdd_core 0 outp outn vbd test_hb code4 code3 code2 code1 code0 cmp_clk det_rst cmp
+ detector
xseq    vdd_core 0 clk rst_n test_en start cmp code4 code3 code2 code1 code0 done cmp_clk det_rst
+ swing_seq_cosim

.option reltol=1e-3

.control
set num_threads=1
save v(outp) v(outn) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd_core)
+ v(xdet.det_pk) v(xdet.det_ref) v(xdet.lad) v(xdet.ref) v(cmp_clk) v(cmp) v(xdet.xladder.t0) v(vbd) v(xdet.xladder.sink)
let stop = 60n + 250n * readings
tran 100p $&stop

let half = v(vdd_core)[0] / 2
let swing = v(outp) - v(outn)
let diff = v(xdet.det_pk) - v(xdet.det_ref)
wrdata diag.txt v(xdet.lad) v(xdet.ref) v(xdet.det_pk) v(xdet.xladder.t0) v(vbd) v(xdet.xladder.sink) v(cmp_clk) v(code0) v(code1) v(code2) v(code3) v(code4)
shell rm -f transfer.dat

* one line a reading: index, code, swing in Vppd, det_pk - det_ref in V
let k = 1
while k <= readings
  let t_from = 55n + 250n * (k - 1) + 60n
  let t_to   = t_from + 120n
  meas tran swing_max max swing from=$&t_from to=$&t_to
  meas tran swing_min min swing from=$&t_from to=$&t_to
  meas tran law avg diff from=$&t_from to=$&t_to
  meas tran t_done when v(done)=$&half rise=$&k
  let t_read = t_done + 2n
  meas tran c4 find v(code4) at=$&t_read
  meas tran c3 find v(code3) at=$&t_read
  meas tran c2 find v(code2) at=$&t_read
  meas tran c1 find v(code1) at=$&t_read
  meas tran c0 find v(code0) at=$&t_read
  let code = 16*(c4 gt half) + 8*(c3 gt half) + 4*(c2 gt half) + 2*(c1 gt half) + (c0 gt half)
  let amplitude = swing_max - swing_min
  echo $&k $&code $&amplitude $&law >> transfer.dat
  let k = k + 1
end

* one line a strobe: reading, trial code, lad - ref at the strobe in V,
* decision sampled where the sequencer samples it
shell rm -f strobes.dat
let margin = v(xdet.lad) - v(xdet.ref)
let j = 1
while j <= 5 * readings
  meas tran t_strobe when v(cmp_clk)=$&half rise=$&j
  meas tran t_sample when v(cmp_clk)=$&half fall=$&j
  let t_decide = t_sample - 0.2n
  meas tran m_strobe find margin at=$&t_strobe
  meas tran s4 find v(code4) at=$&t_strobe
  meas tran s3 find v(code3) at=$&t_strobe
  meas tran s2 find v(code2) at=$&t_strobe
  meas tran s1 find v(code1) at=$&t_strobe
  meas tran s0 find v(code0) at=$&t_strobe
  meas tran decision find v(cmp) at=$&t_decide
  let trial = 16*(s4 gt half) + 8*(s3 gt half) + 4*(s2 gt half) + 2*(s1 gt half) + (s0 gt half)
  let reading = floor((j - 1) / 5) + 1
  let bit = decision gt half
  echo $&reading $&trial $&m_strobe $&bit >> strobes.dat
  let j = j + 1
end
echo readings_done = $&readings
.endc
.end
