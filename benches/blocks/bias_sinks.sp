* bias_sinks   signal-path and detector sinks on the bias lines
* ------------------------------------------------------------------------------
* bias_sinks.sp   sinks and cascodes that load the bias lines
* ------------------------------------------------------------------------------

* Each sink unit is the one named by the bias lines: Nx = 1 with 300 ohm on vbn,
* Nx = 10 with 10 ohm on vbt, a 2u/2u sg13_hv_nmos on vbd. The pair above a
* tail is stood in for by an rppd that drops what the pair would (0.9 V), so
* the cascodes carry their full current and base load.

.subckt bias_sinks vcc gnd vbn vbt vbd vcas1 vcas2 vcas3 coln colt mon_n mon_t mon_d

* line wiring
xwn   vbn   gnd cparasitic C=200f
xwt   vbt   gnd cparasitic C=100f
xwd   vbd   gnd cparasitic C=50f
xw1   vcas1 gnd cparasitic C=100f
xw2   vcas2 gnd cparasitic C=100f
xw3   vcas3 gnd cparasitic C=200f

* input stage, 6 mA under vcas1
xk1   vcc  vcas1 k1e  gnd npn13G2 Nx=6
xk1r  k1e  k1t   gnd  rppd w=2u l=0.949u
xn1   k1t  vbn   n1e  gnd npn13G2 Nx=1 m=6
xn1r  n1e  gnd   gnd  rppd w=2u l=2.045u m=6

* interstage, 12 mA under vcas2
xk2   vcc  vcas2 k2e  gnd npn13G2 Nx=6 m=2
xk2r  k2e  k2t   gnd  rppd w=2u l=0.339u
xn2   k2t  vbn   n2e  gnd npn13G2 Nx=1 m=12
xn2r  n2e  gnd   gnd  rppd w=2u l=2.045u m=12

* emitter follower sources, 25 mA and one monitored unit
xn3   coln vbn   n3e  gnd npn13G2 Nx=1 m=25
xn3r  n3e  gnd   gnd  rppd w=2u l=2.045u m=25
xmn   mon_n vbn  mne  gnd npn13G2 Nx=1
xmnr  mne  gnd   gnd  rppd w=2u l=2.045u

* output tails, 40 mA under vcas3
xk3   vcc  vcas3 k3e  gnd npn13G2 Nx=10 m=4
xk3r  k3e  k3t   gnd  rppd w=4u l=1.117u m=4
xt1   k3t  vbt   t1e  gnd npn13G2 Nx=10 m=4
xt1r  t1e  gnd   gnd  rppd w=20u l=0.5u m=4

* monitored unit beside the tails
xmt   mon_t vbt  mte  gnd npn13G2 Nx=1
xmtr  mte  gnd   gnd  rppd w=4u l=1.271u

* detector sinks
xmd   mon_d vbd  gnd  gnd sg13_hv_nmos w=2u l=2u ng=1
xld   coln  vbd  gnd  gnd sg13_hv_nmos w=2u l=2u ng=1 m=9

.ends bias_sinks
