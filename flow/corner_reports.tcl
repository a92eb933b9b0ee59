# Worst paths of each corner at finish
# The stock reports give the worst path over both corners together, so we write each corner's own
# setup and hold paths here, timed on the routed parasitics that final_report has just read.
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]

foreach corner {slow fast} {
  foreach delay {max min} {
    set stream [open $corner_report a]
    puts $stream "\n=========================================================================="
    puts $stream "finish report_checks -path_delay $delay -corner $corner"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
      -fields {slew cap input net fanout} -digits 4 >> $corner_report
  }
}
