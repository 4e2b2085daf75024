# ------------------------------------------------------------------------------
# readout.mk   transfer curve and corner samples of the test-mode read chain
# ------------------------------------------------------------------------------

READOUT_OUT := build/readout

.PHONY: transfer gnuplot swing-samples

# Two rounds of detector runs at typ, about 40 CPU minutes on two cores.
transfer: netlist gnuplot
	tclsh scripts/transfer_curve.tcl run typ
	tclsh scripts/transfer_plot.tcl build/transfer/edges.dat doc/transfer_curve.png

gnuplot:
	@command -v gnuplot >/dev/null || { apt-get update -qq && apt-get install -y -qq gnuplot-nox; }

# ------------------------------------------------------------------------------
# Swing readings of eight mismatch samples at slow_cold and fast_hot
# ------------------------------------------------------------------------------

# The sign-off samples mismatch at typ only. About 18 testmode runs of 6 CPU
# minutes each, three at a time. The table is written even when a run fails
# or a reading misses its row, and the target then fails.
swing-samples: build
	@mkdir -p $(READOUT_OUT)
	@status=0; \
	signoff sim -j 3 $(CONFIG) testmode --corner slow_cold,fast_hot --samples 8 \
	  --out $(READOUT_OUT)/samples > $(READOUT_OUT)/samples.log 2>&1 || status=1; \
	revision="$$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . ':!doc/swing_samples.rst' || echo ' with local changes')"; \
	tclsh scripts/swing_samples.tcl $(READOUT_OUT)/samples/spec/testmode doc/swing_samples.rst \
	  "$$revision" slow_cold fast_hot || status=1; \
	grep -h '^row ' $(READOUT_OUT)/samples.log; \
	exit $$status
