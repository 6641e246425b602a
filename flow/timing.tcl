# One corner a session, so that no clock's latency mixes the slow and fast libraries.
read_db $::env(RESULTS)/6_final.odb
read_liberty $::env(CORNER_LIB)
read_sdc $::env(VEECAL_ROOT)/flow/constraint.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
check_setup -verbose
