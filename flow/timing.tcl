# One timing corner on the routed register, printing its worst slacks
foreach liberty $::env(CORNER_LIBERTY) {
  read_liberty $liberty
}
read_db $::env(RESULTS_FOLDER)/6_final.odb
read_sdc $::env(RESULTS_FOLDER)/6_final.sdc
read_spef $::env(RESULTS_FOLDER)/6_final.spef
set_propagated_clock [all_clocks]

report_checks -path_delay max -group_path_count 5 -digits 3
report_checks -path_delay min -group_path_count 5 -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

puts [format "setup_slack %.4f" [worst_slack -max]]
puts [format "hold_slack %.4f" [worst_slack -min]]
