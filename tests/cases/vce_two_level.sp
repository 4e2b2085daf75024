two levels of HBTs with known collector-emitter voltages
* ------------------------------------------------------------------------------
* vce_two_level.sp   kit-free fullswing deck with stand-in HBTs
* ------------------------------------------------------------------------------

* Collectors and emitters are held by sources, so every Vce is known:
* xdut.xa.xq1 peaks at 1.3 V, xdut.xb.xq1 at 1.1 V and xqtop at 1.4 V, all at
* 1 ns. The pads swing 0.5 Vppd as triangles. The run folder copy of
* vce_cells.spice is named cells.spice.

.include cells.spice

vtop  top  0 dc 1.0 pwl(0 1.0 1n 1.6 2n 1.0)
vlow  low  0 dc 0.2
vbias bias 0 dc 0.8
vinp  inp  0 dc 3.3 pwl(0 3.3 0.5n 3.425 1n 3.3 1.5n 3.175 2n 3.3)
vinn  inn  0 dc 3.3 pwl(0 3.3 0.5n 3.175 1n 3.3 1.5n 3.425 2n 3.3)

xdut top low bias dut_stage
XQtop top bias
+ low 0 npn13G2 Nx=4   ; top-level device

.control
set num_threads=1
set filetype=ascii
tran 20p 2n
write fullswing.raw
.endc
.end
