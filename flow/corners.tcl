# final paths at each corner, read by the flow bench
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set report $::env(REPORTS_DIR)/6_final_${corner}_${delay}.rpt
    sta::redirect_file_begin $report
    report_units
    report_checks -corner $corner -path_delay $delay -format full_clock_expanded -digits 4
    sta::redirect_file_end
  }
}
