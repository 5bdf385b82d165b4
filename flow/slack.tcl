# ----------------------------------------------------------------------------------------------------
# slack.tcl  Worst setup and hold paths of the routed logic a corner
# ----------------------------------------------------------------------------------------------------
# Runs after the flow's final report, on its extracted parasitics.
set report $::env(REPORTS_DIR)/strobe_slack.rpt
set out [open $report w]

# ---- derates in force
# The session's constraints are written out and their derates copied, so the report shows what timed it.
set sdc $::env(OBJECTS_DIR)/strobe_slack.sdc
write_sdc $sdc
set in [open $sdc r]
foreach line [split [read $in] "\n"] {
  if {[string match "set_timing_derate*" $line]} {
    puts $out "derate: $line"
  }
}
close $in
close $out

# ---- constraints
# A path that no constraint reaches has no slack, so the bench refuses the report unless this is clean.
if {[check_setup -verbose >> $report]} {
  set state clean
} else {
  set state unclean
}
set out [open $report a]
puts $out "check_setup: $state"
close $out

# ---- paths
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "==== $check $corner"
    close $out
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 -format full_clock_expanded \
      -fields {slew cap} -digits 3 >> $report
  }
}
