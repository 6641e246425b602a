# LOGIC
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

LOGIC_SOURCES := rtl/veecal_logic.sv syn/synth.tcl syn/write_spice.py

.PHONY: logic-build logic-netlist logic-test

# The netlist is built under build/ and copied into blocks/ on request, so the committed copy can be
# compared with a fresh build.
logic-build: build/logic/veecal_logic.sp

logic-netlist: build/logic/veecal_logic.sp
	cp $< blocks/veecal_logic.sp

# yosys-abc writes its temporary files under TMPDIR.
build/logic/veecal_logic.sp: $(LOGIC_SOURCES)
	mkdir -p build/logic
	TMPDIR=/tmp yosys -q -l build/logic/yosys.log -c syn/synth.tcl
	python3 syn/write_spice.py build/logic/veecal_logic.json $@

logic-test: build/logic/veecal_logic.sp
	python3 tests/logic/run.py
