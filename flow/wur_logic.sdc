# Timing constraints of the detection logic (rtl/wur_logic.sv) for the stock OpenROAD flow (flow/run.sh).
# Units: ns and pF, as the kit's Liberty files.
# Clock domains (the RTL's header): clk_ref, 1 MHz; each tap[i] a clock of its own whose rising and
# falling edges clock separate counters; the only paths between domains are the Gray words into the
# first synchroniser flops (sy1) and the internal reset rst into the tap counters' asynchronous resets.

# ---- clocks -------------------------------------------------------------------------------------
# clk_ref: the 1-MHz reference (Amble-wake specification, 10-us chips of ten reference cycles)
set clk_ref_period 1000.0
create_clock -name clk_ref -period $clk_ref_period [get_ports clk_ref]

# Taps: the ring's ceiling is 2.97 to 3.33 times its resting frequency (5.0, 3.8 and 6.2 MHz at tt,
# slow_cold and fast_hot), about 18.5 MHz at most. Each tap is constrained at 25 MHz (40 ns): 35% above
# 18.5 MHz, and still 21% above 20.6 MHz (3.33 times 6.2 MHz). A 50% duty cycle: the falling-edge
# counters get half a period from the rising edge, which no path uses (rise and fall counters share no
# path). One clock per tap: the taps' phases are the ring's, unrelated to clk_ref.
set tap_period 40.0
set tap_clocks {}
for {set i 0} {$i < 5} {incr i} {
  create_clock -name tap$i -period $tap_period -waveform [list 0 [expr {$tap_period / 2}]] \
    [get_ports "tap\[$i\]"]
  lappend tap_clocks tap$i
}

# Uncertainty: the ring's period jitter and the reference's, beyond the built trees' skew (timed
# from the trees themselves after clock tree synthesis)
set_clock_uncertainty -setup 0.2 [all_clocks]
set_clock_uncertainty -hold 0.05 [all_clocks]

# ---- derate --------------------------------------------------------------------------------------
# 5% on every cell and net delay, early and late: local variation beyond the corners' Liberty
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ---- crossings -----------------------------------------------------------------------------------
# The first synchroniser flops: the only internal name this file uses (rtl/wur_logic.sv, sy1; one cell
# a bit after synthesis flattens the array: sy1[0] .. sy1[69])
set sync1 [get_cells {sy1[*}]
if { [llength $sync1] == 0 } {
  error "wur_logic.sdc: no first synchroniser flops sy1 in the netlist"
}

# Gray words into sy1: asynchronous by design (a Gray word changes one bit per tap edge; sy1 may go
# metastable on that bit and sy2 takes the settled word). Not a plain false path: the word's bits must
# reach sy1 within one tap period of each other, or sy1 could take bits of two counts at once. So the
# crossing keeps a bound of one constrained tap period on its data delay (clock latency left out), and
# no hold check (no edge of clk_ref is related to a tap edge). Any other path from a tap clock into
# the clk_ref domain stays timed as a synchronous one and shows.
set_max_delay $tap_period -ignore_clock_latency -from [get_clocks $tap_clocks] -to $sync1
set_false_path -hold -from [get_clocks $tap_clocks] -to $sync1

# rst into the tap counters' asynchronous resets (recovery and removal): asynchronous too. Its release
# comes 1 to 2 us after pd falls, while the taps are still low (the ring waits for the bias, about
# 20 us): its delay is bound by one tap period so that all the counter flops leave reset together,
# without a removal check against an unrelated tap edge. Only the tap registers' asynchronous pins.
set tap_async [all_registers -clock $tap_clocks -async_pins]
set_max_delay $tap_period -ignore_clock_latency -from [get_clocks clk_ref] -to $tap_async
set_false_path -hold -from [get_clocks clk_ref] -to $tap_async

# ---- ports ---------------------------------------------------------------------------------------
# Drivers and loads: a 1x stdcell buffer drives every input (the crossing buffers and the ring's tap
# buffers); each output drives a gate and a short wire
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [all_inputs]
set_load 0.005 [all_outputs]

# pd: the asynchronous power-down pin. It sets the reset flops rs1 and rs2 at once (asynchronous
# assertion); its release is taken through those two clk_ref flops (synchronous release), so only its
# arrival at their reset pins is bound (10 ns, 1% of a reference period; clk_ref's latency left out),
# without a removal check against clk_ref, to which pd is not related.
# The input delay only gives the port an arrival for the timer (its requirement is the bound below).
set_input_delay 0.0 -clock clk_ref [get_ports pd]
set_max_delay 10.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]

# addr: a static strap (tied on the chip; it never changes while pd is low). Timed as an ordinary
# clk_ref input, which costs nothing at 1 MHz and keeps a bound on every path from it.
set_input_delay -max [expr {0.2 * $clk_ref_period}] -clock clk_ref [get_ports addr*]
set_input_delay -min 0.0 -clock clk_ref [get_ports addr*]

# Outputs in the clk_ref domain (preset, ready, chip, chip_stb, wake): read by logic clocked by
# clk_ref, given 20% of the period outside the block, and held 0 ns after the edge
set_output_delay -max [expr {0.2 * $clk_ref_period}] -clock clk_ref [all_outputs]
set_output_delay -min 0.0 -clock clk_ref [all_outputs]
