PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := "tt 27 1.8" "ss -40 1.62" "ss 85 1.62" "ff -40 1.98"
CROSSINGS := "ff 85 1.62 typical" "ss 27 1.8 low" "ff 27 1.8 high"
CROSSING_CORNERS := fast_hot_low_supply,fast_hot_low_supply_passives_low,slow_passives_low,fast_passives_high
BLOCK_BENCHES := $(wildcard benches/blocks/*.spice)
# the layout scripts need a Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
# supply and code step of the trim sweep
VDD ?= 1.8
STEP ?= 20e-9

.PHONY: setup test layout layout-png signoff blocks crossings trim curves sweep ci clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

layout:
	mkdir -p build/layout
	$(KLAYOUT_PYTHON) layout/prelna_core.py build/layout/prelna_core.gds

layout-png: layout
	$(KLAYOUT_PYTHON) layout/plot.py build/layout/prelna_core.gds doc/prelna_core_layout.png

signoff: layout
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

# every block testbench at each corner given, "process temp vdd [passives]"
run_blocks = for deck in $(BLOCK_BENCHES); do \
	  for corner in $(1); do \
	    echo "== $$deck $$corner"; benches/blocks/run $$deck $$corner || exit 1; \
	  done; \
	done

# block testbenches at the four corners, outside CI
blocks:
	@$(call run_blocks,$(CORNERS))

# crossings of the supply, temperature and passive ranges that CI leaves out
# (three for the block benches, four for trim and rf), and the careless
# tester's trims, once before the corners close; outside CI
crossings: layout
	@$(call run_blocks,$(CROSSINGS))
	signoff sim benches/crossings.toml trim rf --corner $(CROSSING_CORNERS) --samples 0 --out build/crossings/sim
	signoff sim benches/crossings.toml trim_cases --corner tt --samples 0 --out build/crossings/cases

# the trim code of a test-mode record, "make trim RECORD=sweep.txt [VDD=1.62]"
trim:
	$(if $(RECORD),,$(error make trim needs RECORD=FILE with the test-mode record))
	@$(PYTHON) -m prelna.trim "$(RECORD)" --vdd $(VDD) --step $(STEP)

# the datasheet's curves on the extracted core at the four corners, outside CI
curves: layout
	signoff sim benches/curves.toml curves --corner tt,slow_cold,slow_hot,fast_cold --samples 0 --out build/curves
	$(PYTHON) doc/plot_curves.py build/curves doc

# the model over every code, three settings, -40 to 85 C in steps of 5 C and at
# 27 C, where the model's trim is taken, outside CI; a failed
# point is recorded in doc/model_sweep.csv and fails the target after the plots
SWEEP_TEMPERATURES := $(shell seq -s, -40 5 25),27,$(shell seq -s, 30 5 85)
sweep: layout
	-signoff sim benches/sweep.toml model_sweep --corner tt,slow_hot,fast_cold --samples 0 \
	  --at temp=$(SWEEP_TEMPERATURES) --out build/sweep
	$(PYTHON) doc/plot_sweep.py build/sweep doc

ci:
	.ci/run

clean:
	rm -rf build
