current_design veecal_logic

# CLOCKS
# DIV_OUT is f/16 of the ring; 3.3 ns is above the fastest ring (code 63, 1.8 V tuning, ff_cold) with margin.
create_clock -name ref -period 31.25 [get_ports REF]
create_clock -name div -period 3.3 [get_ports DIV_OUT]

# BAND_LOAD and CAL clock the pending flag's flops on their own edges.
create_clock -name band_load -period 31.25 [get_ports BAND_LOAD]
create_clock -name cal -period 31.25 [get_ports CAL]

# Every crossing between these domains goes through a synchroniser or a hand-back that waits for the
# count to settle.
set_clock_groups -asynchronous -group ref -group div -group band_load -group cal

# PORTS
# The inputs come from other clock domains or from firmware, and the outputs go to the analog blocks
# or to the synthesizer's firmware, so no port path is timed.
set_false_path -from [get_ports {RST_N PD CAL BAND_LOAD BAND_IN*}]
set_false_path -to [all_outputs]

set_load 0.01 [all_outputs]
set_input_transition 0.2 [all_inputs]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
