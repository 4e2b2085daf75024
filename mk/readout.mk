# ------------------------------------------------------------------------------
# readout.mk   transfer curve of the test-mode read chain
# ------------------------------------------------------------------------------

.PHONY: transfer gnuplot

# Two rounds of detector runs at typ, about 40 CPU minutes on two cores.
transfer: netlist gnuplot
	tclsh scripts/transfer_curve.tcl run typ
	tclsh scripts/transfer_plot.tcl build/transfer/edges.dat doc/transfer_curve.png

gnuplot:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }
