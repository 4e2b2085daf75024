# ------------------------------------------------------------------------------
# Makefile   builds and runs the dhowdriver views
# ------------------------------------------------------------------------------

SHELL     := /bin/bash
PDK_ROOT  ?= /opt/pdk
PDK       := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC  := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CONFIG    := signoff/dhowdriver.toml
CELLS     := input_stage interstage output_stage bias level_up det_switch \
             peak_detector threshold_ladder comparator
NETLISTS  := $(CELLS:%=build/xschem/%.spice)
BENCHES   := sparam thd fullswing fullswing_prbs lowfreq offset power prbs startup testmode \
             testmode_probe model seq_bench seq_flow

.PHONY: all build netlist table check clean

# all stays the default goal whatever the fragments below define first
.DEFAULT_GOAL := all

# Each fragment in mk/ adds its own targets, and its build products to BUILD.
BUILD     := netlist
-include mk/*.mk

all: table

# ------------------------------------------------------------------------------
# Netlists
# ------------------------------------------------------------------------------

netlist: $(NETLISTS) build/rtl/swing_seq.vvp

# every view that the sign-off reads
build: $(BUILD)

# xschem writes an empty netlist rather than failing, so the result is checked.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	@rm -f $@
	xschem --rcfile $(XSCHEMRC) -n -s -q -x --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(@D)) -N $(@F) $< >/dev/null 2>&1 || true
	@grep -qi '^\.subckt $*\b' $@ || { echo "netlist of $< failed"; rm -f $@; exit 1; }

# Icarus image of the sequencer, loaded by d_cosim in the benches
build/rtl/swing_seq.vvp: rtl/swing_seq.sv
	@mkdir -p $(@D)
	iverilog -g2012 -o $@ $<

# ------------------------------------------------------------------------------
# Typical benches and their table
# ------------------------------------------------------------------------------

# Each bench runs once at typ without mismatch samples, three at a time.
table: build
	@mkdir -p build/typ
	@printf '%s\n' $(BENCHES) | xargs -P 3 -I{} sh -c \
	  'signoff sim $(CONFIG) {} --corner typ --samples 0 > build/typ/{}.log 2>&1 || echo "{}: run failed, see build/typ/{}.log"'
	@echo "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
	@echo "|---|---|---|---|---|---|---|---|"
	@for b in $(BENCHES); do tail -n +3 build/signoff/dhowdriver.sim.$$b/spec/table.md 2>/dev/null \
	  || echo "| $$b | no table |"; done

# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

check: build
	tclsh tests/all.tcl

clean:
	rm -rf build
