# ------------------------------------------------------------------------------
# final_timing.tcl : worst slack of the routed block at one corner
# ------------------------------------------------------------------------------

foreach name {TRIM_RESULTS TRIM_SDC TRIM_CORNER TRIM_LIBERTY TRIM_REPORT} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        error "$name is not set"
    }
}
set results $::env(TRIM_RESULTS)
set corner  $::env(TRIM_CORNER)
set report  $::env(TRIM_REPORT)

# ==============================================================================
# Design and parasitics
# ==============================================================================

foreach path [list $::env(TRIM_LIBERTY) $results/6_final.odb $results/6_final.spef $::env(TRIM_SDC)] {
    if {![file readable $path]} { error "cannot read $path" }
}

read_liberty $::env(TRIM_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The SDC measures the tree for its port budgets, so it is read after the SPEF.
set ::clock_tree_built 1
source $::env(TRIM_SDC)
set_propagated_clock [all_clocks]

# ==============================================================================
# Reports
# ==============================================================================

set paths {-format full_clock_expanded -fields {slew cap input_pins} -digits 3}

set channel [open $report w]
puts $channel "corner $corner"
close $channel

report_checks -path_delay max -group_path_count 3 {*}$paths >> $report
report_checks -path_delay min -group_path_count 3 {*}$paths >> $report
report_checks -from [get_ports fail] -path_delay min_max {*}$paths >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# ==============================================================================
# Figures
# ==============================================================================

puts [format "worst_slack %s max %.6f" $corner [worst_slack -max]]
puts [format "worst_slack %s min %.6f" $corner [worst_slack -min]]
