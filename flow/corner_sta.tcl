# ==============================================================================
# corner_sta.tcl
# One Liberty corner's timing of the routed register
# ==============================================================================
# the environment flow/run sets
foreach var {QUARC_CORNER QUARC_LIB QUARC_RESULTS} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        puts stderr "corner_sta: $var is not set"
        exit 1
    }
}

# final database, constraints and parasitics; this corner's Liberty alone
set results $::env(QUARC_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(QUARC_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
# one line for tools/flow_figures.py (slacks in seconds), then the paths
puts "quarc_corner $::env(QUARC_CORNER) setup_s [sta::worst_slack_cmd max] hold_s [sta::worst_slack_cmd min]"
report_checks -path_delay max -fields {slew cap} -format full_clock_expanded
report_checks -path_delay min -fields {slew cap} -format full_clock_expanded
