# Leesteer build and test

PYTHON ?= python3
SIGNOFF ?= signoff
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),$(PYTHON))

.PHONY: all sine layout test measure-tests signoff sfdr clean
all: logic-cosim logic-netlist sine layout

# Draw the source matrix
layout: build/layout/source_matrix.gds

build/layout/source_matrix.gds: layout/source_matrix.py
	$(KLAYOUT_PYTHON) layout/source_matrix.py $@

# Regenerate the sfdr decks' code sources
sine:
	$(PYTHON) benches/make_sine.py --cycles 25 benches/sine_5m.inc
	$(PYTHON) benches/make_sine.py --cycles 5 benches/sine_1m.inc

# Run the measurement tests, then the whole sign-off
test: all measure-tests signoff

measure-tests:
	$(PYTHON) -m pytest -q tests

signoff:
	$(SIGNOFF) run signoff/source_matrix.toml
	$(SIGNOFF) run signoff/leesteer.toml

# Run the typical whole-circuit SFDR bench
sfdr: all
	$(SIGNOFF) sim signoff/leesteer.toml sfdr --corner typ

clean:
	rm -rf build

include rtl/logic.mk
