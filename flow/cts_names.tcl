# After clock tree synthesis (POST_CTS_TCL): the tree builder names its buffers and nets after the
# clock's source, so the taps' trees get names such as clkbuf_0_tap[0] with bare brackets. The flow's
# SPEF escapes them and the timer then can't find them again (STA-1650: the tap trees' nets were left
# without parasitics in the final timing). Rename every instance, and every net that is not a port's,
# whose name holds a bare '[' or ']', with '_' in place of each bracket.
proc wur_bare_bracket { name } {
  return [regexp {(^|[^\\])[][]} $name]
}
set block [ord::get_db_block]
set renamed 0
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [wur_bare_bracket $name] } {
    $inst rename [string map {[ _ ] _} $name]
    incr renamed
  }
}
foreach net [$block getNets] {
  set name [$net getName]
  if { [llength [$net getBTerms]] == 0 && [wur_bare_bracket $name] } {
    $net rename [string map {[ _ ] _} $name]
    incr renamed
  }
}
puts "cts_names.tcl: renamed $renamed clock tree instances and nets"
