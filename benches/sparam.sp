* sparam.sp   four-port S-parameters of the whole driver

* ------------------------------------------------------------------------------
* Whole block with bumps, pads and modulator electrodes
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice
.include benches/lib/detector_off.spice

.param lin = 1  lout = 1  cpad = 1  cel = 1  lsup = 1e-6

* ngspice ties every node named gnd to node 0, inside the block too, so node 0
* is the die's ground and the bench's ideal ground is board. The supply network
* puts 80 pH bumps between board and 0 and between vsup and vcc, and the other
* networks shrink them to 1e-6 of that. The ports, the supply and the
* modulator stay on the board side. The logic pins and vdd_core carry no signal
* and stay on the die's ground.
vcc   vsup     board {vdd}
lvcc  vsup     vcc   {80p*lsup}
lgnd  board    0     {80p*lsup}
vcore vdd_core 0     {vdd_core}
xref  vsup iref 0 iref_reference

ven   en      0 {vdd_core}
vtest test_en 0 0

* sequencer outputs at their idle levels
vcode code4 0 0
vc3   code3 0 0
vc2   code2 0 0
vc1   code1 0 0
vc0   code0 0 0
vcclk cmp_clk 0 0
vdrst det_rst 0 0

* ports at the outer side of the bumps, 50 ohm to vcc each
v1 p1 board dc {vdd} ac 1 portnum 1 z0 50
v2 p2 board dc {vdd} ac 1 portnum 2 z0 50
v3 p3 board dc {vdd} ac 1 portnum 3 z0 50
v4 p4 board dc {vdd} ac 1 portnum 4 z0 50

xb1 p1 inp  0 bump_pad lscale={lin}  cscale={cpad}
xb2 p2 inn  0 bump_pad lscale={lin}  cscale={cpad}
xb3 p3 outp 0 bump_pad lscale={lout} cscale={cpad}
xb4 p4 outn 0 bump_pad lscale={lout} cscale={cpad}
xe3 p3 vsup electrode cscale={cel}
xe4 p4 vsup electrode cscale={cel}

xdut vcc vdd_core 0 inp inn outp outn iref en test_en
+ code4 code3 code2 code1 code0 cmp_clk det_rst cmp dhowdriver_core

* ------------------------------------------------------------------------------
* Networks
* ------------------------------------------------------------------------------

* The electrode stays across the outputs for gain, bandwidth and peaking, and
* is taken out (1e-6 of its capacitance) for output return loss, because the
* 100 fF electrode belongs to the load and not to the driver's own port.
* Return loss is judged on a linear grid of its own, which holds 0.1 and
* 14 GHz, the edges of its band.

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=8

let cases = 8
let k = 0
while k < cases
  let match = 0
  if k = 0
    alterparam lin=1
    alterparam lout=1
    alterparam cpad=1
    alterparam cel=1
    alterparam lsup=1e-6
    let match = 1
    set net = load
  end
  if k = 1
    alterparam cel=1e-6
    let match = 1
    set net = port
  end
  if k = 2
    alterparam lin=0.8
    alterparam lout=0.8
    alterparam cpad=0.8
    alterparam cel=0.8
    set net = stab1
  end
  if k = 3
    alterparam lin=1.2
    alterparam lout=1.2
    alterparam cpad=1.2
    alterparam cel=1.2
    set net = stab2
  end
  if k = 4
    alterparam lin=0.8
    alterparam lout=0.8
    alterparam cpad=1.2
    alterparam cel=1.2
    set net = stab3
  end
  if k = 5
    alterparam lin=1.2
    alterparam lout=1.2
    alterparam cpad=0.8
    alterparam cel=0.8
    set net = stab4
  end
  if k = 6
    alterparam lin=1.2
    alterparam lout=0.8
    alterparam cpad=1.2
    alterparam cel=0.8
    set net = stab5
  end
  if k = 7
    alterparam lin=1
    alterparam lout=1
    alterparam cpad=1
    alterparam cel=1
    alterparam lsup=1
    set net = supply
  end
  reset
  sp dec 40 0.1e9 100e9 0
  wrdata sparam_{$net}.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  if match = 1
    sp lin 140 0.1e9 14e9 0
    wrdata sparam_{$net}_match.dat S_1_1 S_1_2 S_1_3 S_1_4 S_2_1 S_2_2 S_2_3 S_2_4 S_3_1 S_3_2 S_3_3 S_3_4 S_4_1 S_4_2 S_4_3 S_4_4
  end
  let k = k + 1
end
.endc
.end
