read_liberty $::env(HARKO_LIBERTY)
read_db $::env(HARKO_ODB)
read_spef $::env(HARKO_SPEF)

set ::clock_tree_built 1
source $::env(HARKO_SDC)
set_propagated_clock [all_clocks]

# REPORTS
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3
check_setup -verbose

# FIGURES
foreach {check side} {setup max hold min} {
    puts "harko_slack $check [format %.4f [worst_slack -$side]]"
}
