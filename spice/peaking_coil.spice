* ------------------------------------------------------------------------------
* peaking_coil.spice   lumped shunt-peaking coil, Q of 10
* ------------------------------------------------------------------------------

* Outside the drawn core, because Magic extracts no inductance. The series
* resistance gives a Q of 10 at 20 GHz, and the winding capacitance is taken
* across the coil.

.subckt peaking_coil a b
.param lcoil  = 200p
.param qcoil  = 10
.param fq     = 20e9
.param cwind  = 8f
lwind a mid {lcoil}
rwind mid b {2*3.14159265*fq*lcoil/qcoil}
cwind a b   {cwind}
.ends peaking_coil
