# worst setup and hold paths at each corner alone, on the extracted parasitics that the final report reads
set report $::env(REPORTS_DIR)/6_corners.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set file [open $report a]
    puts $file "\n=========================================================================="
    puts $file "$corner report_checks -path_delay $delay"
    puts $file "--------------------------------------------------------------------------"
    close $file
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format full_clock_expanded -digits 4 >> $report
  }
}
