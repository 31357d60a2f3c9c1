# jerboa-rail

SIGNOFF ?= signoff
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := typical slow_cold fast_hot slow_hot_low fast_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
BLOCKS := bias divider ilim ilim_pair
CROSSED := $(addprefix benches/blocks/,$(addsuffix .sp,$(BLOCKS))) benches/function.sp

.PHONY: all function test unit generated signoff pending divider blocks crossings stress plots

all: function

# function bench at the typical corner
function:
	$(SIGNOFF) sim signoff/jerboa.toml function --corner typical

# everything CI runs
test: unit generated signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

generated:
	$(PYTHON) circuit/make_divider.py --check

signoff:
	@set -e; for config in $(CONFIGS); do \
		echo "make: signoff run $$config"; \
		$(SIGNOFF) run $$config; \
	done

pending:
	@echo "make: open items in signoff/pending"
	@cat signoff/pending

divider:
	$(PYTHON) circuit/make_divider.py

# block benches at the typical corner
blocks:
	@set -e; for block in $(BLOCKS); do \
		benches/blocks/run benches/blocks/$$block.sp typical build/blocks/$$block/typical; \
	done

# block benches and the function bench at every crossing of the ranges, in doc/crossings.txt
crossings:
	@mkdir -p build/blocks
	@echo "Block benches at the crossed corners, written by make crossings from the schematic." > build/blocks/crossings.txt
	@for deck in $(CROSSED); do for corner in $(CORNERS); do \
		name=$$(basename $$deck .sp); \
		echo "== $$name $$corner" >> build/blocks/crossings.txt; \
		benches/blocks/run $$deck $$corner build/blocks/$$name/$$corner \
			>> build/blocks/crossings.txt 2>&1 || echo "FAILED" >> build/blocks/crossings.txt; \
	done; done
	@cp build/blocks/crossings.txt doc/crossings.txt
	@echo "make: results in doc/crossings.txt"

# device stress over the transient benches at 3.6 V, written to doc/device_stress.rst
stress:
	$(PYTHON) benches/stress.py --corner fast_hot benches/function.sp benches/startup.sp benches/short.sp benches/line_reg.sp

# datasheet plots at the typical corner (needs matplotlib)
plots:
	$(PYTHON) benches/plots.py
