# COSIM
# The band search from power-up at tt, with the logic in Verilator and the core, buffer and prescaler
# as transistors. Outside CI: the run takes hours.
COSIM_DIR := build/cosim
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
COSIM_SOURCES := benches/cosim/veecal_cosim.sv rtl/veecal_logic.sv

.PHONY: cosim

# vlnggen names its library after the first .v file it is given, which is the kit's primitives.v,
# so the library is renamed once built. It quits without an error status, so the rename is the check.
$(COSIM_DIR)/veecal_cosim.so: $(COSIM_SOURCES)
	rm -rf $(COSIM_DIR)/primitives_obj_dir $(COSIM_DIR)/primitives.so
	mkdir -p $(COSIM_DIR)
	cd $(COSIM_DIR) && ngspice vlnggen -- --top-module veecal_cosim --timescale 1ns/1ps -Wno-fatal \
		-DFUNCTIONAL -DUNIT_DELAY= $(addprefix $(CURDIR)/,$(COSIM_SOURCES)) \
		$(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v > vlnggen.log 2>&1
	mv $(COSIM_DIR)/primitives.so $@

cosim: $(COSIM_DIR)/veecal_cosim.so benches/cosim/cosim.sp
	printf 'set num_threads=1\nset ngbehavior=hsa\nsetcs sourcepath = ( $$sourcepath $(CURDIR) )\n' \
		> $(COSIM_DIR)/.spiceinit
	cd $(COSIM_DIR) && ngspice -b $(CURDIR)/benches/cosim/cosim.sp > cosim.log 2>&1
	grep -E '^\w+ = ' $(COSIM_DIR)/cosim.log > $(COSIM_DIR)/results.txt
	cat $(COSIM_DIR)/results.txt
	grep -q '^band_matches_model = ' $(COSIM_DIR)/results.txt
