PYTHON ?= python3
CORNER ?= tt
CONFIG := signoff/veecal.toml

.PHONY: all whole sim tables unit-test test signoff clean

all: logic-netlist

include mk/logic.mk

# MAIN JOB
# Band search on the transistors at typical, then the whole circuit at the chosen band.
whole: logic-build
	signoff sim $(CONFIG) power --corner tt

# One bench at one corner while designing, e.g. make sim BENCH=wake CORNER=ff_hot
sim: logic-build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

tables:
	$(PYTHON) tools/sizing_tables.py --out build/tables

# TESTS
unit-test:
	$(PYTHON) -m pytest -q tests

signoff: logic-build
	signoff run $(CONFIG)

test: unit-test logic-test signoff

clean:
	rm -rf build
