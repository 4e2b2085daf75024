* ------------------------------------------------------------------------------
* fixture.spice   bumps, pads and the modulator load
* ------------------------------------------------------------------------------

* bump onto a pad, one side
* lscale and cscale vary the reactances for the stability cases
.subckt bump_pad outer pad gnd lscale=1 cscale=1
lbump outer pad {80p*lscale}
cpad  pad   gnd {50f*cscale}
.ends bump_pad

* modulator electrode, one side
.subckt electrode node vcc cscale=1
rel node mid 5
cel mid  vcc {100f*cscale}
.ends electrode

* modulator lumped model, one side, behind its bump
.subckt modulator outer vcc
rterm outer vcc 50
xel   outer vcc electrode
.ends modulator

* driving source, one side: 50 ohm from an EMF node
.subckt source_side emf outer
rsource emf outer 50
.ends source_side

* platform current reference: 1.2 V across a 12 kohm rppd, copied into iref
.subckt iref_reference vcc iref gnd
vref   top   gnd 1.2
xrref  top   sense gnd rppd w=0.5u l=23.13u m=1 b=0
vsense sense gnd 0
fcopy  vcc   iref  vsense 1
.ends iref_reference

* wafer-sort probe card, one side: 50 ohm to vcc at the pad
.subckt probe_load pad vcc gnd
cpad  pad gnd 50f
rterm pad vcc 50
.ends probe_load
