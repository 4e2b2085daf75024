* sig_poles.sp   resistance, capacitance and pole of each internal node

* ------------------------------------------------------------------------------
* Whole block between its source and the modulator
* ------------------------------------------------------------------------------

.include spice/dhowdriver.spice
.include benches/lib/fixture.spice
.include benches/lib/detector_off.spice

.param inode = 0

vcc   vcc      0 {vdd}
vcore vdd_core 0 {vdd_core}
xref  vcc iref 0 iref_reference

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

vsp emfp 0 {vdd}
vsn emfn 0 {vdd}
xsp emfp bp source_side
xsn emfn bn source_side
xbp bp inp 0 bump_pad
xbn bn inn 0 bump_pad

xdut vcc vdd_core 0 inp inn outp outn iref en test_en
+ code4 code3 code2 code1 code0 cmp_clk det_rst cmp dhowdriver_core

xbop mp outp 0 bump_pad
xbon mn outn 0 bump_pad
xmp  mp vcc modulator
xmn  mn vcc modulator

* ------------------------------------------------------------------------------
* Differential test current into one node pair at a time
* ------------------------------------------------------------------------------

* Each node's R is its half-circuit impedance to a differential current at
* 100 MHz, its pole the frequency where that impedance has fallen by 3 dB, and
* C = 1/(2 pi R f). An emitter-follower output has no such pole, because its
* impedance rises with frequency, and is reported without one.

.param sel = 0
ief_p 0 xdut.xinput.efp dc 0 ac {0.5*(sel == 0)}
ief_n 0 xdut.xinput.efn dc 0 ac {-0.5*(sel == 0)}
is1_p 0 xdut.s1p        dc 0 ac {0.5*(sel == 1)}
is1_n 0 xdut.s1n        dc 0 ac {-0.5*(sel == 1)}
ib2_p 0 xdut.xinter.b2p dc 0 ac {0.5*(sel == 2)}
ib2_n 0 xdut.xinter.b2n dc 0 ac {-0.5*(sel == 2)}
is2_p 0 xdut.s2p        dc 0 ac {0.5*(sel == 3)}
is2_n 0 xdut.s2n        dc 0 ac {-0.5*(sel == 3)}
ib3_p 0 xdut.xout.b3p   dc 0 ac {0.5*(sel == 4)}
ib3_n 0 xdut.xout.b3n   dc 0 ac {-0.5*(sel == 4)}
iou_p 0 outp            dc 0 ac {0.5*(sel == 5)}
iou_n 0 outn            dc 0 ac {-0.5*(sel == 5)}

.control
set num_threads=1
option numdgt=6
let k = 0
while k < 6
  alterparam sel = $&k
  reset
  ac dec 40 0.1e9 300e9
  if k = 0
    let zn = mag(v(xdut.xinput.efp) - v(xdut.xinput.efn))
    set node = ef1
  end
  if k = 1
    let zn = mag(v(xdut.s1p) - v(xdut.s1n))
    set node = s1
  end
  if k = 2
    let zn = mag(v(xdut.xinter.b2p) - v(xdut.xinter.b2n))
    set node = b2
  end
  if k = 3
    let zn = mag(v(xdut.s2p) - v(xdut.s2n))
    set node = s2
  end
  if k = 4
    let zn = mag(v(xdut.xout.b3p) - v(xdut.xout.b3n))
    set node = b3
  end
  if k = 5
    let zn = mag(v(outp) - v(outn))
    set node = out
  end
  let rnode = zn[0]
  let rpole = rnode / sqrt(2)
  let fpole = 0
  meas ac fpole when zn = rpole fall=1
  if fpole > 0
    let cnode_ff = 1e15 / (2 * 3.14159265 * rnode * fpole)
    let fpole_ghz = fpole / 1e9
    echo "node $node  R = $&rnode ohm  C = $&cnode_ff fF  pole = $&fpole_ghz GHz"
  else
    echo "node $node  R = $&rnode ohm  no fall of 3 dB below 300 GHz"
  end
  let k = k + 1
end
.endc
.end
