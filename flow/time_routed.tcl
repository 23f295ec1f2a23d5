# Routed trim register and OTP read path timing

# Load both corners and the routed design
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_db $::env(RESULTS_DIR)/6_final.odb
read_spef $::env(RESULTS_DIR)/6_final.spef

# Constrain, with the derate from the SDC
read_sdc $::env(TRIM_REG_SDC)
set_propagated_clock [all_clocks]

# Report each corner
foreach corner {slow fast} {
    puts "corner $corner"
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded -digits 4
    report_checks -path_delay min_max -scenes $corner -format slack_only -digits 4
}

# Print the figures, worst over both corners
puts "setup_slack_ns = [format %.4f [sta::worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [sta::worst_slack -min]]"
puts "max_slew_violations = [sta::max_slew_violation_count]"
puts "max_capacitance_violations = [sta::max_capacitance_violation_count]"
check_antennas
puts "antenna_violations = [ant::antenna_violation_count]"
