# Leesteer model targets

MODEL_BUILD := build/model
MODEL_DIR = $(or $(SIGNOFF_DIR),$(MODEL_BUILD)/typ)

.PHONY: model-params model-cells model-agreement model-spectra model-yield

# Characterise the cells for the model, into the command bench's folder when signoff runs it
model-params: logic-cosim
	$(PYTHON) -m model.characterise --out $(MODEL_DIR)/model_params.txt

# Characterise, then play the 256-code ramp into the model (bench model_cells)
model-cells: logic-cosim
	@$(PYTHON) -m model.bench cells

# Characterise, then run the sfdr record on the transistors and the model (bench model)
model-agreement: logic-cosim
	@$(PYTHON) -m model.bench agreement
