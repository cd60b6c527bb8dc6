# pharam build and checks

PYTHON ?= python3
PYTHON_EXE ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
GENERATED := build/generated

.PHONY: all build generate test unit signoff pending typical selftest input-timing flow flow-picture pictures access-sweep model-sweep plots rail-drop clean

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

# draw the blocks, place and route the control block, and assemble the macro with its LEF
.PHONY: layout
layout:
	$(PYTHON_EXE) layout/pharam_column.py build/layout
	$(PYTHON_EXE) layout/pharam_rowdec.py build/layout
	$(PYTHON_EXE) layout/pharam_header.py build/layout
	$(PYTHON_EXE) layout/pharam_ctrl.py build/layout
	$(PYTHON_EXE) layout/pharam.py build/layout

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

# self-test bench and reset check in Icarus
selftest:
	$(PYTHON) -m pharam.selftest build/selftest --netlist cells/pharam_ctrl.sp

# access against supply for the datasheet, outside CI, about 3 CPU minutes a run
SWEEP_RUNS := ss:-40 ss:125 tt:27 ff:-40
SWEEP_SUPPLIES := 0.95 1.08 1.2 1.32
SWEEP_JOBS ?= 2
access-sweep: build layout
	@mkdir -p build/sweep/access
	@for run in $(SWEEP_RUNS); do for supply in $(SWEEP_SUPPLIES); do \
		corner=$${run%%:*}; temp=$${run#*:}; \
		echo "$$corner $$temp $$supply"; \
	done; done | xargs -P $(SWEEP_JOBS) -L 1 sh -c 'signoff sim signoff/pharam.toml access \
		--corner $$0 --at vdd=$$2 --at vdda=$$2 --at temp=$$1 -j 1 \
		--out build/sweep/access/$$0_$$1_$$2 > build/sweep/access-$$0_$$1_$$2.log 2>&1 \
		|| { echo "access run $$0 $$1 $$2 failed"; exit 255; }'
	$(PYTHON) -m pharam.sweep build/sweep/access doc/access_sweep.csv

# datasheet plots from the recorded sweeps
plots:
	$(PYTHON) -m pharam.plots doc

# input setup and hold at the slowest and fastest corners, about 41 CPU minutes, not in CI
input-timing:
	signoff sim signoff/pharam.toml input_timing --corner ss --at vdd=0.95,1.08 -j 2 --out build/signoff/input_timing_ss
	signoff sim signoff/pharam.toml input_timing --corner ff --at temp=-40,125 -j 2 --out build/signoff/input_timing_ff
	$(PYTHON) -m pharam.input_timing table build/signoff/input_timing_ss build/signoff/input_timing_ff

# self-test flow into build/flow, and the picture of its routed block
flow:
	$(PYTHON) flow/run.py

# layout pictures for the datasheet, outside CI
pictures: layout
	$(PYTHON_EXE) layout/block_png.py build/layout/pharam_column.gds pharam_column doc/pharam_column.png --side --width 2400 --height 150
	$(PYTHON_EXE) layout/block_png.py build/layout/pharam_rowdec.gds pharam_rowdec doc/pharam_rowdec.png --side --width 1400 --height 240
	$(PYTHON_EXE) layout/block_png.py build/layout/pharam_header.gds pharam_header doc/pharam_header.png --side --width 1200 --height 300
	$(PYTHON_EXE) layout/pharam.py build/layout --png doc/pharam.png

flow-picture:
	$(PYTHON_EXE) flow/layout_png.py build/flow/results/ihp-sg13g2/pharam_bist/base/6_final.gds doc/pharam_bist_layout.png

# the model's margins and fail probabilities at tt against supply and temperature, outside CI
model-sweep:
	$(PYTHON) -m pharam.model_sweep build/model_sweep.csv

# header drop with the drawn rail, from the last sign-off run of the macro
rail-drop:
	$(PYTHON_EXE) layout/rail_resistance.py build/signoff/pharam/spec/values.csv

clean:
	rm -rf build
