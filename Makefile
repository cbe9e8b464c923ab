# Leesteer build and test

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(wildcard /opt/eda/bin/python3),$(PYTHON))

.PHONY: all sine layout merged test measure-tests signoff sfdr crossings held-codes mismatch-ramp linearity-ramp mismatch-64 datasheet-plots iq-plots clean
all: logic-cosim logic-netlist iq-logic-cosim iq-logic-netlist sine layout merged

# Draw the source matrix, the steering cells and the driver bank
layout: build/layout/source_matrix.gds build/layout/steering_cells.gds build/layout/driver_bank.gds

build/layout/source_matrix.gds: layout/source_matrix.py
	$(KLAYOUT_PYTHON) layout/source_matrix.py $@

# The column scripts read their device sizes from the block netlists
build/layout/steering_cells.gds: layout/steering_cells.py layout/source_matrix.py ip/steering_cells.sp
	$(KLAYOUT_PYTHON) layout/steering_cells.py $@

build/layout/driver_bank.gds: layout/driver_bank.py layout/source_matrix.py ip/driver_bank.sp
	$(KLAYOUT_PYTHON) layout/driver_bank.py $@

# Extract the drawn blocks and merge their parallel devices for the whole-circuit runs
# Magic writes one device per finger (1,107 in the driver bank, against 522 transistors) and one
# per unit source (324 in the matrix, against its 34 cells and one dummy), which ngspice would
# evaluate one by one in every whole-circuit run. The merged netlist is the same circuit with one
# device per transistor or cell, and signoff checks it against the schematic and Magic's
# capacitance.
MERGED := build/merged/source_matrix.spice build/merged/steering_cells.spice build/merged/driver_bank.spice
merged: $(MERGED)

build/merged/%.spice: build/layout/%.gds signoff/%.toml ip/%.sp layout/merge_fingers.py
	@mkdir -p $(dir $@)
	$(SIGNOFF) extract signoff/$*.toml $*
	$(PYTHON) layout/merge_fingers.py build/extracted/$*.spice $@

# Regenerate the sfdr decks' and the pair's code sources
sine:
	$(PYTHON) benches/make_sine.py --cycles 25 benches/sine_5m.inc
	$(PYTHON) benches/make_sine.py --cycles 5 benches/sine_1m.inc
	$(PYTHON) benches/make_sine.py --samples 64 --cycles 7 --prefix i --cosine --twos benches/iq_cos_7.inc
	$(PYTHON) benches/make_sine.py --samples 64 --cycles 7 --prefix q --twos benches/iq_sin_7.inc
	$(PYTHON) benches/make_sine.py --samples 64 --cycles 7 --prefix i --records 3 benches/iq_sine_7x3.inc

# Run the measurement tests, then the whole sign-off
test: all measure-tests signoff

measure-tests:
	$(PYTHON) -m pytest -q tests

# Run every configuration, timing each, then list the CPU time by bench
# At most four simulations run at once. With eight, shared memory bandwidth raised each run's
# CPU time by up to 60 %.
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
SIGNOFF_JOBS ?= $(shell n=$$(nproc); [ $$n -gt 4 ] && n=4; echo $$n)

signoff:
	@mkdir -p build/cpu
	@rm -f build/cpu/*.time
	@status=0; for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  echo "signoff: $$config"; \
	  /usr/bin/time -f "%U %S" -o build/cpu/$$name.time $(SIGNOFF) run -j $(SIGNOFF_JOBS) $$config || status=1; \
	done; \
	$(PYTHON) benches/cpu_report.py || status=1; \
	exit $$status

# Run the typical whole-circuit SFDR bench
sfdr: all
	$(SIGNOFF) sim signoff/leesteer.toml sfdr --corner typ

# Run the short benches and the burst at the supply and temperature crossings, then linearity at
# the worst one
# The target sits outside CI. Linearity runs even when a short bench misses, and the target
# still fails at the end.
CROSSINGS = ss_hot_low,ff_hot_low,ff_cold_low,ss_cold_low_bcs,ff_hot_high_wcs
CROSSING_WORST ?= ss_hot_low
crossings: all
	@status=0; \
	echo "crossings: short benches at $(CROSSINGS)"; \
	$(SIGNOFF) sim benches/crossings.toml headroom vhi_loop wakeup steps --corner $(CROSSINGS) --out build/crossings -j 2 || status=1; \
	echo "crossings: burst at $(CROSSINGS)"; \
	$(SIGNOFF) sim benches/crossings.toml burst --corner $(CROSSINGS) --out build/crossings_burst -j 2 || status=1; \
	echo "crossings: linearity at $(CROSSING_WORST)"; \
	$(SIGNOFF) sim benches/crossings.toml linearity --corner $(CROSSING_WORST) --samples 0 --out build/crossings_linearity -j 1 || status=1; \
	exit $$status

# Hold every code in one DC sweep at typical, the static reference of the linearity ramp
# The target sits outside CI. Compare its inl_lsb and dnl_lsb with the linearity bench's.
held-codes: all
	$(SIGNOFF) sim benches/held_codes.toml held_codes --corner typ --samples 0 --out build/held_codes -j 1

# Run the eight mismatch samples on the linearity ramp, the reference of the mismatch bench's walk
# The target sits outside CI (about 60 CPU-minutes).
mismatch-ramp: all
	$(SIGNOFF) sim benches/mismatch_ramp.toml mismatch_ramp --corner typ --samples 8 --out build/mismatch_ramp -j $(SIGNOFF_JOBS)

# Run the 256-code ramp with the clock running at the three corners, the reference of the walk
# that the static rows read (about 25 CPU-minutes, outside CI)
linearity-ramp: all
	$(SIGNOFF) sim benches/linearity_ramp.toml linearity_ramp --corner typ,slow,fast --samples 0 --out build/linearity_ramp -j $(SIGNOFF_JOBS)

# Run 64 mismatch samples of the held-code walk at typical on a seed of their own, then print the
# spread of INL and DNL
# The target sits outside CI (about 95 CPU-minutes). The sign-off's samples take seeds 1 to 8, and
# --seed 64 gives seeds 640001 to 640064.
MISMATCH_SEED ?= 64
mismatch-64: all
	$(SIGNOFF) sim signoff/leesteer.toml mismatch --corner typ --samples 64 --seed $(MISMATCH_SEED) --out build/mismatch_64 -j $(SIGNOFF_JOBS)
	$(PYTHON) benches/sample_spread.py build/mismatch_64/spec/mismatch --samples 64 --above 0.25

# Redraw the datasheet's plots from a sign-off run (requirements-doc.txt)
# LABEL names the run in every title. YIELD is the model's yield CSV, and YIELD_LABEL its run.
RUN ?= build/signoff/leesteer
LABEL ?=
YIELD ?=
YIELD_LABEL ?=
datasheet-plots:
	$(PYTHON) doc/plot_datasheet.py --run $(RUN) --label "$(LABEL)" --out doc \
	  $(if $(YIELD),--yield $(YIELD) --yield-label "$(YIELD_LABEL)")

# Draw the pair's plots from a whole run of signoff/leesteer_iq.toml
iq-plots:
	$(PYTHON) doc/plot_iq.py --run $(IQ_RUN) --label "$(LABEL)" --out doc

clean:
	rm -rf build

include rtl/logic.mk
include rtl/iq_logic.mk
include model/model.mk
include flow/flow.mk
