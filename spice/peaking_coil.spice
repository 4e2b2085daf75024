* ------------------------------------------------------------------------------
* peaking_coil.spice   lumped shunt-peaking coil with its damping resistor
* ------------------------------------------------------------------------------

* Outside the drawn core, because Magic extracts no inductance. The series
* resistance gives a Q of 10 at 20 GHz, and the winding capacitance is taken
* across the coil.

* The 100 ohm rppd across the coil keeps the back-termination resistive above
* about 40 GHz. Without it the coil and its winding capacitance left the
* output node undamped against the bump and the modulator electrode, and
* Sdd21 rose by 1.1 dB from 50 to 71 GHz at fast_hot and -20 C. The coil is
* 220 pH rather than 200 pH to win back the bandwidth that the damping costs.

.subckt peaking_coil a b sub
.param lcoil  = 220p
.param qcoil  = 10
.param fq     = 20e9
.param cwind  = 8f
lwind  a mid {lcoil}
rwind  mid b {2*3.14159265*fq*lcoil/qcoil}
cwind  a b   {cwind}
xrdamp a b sub rppd w=2.000u l=0.500u m=1 b=0
.ends peaking_coil
