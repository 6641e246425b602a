# LOGIC
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

LOGIC_SOURCES := rtl/veecal_logic.sv syn/synth.tcl syn/write_spice.py
LOGIC_NETLISTS := build/logic/veecal_logic.sp build/logic/veecal_logic_no_search.sp

.PHONY: logic-build logic-netlist logic-test

# The netlists are built under build/ and copied into blocks/ on request, so the committed copies can
# be compared with a fresh build.
logic-build: $(LOGIC_NETLISTS)

logic-netlist: $(LOGIC_NETLISTS)
	cp $(LOGIC_NETLISTS) blocks/

# One Yosys run synthesises both. yosys-abc writes its temporary files under TMPDIR.
build/logic/veecal_logic.json build/logic/veecal_logic_no_search.json &: $(LOGIC_SOURCES)
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c syn/synth.tcl

build/logic/veecal_logic.sp: build/logic/veecal_logic.json syn/write_spice.py
	python3 syn/write_spice.py $< $@

build/logic/veecal_logic_no_search.sp: build/logic/veecal_logic_no_search.json syn/write_spice.py
	python3 syn/write_spice.py $< $@ --note "Built with SEARCH = 0, without the band search, for the decks that load their band."

logic-test: logic-build
	python3 tests/logic/run.py
