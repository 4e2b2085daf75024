# ------------------------------------------------------------------------------
# flow.mk   swing_seq through the kit's OpenROAD flow
# ------------------------------------------------------------------------------

FLOW_WORK    := build/flow
FLOW_RESULTS := $(FLOW_WORK)/results/ihp-sg13g2/swing_seq/base

.PHONY: flow

# The flow and its slack at both corners (about a minute on one thread),
# then the picture of the routed block for the datasheet, committed.
flow:
	@mkdir -p build
	set -o pipefail; tclsh scripts/seq_flow.tcl run $(FLOW_WORK) | tee $(FLOW_WORK).txt
	SEQ_DATABASE=$(abspath $(FLOW_RESULTS)/6_final.odb) SEQ_PICTURE=$(abspath doc/swing_seq_layout.png) \
	  QT_QPA_PLATFORM=offscreen openroad -no_init -no_splash -threads 1 -exit flow/swing_seq/picture.tcl \
	  > $(FLOW_WORK)/picture.log 2>&1 || { tail -5 $(FLOW_WORK)/picture.log; exit 1; }
