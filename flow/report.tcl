# ARITS controller: timing and antenna report of the routed block, run by benches/flow.py as
# openroad -no_init -exit flow/report.tcl, with ODB, SPEF, SDC, CORNERS and <CORNER>_LIB_FILES set.
# Prints one line a corner, "corner NAME setup_ns S hold_ns H", then "antenna_nets N" and
# "clock_gate INSTANCE MASTER" for each kit clock gate.

read_db $::env(ODB)

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_spef $::env(SPEF)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]

foreach corner $::env(CORNERS) {
  report_checks -path_delay max -corner $corner -group_path_count 1
  report_checks -path_delay min -corner $corner -group_path_count 1
  puts "corner $corner setup_ns [worst_slack -max -corner $corner] hold_ns [worst_slack -min -corner $corner]"
}

puts "antenna_nets [check_antennas]"

foreach inst [get_cells *] {
  set master [get_property $inst ref_name]
  if {[string match "*dlclkp*" $master]} {
    puts "clock_gate [get_full_name $inst] $master"
  }
}
