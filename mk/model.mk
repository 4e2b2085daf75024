# ------------------------------------------------------------------------------
# model.mk   model bench at typ and its eye diagrams
# ------------------------------------------------------------------------------

MODEL_OUT := build/model

.PHONY: model-eyes

# The model bench at typ, then doc/model_nrz_eye.png and doc/model_pam4_eye.png
# from its records. About 2 CPU minutes.
model-eyes: build gnuplot
	@mkdir -p $(MODEL_OUT)
	signoff sim $(CONFIG) model --corner typ --out $(MODEL_OUT)/typ > $(MODEL_OUT)/typ.log 2>&1 \
	  || { tail -5 $(MODEL_OUT)/typ.log; exit 1; }
	@grep -h '^model typ' $(MODEL_OUT)/typ.log
	MODEL_CORNER=typ tclsh scripts/model_eye_plot.tcl $(MODEL_OUT)/typ/spec/model/typ doc
