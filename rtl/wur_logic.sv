`timescale 1ns/1ps
// wur_logic: detection logic of the amble-wake wake-up receiver. It counts the
// ring oscillator's edges per 10-us chip at ten phases a chip, finds the
// preamble 1010 and the sign of "on", strobes each chip (CHIP, CHIP_STB) and
// decides each Manchester bit by comparing its two chip counts; WAKE rises,
// held until PD, when the 16 bits after a preamble equal ADDR. After each
// packet, and after four chips with the ring at its floor or ceiling, it
// pulses PRESET for four reference cycles and relearns the idle count.
// Operation, timing and the reason for each value: "Amble-wake detection
// logic" (doc/logic.md).

module wur_logic #(
  parameter int MARGIN      = 6,   // counts: half the plan's 12-count shift a chip at -60 dBm; the front end now gives about 25 (fast_hot)
                                   // to 42 (tt) counts there, so the value is to be set against false starts on the model's noise
  parameter int TRACK_SH    = 5,   // idle mean time constant 2^5 = 32 cycles: slow against a 10-cycle chip
  parameter int PRE_MIN     = 12,  // counts: least on-off difference over four chips (2 x MARGIN), against noise starts
  parameter int N_BITS      = 16,  // address bits after the preamble (32 data chips)
  parameter int ERASE_DIV   = 4,   // erasure under 1/4 of the preamble's per-chip on-off difference (Amble-wake detection logic, "Erasure")
  parameter int RP_CYC      = 4,   // re-preset pulse, reference cycles (Amble-wake architecture, "Detection logic")
  parameter int RELEARN_CYC = 13,  // cycles after the pulse before the idle count is relearned: 10 (chip window) + 2 (synchroniser) + 1 (register)
  parameter int TAIL_MIN    = 24,  // counts of D(p): an erased packet's rest is waited out only after a preamble this strong (2 x PRE_MIN, unlikely from noise)
  parameter int FC_CYC      = 40,  // consecutive cycles at floor or ceiling before a re-preset: four chips (Manchester holds a level two at most)
  parameter int FC_LO_8     = 4,   // floor threshold, eighths of the count learned at READY: 0.5, between rest (1) and the floor (0.31 to 0.34)
  parameter int FC_HI_8     = 16,  // ceiling threshold, eighths of that count: 2.0, between rest and the ceiling (2.97 to 3.33)
  parameter int PRESET_CYC  = 40,  // preset falls on this clk_ref edge after pd falls
  parameter int READY_CYC   = 100  // ready rises on this clk_ref edge after pd falls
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
  localparam int W_E   = W_D + 6;        // erasure compare: 2 x ERASE_DIV (<= 32) times a chip-pair difference
  localparam int W_R   = W_S + 5;        // floor and ceiling compares: a count times 8 or times FC_HI_8 (< 32)
  localparam int NH    = 30;             // delay line S(t-1) .. S(t-30)
  localparam int L_DEC = 9;              // data chip decided 9 cycles after its window ends: after the preamble's four strobes
  localparam int SYNC  = 2;              // reset release lags pd by two clk_ref edges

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
  // WARM: from reset to ready. IDLE: tracking the idle mean. SEARCH: the
  // preamble's alignments. PRE: the preamble's four strobes. DATA: data chips
  // and bits. RPRE: the re-preset pulse (or, after a TAIL, as many quiet
  // cycles). TAIL: after an early erasure of a packet whose preamble had
  // D(p) >= TAIL_MIN, the rest of the packet's chip slots pass unread.
  // RELRN: waiting for a chip window clear of the pulse and of the packet,
  // then relearning the idle mean.
  typedef enum logic [2:0] {WARM, IDLE, SEARCH, PRE, DATA, RPRE, TAIL, RELRN} state_t;
  state_t state;

  logic [6:0]           cyc;             // cycles since reset release, saturating
  logic [8:0]           u;               // cycles since the departure
  logic [8:0]           nxt;             // u of the next data decision
  logic [5:0]           nchip;           // data chips decided
  logic                 pos;             // 1: "on" chips have more edges
  logic [W_A-1:0]       acc;             // idle mean x 2^TRACK_SH
  logic                 found;
  logic signed [W_D-1:0] best_d;         // the preamble's D: twice its per-chip on-off difference
  logic [3:0]           best_i;
  logic [W_S-1:0]       ps [4];          // the winning alignment's preamble chip counts
  logic [W_D-1:0]       best_t;          // its T = four times the threshold
  logic [1:0]           e_idx;           // preamble chip being reported
  logic                 e_gap;           // the cycle between two preamble strobes
  logic [W_S-1:0]       c_first;         // the first chip count of the bit being decided
  logic [N_BITS-2:0]    bits;            // the bits decided since the preamble, latest in bit 0
  logic [W_S-1:0]       s_ref;           // chip count learned when ready rises: floor and ceiling reference
  logic [5:0]           fc_n;            // consecutive cycles at floor or ceiling
  logic [3:0]           w;               // cycles in RPRE or RELRN
  logic                 tail;            // RPRE goes on to TAIL: a strong packet was erased before its last bit
  logic                 quiet;           // RPRE without the pulse: the end of a TAIL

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

  // bits: the data chip decided now (sh[L_DEC]) is the second of its pair
  // when nchip is odd; the bit is 1 when the first chip is the "on" one
  logic signed [W_S:0]   pdiff;          // first minus second chip count
  logic signed [W_S:0]   pon;            // the same, signed by "on"
  logic [W_S-1:0]        pmag;           // its magnitude
  logic                  bit_n, erase;
  // (continuous assignments: Icarus 13 treats a bit select inside always_comb
  // as a read of the whole vector and warns)
  assign pdiff = $signed({1'b0, c_first}) - $signed({1'b0, sh[L_DEC]});
  assign pon   = pos ? pdiff : -pdiff;
  assign bit_n = pon > 0;
  assign pmag  = pdiff[W_S] ? W_S'(-pdiff) : W_S'(pdiff);
  assign erase = (W_E'(pmag) * W_E'(2 * ERASE_DIV)) < W_E'(best_d);

  // floor and ceiling against the count learned at ready
  logic at_fc;
  always_comb begin
    at_fc = ((W_R'(s_cnt) << 3) < W_R'(s_ref) * W_R'(FC_LO_8)) ||
            ((W_R'(s_cnt) << 3) > W_R'(s_ref) * W_R'(FC_HI_8));
  end

  logic [6:0] cyc_n;
  assign cyc_n = (cyc == 7'(READY_CYC)) ? cyc : cyc + 1'b1;

  // the packet ends on this cycle's data strobe: an erasure or the last bit
  logic data_now, pair_end, pkt_end, fc_trip;
  assign data_now = (state == DATA) && (u == nxt);
  assign pair_end = data_now && nchip[0];
  assign pkt_end  = pair_end && (erase || nchip == 6'(2 * N_BITS - 1));
  assign fc_trip  = (state == IDLE || state == SEARCH || state == PRE || state == DATA || state == TAIL) &&
                    at_fc && (fc_n == 6'(FC_CYC - 1));

  always_ff @(posedge clk_ref or posedge rst) begin
    if (rst) begin
      state    <= WARM;
      cyc      <= '0;
      preset   <= 1'b1;
      ready    <= 1'b0;
      chip     <= 1'b0;
      chip_stb <= 1'b0;
      wake     <= 1'b0;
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
      c_first  <= '0;
      bits     <= '0;
      s_ref    <= '0;
      fc_n     <= '0;
      w        <= '0;
      tail     <= 1'b0;
      quiet    <= 1'b0;
    end else begin
      // edge m after the pd fall (m > SYNC) leaves cyc = m - SYNC
      cyc      <= cyc_n;
      preset   <= (cyc_n < 7'(PRESET_CYC - SYNC)) || pkt_end || fc_trip ||
                  (state == RPRE && !quiet && w != 4'(RP_CYC - 1));
      ready    <= (cyc_n >= 7'(READY_CYC - SYNC));
      chip_stb <= 1'b0;
      u        <= u + 1'b1;

      // floor and ceiling: consecutive cycles beyond a threshold, counted
      // while listening or deciding
      if (state == IDLE || state == SEARCH || state == PRE || state == DATA || state == TAIL)
        fc_n <= at_fc ? fc_n + 1'b1 : '0;
      else
        fc_n <= '0;

      case (state)
        WARM: begin
          if (cyc_n >= 7'(READY_CYC - SYNC)) begin
            state <= IDLE;
            acc   <= {s_cnt, {TRACK_SH{1'b0}}};
            s_ref <= s_cnt;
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
              bits  <= '0;               // history cleared at each preamble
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
          if (data_now) begin
            chip_stb <= 1'b1;
            chip     <= decide(sh[L_DEC], best_t, pos);
            nxt      <= nxt + 9'd10;
            nchip    <= nchip + 1'b1;
            if (!nchip[0]) c_first <= sh[L_DEC];
            else if (!erase) bits <= {bits[N_BITS-3:0], bit_n};
            // the address, compared once: on the last bit of the packet
            if (pair_end && !erase && nchip == 6'(2 * N_BITS - 1) && {bits, bit_n} == addr)
              wake <= 1'b1;
          end
        end

        RPRE: begin                      // preset high for RP_CYC cycles (low when quiet)
          w <= w + 1'b1;
          if (w == 4'(RP_CYC - 1)) begin
            if (tail) state <= TAIL;
            else      state <= RELRN;
            tail  <= 1'b0;
            quiet <= 1'b0;
            w     <= '0;
          end
        end

        TAIL: begin                      // the erased packet's remaining chip slots
          if (u == nxt) begin
            nxt   <= nxt + 9'd10;
            nchip <= nchip + 1'b1;
            if (nchip == 6'(2 * N_BITS - 1)) begin
              state <= RPRE;             // then as after a whole packet, without a second pulse
              quiet <= 1'b1;
              w     <= '0;
            end
          end
        end

        RELRN: begin                     // the chip window clears of the pulse, then the mean is relearned
          w <= w + 1'b1;
          if (w == 4'(RELEARN_CYC - 1)) begin
            state <= IDLE;
            acc   <= {s_cnt, {TRACK_SH{1'b0}}};
            w     <= '0;
          end
        end

        default: state <= WARM;
      endcase

      // a packet's end or four chips at floor or ceiling: re-preset
      if (pkt_end || fc_trip) begin
        state <= RPRE;
        w     <= '0;
        tail  <= pkt_end && !fc_trip && nchip != 6'(2 * N_BITS - 1) &&
                 best_d >= $signed(W_D'(TAIL_MIN));
        quiet <= 1'b0;
      end
    end
  end

endmodule
