# ------------------------------------------------------------------------------
# plots.mk   datasheet plots from typical and corner runs
# ------------------------------------------------------------------------------

.PHONY: plots

PLOTS_RUN := build/plots
SIM        = signoff sim $(CONFIG) $(1) --corner $(2) --samples 0 --out $(PLOTS_RUN)/$(1)_$(2) \
             > $(PLOTS_RUN)/$(1)_$(2).log 2>&1 || { tail -5 $(PLOTS_RUN)/$(1)_$(2).log; exit 1; }

# About 12 CPU minutes, half of it the THD sweep.
plots: build gnuplot
	@mkdir -p $(PLOTS_RUN)
	$(call SIM,sparam,typ)
	$(call SIM,sparam,slow_cold)
	$(call SIM,sparam,fast_hot)
	$(call SIM,prbs,typ)
	$(call SIM,thd_sweep,typ)
	tclsh scripts/sparam_plot.tcl doc/sparam.png \
	  "typ, 27 C=$(PLOTS_RUN)/sparam_typ/spec/sparam/typ_temp_27" \
	  "slow_cold, -20 C=$(PLOTS_RUN)/sparam_slow_cold/spec/sparam/slow_cold_temp_-20" \
	  "slow_cold, 85 C=$(PLOTS_RUN)/sparam_slow_cold/spec/sparam/slow_cold_temp_85" \
	  "fast_hot, 85 C=$(PLOTS_RUN)/sparam_fast_hot/spec/sparam/fast_hot_temp_85"
	tclsh scripts/eye_plot.tcl $(PLOTS_RUN)/prbs_typ/spec/prbs/typ doc/prbs_eye.png
	tclsh scripts/thd_plot.tcl $(PLOTS_RUN)/thd_sweep_typ/spec/thd_sweep/typ doc/thd_swing.png

# ------------------------------------------------------------------------------
# Schematic pictures
# ------------------------------------------------------------------------------

.PHONY: schematic-plots plot-tools

SCHEMATIC_PLOTS := input_stage interstage output_stage peak_detector comparator threshold_ladder

# xschem draws each schematic to SVG on its light colour scheme, then the
# picture is rendered and trimmed. The PNGs in doc/ are generated.
schematic-plots: plot-tools
	@mkdir -p build/schematics
	@for cell in $(SCHEMATIC_PLOTS); do \
	  xschem --rcfile $(XSCHEMRC) -x -q --tcl 'set undo_type memory; set dark_colorscheme 0' \
	    --command "xschem zoom_full; xschem print svg $(abspath build/schematics)/$$cell.svg 2400 1500; exit" \
	    xschem/$$cell.sch > build/schematics/$$cell.log 2>&1; \
	  [ -s build/schematics/$$cell.svg ] || { echo "xschem drew no $$cell.svg"; exit 1; }; \
	  rsvg-convert -w 2400 -b white build/schematics/$$cell.svg -o build/schematics/$$cell.png || exit 1; \
	  magick build/schematics/$$cell.png -trim -bordercolor white -border 16 -resize 1400x \
	    doc/schematic_$$cell.png || exit 1; \
	done

plot-tools: gnuplot
	@command -v rsvg-convert >/dev/null || { apt-get update -qq && apt-get install -y -qq librsvg2-bin; }
	@command -v magick >/dev/null || { apt-get update -qq && apt-get install -y -qq imagemagick; }
