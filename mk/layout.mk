# ------------------------------------------------------------------------------
# layout.mk   drawn output stage and its checks
# ------------------------------------------------------------------------------

MAGICRC    := $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
LAYOUT     := build/layout/output_stage.gds
PYTHON_EXE ?= python3
export PYTHON_EXE

.PHONY: layout layout-check layout-extract layout-plot

BUILD += layout

layout: $(LAYOUT)

# Magic runs the PCell step itself, one device a process.
$(LAYOUT): layout/output_stage.tcl layout/pcell.py
	@mkdir -p $(@D)
	@rm -f $@
	LAYOUT_GDS=$(abspath $@) magic -dnull -noconsole -rcfile $(MAGICRC) layout/output_stage.tcl \
	  > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	@test -s $@ || { echo "magic wrote no $@, see build/layout/magic.log"; exit 1; }

# DRC and LVS of the drawn stage
layout-check: $(LAYOUT) build/xschem/output_stage.spice
	signoff run signoff/output_stage.toml --only drawn

# capacitance-only extraction, written to build/extracted
layout-extract: $(LAYOUT) build/xschem/output_stage.spice
	signoff extract signoff/output_stage.toml output_stage

# picture for the datasheet, committed
layout-plot: $(LAYOUT)
	$(PYTHON_EXE) layout/plot.py $(LAYOUT) doc/output_stage_layout.png
