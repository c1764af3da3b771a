# DVDD power of the routed detection logic at the typical corner (1.2 V, 25 C), listening at rest:
# OpenROAD's report_power on the flow's final design (6_final.odb with its extracted 6_final.spef),
# with the switching activity of flow/activity_tb.v (clk_ref at 1 MHz, the taps at 5.011 MHz) read from
# its VCD. Nets that the VCD lacks (the clock trees' and repair's buffers) get activities propagated by
# OpenSTA from their drivers; the clocks' own from the clocks below.
# Environment: FLOW_RESULTS (the flow's results folder), TYP_LIB (Liberty), ACTIVITY_VCD, POWER_RPT.
read_liberty $::env(TYP_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_spef $::env(FLOW_RESULTS)/6_final.spef

# clk_ref at 1 MHz; the taps at the ring's resting frequency at tt (5.011 MHz, wake bench), each a
# tenth of a period after the one before, as in the activity bench
set t_tap [expr {1000.0 / 5.011}]
create_clock -name clk_ref -period 1000.0 [get_ports clk_ref]
for {set i 0} {$i < 5} {incr i} {
  set t0 [expr {$i * $t_tap / 10.0}]
  create_clock -name tap$i -period $t_tap -waveform [list $t0 [expr {$t0 + $t_tap / 2.0}]] \
    [get_ports "tap\[$i\]"]
}
set_propagated_clock [all_clocks]

read_vcd -scope activity_tb/dut $::env(ACTIVITY_VCD)
# The VCD must reach most pins, or the estimate would silently become a vectorless one
sta::redirect_string_begin
report_activity_annotation
set annotation [sta::redirect_string_end]
puts $annotation
if { ![regexp {vcd\s+(\d+)} $annotation -> n_vcd] || ![regexp {unannotated\s+(\d+)} $annotation -> n_un] } {
  error "power.tcl: can't read report_activity_annotation: $annotation"
}
if { $n_vcd < 2 * $n_un } {
  error "power.tcl: the VCD annotated $n_vcd pins and left $n_un: under two thirds"
}
report_power > $::env(POWER_RPT)
report_power
