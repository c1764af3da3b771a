`timescale 1ns/1ps
// Switching activity of the detection logic listening at rest, for the flow's power estimate
// (flow/power.tcl): the synthesised netlist (the flow's 1_2_yosys.v, zero-delay cells) with clk_ref
// at 1 MHz and the ring's five taps at its resting frequency at tt, 5.011 MHz (the wake bench). pd
// falls at 5 us, the taps start at 10 us (the ring waits for the bias); ready rises about 100 us after
// pd falls. The VCD holds only the listening window, 120 to 160 us: 40 reference cycles, about 200
// ring periods, no carrier.
//   iverilog -g2012 -DVCD=\"FILE\" -o SIM flow/activity_tb.v NETLIST STDCELL_MODELS; vvp SIM
module activity_tb;
  localparam real T_TAP = 1000.0 / 5.011;   // ns: ring period at rest, tt
  reg clk_ref = 1'b0;
  reg pd = 1'b1;
  reg [4:0] tap = 5'b0;
  wire preset, ready, chip, chip_stb, wake;

  wur_logic dut (.clk_ref(clk_ref), .pd(pd), .tap(tap), .addr(16'ha5c3), .preset(preset),
                 .ready(ready), .chip(chip), .chip_stb(chip_stb), .wake(wake));

  always #500 clk_ref = ~clk_ref;           // 1 MHz

  // tap i is ring stage i: a tenth of a period after stage i-1 and inverted, a square wave
  genvar i;
  for (i = 0; i < 5; i = i + 1) begin : g_ring
    initial begin
      #(10000.0 + i * T_TAP / 10.0);
      forever begin
        tap[i] = ~tap[i];
        #(T_TAP / 2.0);
      end
    end
  end

  initial begin
    #5000 pd = 1'b0;
    #115000;                                // t = 120 us: listening
    if (ready !== 1'b1) begin
      $display("activity_tb: ready is %b at 120 us, not 1", ready);
      $fatal(1);
    end
    $dumpfile(`VCD);
    $dumpvars(0, activity_tb.dut);
    #40000;
    $display("activity_tb: done, preset = %b, ready = %b", preset, ready);
    $finish;
  end
endmodule
