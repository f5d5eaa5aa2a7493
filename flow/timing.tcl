# Routed controller at one Liberty corner, with its extracted parasitics

read_db $::env(BIST_ODB)
read_liberty $::env(BIST_LIB)
read_spef $::env(BIST_SPEF)

set ::clock_tree_built 1
read_sdc $::env(BIST_SDC_FILE)

check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4

puts "bist_timing setup_slack_ns [format %.4f [sta::worst_slack -max]]"
puts "bist_timing hold_slack_ns [format %.4f [sta::worst_slack -min]]"
