* outport.sp   output return loss of the drawn output stage

* ------------------------------------------------------------------------------
* Output stage between its source and the modulator
* ------------------------------------------------------------------------------

* The stage is driven from the interstage itself, fed in turn by the input
* stage with its inputs terminated as on the board, so the source impedance at
* s2 is the real one. Bias comes from the bias block, enabled. Only the output
* stage is the drawn block; the others are their schematics.

.include build/xschem/bias.spice
.include build/xschem/input_stage.spice
.include build/xschem/interstage.spice
.include spice/peaking_coil.spice
.include benches/lib/fixture.spice

vcc vcc 0 {vdd}
xref vcc iref 0 iref_reference

* detector bias off (test_hb high), as in normal operation
xbias  vcc 0 iref vcc vcc vbn vbt vbd vcas1 vcas2 vcas3 bias

* inputs: 50 ohm sources at vcc, through bumps and pads
vsp emfp 0 {vdd}
vsn emfn 0 {vdd}
xsp emfp bp source_side
xsn emfn bn source_side
xbp bp inp 0 bump_pad
xbn bn inn 0 bump_pad

xinput vcc 0 inp inn s1p s1n vbn vcas1 input_stage
xinter vcc 0 s1p s1n s2p s2n vbn vcas2 interstage
xdut   vcc 0 s2p s2n outp outn ltp ltn vbn vbt vcas3 output_stage
xcoilp ltp vcc 0 peaking_coil
xcoiln ltn vcc 0 peaking_coil

* outputs: the ports are the modulator's 50 ohm terminations to vcc, at the
* outer side of the bumps; the electrode belongs to the load and stays out
v1 p1 0 dc {vdd} ac 1 portnum 1 z0 50
v2 p2 0 dc {vdd} ac 1 portnum 2 z0 50
xb1 p1 outp 0 bump_pad
xb2 p2 outn 0 bump_pad

* ------------------------------------------------------------------------------
* Differential output reflection
* ------------------------------------------------------------------------------

.control
set num_threads=1
option numdgt=8

* A linear grid holds both band edges, where one by decades ends short of
* 14 GHz. The value at 14 GHz is printed, so a grid that misses it fails.
sp lin 140 0.1e9 14e9 0
let sdd22 = (S_1_1 - S_1_2 - S_2_1 + S_2_2) / 2
let sdd22_db = db(sdd22)
meas sp sdd22_max_db max sdd22_db from=0.1e9 to=14e9
meas sp sdd22_worst_hz max_at sdd22_db from=0.1e9 to=14e9
meas sp sdd22_14g_db find sdd22_db at=14e9
let worst_ghz = sdd22_worst_hz / 1e9
let last_ghz = frequency[length(frequency) - 1] / 1e9
print worst_ghz last_ghz sdd22_14g_db
.endc
.end
