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
# Drivers without parasitics: a driver whose net has no load (the unused addr strap's ports, the tree
# builder's dummy loads clkload*) has no wire to extract; any other is a net that the timing missed.
proc wur_has_load { name } {
  if { [string first / $name] >= 0 } {
    set net [get_nets -quiet -of_objects [get_pins $name]]
  } else {
    set net [get_nets -quiet $name]       ;# a port: its net has its name
  }
  if { $net == "" } {
    return 0
  }
  foreach pin [get_pins -quiet -of_objects $net] {
    if { [get_property $pin direction] == "input" } {
      return 1
    }
  }
  foreach port [get_ports -quiet -of_objects $net] {
    if { [get_property $port direction] == "output" } {
      return 1
    }
  }
  return 0
}
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set annotation [sta::redirect_string_end]
if { ![regexp {Found (\d+) unannotated drivers\.\n(.*)Found (\d+) partially unannotated drivers} \
        $annotation -> n_unannotated listed n_partial] } {
  error "corners.tcl: can't read report_parasitic_annotation: $annotation"
}
set names [regexp -all -inline {\S+} $listed]
if { [llength $names] != $n_unannotated } {
  error "corners.tcl: report_parasitic_annotation lists [llength $names] of $n_unannotated drivers"
}
set loaded 0
foreach name $names {
  incr loaded [wur_has_load $name]
}
puts $rpt "unannotated_drivers loaded = $loaded"
puts $rpt "unannotated_drivers partial = $n_partial"
puts $rpt "unannotated_drivers unloaded = [expr {$n_unannotated - $loaded}]"
close $rpt
