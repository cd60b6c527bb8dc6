# pharam build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := build/generated

.PHONY: all build generate test unit signoff pending typical clean

all: typical

# regenerate the typed-out netlist and stimulus into build/, for the rebuilt check
build:
	$(PYTHON) cells/make_pharam.py $(GENERATED)/cells
	$(PYTHON) -m pharam.stimulus $(GENERATED)/stimulus

# rewrite the committed copies after a change of pattern or macro
generate:
	$(PYTHON) cells/make_pharam.py cells
	$(PYTHON) -m pharam.stimulus benches/stimulus

unit:
	$(PYTHON) -m pytest -q tests

# draw the critical column and its bitcell into build/layout
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/pharam_column.py build/layout

signoff: build layout
	@for config in $(CONFIGS); do \
		echo "signoff run $$config"; \
		signoff run $$config || exit 1; \
	done

pending:
	@echo "signoff/pending:"
	@cat signoff/pending

test: build unit signoff pending

# typical checkerboard and its table
typical: build layout
	signoff sim signoff/pharam.toml checkerboard --corner tt
	@cat build/signoff/pharam.sim.checkerboard/spec/table.md

# the model's margins and fail probabilities at tt against supply and temperature, outside CI
.PHONY: model-sweep
model-sweep:
	$(PYTHON) -m pharam.model_sweep build/model_sweep.csv

clean:
	rm -rf build
