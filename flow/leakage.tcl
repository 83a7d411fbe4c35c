# CELLS AT ONE LIBRARY
# Every data input is still, so the leakage is each cell's own and the power is the clock's.
read_liberty $::env(RF_LIB)
read_db $::env(RF_ODB)
read_sdc $::env(RF_SDC)
set_propagated_clock [all_clocks]
set_power_activity -global -activity 0
set scene [sta::cmd_scene]

# The power takes the clock's activity from its definition, and a change after the first figure is not
# seen, so the sequencer's clock gate is closed, as while the macro is awake and idle, by cutting its
# arcs before anything is reported.
if {[info exists ::env(RF_GATE_CLOSED)]} {
  set_disable_timing [get_cells clock_gate]
}
puts "power [lindex [sta::design_power $scene] 3]"

# LEAKAGE
foreach cell [get_cells *] {
  puts "cell [get_full_name $cell] [get_property $cell ref_name] [lindex [sta::instance_power $cell $scene] 2]"
}
