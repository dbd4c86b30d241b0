# violations and worst slack of the final database with one Liberty loaded
read_db $::env(ODB)
read_liberty $::env(LIBERTY)
read_sdc $::env(SDC)
read_spef $::env(SPEF)
set_propagated_clock [get_clocks phi2]
sta::set_recovery_removal_checks_enabled 1

# Counting fanout violations crashes OpenROAD where no limit is set, and neither the Liberty
# nor the SDC sets one: the flow's own count, in 6_finish.rpt, stands in.

puts "antenna = [check_antennas]"
puts "max_slew = [sta::max_slew_violation_count]"
puts "max_capacitance = [sta::max_capacitance_violation_count]"
puts "setup_s = [sta::worst_slack_cmd max]"
puts "hold_s = [sta::worst_slack_cmd min]"

report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
