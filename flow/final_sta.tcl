# ==========================================================================================
# final_sta.tcl: final timing and antennas at one corner
# ==========================================================================================

foreach name {FLOW_RESULTS FLOW_CORNER FLOW_LIBERTY FLOW_SDC} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "final_sta: $name is not set"
    }
}
set results $::env(FLOW_RESULTS)

# =========================== database =====================================================
read_db $results/6_final.odb
check_antennas

# =========================== one corner ===================================================
# Each corner gets a session of its own, so no latency of the other corner enters its paths
read_liberty $::env(FLOW_LIBERTY)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
report_parasitic_annotation

# =========================== slack ========================================================
report_checks -path_delay max -group_path_count 5 -format end
report_checks -path_delay min -group_path_count 5 -format end
report_checks -path_delay max -fields {slew cap fanout}
report_checks -path_delay min -fields {slew cap fanout}

puts "corner = $::env(FLOW_CORNER)"
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
