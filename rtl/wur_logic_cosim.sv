`timescale 1ns/1ps
// wur_logic_cosim: wur_logic with one input vector and one output vector, for
// ngspice's d_cosim code model running Icarus (simulation="ivlng").
//
// Bit order, fixed:
//   din[0]     = clk_ref
//   din[1]     = pd
//   din[6:2]   = tap[4:0]      (din[2] = tap[0])
//   din[22:7]  = addr[15:0]    (din[7] = addr[0])
//   dout[0]    = preset
//   dout[1]    = ready
//   dout[2]    = chip
//   dout[3]    = chip_stb
//   dout[4]    = wake
//
// d_cosim (ivlng) maps a vector port big-endian: the first node of its list
// is the vector's most significant bit. The instance therefore lists, inputs
//   [addr15 .. addr0 tap4 tap3 tap2 tap1 tap0 pd clk_ref]
// and outputs
//   [wake chip_stb chip ready preset]

module wur_logic_cosim (
  input  wire [22:0] din,
  output wire [4:0]  dout
);

  wur_logic u_logic (
    .clk_ref  (din[0]),
    .pd       (din[1]),
    .tap      (din[6:2]),
    .addr     (din[22:7]),
    .preset   (dout[0]),
    .ready    (dout[1]),
    .chip     (dout[2]),
    .chip_stb (dout[3]),
    .wake     (dout[4])
  );

endmodule
