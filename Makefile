PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/veecal.toml

.PHONY: all whole sim tables layout model-table unit-test test signoff clean

all: logic-netlist

include mk/logic.mk
include mk/cosim.mk

# MAIN JOB
# Band search on the transistors at typical, then the whole circuit at the chosen band.
whole: logic-build
	signoff sim $(CONFIG) whole --corner tt

# One bench at one corner while designing, e.g. make sim BENCH=wake CORNER=ff_hot
sim: logic-build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tables:
	$(PYTHON) tools/sizing_tables.py --out build/tables

# LAYOUT
layout: build/layout/core.gds

build/layout/core.gds: layout/core.py blocks/vtoi.sp blocks/band_dac.sp blocks/ring.sp
	$(PYTHON) layout/core.py $@

# GENERATED NETLISTS
# band_dac.sp is typed out by its script; sign-off compares a fresh copy with the committed one.
build/blocks/band_dac.sp: blocks/band_dac.py
	mkdir -p $(dir $@)
	$(PYTHON) blocks/band_dac.py $@

# The typical frequency table that the logic bench runs the search against, from the model fitted on
# the extracted core; committed as tests/cases/model_tt.json.
model-table: layout
	signoff sim benches/design/model.toml model_table --corner tt --out build/model/run
	cp build/model/model_tt.json tests/cases/model_tt.json

# TESTS
unit-test:
	$(PYTHON) -m pytest -q tests

# The core's run goes beside the macro's, whose planted faults at the end leave cores free, and its output
# follows the macro's. The target fails if either run does.
SIGNOFF ?= signoff

signoff: logic-build layout build/blocks/band_dac.sp
	$(SIGNOFF) run signoff/core.toml > build/signoff_core.log 2>&1 & core=$$!; \
	$(SIGNOFF) run $(CONFIG); macro=$$?; \
	wait $$core; core_status=$$?; \
	cat build/signoff_core.log; \
	test $$macro -eq 0 && test $$core_status -eq 0

test: unit-test logic-test signoff

clean:
	rm -rf build
