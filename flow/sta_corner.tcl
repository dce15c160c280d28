# Timing of the routed logic at one library corner

read_db $::env(GRELOCK_ODB)
read_liberty $::env(GRELOCK_LIB)
read_sdc $::env(GRELOCK_SDC)
read_spef $::env(GRELOCK_SPEF)
set_propagated_clock [all_clocks]

# report the worst paths, then the figures
report_checks -path_delay max -group_path_count 1 -format full_clock_expanded -digits 3
report_checks -path_delay min -group_path_count 1 -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_power
