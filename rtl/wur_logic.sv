`timescale 1ns/1ps
// wur_logic: detection logic of the amble-wake wake-up receiver.
//
// The analog front end turns the carrier's amplitude into the frequency of a
// five-stage ring oscillator; this block counts the ring's edges per chip and
// decides the chips (Amble-wake architecture, sections "Wake-up sequence" and
// "Detection logic").
//
// Present scope: wake-up sequence, edge counting, idle tracking, preamble
// search and chip decisions (CHIP, CHIP_STB). Not yet built: Manchester bits,
// the address compare and WAKE (tied to 0 below), and the 4-cycle re-preset
// after a packet or at the oscillator's floor or ceiling.
//
// Reset. pd = 1 resets everything: rst is asserted at once when pd rises (or
// on the first clk_ref edge when pd is high from the start, without an edge)
// and released by two clk_ref flops after pd falls. rst clears the clk_ref
// flops and, asynchronously too, the tap-domain counters. Their release 1 to
// 2 us after pd falls cannot race a tap edge in practice (the taps are low
// while pd is high and the ring waits for the bias, about 20 us), and if it
// did, the counter would only start from another value: counts are taken as
// differences, and none is used before ready.
// Timing after pd falls, counting the rising edges of clk_ref from the first
// one after the fall as edge 1: preset falls on edge PRESET_CYC (40) and ready
// rises on edge READY_CYC (100). A pd fall inside the setup window of an edge
// moves both by one edge.
//
// Clock domains, one per flop group:
//   - tap[i] rising edges: g_tap[i].bin_p, gry_p   (5 groups)
//   - tap[i] falling edges: g_tap[i].bin_n, gry_n  (5 groups)
//   - clk_ref (1 MHz): everything else.
// A timing flow sees each tap as a clock of up to 32 MHz on both edges; the
// only paths between domains are gry_p/gry_n into the first synchroniser
// flops sy1, which are asynchronous (false paths); rst is an asynchronous
// reset of all of them.
// Crossing: each counter keeps a binary count and a registered Gray copy of it,
// so the Gray word that clk_ref sees changes by one bit per tap edge. Two
// clk_ref flops sample each Gray word (the first may go metastable on the one
// changing bit and then settles to the old or the new count, both valid). The
// second flop's word is converted to binary and differenced against the
// previous cycle's, modulo 2^W_G. W_G = 7 holds up to 127 edges a reference
// cycle per counter, four times the 32 MHz that a tap reaches at the current
// ceiling (8 MHz ring times 4).
//
// Counting: ten counters (five taps, both edges) give ten counts a ring
// period. Their sum over one reference cycle is the sub-window count c(t);
// S(t) = c(t-9) + ... + c(t) is the chip count of a chip whose window ends at
// reference cycle t, so a new chip count is ready every cycle (ten phases a
// chip).
//
// Idle: after ready, the chip count's mean is tracked by a first-order
// exponential average with a time constant of 2^TRACK_SH cycles, held with
// TRACK_SH fractional bits and rounded updates (bias < 0.5 count). A departure
// of S from the mean by MARGIN or more, in either direction, starts the
// preamble search and freezes the mean, so the average never sees a packet.
// It follows a drift of up to MARGIN / 2^TRACK_SH counts a cycle without a
// false start (0.19 counts a cycle with the defaults). On every return to idle
// the mean restarts from the present chip count.
//
// Preamble (chips on, off, on, off): "on" is the direction of the first
// departure (pos = 1: more edges on a carrier chip). For each alignment
// p = k .. k+10 (k = the departure cycle) the four chip counts S(p), S(p+10),
// S(p+20), S(p+30) are read from a delay line when the last of them arrives,
// at cycle p+30, by one evaluator:
//   D(p) = S(p) - S(p+10) + S(p+20) - S(p+30), signed by "on",
//   T(p) = S(p) + S(p+10) + S(p+20) + S(p+30).
// The threshold is the midpoint of the mean on and mean off counts, T(p)/4;
// a chip is on when 4 S > T (pos = 1) or 4 S < T (pos = 0), ties off. An
// alignment is rejected when its first chip is not on, or when D(p) <=
// PRE_MIN. The largest D(p) wins, the earliest on a tie. No valid alignment:
// back to idle.
//
// Chips: the four preamble chips are reported first, in order, on every
// other cycle (each strobe is a separate one-cycle pulse, so an edge-counting
// reader sees four), then each data chip q = p+40+10j (j = 0 .. N_DATA-1) is
// decided L_DEC = 9 cycles after its window ends (the delay line holds it),
// so every data strobe comes after the preamble's four, with a gap. A chip's
// strobe comes 12 to 13 us after the chip ends. After N_DATA chips, or at
// pd, the logic returns to idle.
//
// All flops are reset, so no output is X after reset.

module wur_logic #(
  parameter int MARGIN     = 6,   // counts: half the 12-count shift a chip at -60 dBm (about 500 counts a chip)
  parameter int TRACK_SH   = 5,   // idle mean time constant 2^5 = 32 cycles: slow against a 10-cycle chip
  parameter int PRE_MIN    = 12,  // counts: least on-off difference over four chips (2 x MARGIN), against noise starts
  parameter int N_DATA     = 36,  // data chips decided after the preamble (32 address chips + 4)
  parameter int PRESET_CYC = 40,  // preset falls on this clk_ref edge after pd falls
  parameter int READY_CYC  = 100  // ready rises on this clk_ref edge after pd falls
) (
  input  logic        clk_ref,
  input  logic        pd,
  input  logic [4:0]  tap,
  input  logic [15:0] addr,
  output logic        preset,
  output logic        ready,
  output logic        chip,
  output logic        chip_stb,
  output logic        wake
);

  localparam int W_G   = 7;              // Gray counter bits: up to 127 edges a cycle per counter
  localparam int W_C   = 11;             // sub-window count: 10 x 127 = 1270
  localparam int W_S   = 14;             // chip count: 10 x 1270 = 12700
  localparam int W_A   = W_S + TRACK_SH; // idle mean with TRACK_SH fractional bits
  localparam int W_D   = W_S + 4;        // signed sums of four chip counts, four times a count
  localparam int NH    = 30;             // delay line S(t-1) .. S(t-30)
  localparam int L_DEC = 9;              // data chip decided 9 cycles after its window ends: after the preamble's four strobes
  localparam int SYNC  = 2;              // reset release lags pd by two clk_ref edges

  // The address is used by the address compare, not built yet.
  logic unused_addr;
  assign unused_addr = ^addr;

  // WAKE is not built yet: driven low.
  assign wake = 1'b0;

  function automatic logic [W_G-1:0] gray2bin(input logic [W_G-1:0] g);
    logic [W_G-1:0] b;
    b = g;                                       // bit k of the binary word is
    for (int n = 1; n < W_G; n++) b = b ^ (g >> n); // the XOR of Gray bits k and up
    return b;
  endfunction

  // ---------------------------------------------------------------- reset
  logic rs1, rs2, rst;
  always_ff @(posedge clk_ref or posedge pd) begin
    if (pd) begin
      rs1 <= 1'b0;
      rs2 <= 1'b0;
    end else begin
      rs1 <= 1'b1;
      rs2 <= rs1;
    end
  end
  assign rst = ~rs2;

  // ------------------------------------------------- tap-domain counters
  logic [W_G-1:0] gray_w [10];           // [2i] rising edges of tap i, [2i+1] falling edges

  for (genvar i = 0; i < 5; i++) begin : g_tap
    logic [W_G-1:0] bin_p, gry_p, bin_n, gry_n;

    always_ff @(posedge tap[i] or posedge rst) begin
      if (rst) begin
        bin_p <= '0;
        gry_p <= '0;
      end else begin
        bin_p <= bin_p + 1'b1;
        gry_p <= (bin_p + 1'b1) ^ ((bin_p + 1'b1) >> 1);   // Gray code of the new count
      end
    end

    always_ff @(negedge tap[i] or posedge rst) begin
      if (rst) begin
        bin_n <= '0;
        gry_n <= '0;
      end else begin
        bin_n <= bin_n + 1'b1;
        gry_n <= (bin_n + 1'b1) ^ ((bin_n + 1'b1) >> 1);
      end
    end

    assign gray_w[2*i]   = gry_p;
    assign gray_w[2*i+1] = gry_n;
  end

  // --------------------------------- crossing into clk_ref and counting
  logic [W_G-1:0] sy1 [10];              // first synchroniser flop
  logic [W_G-1:0] sy2 [10];              // second synchroniser flop
  logic [W_G-1:0] bprev [10];            // last cycle's count, binary
  logic [W_G-1:0] bnow [10];
  logic [W_C-1:0] csum;                  // sub-window count c(t)
  logic [W_C-1:0] cw [10];               // c(t) .. c(t-9)
  logic [W_S-1:0] s_cnt;                 // S(t), the chip count ending at this cycle
  logic [W_S-1:0] sh [1:NH];             // sh[j] = S(t-j)

  always_comb begin
    csum = '0;
    for (int j = 0; j < 10; j++) begin
      bnow[j] = gray2bin(sy2[j]);
      csum    = csum + W_C'(W_G'(bnow[j] - bprev[j]));
    end
  end

  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      for (int j = 0; j < 10; j++) begin
        sy1[j]   <= '0;
        sy2[j]   <= '0;
        bprev[j] <= '0;
        cw[j]    <= '0;
      end
      s_cnt <= '0;
      for (int j = 1; j <= NH; j++) sh[j] <= '0;
    end else begin
      for (int j = 0; j < 10; j++) begin
        sy1[j]   <= gray_w[j];
        sy2[j]   <= sy1[j];
        bprev[j] <= bnow[j];
      end
      cw[0] <= csum;
      for (int j = 1; j < 10; j++) cw[j] <= cw[j-1];
      s_cnt <= s_cnt + W_S'(csum) - W_S'(cw[9]);
      sh[1] <= s_cnt;
      for (int j = 2; j <= NH; j++) sh[j] <= sh[j-1];
    end
  end

  // ------------------------------------------------------ state machine
  typedef enum logic [2:0] {WARM, IDLE, SEARCH, PRE, DATA} state_t;
  state_t state;

  logic [6:0]           cyc;             // cycles since reset release, saturating
  logic [8:0]           u;               // cycles since the departure
  logic [8:0]           nxt;             // u of the next data decision
  logic [5:0]           nchip;           // data chips decided
  logic                 pos;             // 1: "on" chips have more edges
  logic [W_A-1:0]       acc;             // idle mean x 2^TRACK_SH
  logic                 found;
  logic signed [W_D-1:0] best_d;
  logic [3:0]           best_i;
  logic [W_S-1:0]       ps [4];          // the winning alignment's preamble chip counts
  logic [W_D-1:0]       best_t;          // its T = four times the threshold
  logic [1:0]           e_idx;           // preamble chip being reported
  logic                 e_gap;           // the cycle between two preamble strobes

  // chip decision against a threshold T/4
  function automatic logic decide(input logic [W_S-1:0] s, input logic [W_D-1:0] t,
                                  input logic p);
    logic [W_D-1:0] s4;
    s4 = W_D'(s) << 2;
    return p ? (s4 > t) : (s4 < t);
  endfunction

  // idle: departure from the mean
  logic signed [W_A+1:0] dev;
  logic signed [W_A+1:0] step;
  logic                  dep_up, dep_dn;
  always_comb begin
    dev    = $signed({2'b00, s_cnt, {TRACK_SH{1'b0}}}) - $signed({2'b00, acc});
    step   = (dev + $signed((W_A+2)'(1 << (TRACK_SH - 1)))) >>> TRACK_SH;
    dep_up = dev >= $signed((W_A+2)'(MARGIN << TRACK_SH));
    dep_dn = dev <= -$signed((W_A+2)'(MARGIN << TRACK_SH));
  end

  // search: one alignment a cycle, i = u - 30 for u = 30 .. 40
  logic [W_S-1:0]        a0, a1, a2, a3;
  logic [W_D-1:0]        on_s, off_s, t_s;
  logic signed [W_D-1:0] d_s;
  logic                  first_on, valid, upd, found_n;
  logic [3:0]            i_now, best_i_n;
  always_comb begin
    a0       = sh[30];
    a1       = sh[20];
    a2       = sh[10];
    a3       = s_cnt;
    on_s     = W_D'(a0) + W_D'(a2);
    off_s    = W_D'(a1) + W_D'(a3);
    t_s      = on_s + off_s;
    d_s      = pos ? $signed(on_s - off_s) : $signed(off_s - on_s);
    first_on = decide(a0, t_s, pos);
    valid    = (u >= 9'd30) && (u <= 9'd40) && first_on && (d_s > $signed(W_D'(PRE_MIN)));
    upd      = valid && (!found || d_s > best_d);
    found_n  = found || valid;
    i_now    = 4'(u - 9'd30);
    best_i_n = upd ? i_now : best_i;
  end

  logic [6:0] cyc_n;
  assign cyc_n = (cyc == 7'(READY_CYC)) ? cyc : cyc + 1'b1;

  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      state    <= WARM;
      cyc      <= '0;
      preset   <= 1'b1;
      ready    <= 1'b0;
      chip     <= 1'b0;
      chip_stb <= 1'b0;
      u        <= '0;
      nxt      <= '0;
      nchip    <= '0;
      pos      <= 1'b0;
      acc      <= '0;
      found    <= 1'b0;
      best_d   <= '0;
      best_i   <= '0;
      for (int j = 0; j < 4; j++) ps[j] <= '0;
      best_t   <= '0;
      e_idx    <= '0;
      e_gap    <= 1'b0;
    end else begin
      // edge m after the pd fall (m > SYNC) leaves cyc = m - SYNC
      cyc      <= cyc_n;
      preset   <= (cyc_n < 7'(PRESET_CYC - SYNC));
      ready    <= (cyc_n >= 7'(READY_CYC - SYNC));
      chip_stb <= 1'b0;
      u        <= u + 1'b1;

      case (state)
        WARM: begin
          if (cyc_n >= 7'(READY_CYC - SYNC)) begin
            state <= IDLE;
            acc   <= {s_cnt, {TRACK_SH{1'b0}}};
          end
        end

        IDLE: begin
          if (dep_up || dep_dn) begin
            state <= SEARCH;
            pos   <= dep_up;
            u     <= 9'd1;
            found <= 1'b0;
          end else begin
            acc <= W_A'($signed({2'b00, acc}) + step);
          end
        end

        SEARCH: begin
          if (upd) begin
            best_d <= d_s;
            best_i <= i_now;
            ps[0]  <= a0;
            ps[1]  <= a1;
            ps[2]  <= a2;
            ps[3]  <= a3;
            best_t <= t_s;
          end
          found <= found_n;
          if (u == 9'd40) begin
            if (found_n) begin
              state <= PRE;
              e_idx <= '0;
              e_gap <= 1'b0;
              nxt   <= 9'(best_i_n) + 9'(40 + L_DEC);
              nchip <= '0;
            end else begin
              state <= IDLE;
              acc   <= {s_cnt, {TRACK_SH{1'b0}}};
            end
          end
        end

        PRE: begin                       // decisions at u = 41, 43, 45, 47
          e_gap <= ~e_gap;
          if (!e_gap) begin
            chip_stb <= 1'b1;
            chip     <= decide(ps[e_idx], best_t, pos);
            e_idx    <= e_idx + 1'b1;
            if (e_idx == 2'd3) state <= DATA;
          end
        end

        DATA: begin
          if (u == nxt) begin
            chip_stb <= 1'b1;
            chip     <= decide(sh[L_DEC], best_t, pos);
            nxt      <= nxt + 9'd10;
            nchip    <= nchip + 1'b1;
            if (nchip == 6'(N_DATA - 1)) begin
              state <= IDLE;
              acc   <= {s_cnt, {TRACK_SH{1'b0}}};
            end
          end
        end

        default: state <= WARM;
      endcase
    end
  end

endmodule
