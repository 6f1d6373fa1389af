# worst setup and hold slack of the final sequencer at one corner

foreach name {LIBERTY ODB SPEF SDC} {
    if {![info exists ::env($name)] || ![file exists $::env($name)]} {
        puts stderr "timing: $name is not set or missing"
        exit 1
    }
}

read_liberty $::env(LIBERTY)
read_db $::env(ODB)
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $::env(SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -violators

# An empty path set gives an infinite slack, which must not read as met.
set setup [sta::worst_slack_cmd max]
set hold [sta::worst_slack_cmd min]
foreach slack [list $setup $hold] {
    if {abs($slack) > 1e20} {
        puts stderr "timing: no constrained path"
        exit 1
    }
}
puts [format "worst_setup_ns = %.3f" [sta::time_sta_ui $setup]]
puts [format "worst_hold_ns = %.3f" [sta::time_sta_ui $hold]]
