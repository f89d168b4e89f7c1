# Worst slacks at each corner

set filename $::env(REPORTS_DIR)/6_corner_slacks.rpt
close [open $filename w]
foreach corner $::env(CORNERS) {
  foreach {check path_delay} {setup max hold min} {
    set channel [open $filename a]
    puts $channel "corner $corner $check"
    close $channel
    report_checks -path_delay $path_delay -scenes $corner -format slack_only -digits 4 >> $filename
  }
}
