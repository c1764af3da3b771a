`timescale 1ns/1ps
// Reset test of wur_logic from all-X, in Icarus.
//
// Two instances, every flop of both starting X (Icarus' initial value):
//   a: every input is X for the first 3 us, the clock too; then pd = 1 with
//      the reference running and the taps low, and pd falls at 8 us.
//   b: pd is 1 from time zero with no edge on it (a variable initialised to 1),
//      the reference runs from time zero, the taps are low; pd falls at 8 us.
// After each pd fall a 5 MHz ring runs from 9 us, 30% slower on carrier chips
// (preamble 1010, data 1001, first chip 120.37 us after the fall), to 700 us.
// From the moment pd is 1 (a: from 3 us; b: from the first reference edge)
// the outputs are sampled every 50 ns; a sample with any output X or Z counts
// as one unknown. An X held inside the design can hide behind an `if` and
// leave the outputs defined but the logic deaf, so each instance must also
// decode the packet: 10 strobes (4 + 4 + the off,off pair, an erasure that ends the packet), the first eight 1,0,1,0,1,0,0,1.
// Prints "reset_unknowns = N", "reset_decode_errors = N" and "reset_samples = N".

module tb_wur_logic_reset;

  // X or Z on any bit. (Icarus 13 gets $isunknown wrong on a concatenation
  // that holds a net, so the bits are copied into a variable first.)
  function automatic logic unknown5(input logic [4:0] v);
    return (^v) === 1'bx;
  endfunction

  // ---- instance a: everything X at first
  logic        clk_a = 1'bx;
  logic        pd_a = 1'bx;
  logic [4:0]  tap_a = 5'bx;
  logic [15:0] addr_a = 16'hxxxx;
  wire  [4:0]  out_a;                  // {wake, chip_stb, chip, ready, preset}

  wur_logic dut_a (.clk_ref(clk_a), .pd(pd_a), .tap(tap_a), .addr(addr_a),
                   .preset(out_a[0]), .ready(out_a[1]), .chip(out_a[2]),
                   .chip_stb(out_a[3]), .wake(out_a[4]));

  // ---- instance b: pd high from time zero without an edge
  logic        clk_b = 1'b0;
  logic        pd_b = 1'b1;
  logic [4:0]  tap_b = 5'b0;
  logic [15:0] addr_b = 16'h1234;
  wire  [4:0]  out_b;

  wur_logic dut_b (.clk_ref(clk_b), .pd(pd_b), .tap(tap_b), .addr(addr_b),
                   .preset(out_b[0]), .ready(out_b[1]), .chip(out_b[2]),
                   .chip_stb(out_b[3]), .wake(out_b[4]));

  integer unknowns = 0;
  integer samples  = 0;
  integer decode_errors = 0;
  logic   samp_a = 1'b0, samp_b = 1'b0;
  integer n_a = 0, n_b = 0;
  reg [63:0] chips_a = '0, chips_b = '0;

  // references, rising edges at n + 0.5 us
  always #500 clk_b = ~clk_b;
  initial begin
    #3000;
    clk_a = 1'b0;
    forever #500 clk_a = ~clk_a;
  end
  initial begin
    @(posedge clk_b);
    #1 samp_b = 1'b1;
  end

  // ring: 5 MHz idle, 3.5 MHz on carrier chips; ten edges a period
  localparam logic [7:0] BITS = 8'b1010_1001;   // chip 1 is the MSB
  real    t0, tu, f, t_next;
  integer e;
  initial begin
    #3000;
    tap_a = '0;
    addr_a = 16'h1234;
    pd_a = 1'b1;
    #1 samp_a = 1'b1;
    #4999;
    pd_a = 1'b0;
    pd_b = 1'b0;
    t0 = 8000.0 + 120370.0;
    #1000;
    t_next = $realtime;
    e = 0;
    while ($realtime < 700000.0) begin
      tu = $realtime;
      f = 5.0;
      if (tu >= t0 && tu < t0 + 80000.0 && BITS[7 - $rtoi((tu - t0) / 10000.0)]) f = 3.5;
      t_next = t_next + 100.0 / f;
      #(t_next - $realtime);
      tap_a[e % 5] = ~tap_a[e % 5];
      tap_b[e % 5] = ~tap_b[e % 5];
      e = e + 1;
    end
    samp_a = 1'b0;
    samp_b = 1'b0;
    if (n_a != 10 || 8'(chips_a >> (n_a - 8)) != BITS) decode_errors = decode_errors + 1;
    if (n_b != 10 || 8'(chips_b >> (n_b - 8)) != BITS) decode_errors = decode_errors + 1;
    $display("a: strobes = %0d, first eight chips = %b", n_a, 8'(chips_a >> (n_a - 8)));
    $display("b: strobes = %0d, first eight chips = %b", n_b, 8'(chips_b >> (n_b - 8)));
    $display("reset_samples = %0d", samples);
    $display("reset_decode_errors = %0d", decode_errors);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

  always #50 begin
    if (samp_a) begin
      samples = samples + 1;
      if (unknown5(out_a)) unknowns = unknowns + 1;
    end
    if (samp_b) begin
      samples = samples + 1;
      if (unknown5(out_b)) unknowns = unknowns + 1;
    end
  end

  always @(posedge clk_a) if (samp_a) begin
    #100;
    if (out_a[3] === 1'b1) begin
      chips_a = {chips_a[62:0], out_a[2]};
      n_a = n_a + 1;
    end
  end

  always @(posedge clk_b) if (samp_b) begin
    #100;
    if (out_b[3] === 1'b1) begin
      chips_b = {chips_b[62:0], out_b[2]};
      n_b = n_b + 1;
    end
  end

endmodule
