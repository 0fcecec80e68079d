# flow/corner_sta.tcl: one Liberty corner's timing of the routed register, in
# its own OpenROAD session (flow/run runs it once a corner). The flow's final
# database, constraints (with their derate) and extracted parasitics, this
# corner's Liberty alone and the propagated clock. Prints the worst setup and
# hold slacks in seconds on one line,
#   quarc_corner NAME setup_s S hold_s H
# then the paths that bound them. A missing variable or file stops it with an
# error (exit status 1).
foreach var {QUARC_CORNER QUARC_LIB QUARC_RESULTS} {
    if {![info exists ::env($var)] || $::env($var) eq ""} {
        puts stderr "corner_sta: $var is not set"
        exit 1
    }
}
set results $::env(QUARC_RESULTS)
read_db $results/6_final.odb
read_liberty $::env(QUARC_LIB)
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
puts "quarc_corner $::env(QUARC_CORNER) setup_s [sta::worst_slack_cmd max] hold_s [sta::worst_slack_cmd min]"
report_checks -path_delay max -fields {slew cap} -format full_clock_expanded
report_checks -path_delay min -fields {slew cap} -format full_clock_expanded
