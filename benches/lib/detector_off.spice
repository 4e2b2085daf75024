* ------------------------------------------------------------------------------
* detector_off.spice   unpowered detector's start for the operating point
* ------------------------------------------------------------------------------

* With test_en at 0 the detector's supply, hold, coupling and bias nodes are
* held only by leakage and settle at 0 V. Starting them there lets the
* operating point of the core (instance xdut) converge at -20 C, where gmin
* and source stepping otherwise fail on a self-heating NaN after small
* changes of the netlist.
.nodeset v(xdut.xdet.vcc_det)=0 v(xdut.xdet.det_pk)=0 v(xdut.xdet.det_ref)=0
+ v(xdut.xdet.xpeak.vb)=0 v(xdut.xdet.xpeak.ap)=0 v(xdut.xdet.xpeak.an)=0
+ v(xdut.xdet.xpeak.ar)=0
