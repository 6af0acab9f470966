MODEL_DIR := build/model
MODEL_SOURCES := model/varlin_bridge.sv model/varlin_analog.sv model/varlin_model.sv model/varlin_model_tb.sv
MODEL_RUN ?= build/signoff/varlin/spec/model/tt

.PHONY: model plots-model

# MODEL
# The model bench compiles its own copy in each run folder. This build only
# shows early that the model and the control's RTL still compile together.
model: $(MODEL_DIR)/varlin_model.vvp

$(MODEL_DIR)/varlin_model.vvp: $(MODEL_SOURCES) $(CONTROL_RTL)
	mkdir -p $(MODEL_DIR)
	iverilog -g2012 -o $@ $(MODEL_SOURCES) $(CONTROL_RTL)

# PLOTS
# Drawn from the files that the model bench leaves in its nominal run at tt.
plots-model:
	$(PYTHON) -m pip install --quiet matplotlib
	$(PYTHON) model/plot_transfer.py $(MODEL_RUN) --out doc/plots
