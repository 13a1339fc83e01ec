# Worst setup and hold of the routed register at the slow and fast Liberty corners.
set results $::env(FLOW_RESULTS)

# DESIGN
read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
set ::clock_tree_built 1
read_sdc $::env(FLOW_SDC)

# The flow's extraction has one RC model, so both corners share it.
read_spef $results/6_final.spef
set sta_recovery_removal_checks_enabled 1

# REPORTS
# Every flag is named, because check_setup with -verbose alone checks nothing.
if {![check_setup -verbose -unconstrained_endpoints -no_input_delay -no_output_delay \
        -no_clock -multiple_clock -loops -generated_clocks]} {
  error "the constraints leave part of the register untimed"
}
foreach corner {slow fast} {
  report_checks -corner $corner -path_delay min_max -group_path_count 2 -fields {slew cap} -digits 4
}

foreach corner {slow fast} {
  puts "flow_slack $corner setup [worst_slack -corner $corner -max]"
  puts "flow_slack $corner hold [worst_slack -corner $corner -min]"
}
