# ----------------------------------------------------------------------------
# timing.tcl : routed sequencer's slack at slow and fast, 5% derate
# ----------------------------------------------------------------------------
set results $::env(FLOW_RESULTS)

# ---------------------------------------------------------------- design
define_corners slow fast
read_liberty -corner slow $::env(FLOW_SLOW_LIB)
read_liberty -corner fast $::env(FLOW_FAST_LIB)
read_db   $results/6_final.odb
read_sdc  $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ---------------------------------------------------------------- checks
report_check_types -violators
foreach corner {slow fast} {
    report_checks -path_delay max -corner $corner -format full_clock_expanded -digits 4
    report_checks -path_delay min -corner $corner -format full_clock_expanded -digits 4
    puts "setup_slack_ns $corner = [format %.4f [worst_slack -max -corner $corner]]"
    puts "hold_slack_ns $corner = [format %.4f [worst_slack -min -corner $corner]]"
    puts "timed_endpoints $corner = [llength [sta::endpoints]]"
}
