`timescale 1ns/1ps
// Self-checking Icarus bench of wur_logic: directed edge streams with known answers.
//
// It reads a list of stream files (plusarg +list=FILE, one stream path a line)
// and plays them one after another. A stream describes, in microseconds from
// its start (where pd is high):
//   pd T V             pd goes to V at T
//   start D            the ring's first edge comes D after each pd fall (default 1)
//   f T F              ring frequency points in MHz; linear between points,
//                      constant before the first and after the last
//   fnoise SIG SEED    relative frequency noise, one normal draw a reference cycle
//   addr H             the node address input ADDR, hexadecimal (default 1234)
//   packet T0 R BITS [N [W [P]]]
//                      chips of 10 us from T0; a '1' chip runs the ring at R
//                      times the idle frequency; BITS starts with the preamble
//                      1010; N strobes expected (default 36 = 4 + 32); W = 1:
//                      WAKE rises with the packet's last strobe (default 0);
//                      P re-preset pulses start with its last strobe (0 or 1,
//                      default 1)
//   chipcheck K        CHIP is checked on the first K strobes of the packet
//                      above only (default all; the strobes' number and timing
//                      are checked in any case)
//   stuck T R          from T the ring runs at R times its frequency until a
//                      PRESET pulse ends (an amplifier held at a rail)
//   preset T1 T2       one re-preset pulse expected to start within [T1, T2]
//   end T              length of the stream
// The ring makes ten edges a period: edge n toggles tap n mod 5, so each tap
// runs at the ring frequency with both its edges counted.
//
// Known answers and checks, per stream:
//   - each pd fall: preset falls on clk_ref edge 40 after it, ready rises on edge
//     100 (edge 1 is the first rising edge after the fall); while pd is high
//     preset = 1, ready = 0, chip_stb = 0, wake = 0
//   - each packet: N strobes, CHIP equal to BITS padded with '0' (the chips
//     after the packet carry no carrier), the four preamble strobes on every
//     other cycle after the fourth chip has ended, each data strobe within
//     16 us after its chip ends, data strobes 10 cycles apart; P re-preset
//     pulses starting on the cycle of its last strobe
//   - after edge 100 every PRESET pulse is 4 cycles long and is a packet's
//     or a "preset" line's; each expected pulse comes
//   - WAKE is 0 until the last strobe of a packet with W = 1, then 1 until pd
//     rises, sampled every cycle
//   - no strobe outside a packet's window; no output X or Z
// Prints "failures = N" and "checked = N".

module tb_wur_logic;

  localparam int  MAXP   = 64;    // frequency points
  localparam int  MAXK   = 32;    // packets
  localparam int  MAXE   = 32;    // pd events
  localparam int  MAXS   = 64;    // strobes recorded per packet
  localparam int  NEXP   = 36;    // 4 preamble + 32 data chips
  localparam int  MAXR   = 64;    // re-preset pulses recorded per stream
  localparam int  MAXW   = 4;     // "preset" windows per stream
  localparam real TCHIP  = 10.0;  // us

  // DUT
  logic        clk_ref = 1'b0;
  logic        pd = 1'b1;
  logic [4:0]  tap = '0;
  logic [15:0] addr = 16'h1234;
  wire         preset, ready, chip, chip_stb, wake;

  // X or Z on any bit. (Icarus 13 gets $isunknown wrong on a concatenation
  // that holds a net, so the bits are copied into a variable first.)
  function automatic logic unknown5(input logic [4:0] v);
    return (^v) === 1'bx;
  endfunction

  wur_logic dut (.clk_ref(clk_ref), .pd(pd), .tap(tap), .addr(addr),
                 .preset(preset), .ready(ready), .chip(chip), .chip_stb(chip_stb),
                 .wake(wake));

  // 1 MHz reference: rising edges at 0.5 us + n us of every stream
  always #500 clk_ref = ~clk_ref;

  // ---------------------------------------------------------- stream data
  real    t_base;                     // ns, start of the present stream
  real    fp_t [MAXP], fp_f [MAXP];
  integer n_fp;
  real    pk_t [MAXK], pk_r [MAXK];
  integer pk_n [MAXK], pk_len [MAXK], pk_w [MAXK], pk_p [MAXK], pk_cc [MAXK];
  reg [NEXP-1:0] pk_bits [MAXK];      // bit k = chip k (k = 0 is the first preamble chip)
  integer n_pk;
  real    ev_t [MAXE];
  integer ev_v [MAXE];
  integer n_ev;
  real    t_end, t_start;
  real    fn_sig;
  integer fn_seed;
  real    stk_t, stk_r;               // stuck ring: start (negative: none) and factor
  logic   stk_on = 1'b0;
  real    pw_t1 [MAXW], pw_t2 [MAXW]; // expected re-preset windows
  integer n_pw;
  logic   running = 1'b0;

  integer failures = 0;
  integer checked  = 0;

  task automatic fail(input [8*256-1:0] name, input [8*96-1:0] what);
    failures = failures + 1;
    $display("FAIL %0s: %0s (t = %0.3f us)", name, what, ($realtime - t_base) / 1000.0);
  endtask

  // ---------------------------------------------------------- ring model
  // The frequency is evaluated at every edge, so the look-ups keep a cursor
  // (time only moves forward within a stream) instead of searching.
  integer fp_cur, pk_cur;
  integer slot_prev;
  real    slot_gain;
  real    g_lo, g_hi, g_val;          // chip gain g_val holds on [g_lo, g_hi)

  // base frequency: linear between points, constant outside them; the
  // segment holding tu is cached as f = b_f + b_k (tu - b_t) on [b_lo, b_hi)
  real    b_lo, b_hi, b_t, b_f, b_k;
  task automatic base_update(input real tu);
    while (fp_cur < n_fp - 1 && tu >= fp_t[fp_cur + 1]) fp_cur = fp_cur + 1;
    b_t = tu; b_k = 0.0;
    if (n_fp == 0) begin
      b_lo = tu; b_hi = 1.0e12; b_f = 5.0;
    end else if (tu < fp_t[0]) begin
      b_lo = tu; b_hi = fp_t[0]; b_f = fp_f[0];
    end else if (fp_cur >= n_fp - 1) begin
      b_lo = tu; b_hi = 1.0e12; b_f = fp_f[n_fp-1];
    end else begin
      b_lo = fp_t[fp_cur]; b_hi = fp_t[fp_cur + 1]; b_t = b_lo; b_f = fp_f[fp_cur];
      b_k = (fp_f[fp_cur+1] - fp_f[fp_cur]) / (fp_t[fp_cur+1] - fp_t[fp_cur]);
    end
  endtask

  // carrier factor of the chip at tu; recomputed only when tu leaves [g_lo, g_hi)
  task automatic chip_gain_update(input real tu);
    integer c;
    while (pk_cur < n_pk && tu >= pk_t[pk_cur] + TCHIP * pk_len[pk_cur]) pk_cur = pk_cur + 1;
    if (pk_cur >= n_pk) begin
      g_lo = tu; g_hi = 1.0e12; g_val = 1.0;
    end else if (tu < pk_t[pk_cur]) begin
      g_lo = tu; g_hi = pk_t[pk_cur]; g_val = 1.0;
    end else begin
      c = $rtoi((tu - pk_t[pk_cur]) / TCHIP);
      if (c >= pk_len[pk_cur]) c = pk_len[pk_cur] - 1;
      g_lo = pk_t[pk_cur] + TCHIP * c;
      g_hi = g_lo + TCHIP;
      g_val = pk_bits[pk_cur][c] ? pk_r[pk_cur] : 1.0;
    end
  endtask

  task automatic noise_slot(input real tu);
    integer s, d;
    s = $rtoi(tu);
    if (s != slot_prev) begin
      slot_prev = s;
      d = $dist_normal(fn_seed, 0, 100000);
      slot_gain = 1.0 + fn_sig * d / 100000.0;
    end
  endtask

  // edge generator: ten edges a ring period, taps low while pd is high
  real    t_next, f_now, tu_now;
  integer e_n;
  initial begin
    slot_prev = -1;
    slot_gain = 1.0;
    forever begin
      wait (running === 1'b1 && pd === 1'b0);
      #((t_start * 1000.0));
      t_next = $realtime;
      e_n = 0;
      g_lo = 0.0; g_hi = -1.0;
      b_lo = 0.0; b_hi = -1.0;
      while (pd === 1'b0 && running === 1'b1) begin
        tu_now = ($realtime - t_base) / 1000.0;
        if (tu_now < g_lo || tu_now >= g_hi) chip_gain_update(tu_now);
        if (tu_now < b_lo || tu_now >= b_hi) base_update(tu_now);
        f_now = (b_f + b_k * (tu_now - b_t)) * g_val;
        if (!stk_on && stk_t >= 0.0 && tu_now >= stk_t) begin
          stk_on = 1'b1;
          stk_t  = -1.0;
        end
        if (stk_on) f_now = f_now * stk_r;
        if (fn_sig > 0.0) begin
          noise_slot(tu_now);
          f_now = f_now * slot_gain;
        end
        t_next = t_next + 100.0 / f_now;     // ns between edges = period / 10
        #(t_next - $realtime);
        if (pd === 1'b0 && running === 1'b1) begin
          tap[e_n % 5] = ~tap[e_n % 5];
          e_n = e_n + 1;
        end
      end
      tap = '0;
    end
  end

  // pd rising holds the ring's taps low at once
  always @(posedge pd) tap = '0;

  // a stuck ring returns when a PRESET pulse ends (the amplifier recovers
  // during the pulse, counted as the whole pulse)
  always @(negedge preset) if (stk_on) stk_on = 1'b0;

  // ---------------------------------------------------------- monitors
  integer edge_idx;                   // clk_ref rising edges since the last pd fall
  integer seq_bad_pre, seq_bad_rdy, pdhigh_bad, unknowns, wake_bad, stray;
  logic   wake_exp, pre_prev;
  real    wake_t;                     // first WAKE rise seen in the stream
  integer n_pr;
  real    pr_t [MAXR];                // re-preset pulses: start
  integer pr_w [MAXR];                // and length in cycles
  integer n_fall;
  integer st_n [MAXK];
  real    st_t [MAXK][MAXS];
  reg [MAXS-1:0] st_v [MAXK];

  always @(negedge pd) edge_idx = 0;
  always @(posedge pd) begin
    edge_idx = 0;
    wake_exp = 1'b0;
  end

  always @(posedge clk_ref) if (running && pd === 1'b0) edge_idx = edge_idx + 1;

  // sample 100 ns after each rising edge (outputs are registered on that edge)
  always @(posedge clk_ref) if (running) begin
    #100;
    check_outputs();
  end

  // and right after pd rises (asynchronous reset)
  always @(posedge pd) if (running) begin
    #1;
    if (preset !== 1'b1 || ready !== 1'b0 || chip_stb !== 1'b0) pdhigh_bad = pdhigh_bad + 1;
  end

  task automatic check_outputs;
    real tu;
    integer j, k;
    logic hit;
    tu = ($realtime - t_base) / 1000.0;
    if (unknown5({preset, ready, chip, chip_stb, wake})) unknowns = unknowns + 1;
    if (pd === 1'b1) begin
      if (preset !== 1'b1 || ready !== 1'b0 || chip_stb !== 1'b0 || wake !== 1'b0)
        pdhigh_bad = pdhigh_bad + 1;
      pre_prev = 1'b1;
    end else if (n_fall > 0) begin
      if (edge_idx < 100) begin
        if (preset !== (edge_idx < 40)) seq_bad_pre = seq_bad_pre + 1;
      end else if (preset === 1'b1) begin
        // a re-preset pulse: its start and length
        if (pre_prev !== 1'b1) begin
          if (n_pr < MAXR) begin pr_t[n_pr] = tu; pr_w[n_pr] = 0; end
          n_pr = n_pr + 1;
        end
        if (n_pr <= MAXR) pr_w[n_pr-1] = pr_w[n_pr-1] + 1;
      end
      pre_prev = preset;
      if (ready !== (edge_idx >= 100)) seq_bad_rdy = seq_bad_rdy + 1;
    end
    if (chip_stb === 1'b1) begin
      hit = 1'b0;
      // the latest packet that has begun owns the strobe, if it is in its window
      for (j = n_pk - 1; j >= 0; j--)
        if (!hit && tu >= pk_t[j]) begin
          hit = 1'b1;
          if (tu >= pk_t[j] + TCHIP * NEXP + 30.0) stray = stray + 1;
          else begin
          hit = 1'b1;
          k = st_n[j];
          if (k < MAXS) begin
            st_t[j][k] = tu;
            st_v[j][k] = chip;
          end
          st_n[j] = k + 1;
          if (st_n[j] == pk_n[j] && pk_w[j] != 0) wake_exp = 1'b1;
          end
        end
      if (!hit) stray = stray + 1;
    end
    if (wake === 1'b1 && wake_t < 0.0) wake_t = tu;
    if (pd !== 1'b1 && wake !== wake_exp) wake_bad = wake_bad + 1;
  endtask

  // ---------------------------------------------------------- stream reader
  task automatic read_stream(input [8*256-1:0] path);
    integer fd, r, v, n, j, len, wv, pv;
    reg [8*256-1:0] line;
    reg [8*32-1:0]  kw;
    reg [8*64-1:0]  bs;
    real a, b;
    n_fp = 0; n_pk = 0; n_ev = 0; t_end = 0.0; t_start = 1.0; fn_sig = 0.0; fn_seed = 1;
    stk_t = -1.0; stk_r = 1.0; n_pw = 0; addr = 16'h1234;
    fd = $fopen(path, "r");
    if (fd == 0) begin
      fail(path, "stream file missing");
      return;
    end
    while (!$feof(fd)) begin
      line = 0;
      r = $fgets(line, fd);
      if (r <= 0) continue;
      kw = 0;
      r = $sscanf(line, "%s", kw);
      if (r < 1 || kw[7:0] == "#" || kw == "#") continue;
      if (kw == "pd") begin
        r = $sscanf(line, "%s %f %d", kw, a, v);
        if (n_ev >= MAXE) fail(path, "too many pd events");
        else begin ev_t[n_ev] = a; ev_v[n_ev] = v; n_ev = n_ev + 1; end
      end else if (kw == "start") begin
        r = $sscanf(line, "%s %f", kw, t_start);
      end else if (kw == "f") begin
        r = $sscanf(line, "%s %f %f", kw, a, b);
        if (n_fp >= MAXP) fail(path, "too many frequency points");
        else begin fp_t[n_fp] = a; fp_f[n_fp] = b; n_fp = n_fp + 1; end
      end else if (kw == "fnoise") begin
        r = $sscanf(line, "%s %f %d", kw, fn_sig, fn_seed);
      end else if (kw == "addr") begin
        r = $sscanf(line, "%s %h", kw, v);
        if (r < 2) fail(path, "addr without a value");
        addr = v[15:0];
      end else if (kw == "stuck") begin
        r = $sscanf(line, "%s %f %f", kw, stk_t, stk_r);
        if (r < 3) fail(path, "stuck without time and factor");
      end else if (kw == "preset") begin
        r = $sscanf(line, "%s %f %f", kw, a, b);
        if (r < 3 || n_pw >= MAXW) fail(path, "preset window garbled or too many");
        else begin pw_t1[n_pw] = a; pw_t2[n_pw] = b; n_pw = n_pw + 1; end
      end else if (kw == "chipcheck") begin
        r = $sscanf(line, "%s %d", kw, v);
        if (r < 2 || n_pk == 0) fail(path, "chipcheck garbled or before any packet");
        else pk_cc[n_pk-1] = v;
      end else if (kw == "packet") begin
        bs = 0;
        n = NEXP; wv = 0; pv = 1;
        r = $sscanf(line, "%s %f %f %s %d %d %d", kw, a, b, bs, n, wv, pv);
        if (r < 4) begin
          fail(path, "packet garbled");
          continue;
        end
        if (r < 5) n = NEXP;
        if (r < 6) wv = 0;
        if (r < 7) pv = 1;
        len = 0;
        for (j = 63; j >= 0; j--) if (len == 0 && bs[8*j +: 8] != 0) len = j + 1;
        if (n_pk >= MAXK) begin
          fail(path, "too many packets");
          continue;
        end
        pk_t[n_pk] = a; pk_r[n_pk] = b; pk_n[n_pk] = n; pk_len[n_pk] = len;
        pk_w[n_pk] = wv; pk_p[n_pk] = pv; pk_cc[n_pk] = MAXS;
        pk_bits[n_pk] = '0;
        for (j = 0; j < len && j < NEXP; j++) pk_bits[n_pk][j] = (bs[8*(len-1-j) +: 8] == "1");
        n_pk = n_pk + 1;
      end else if (kw == "end") begin
        r = $sscanf(line, "%s %f", kw, t_end);
      end else begin
        fail(path, "unknown keyword in stream");
      end
    end
    $fclose(fd);
    if (t_end <= 0.0) fail(path, "stream without end");
  endtask

  function automatic logic near(input real a, input real b);
    return (a - b < 0.01) && (b - a < 0.01);
  endfunction

  // ---------------------------------------------------------- per-stream verdicts
  task automatic check_stream(input [8*256-1:0] name);
    integer j, k, nd, bad_v, bad_t;
    real te;
    reg [8*96-1:0] msg;
    logic hit;
    reg [MAXR-1:0] pr_used;
    pr_used = '0;
    checked = checked + 1;
    if (n_pr > MAXR) fail(name, "too many re-preset pulses to record");
    for (k = 0; k < n_pr && k < MAXR; k++) begin
      checked = checked + 1;
      if (pr_w[k] != 4) begin
        $sformat(msg, "re-preset pulse at %0.2f us lasts %0d cycles, not 4", pr_t[k], pr_w[k]);
        fail(name, msg);
      end
    end
    checked = checked + 1;
    if (unknowns != 0) begin $sformat(msg, "%0d samples with X or Z outputs", unknowns); fail(name, msg); end
    checked = checked + 1;
    if (wake_bad != 0) begin
      $sformat(msg, "%0d samples with WAKE not as expected (first rise at %0.2f us)", wake_bad, wake_t);
      fail(name, msg);
    end
    checked = checked + 1;
    if (pdhigh_bad != 0) begin $sformat(msg, "%0d samples with pd high and preset/ready/strobe wrong", pdhigh_bad); fail(name, msg); end
    if (n_fall > 0) begin
      checked = checked + 2;
      if (seq_bad_pre != 0) begin $sformat(msg, "preset not released on edge 40 (%0d samples)", seq_bad_pre); fail(name, msg); end
      if (seq_bad_rdy != 0) begin $sformat(msg, "ready not raised on edge 100 (%0d samples)", seq_bad_rdy); fail(name, msg); end
    end
    checked = checked + 1;
    if (stray != 0) begin $sformat(msg, "%0d strobes outside any packet", stray); fail(name, msg); end
    for (j = 0; j < n_pk; j++) begin
      checked = checked + 1;
      if (st_n[j] != pk_n[j]) begin
        $sformat(msg, "packet %0d: %0d strobes, expected %0d", j, st_n[j], pk_n[j]);
        fail(name, msg);
      end
      bad_v = 0;
      for (k = 0; k < pk_n[j] && k < st_n[j] && k < MAXS; k++) begin
        checked = checked + 1;
        if (k < pk_cc[j] && st_v[j][k] !== pk_bits[j][k]) begin
          bad_v = bad_v + 1;
          $sformat(msg, "packet %0d chip %0d: CHIP = %b, expected %b", j, k, st_v[j][k], pk_bits[j][k]);
          fail(name, msg);
        end
      end
      // timing
      if (st_n[j] >= 4) begin
        checked = checked + 1;
        bad_t = 0;
        if (st_t[j][0] <= pk_t[j] + 4.0 * TCHIP || st_t[j][0] > pk_t[j] + 4.0 * TCHIP + 25.0) bad_t = bad_t + 1;
        for (k = 1; k < 4; k++) if (!near(st_t[j][k] - st_t[j][k-1], 2.0)) bad_t = bad_t + 1;
        if (bad_t != 0) begin $sformat(msg, "packet %0d: preamble strobes mistimed (first at %0.2f us)", j, st_t[j][0]); fail(name, msg); end
      end
      if (st_n[j] >= 5) begin
        checked = checked + 1;
        bad_t = 0;
        nd = (st_n[j] < MAXS ? st_n[j] : MAXS);
        for (k = 4; k < nd; k++) begin
          te = pk_t[j] + TCHIP * (k + 1);          // end of chip k
          if (st_t[j][k] <= te || st_t[j][k] > te + 16.0) bad_t = bad_t + 1;
          if (k > 4 && !near(st_t[j][k] - st_t[j][k-1], 10.0)) bad_t = bad_t + 1;
        end
        if (st_t[j][4] <= st_t[j][3] + 1.5) bad_t = bad_t + 1;   // a gap after the preamble's strobes
        if (bad_t != 0) begin $sformat(msg, "packet %0d: data strobes mistimed (first at %0.2f us)", j, st_t[j][4]); fail(name, msg); end
      end
      // its re-preset pulse, on the cycle of its last strobe
      if (pk_p[j] != 0) begin
        checked = checked + 1;
        hit = 1'b0;
        if (st_n[j] >= 1 && st_n[j] <= MAXS)
          for (k = 0; k < n_pr && k < MAXR; k++)
            if (!hit && !pr_used[k] && near(pr_t[k], st_t[j][st_n[j]-1])) begin
              hit = 1'b1;
              pr_used[k] = 1'b1;
            end
        if (!hit) begin $sformat(msg, "packet %0d: no re-preset pulse on its last strobe", j); fail(name, msg); end
      end
      $display("  %0s packet %0d: %0d strobes, first preamble and data strobes %0.2f and %0.2f us after the first chip",
               name, j, st_n[j], st_n[j] >= 1 ? st_t[j][0] - pk_t[j] : -1.0,
               st_n[j] >= 5 ? st_t[j][4] - pk_t[j] : -1.0);
    end
    // re-preset pulses expected in windows
    for (j = 0; j < n_pw; j++) begin
      checked = checked + 1;
      hit = 1'b0;
      for (k = 0; k < n_pr && k < MAXR; k++)
        if (!hit && !pr_used[k] && pr_t[k] >= pw_t1[j] && pr_t[k] <= pw_t2[j]) begin
          hit = 1'b1;
          pr_used[k] = 1'b1;
        end
      if (!hit) begin $sformat(msg, "no re-preset pulse from %0.2f to %0.2f us", pw_t1[j], pw_t2[j]); fail(name, msg); end
    end
    // every pulse is expected
    checked = checked + 1;
    bad_t = 0;
    for (k = 0; k < n_pr && k < MAXR; k++)
      if (!pr_used[k]) begin
        bad_t = bad_t + 1;
        $sformat(msg, "re-preset pulse at %0.2f us not expected", pr_t[k]);
        fail(name, msg);
      end
    for (k = 0; k < n_pr && k < MAXR; k++) $display("  %0s re-preset pulse at %0.2f us, %0d cycles", name, pr_t[k], pr_w[k]);
    if (wake_t >= 0.0) $display("  %0s WAKE rose at %0.2f us", name, wake_t);
  endtask

  // ---------------------------------------------------------- main
  integer lf, r, j, e, f0;
  reg [8*256-1:0] lpath, spath;
  real t_now;
  initial begin
    if (!$value$plusargs("list=%s", lpath)) begin
      $display("no +list=FILE given");
      $display("failures = 1");
      $display("checked = 0");
      $finish;
    end
    lf = $fopen(lpath, "r");
    if (lf == 0) begin
      $display("stream list %0s missing", lpath);
      $display("failures = 1");
      $display("checked = 0");
      $finish;
    end
    while (!$feof(lf)) begin
      spath = 0;
      r = $fscanf(lf, "%s\n", spath);
      if (r != 1 || spath == 0) continue;
      // start every stream on a whole microsecond with pd high
      pd = 1'b1;
      running = 1'b0;
      #(1000.0 - ($realtime - 1000.0 * $floor($realtime / 1000.0)));
      #2000;
      t_base = $realtime;
      read_stream(spath);
      if (t_end <= 0.0) continue;               // already counted as a failure
      fp_cur = 0; pk_cur = 0; slot_prev = -1;
      unknowns = 0; wake_bad = 0; pdhigh_bad = 0; seq_bad_pre = 0; seq_bad_rdy = 0; stray = 0;
      wake_exp = 1'b0; pre_prev = 1'b1; wake_t = -1.0; n_pr = 0; stk_on = 1'b0;
      n_fall = 0;
      for (j = 0; j < MAXK; j++) begin st_n[j] = 0; st_v[j] = '0; end
      running = 1'b1;
      for (e = 0; e < n_ev; e++) begin
        if (ev_t[e] > t_end || (t_base + ev_t[e] * 1000.0) < $realtime) begin
          fail(spath, "pd event out of order or after the end");
          continue;
        end
        #((t_base + ev_t[e] * 1000.0) - $realtime);
        pd = ev_v[e][0];
        if (ev_v[e] == 0) n_fall = n_fall + 1;
      end
      #((t_base + t_end * 1000.0) - $realtime);
      running = 1'b0;
      check_stream(spath);
      $display("stream %0s done: failures so far %0d", spath, failures);
    end
    $fclose(lf);
    $display("failures = %0d", failures);
    $display("checked = %0d", checked);
    $finish;
  end

endmodule
