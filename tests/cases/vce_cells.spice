* ------------------------------------------------------------------------------
* vce_cells.spice   stand-in HBT and two cell levels
* ------------------------------------------------------------------------------

.subckt npn13G2 c b e bn Nx=1
Q1 c b e qstand area={Nx}
.model qstand npn bf=100 is=1e-17
.ends npn13G2

* Emitter 0.3 V above ground on an internal node. ngspice ties a node named
* gnd to ground even where it is a port, so xb's emitter is at 0.3 V as well.
.subckt leg top bias gnd
vtail tail gnd dc 0.3
XQ1 top bias tail gnd npn13G2 Nx = 2
rb bias gnd 10k
.ends leg

.SUBCKT dut_stage vhi vlo vb
Xa vhi vb 0 leg
vdrop inner vhi dc -0.2
Xb inner vb vlo leg
.ENDS dut_stage
