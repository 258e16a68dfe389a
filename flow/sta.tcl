# run by "make run" of the flow, so the flow's variables are in the environment

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}

read_db $::env(RESULTS_DIR)/6_final.odb

# the committed SDC, not the flow's copy, so the derate is the one under review
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# one extraction serves both corners: the flow's RC rules have a single process corner
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

foreach corner $::env(CORNERS) {
  puts "timing $corner setup [sta::worst_slack -max -scene $corner]"
  puts "timing $corner hold [sta::worst_slack -min -scene $corner]"
}
puts "electrical max_slew [sta::max_slew_violation_count]"
puts "electrical max_capacitance [sta::max_capacitance_violation_count]"

report_checks -path_delay min_max -group_path_count 1 -fields {slew cap fanout}
