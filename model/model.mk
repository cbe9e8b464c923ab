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

# Long model spectra at six frequencies with each corner's parameters (outside CI)
MODEL_TARGETS := build/model_targets
model-spectra: all
	$(SIGNOFF) sim signoff/leesteer.toml model_cells --corner typ,slow,fast --out $(MODEL_TARGETS)/corners -j 2
	$(PYTHON) -m model.targets spectra $(MODEL_TARGETS)/corners --out $(MODEL_TARGETS)/spectra

# INL and DNL yield over 10,000 seeds, the unit spread from the mismatch samples' cell currents
# (outside CI)
model-yield: all
	$(SIGNOFF) sim signoff/leesteer.toml model_cells --corner typ --out $(MODEL_TARGETS)/nominal -j 1
	$(SIGNOFF) sim signoff/leesteer.toml model_cells --corner typ --samples 8 --out $(MODEL_TARGETS)/samples -j 2
	$(PYTHON) -m model.targets yield $(MODEL_TARGETS)/nominal $(MODEL_TARGETS)/samples --samples 8 \
	  --seeds 10000 --out $(MODEL_TARGETS)/yield
