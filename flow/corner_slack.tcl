# setup and hold slack of each corner on its own, which the flow's metrics merge into one figure
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set file [open $path a]
    puts $file "$check $corner"
    close $file
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $path
  }
}
