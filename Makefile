PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := "tt 27 1.8" "ss -40 1.62" "ss 85 1.62" "ff -40 1.98"
BLOCK_BENCHES := $(wildcard benches/blocks/*.spice)

.PHONY: setup test signoff blocks ci clean

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

test:
	$(PYTHON) -m pytest -q tests

signoff:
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
