# ROUTED TIMING AT ONE CORNER
read_liberty $::env(RF_LIB)
read_db $::env(RF_ODB)
read_sdc $::env(RF_SDC)
set_propagated_clock [all_clocks]

define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RF_RCX_RULES)
write_spef $::env(RF_SPEF)
read_spef $::env(RF_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose
puts "SETUP"
report_worst_slack -max -digits 4
puts "HOLD"
report_worst_slack -min -digits 4
