# Leesteer model targets

MODEL_BUILD := build/model
MODEL_DIR = $(or $(SIGNOFF_DIR),$(MODEL_BUILD)/typ)

.PHONY: model-params model-cells model-agreement model-agreement-10m model-corners model-spectra model-yield model-sine

# Regenerate the code source of the model's record near 10 MHz with the other sine sources
sine: model-sine
model-sine:
	$(PYTHON) benches/make_sine.py --cycles 51 benches/sine_10m.inc

# Characterise the cells for the model, into the command bench's folder when signoff runs it
model-params: logic-cosim
	$(PYTHON) -m model.characterise --out $(MODEL_DIR)/model_params.txt

# Characterise, then play the 256-code ramp into the model (bench model_cells)
model-cells: logic-cosim
	@$(PYTHON) -m model.bench cells

# Characterise, then run the record near 5 MHz on the transistors and the model (bench model)
model-agreement: logic-cosim
	@$(PYTHON) -m model.bench agreement

# Characterise, then run the record near 10 MHz on the transistors and the model (bench model_10m)
model-agreement-10m: logic-cosim
	@$(PYTHON) -m model.bench agreement_10m

# Long model spectra at six frequencies with each corner's parameters (outside CI)
MODEL_TARGETS := build/model_targets
model-spectra: all
	$(SIGNOFF) sim signoff/leesteer.toml model_cells --corner typ,slow,fast --out $(MODEL_TARGETS)/corners -j 2
	$(PYTHON) -m model.targets spectra $(MODEL_TARGETS)/corners --out $(MODEL_TARGETS)/spectra

# The record near 10 MHz on the transistors and the model at slow and fast (outside CI, about
# 7 CPU-minutes a corner)
model-corners: all
	$(SIGNOFF) sim signoff/leesteer.toml model_10m --corner slow,fast --out $(MODEL_TARGETS)/agreement_10m -j 2

# INL and DNL yield over 10,000 seeds, the unit spread from the mismatch samples' cell currents
# (outside CI)
model-yield: all
	$(SIGNOFF) sim signoff/leesteer.toml model_cells --corner typ --out $(MODEL_TARGETS)/nominal -j 1
	$(SIGNOFF) sim signoff/leesteer.toml model_cells --corner typ --samples 8 --out $(MODEL_TARGETS)/samples -j 2
	$(PYTHON) -m model.targets yield $(MODEL_TARGETS)/nominal $(MODEL_TARGETS)/samples --samples 8 \
	  --seeds 10000 --out $(MODEL_TARGETS)/yield
