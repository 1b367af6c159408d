PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := "tt 27 1.8" "ss -40 1.62" "ss 85 1.62" "ff -40 1.98"
BLOCK_BENCHES := $(wildcard benches/blocks/*.spice)
# the layout scripts need a Python with the klayout module
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

.PHONY: setup test layout layout-png signoff blocks ci clean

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

# block testbenches at the four corners, outside CI
blocks:
	@for deck in $(BLOCK_BENCHES); do \
	  for corner in $(CORNERS); do \
	    echo "== $$deck $$corner"; benches/blocks/run $$deck $$corner || exit 1; \
	  done; \
	done

ci:
	.ci/run

clean:
	rm -rf build
