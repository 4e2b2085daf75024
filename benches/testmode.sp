* testmode   swing readings of the whole block at 250 MHz
* ------------------------------------------------------------------------------
* testmode.sp   swing readings of the whole block at 250 MHz
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice

* sequencer image for the co-simulation
.model seq_logic d_cosim simulation="ivlng" delay=100e-12
+ sim_args=["$ROOT/build/rtl/swing_seq.vvp"]

* Differential EMF amplitude for a given output swing. The source halves it
* into the 50 ohm terminations. The gains are the 250 MHz voltage gains from
* the EMF to the output swing at 0.5 and 1.0 Vppd at each corner (det_drive
* block bench), and the corner is told by its supply. They land both swings
* within 3 %, and the readings are judged against the measured output.
.param gain_low  = {vdd < 3.2 ? 5.41 : (vdd > 3.4 ? 6.44 : 5.98)}
.param gain_high = {vdd < 3.2 ? 5.29 : (vdd > 3.4 ? 6.23 : 5.81)}
.param emf_low   = {0.5 / gain_low}
.param emf_high  = {1.0 / gain_high}

* supplies and reference
vvcc    vcc      0 {vdd}
vcore   vdd_core 0 {vdd_core}
xiref   vcc iref 0 iref_reference

* tone: 0.5, 1.0, then 0.5 Vppd out, 2 ns amplitude ramps
vamp    amp 0 pwl 0 {emf_low} 290n {emf_low} 292n {emf_high} 540n {emf_high} 542n {emf_low}
bemfp   emfp 0 v = v(vcc) + v(amp) * sin(2 * pi * 250e6 * time) / 2
bemfn   emfn 0 v = v(vcc) - v(amp) * sin(2 * pi * 250e6 * time) / 2
xsrcp   emfp srcp source_side
xsrcn   emfn srcn source_side
xbumpip srcp inp 0 bump_pad
xbumpin srcn inn 0 bump_pad

* modulator
xbumpop modp outp 0 bump_pad
xbumpon modn outn 0 bump_pad
xmodp   modp vcc modulator
xmodn   modn vcc modulator

* tester: 100 MHz clock, rising edges at 5 ns + k 10 ns, start sampled at 55, 305, 555 ns
vclk    clk     0 pulse 0 {vdd_core} 4.975n 50p 50p 4.95n 10n
vrst    rst_n   0 pwl 0 0 3n 0 3.05n {vdd_core}
ven     en      0 {vdd_core}
vtest   test_en 0 pwl 0 0 10n 0 10.05n {vdd_core}
vstart  start   0 pwl 0 0 51n 0 51.05n {vdd_core} 59n {vdd_core} 59.05n 0
+ 301n 0 301.05n {vdd_core} 309n {vdd_core} 309.05n 0
+ 551n 0 551.05n {vdd_core} 559n {vdd_core} 559.05n 0

xdut vcc vdd_core 0 inp inn outp outn iref en test_en clk rst_n start
+ code4 code3 code2 code1 code0 done dhowdriver

* A relative tolerance of 1e-3 reads the same codes and amplitudes as 1e-4
* at typical and keeps the run near 5 CPU minutes.
.option reltol=1e-3

.control
set num_threads=1
save v(outp) v(outn) v(done) v(code4) v(code3) v(code2) v(code1) v(code0) v(vdd_core)
tran 100p 800n

let half = v(vdd_core)[0] / 2
let swing = v(outp) - v(outn)
shell rm -f readings.dat

* reading 1, 0.5 Vppd
meas tran swing_max_1 max swing from=100n to=235n
meas tran swing_min_1 min swing from=100n to=235n
meas tran t_done_1 when v(done)=$&half rise=1
let t_read = t_done_1 + 2n
meas tran c4_1 find v(code4) at=$&t_read
meas tran c3_1 find v(code3) at=$&t_read
meas tran c2_1 find v(code2) at=$&t_read
meas tran c1_1 find v(code1) at=$&t_read
meas tran c0_1 find v(code0) at=$&t_read
let code_1 = 16*(c4_1 gt half) + 8*(c3_1 gt half) + 4*(c2_1 gt half) + 2*(c1_1 gt half) + (c0_1 gt half)
let amplitude_1 = swing_max_1 - swing_min_1
echo 1 $&code_1 $&amplitude_1 >> readings.dat

* reading 2, 1.0 Vppd
meas tran swing_max_2 max swing from=350n to=485n
meas tran swing_min_2 min swing from=350n to=485n
meas tran t_done_2 when v(done)=$&half rise=2
let t_read = t_done_2 + 2n
meas tran c4_2 find v(code4) at=$&t_read
meas tran c3_2 find v(code3) at=$&t_read
meas tran c2_2 find v(code2) at=$&t_read
meas tran c1_2 find v(code1) at=$&t_read
meas tran c0_2 find v(code0) at=$&t_read
let code_2 = 16*(c4_2 gt half) + 8*(c3_2 gt half) + 4*(c2_2 gt half) + 2*(c1_2 gt half) + (c0_2 gt half)
let amplitude_2 = swing_max_2 - swing_min_2
echo 2 $&code_2 $&amplitude_2 >> readings.dat

* reading 3, 0.5 Vppd after the high swing
meas tran swing_max_3 max swing from=600n to=735n
meas tran swing_min_3 min swing from=600n to=735n
meas tran t_done_3 when v(done)=$&half rise=3
let t_read = t_done_3 + 2n
meas tran c4_3 find v(code4) at=$&t_read
meas tran c3_3 find v(code3) at=$&t_read
meas tran c2_3 find v(code2) at=$&t_read
meas tran c1_3 find v(code1) at=$&t_read
meas tran c0_3 find v(code0) at=$&t_read
let code_3 = 16*(c4_3 gt half) + 8*(c3_3 gt half) + 4*(c2_3 gt half) + 2*(c1_3 gt half) + (c0_3 gt half)
let amplitude_3 = swing_max_3 - swing_min_3
echo 3 $&code_3 $&amplitude_3 >> readings.dat

echo reading_code_1 = $&code_1
echo reading_code_2 = $&code_2
echo reading_code_3 = $&code_3
.endc
.end
