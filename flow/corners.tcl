# ----------------------------------------------------------------------------
# corners.tcl     worst setup and hold slack at each corner
# ----------------------------------------------------------------------------
# The stock final report gives the worst slack over both corners together.
# This one splits it by corner, on the routed parasitics that the final report
# has just read. The flow sources this file inside a procedure, so it keeps no
# global variable.
proc report_corner_slacks { report } {
  close [open $report w]
  foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
      set channel [open $report a]
      puts $channel "\n=========================================================================="
      puts $channel "corner $corner $check"
      puts $channel "--------------------------------------------------------------------------"
      close $channel
      report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
      report_checks -path_delay $delay -scenes $corner -format full_clock_expanded \
        -fields {slew cap input net fanout} -digits 4 >> $report
    }
  }
}

report_corner_slacks $::env(REPORTS_DIR)/6_corners.rpt
