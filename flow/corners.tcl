# After the flow's final report (POST_FINAL_REPORT_TCL), in its session (the final design, its
# extracted parasitics, the SDC with its 5% derate, propagated clocks): the worst setup and hold slack
# at each corner of CORNERS apart, and the drivers that the extraction left without parasitics, as
# lines "NAME CORNER = VALUE" in 6_corners.rpt of the flow's reports (read by python3 -m wur.flow).
set rpt [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  set scene [sta::find_scene $corner]
  # worst_slack_scene gives seconds
  puts $rpt [format "setup_slack_ns %s = %.4f" $corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]]
  puts $rpt [format "hold_slack_ns %s = %.4f" $corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]]
}
sta::redirect_string_begin
report_parasitic_annotation
set annotation [sta::redirect_string_end]
if { ![regexp {Found (\d+) unannotated drivers} $annotation -> unannotated] } {
  error "corners.tcl: can't read report_parasitic_annotation: $annotation"
}
puts $rpt "unannotated_drivers all = $unannotated"
close $rpt
