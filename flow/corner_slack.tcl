# Worst slack of each corner on the routed and extracted design. The flow's
# own metrics hold only the worst over both corners.
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "$corner setup [worst_slack -corner $corner -max]"
    puts $report "$corner hold [worst_slack -corner $corner -min]"
    report_checks -corner $corner -path_delay min_max -format full_clock_expanded \
        > $::env(REPORTS_DIR)/6_paths_$corner.rpt
}
close $report
