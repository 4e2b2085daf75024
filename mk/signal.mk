# ------------------------------------------------------------------------------
# signal.mk   signal path records outside the sign-off
# ------------------------------------------------------------------------------

SIGNAL_OUT       := build/signal
SIGNAL_JOBS      := 2
SIGNAL_SAMPLES   := 30
CROSSED_CONFIG   := benches/crossed/crossed.toml
CROSSED_CORNERS  := ss_cold_high ss_hot_low ff_hot_low ss_bcs_passives ff_wcs_passives
CROSSED_BENCHES  := sig_poles sparam bias_load bias_det_switch bias_startup \
                    det_level_up det_cosim det_law det_read

.PHONY: signal-offset signal-density signal-crossings offset-spread

# ------------------------------------------------------------------------------
# THD and output offset over fixed-seed mismatch samples at typ
# ------------------------------------------------------------------------------

signal-offset: build
	@mkdir -p $(SIGNAL_OUT)
	signoff sim -j $(SIGNAL_JOBS) $(CONFIG) thd --corner typ --samples $(SIGNAL_SAMPLES) \
	  --out $(SIGNAL_OUT)/offset > $(SIGNAL_OUT)/offset.log 2>&1 \
	  || { tail -5 $(SIGNAL_OUT)/offset.log; exit 1; }
	tclsh scripts/sample_stats.tcl $(SIGNAL_OUT)/offset/spec/thd typ \
	  thd_pct h2_dbc h3_dbc out_offset_v | tee $(SIGNAL_OUT)/offset.md

# ------------------------------------------------------------------------------
# Output offset alone over the same seeds, about 15 s a sample
# ------------------------------------------------------------------------------

# A sample over the row's 100 mV makes signoff sim exit non-zero, and the
# spread is still recorded; a sample that printed no figure stops the
# statistics instead.
offset-spread: build
	@mkdir -p $(SIGNAL_OUT)
	-signoff sim -j $(SIGNAL_JOBS) $(CONFIG) offset --corner typ --samples $(SIGNAL_SAMPLES) \
	  --out $(SIGNAL_OUT)/offset_spread > $(SIGNAL_OUT)/offset_spread.log 2>&1
	@tail -3 $(SIGNAL_OUT)/offset_spread.log
	tclsh scripts/sample_stats.tcl $(SIGNAL_OUT)/offset_spread/spec/offset typ \
	  offset_signed_mv s1_offset_mv s2_offset_mv | tee $(SIGNAL_OUT)/offset_spread.md

# ------------------------------------------------------------------------------
# Resistor current density at fast_hot, driver and test mode on
# ------------------------------------------------------------------------------

# The schematic of the drawn stage is read, because its extraction renames the
# resistors; a capacitance-only extraction moves no DC current.
signal-density: build
	@mkdir -p $(SIGNAL_OUT)
	signoff sim $(CONFIG) sig_density --corner fast_hot --schematic --out $(SIGNAL_OUT)/density \
	  > $(SIGNAL_OUT)/density.log 2>&1 || { tail -5 $(SIGNAL_OUT)/density.log; exit 1; }
	cp $(SIGNAL_OUT)/density/spec/sig_density/fast_hot/density.md $(SIGNAL_OUT)/density.md
	@grep -h 'sig_density fast_hot' $(SIGNAL_OUT)/density.log
	@cat $(SIGNAL_OUT)/density.md

# ------------------------------------------------------------------------------
# Crossed corners, each bench once at each crossing
# ------------------------------------------------------------------------------

# A bench that fails at a crossing is recorded as failed and the rest go on,
# so the record is whole. The target itself fails if any run did. sig_poles
# prints its poles as text lines, which are copied into the record.
signal-crossings: build
	@mkdir -p $(SIGNAL_OUT)/crossed
	@rm -f $(SIGNAL_OUT)/crossings.txt
	@echo "revision $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD -- . || echo ' with local changes')" \
	  > $(SIGNAL_OUT)/crossings.txt
	@status=0; for corner in $(CROSSED_CORNERS); do for bench in $(CROSSED_BENCHES); do \
	  out=$(SIGNAL_OUT)/crossed/$$bench.$$corner; \
	  if signoff sim -j $(SIGNAL_JOBS) $(CROSSED_CONFIG) $$bench --corner $$corner --out $$out > $$out.log 2>&1; \
	  then grep -h "^$$bench $$corner" $$out.log >> $(SIGNAL_OUT)/crossings.txt \
	       || { echo "$$bench $$corner: ran, printed no figures" >> $(SIGNAL_OUT)/crossings.txt; status=1; }; \
	       grep -h "^node " $$out/spec/$$bench/$$corner/run.log 2>/dev/null | sed "s/^/    /" >> $(SIGNAL_OUT)/crossings.txt; \
	  else echo "$$bench $$corner: FAILED: $$(grep -h "^$$bench $$corner" $$out.log | head -1)" >> $(SIGNAL_OUT)/crossings.txt; status=1; fi; \
	done; done; cat $(SIGNAL_OUT)/crossings.txt; exit $$status
