# Single-corner timing of the routed controller

# Load one corner's Liberty, the routed design and its parasitics
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Report the worst paths and the electrical limits
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_parasitic_annotation

# Print the worst slacks last
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
