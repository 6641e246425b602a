# LOGIC
PDK_ROOT ?= /opt/pdk
export PDK_ROOT

LOGIC_BUILD := build/logic

.PHONY: logic-netlist logic-test

logic-netlist: blocks/veecal_logic.sp

# yosys-abc writes its temporary files under TMPDIR.
$(LOGIC_BUILD)/veecal_logic.json $(LOGIC_BUILD)/veecal_logic_syn.v &: rtl/veecal_logic.sv syn/synth.tcl
	mkdir -p $(LOGIC_BUILD)
	TMPDIR=/tmp yosys -q -l $(LOGIC_BUILD)/yosys.log -c syn/synth.tcl

blocks/veecal_logic.sp: $(LOGIC_BUILD)/veecal_logic.json syn/write_spice.py
	python3 syn/write_spice.py $< $@

logic-test: $(LOGIC_BUILD)/veecal_logic_syn.v blocks/veecal_logic.sp
	python3 tests/logic/run.py
