# jerboa-rail

SIGNOFF ?= signoff
PYTHON ?= python3
# the kit's PCells need a Python with the klayout module
KLAYOUT_PYTHON ?= $(if $(PYTHON_EXE),$(PYTHON_EXE),python3)
LAYOUT := build/gds/jerboa_ldo.gds
LEF := build/lef/jerboa_ldo.lef
# every drawn cell, the macro last because it places the others
DRAWN := $(filter $(addprefix layout/,jerboa_core.py jerboa_pass.py jerboa_divider.py jerboa_ldo.py),$(wildcard layout/jerboa_*.py))
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNERS := typical slow_cold fast_hot slow_hot_low fast_cold_high fast_hot_low slow_cold_bcs fast_hot_wcs
BLOCKS := bias divider ilim ilim_pair
CROSSED := $(addprefix benches/blocks/,$(addsuffix .sp,$(BLOCKS))) benches/function.sp

.PHONY: all function test unit generated layout lef lef-update kelvin rules picture signoff pending divider blocks crossings stress loop-trace plots model-check tester-check spreads model-typical

all: function

# function bench at the typical corner
function: layout
	$(SIGNOFF) sim signoff/jerboa.toml function --corner typical

# everything CI runs
test: unit generated layout lef rules kelvin model-check tester-check signoff pending

unit:
	$(PYTHON) -m unittest discover -s tests -p 'test_*.py' -v

generated:
	$(PYTHON) circuit/make_divider.py --check

# draw every cell into build/gds
# The kit's PCell library writes and deletes fixed file names under the temporary folder as it
# loads, so each drawing gets a folder of its own, or fault builds side by side break each other.
layout:
	@set -e; for script in $(DRAWN); do \
		scratch=$$(mktemp -d); \
		TMPDIR=$$scratch $(KLAYOUT_PYTHON) $$script build/gds/$$(basename $$script .py).gds; \
		rm -rf $$scratch; \
	done

# LEF abstract of the macro, and its committed copy
lef: layout
	$(KLAYOUT_PYTHON) layout/lef.py $(LAYOUT) $(LEF)

lef-update: lef
	cp $(LEF) layout/jerboa_ldo.lef

# measure LU.b and the wide-line spacings on the drawn macro
rules: layout
	$(KLAYOUT_PYTHON) layout/rules.py $(LAYOUT)

# metal resistance shared by the load current and the current limit's taps
kelvin: layout
	$(KLAYOUT_PYTHON) layout/kelvin.py $(LAYOUT)

# pictures of the drawn core and macro for the datasheet
picture: layout
	$(KLAYOUT_PYTHON) layout/picture.py build/gds/jerboa_core.gds doc/core_layout.png
	$(KLAYOUT_PYTHON) layout/picture.py $(LAYOUT) doc/macro_layout.png

# the model's own self-checking bench, on the typical parameter set
model-check:
	@mkdir -p build/model
	iverilog -g2012 -I model/typical -o build/model/jerboa_ldo_tb model/jerboa_ldo.sv model/jerboa_ldo_tb.sv
	vvp -n build/model/jerboa_ldo_tb

# the trim routine's self-checking bench around the model
tester-check:
	@mkdir -p build/tester
	iverilog -g2012 -I model/typical -o build/tester/trim_routine_tb model/jerboa_ldo.sv tester/trim_routine.sv tester/trim_routine_tb.sv
	vvp -n build/tester/trim_routine_tb

# Every configuration runs at once, each into its own log, so the small ones fill the cores
# that the main configuration leaves idle while its last long runs finish; the logs are then
# printed in order, and any configuration that did not pass fails the target.
signoff: layout
	@mkdir -p build/signoff-logs
	@for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		rm -f build/signoff-logs/$$name.rc; \
		( $(SIGNOFF) run $$config > build/signoff-logs/$$name.log 2>&1; \
		  echo $$? > build/signoff-logs/$$name.rc ) & \
	done; wait; \
	status=0; for config in $(CONFIGS); do \
		name=$$(basename $$config .toml); \
		echo "make: signoff run $$config"; \
		cat build/signoff-logs/$$name.log; \
		rc=$$(cat build/signoff-logs/$$name.rc 2>/dev/null || echo missing); \
		if [ "$$rc" != 0 ]; then echo "make: signoff run $$config exited with $$rc"; status=1; fi; \
	done; exit $$status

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
# The block benches simulate their schematic blocks; the function bench the extracted core.
crossings: layout
	@mkdir -p build/blocks
	$(SIGNOFF) extract signoff/jerboa.toml jerboa_core jerboa_pass jerboa_divider
	cat build/extracted/jerboa_core.spice build/extracted/jerboa_pass.spice \
		build/extracted/jerboa_divider.spice > build/blocks/leaves.spice
	@echo "Block benches at the crossed corners, written by make crossings. Every bench reads the" > build/blocks/crossings.txt
	@echo "extracted core, pass group and divider; the bias and current-limit sense blocks are schematic." >> build/blocks/crossings.txt
	@for deck in $(CROSSED); do for corner in $(CORNERS); do \
		name=$$(basename $$deck .sp); \
		echo "== $$name $$corner" >> build/blocks/crossings.txt; \
		LEAF_NETLIST=build/blocks/leaves.spice benches/blocks/run $$deck $$corner build/blocks/$$name/$$corner \
			>> build/blocks/crossings.txt 2>&1 || echo "FAILED" >> build/blocks/crossings.txt; \
	done; done
	@cp build/blocks/crossings.txt doc/crossings.txt
	@echo "make: results in doc/crossings.txt"

# return ratio of each path from the output to the gate, on the schematic, in doc/loop_trace.txt
loop-trace:
	$(PYTHON) benches/loop_trace.py --out build/loop_trace --record doc/loop_trace.txt

# the model's typical parameter set, from the model bench on the extracted core
model-typical: layout
	$(SIGNOFF) sim signoff/jerboa.toml model --corner typical
	cp build/signoff/jerboa.sim.model/spec/model/typical/jerboa_params.svh model/typical/jerboa_params.svh

# part spreads for the 1,000-part trim run, from 30 mismatch samples at the typical corner
spreads: layout
	$(SIGNOFF) sim model/spreads.toml spread --corner typical --samples 30
	$(PYTHON) benches/spreads.py build/signoff/spreads.sim.spread/spec/spread 30 model/spreads.csv

# device stress over the transient benches at 3.6 V, written to doc/device_stress.rst
stress:
	$(PYTHON) benches/stress.py --corner fast_hot benches/function.sp benches/startup.sp benches/short.sp benches/line_reg.sp

# datasheet plots: benches on the extracted core, and the 1,000 model parts (needs matplotlib)
plots: layout
	$(SIGNOFF) extract signoff/jerboa_core.toml jerboa_core
	$(PYTHON) benches/plots.py
	$(SIGNOFF) sim signoff/jerboa.toml trim_model --corner typical
	$(PYTHON) benches/histogram.py build/signoff/jerboa.sim.trim_model/spec/trim_model/typical/trimmed.csv doc/trim_histogram.png
