`timescale 1ns/1ps
// ctrl_tb: self-checking bench of wurx_ctrl around rx_standin, the behavioural stand-in for the
// analog receiver (the real-number model takes its place when it exists).
//
// Cases (each starts with an asynchronous reset, applied while the previous case runs):
//   t17, t17_lead, t17_lag  threshold 17 with qclk exactly on CLK5's edge, leading it by 1 ns and
//                           lagging it by 1 ns; then pattern 1011 received
//   t0, t1, t63, none       thresholds 0, 1, 63 and none (64); 1011 where the park is valid
//   slow17, slow1           code T-1 trips only after 20 cycles: the retest steps down (from 0:
//                           cal_err)
//   late_p0..late_p4        worst calibration length: threshold 1, every trip on the last strobe
//                           of its trial, no ramp height trips, reset released at each of the
//                           five CLK5 phases of the bit
//   edge_rel                reset released on a rising edge of CLK5
//   sweep_t0..sweep_t64     every threshold, with varied ramp trip heights, qclk skews and
//                           release phases
// Checks, over every case and at every moment after the first reset:
//   - outputs at their reset values right after reset; no X or Z on any output from the first
//     reset on (counted in unknown_outputs);
//   - the trial codes, their strobe counts and the early end at the first trip; the park, rh,
//     cal_err against the search as specified, applied to the stand-in's rules;
//   - search trials: one quench cycle, kick stepped on the release edge, a strobe in the second
//     half of every cycle, ramp off;
//   - per-bit sequence: slot 1 starts 200 ns after the bit edge (slot 0 on the bit edge), q_off
//     and pk_rst fall 700 ns and ramp_en rises 300 ns before the strobe, the strobe rises
//     100 ns before the next bit edge and lasts 100 ns, valid lasts one cycle from slot 0's edge;
//   - edge order: cmp_clk rises only on CLK5's falling edge, never at the time of a change of
//     pk_rst or q_off;
//   - the received bits equal the bits sent, 1011 among them;
//   - calibration within 150 CLK5 cycles of reset release (worst printed as search_cycles).
// Prints one line per case, any failing case as "miss: NAME", then the three figures.
module ctrl_tb;

  localparam int MAX_CAL_CYCLES = 150;  // specification: calibration within 150 CLK5 cycles
  localparam int WATCHDOG       = 400;  // CLK5 cycles before a case is declared stuck

  logic       clk = 1'b0, qclk = 1'b0, rst_n = 1'b1, rf = 1'b0;
  logic       cmp;
  logic [5:0] code;
  logic [2:0] rh;
  logic       q_off, ramp_en, kick, pk_rst, cmp_clk, data, valid, cal_done, cal_err;

  wurx_ctrl dut (
    .clk(clk), .rst_n(rst_n), .qclk(qclk), .cmp(cmp),
    .code(code), .rh(rh), .q_off(q_off), .ramp_en(ramp_en), .kick(kick), .pk_rst(pk_rst),
    .cmp_clk(cmp_clk), .data(data), .valid(valid), .cal_done(cal_done), .cal_err(cal_err)
  );

  rx_standin rx (
    .code(code), .rh(rh), .q_off(q_off), .ramp_en(ramp_en), .pk_rst(pk_rst),
    .cmp_clk(cmp_clk), .rf(rf), .cmp(cmp)
  );

  int failures = 0, unknown_outputs = 0, search_cycles = 0;
  string misses[$];

  function automatic void fail(string msg);
    failures++;
    if (failures <= 60) $display("FAIL %0.3f ns: %s", $realtime, msg);
  endfunction

  function automatic bit near(realtime a, realtime b, realtime tol);
    return (a - b <= tol) && (b - a <= tol);
  endfunction

  // ---- Clocks: CLK5 rises on multiples of 200 ns; qclk rises on multiples of 1000 ns plus qskew
  always begin
    clk = 1'b1; #100;
    clk = 1'b0; #100;
  end

  realtime qskew = 0.0;  // qclk's edge against CLK5's: negative leads, positive lags
  int      qk    = 1;
  always begin
    #(qk * 1000.0 + qskew - $realtime);
    qclk = 1'b1;
    #500;
    qclk = 1'b0;
    qk++;
  end

  // ---- RF input: one bit per qclk period, from tx[] while tx_on ----
  int tx[$];
  int sent_bit[$], sent_pat[$];  // per bit period: the bit, and 1 if it belongs to the pattern
  bit tx_on = 1'b0;
  realtime t_qclk_r = -1.0, t_strobe_bit = -1.0;
  bit strobe_pending = 1'b0;

  always @(posedge qclk) begin
    t_qclk_r = $realtime;
    if (strobe_pending) begin
      // the bit strobe rises 100 ns before this bit edge (qclk's edge; within 1 ns of skew)
      if (!near(t_qclk_r - t_strobe_bit, 100.0, 1.001))
        fail($sformatf("bit strobe %0.3f ns before the bit edge, not 100", t_qclk_r - t_strobe_bit));
      strobe_pending = 1'b0;
    end
    if (tx_on && tx.size() > 0) begin
      rf = tx.pop_front();
      sent_bit.push_back(rf);
      sent_pat.push_back(1);
    end else begin
      rf = 1'b0;
      sent_bit.push_back(0);
      sent_pat.push_back(0);
    end
  end

  // ---- Monitors ----
  bit mon = 1'b0;  // armed from the first reset on

  wire [17:0] outs = {code, rh, q_off, ramp_en, kick, pk_rst, cmp_clk, data, valid, cal_done,
                      cal_err};
  always @(outs or posedge clk or negedge clk or posedge mon)
    if (mon && $isunknown(outs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("UNKNOWN %0.3f ns: outputs %b", $realtime, outs);
    end

  realtime t_qoff_r = -1.0, t_qoff_f = -1.0, t_qoff_chg = -1.0, t_pk_f = -1.0, t_pk_chg = -1.0;
  realtime t_ramp_r = -1.0, t_code_chg = -1.0, t_strobe = -1.0, t_kick_r = -1.0;
  realtime t_valid_r = -1.0;

  always @(code) t_code_chg = $realtime;
  always @(posedge ramp_en) t_ramp_r = $realtime;

  // Edge order: a strobe never rises at the time of a change of q_off or pk_rst.
  always @(q_off) begin
    t_qoff_chg = $realtime;
    if (q_off === 1'b1) t_qoff_r = $realtime;
    if (q_off === 1'b0) t_qoff_f = $realtime;
    if (mon && t_qoff_chg == t_strobe) fail("q_off changed on the strobe's rising edge");
  end
  always @(pk_rst) begin
    t_pk_chg = $realtime;
    if (pk_rst === 1'b0) t_pk_f = $realtime;
    if (mon && t_pk_chg == t_strobe) fail("pk_rst changed on the strobe's rising edge");
  end

  // Trial log (search and retest) and bit-mode log.
  int got_codes[$], got_strobes[$], got_trip[$], got_rtry[$];
  int tr_strobes = 0, tr_trip = 0;
  realtime t_prev_strobe = -1.0;
  int ex_park_now = -1;  // expected park, for bit-mode strobes (-1: not yet known)
  int ex_rh_now = -1;

  always @(posedge cmp_clk) begin
    t_strobe = $realtime;
    if (mon) begin
      if (clk !== 1'b0) fail("cmp_clk rose off CLK5's falling edge");
      if (t_strobe == t_qoff_chg) fail("cmp_clk rose on a change of q_off");
      if (t_strobe == t_pk_chg) fail("cmp_clk rose on a change of pk_rst");
      if (kick === 1'b1) begin
        // search or retest trial: strobe every cycle, ramp off, code held
        tr_strobes++;
        if (tr_strobes == 1) begin
          if (!near(t_strobe - t_kick_r, 100.0, 0.001))
            fail("first strobe of a trial not in the second half of the kick's cycle");
        end else if (!near(t_strobe - t_prev_strobe, 200.0, 0.001))
          fail("trial strobes not on every cycle");
        if (ramp_en !== 1'b0 || q_off !== 1'b0 || pk_rst !== 1'b0 || rh !== 3'd0)
          fail("trial strobe with the ramp on, the tank quenched or rh set");
        if (got_codes.size() == 0 || code !== got_codes[$])
          fail("code moved during a trial");
        t_prev_strobe = t_strobe;
        fork begin
          #50;
          if (cmp === 1'b1 && tr_trip == 0) tr_trip = tr_strobes;
        end join_none
      end else begin
        // per-bit sequence (ramp search and reception)
        if (q_off !== 1'b0 || pk_rst !== 1'b0 || ramp_en !== 1'b1)
          fail("bit strobe outside slot 4");
        if (!near(t_strobe - t_qoff_f, 700.0, 0.001)) fail("q_off did not fall 700 ns before the bit strobe");
        if (!near(t_strobe - t_pk_f, 700.0, 0.001)) fail("pk_rst did not fall 700 ns before the bit strobe");
        if (!near(t_strobe - t_ramp_r, 300.0, 0.001)) fail("ramp_en did not rise 300 ns before the bit strobe");
        if (!near(t_qoff_f - t_qclk_r, 200.0, 1.001))
          fail($sformatf("slot 1 began %0.3f ns after the bit edge, not 200", t_qoff_f - t_qclk_r));
        if (ex_park_now >= 0 && int'(code) != ex_park_now)
          fail($sformatf("bit sequence at code %0d, park %0d", code, ex_park_now));
        if (cal_done === 1'b0) got_rtry.push_back(int'(rh));
        else if (ex_rh_now >= 0 && int'(rh) != ex_rh_now)
          fail($sformatf("rh %0d during reception, expected %0d", rh, ex_rh_now));
        t_strobe_bit = t_strobe;
        strobe_pending = 1'b1;
      end
    end
  end

  always @(negedge cmp_clk)
    if (mon && rst_n === 1'b1 && !near($realtime - t_strobe, 100.0, 0.001))
      fail($sformatf("strobe lasted %0.3f ns, not 100", $realtime - t_strobe));

  // Start of a trial: after at least one quench cycle, kick steps on the release edge.
  always @(posedge kick) begin
    t_kick_r = $realtime;
    if (mon) begin
      got_codes.push_back(int'(code));
      tr_strobes = 0;
      tr_trip    = 0;
      #0.001;
      if (q_off !== 1'b0 || pk_rst !== 1'b0 || t_qoff_f != t_kick_r || t_pk_f != t_kick_r)
        fail("kick did not step on the tank's release edge");
      if (t_kick_r - t_qoff_r < 199.999) fail("trial without a full quench cycle");
      if (t_kick_r - t_code_chg < 199.999) fail("trial code not set during the quench cycle");
    end
  end

  // End of a trial: at the rising edge after its last strobe, back to quench.
  always @(negedge kick) begin
    realtime t;
    t = $realtime;
    if (mon && rst_n === 1'b1) begin
      #0.001;
      if (q_off !== 1'b1 || pk_rst !== 1'b1 || t_qoff_r != t)
        fail("trial did not end in quench");
      if (!near(t - t_strobe, 100.0, 0.001)) fail("trial did not end on the edge after its strobe");
      got_strobes.push_back(tr_strobes);
      got_trip.push_back(tr_trip != 0);
      if (tr_trip != 0 && tr_trip != tr_strobes) fail("trial went on after a trip");
    end
  end

  // Valid: one cycle, starting with slot 0; data checked against the bit period just ended.
  int rx_bits[$];
  int rx_pattern_ok = 0;
  always @(posedge valid) begin
    int n;
    t_valid_r = $realtime;
    if (mon) begin
      if (cal_done !== 1'b1 || cal_err !== 1'b0) fail("valid before cal_done or after cal_err");
      #50;
      n = sent_bit.size();
      if (n < 2) fail("valid before any bit period");
      else begin
        rx_bits.push_back(int'(data));
        if (int'(data) != sent_bit[n-2])
          fail($sformatf("received %0d, sent %0d", data, sent_bit[n-2]));
        else if (sent_pat[n-2] == 1) rx_pattern_ok++;
      end
    end
  end
  always @(negedge valid)
    if (mon && rst_n === 1'b1) begin
      if (!near($realtime - t_valid_r, 200.0, 0.001)) fail("valid not one CLK5 cycle long");
      if (t_valid_r != t_qoff_r) fail("valid did not rise with slot 0");
    end

  // ---- Expected behaviour: the specified search applied to the stand-in's rules ----
  int ex_codes[$], ex_strobes[$], ex_trip[$], ex_rtry[$];
  int ex_park, ex_rh;
  bit ex_err;

  // Strobe (1..lim) of a trial at code c at which the stand-in trips; 0: none.
  function automatic int trip_at(int c, int lim);
    realtime t;
    for (int s = 1; s <= lim; s++) begin
      t = 100.0 + 200.0 * (s - 1);  // strobe time after the release
      if (c >= rx.thr && t >= rx.trip_ns - 0.01) return s;
      if (rx.slow && c == rx.thr - 1 && t >= rx.slow_ns - 0.01) return s;
    end
    return 0;
  endfunction

  task automatic reference();
    int lo, hi, mid, k, h, hq;
    ex_codes = {}; ex_strobes = {}; ex_trip = {}; ex_rtry = {};
    ex_err = 1'b0; ex_rh = 0;
    lo = 0; hi = 64;
    while (lo < hi) begin
      mid = (lo + hi) / 2;
      k = trip_at(mid, 10);
      ex_codes.push_back(mid); ex_strobes.push_back(k != 0 ? k : 10); ex_trip.push_back(k != 0);
      if (k != 0) hi = mid; else lo = mid + 1;
    end
    if (lo == 0 || lo == 64) begin ex_err = 1'b1; ex_park = 0; return; end
    ex_park = lo - 1;
    k = trip_at(ex_park, 40);
    ex_codes.push_back(ex_park); ex_strobes.push_back(k != 0 ? k : 40); ex_trip.push_back(k != 0);
    if (k != 0) begin
      if (ex_park == 0) begin ex_err = 1'b1; return; end
      ex_park--;
    end
    // ramp trials, MSB first, keeping each height that stays quiet
    h = 0;
    for (int b = 2; b >= 0; b--) begin
      ex_rtry.push_back(h | (1 << b));
      if ((h | (1 << b)) < rx.ramp_h) h = h | (1 << b);
    end
    // independently: the largest quiet height, less one step
    hq = (rx.ramp_h > 7) ? 7 : (rx.ramp_h > 0 ? rx.ramp_h - 1 : 0);
    if (hq != h) $display("bench: greedy ramp height %0d, largest quiet %0d", h, hq);
    ex_rh = (hq > 0) ? hq - 1 : 0;
  endtask

  // Icarus takes no queue as a function argument: queues are compared as their printed lists.
  `define CTRL_TB_LIST(q, s) begin s = ""; foreach (q[i]) s = {s, (i ? "," : ""), $sformatf("%0d", q[i])}; end

  // ---- One case ----
  task automatic run_case(string name, int thr, bit slow, realtime trip_ns, int ramp_h,
                          realtime skew, int phase, bit on_edge, bit send);
    int f0, n, nbits;
    string rxs, gs, es;
    f0 = failures;

    // reset, away from CLK5's edges, while the previous case runs
    @(negedge clk); #30;
    rst_n = 1'b0;
    #0.001;
    mon = 1'b1;
    if (code !== 6'd0 || rh !== 3'd0 || q_off !== 1'b1 || ramp_en !== 1'b0 || kick !== 1'b0 ||
        pk_rst !== 1'b1 || cmp_clk !== 1'b0 || data !== 1'b0 || valid !== 1'b0 ||
        cal_done !== 1'b0 || cal_err !== 1'b0)
      fail($sformatf("%s: outputs not at their reset values: %b", name, outs));
    strobe_pending = 1'b0;
    rx.thr = thr; rx.slow = slow; rx.trip_ns = trip_ns; rx.ramp_h = ramp_h;
    qskew = skew;
    tx_on = 1'b0; tx = {};
    got_codes = {}; got_strobes = {}; got_trip = {}; got_rtry = {}; rx_bits = {};
    rx_pattern_ok = 0;
    reference();
    ex_park_now = -1;
    ex_rh_now   = -1;

    // hold reset over two bit periods (the new skew settles), release in the chosen phase
    repeat (3) @(posedge qclk);
    #(200.0 * phase - skew + (on_edge ? 0.0 : 150.0));
    rst_n = 1'b1;
    ex_park_now = ex_park;

    n = 0;
    while (n < WATCHDOG && cal_done !== 1'b1) begin
      @(posedge clk);
      n++;
      #1;
    end
    if (cal_done !== 1'b1) fail($sformatf("%s: no cal_done within %0d cycles", name, WATCHDOG));
    if (n > MAX_CAL_CYCLES) fail($sformatf("%s: calibration took %0d cycles", name, n));
    if (n > search_cycles) search_cycles = n;
    ex_rh_now = ex_err ? 0 : ex_rh;

    if (int'(code) != ex_park || cal_err !== ex_err || int'(rh) != (ex_err ? 0 : ex_rh))
      fail($sformatf("%s: code %0d rh %0d cal_err %0d, expected %0d %0d %0d", name, code, rh,
                     cal_err, ex_park, ex_err ? 0 : ex_rh, ex_err));
    `CTRL_TB_LIST(got_codes, gs)   `CTRL_TB_LIST(ex_codes, es)
    if (gs != es) fail($sformatf("%s: trial codes %s, expected %s", name, gs, es));
    `CTRL_TB_LIST(got_strobes, gs) `CTRL_TB_LIST(ex_strobes, es)
    if (gs != es) fail($sformatf("%s: trial strobes %s, expected %s", name, gs, es));
    `CTRL_TB_LIST(got_trip, gs)    `CTRL_TB_LIST(ex_trip, es)
    if (gs != es) fail($sformatf("%s: trial trips %s, expected %s", name, gs, es));
    `CTRL_TB_LIST(got_rtry, gs)    `CTRL_TB_LIST(ex_rtry, es)
    if (gs != es) fail($sformatf("%s: ramp trials %s, expected %s", name, gs, es));

    // reception: two quiet bits, 1011, three quiet bits; or, after cal_err, bits with no valid
    rx_bits = {};
    repeat (2) @(posedge qclk);
    if (send) begin
      tx = {1, 0, 1, 1};
      tx_on = 1'b1;
    end
    repeat (8) @(posedge qclk);
    #300;
    tx_on = 1'b0;
    nbits = rx_bits.size();
    if (send && rx_pattern_ok != 4)
      fail($sformatf("%s: %0d of the 4 pattern bits received", name, rx_pattern_ok));
    if (!ex_err && nbits < 9) fail($sformatf("%s: %0d valid bits in 10 bit periods", name, nbits));
    if (ex_err && nbits != 0) fail($sformatf("%s: %0d valid bits after cal_err", name, nbits));
    rxs = "";
    foreach (rx_bits[i]) rxs = {rxs, $sformatf("%0d", rx_bits[i])};

    if (rxs.len() == 0) rxs = "-";
    $display("case %-10s T=%0d slow=%0d: code=%0d rh=%0d cal_err=%0d cycles=%0d trials=%0d rx=%s %s",
             name, thr, slow, code, rh, cal_err, n, got_codes.size(), rxs,
             failures == f0 ? "ok" : "FAIL");
    if (failures != f0) misses.push_back(name);
  endtask

  initial begin
    #20;
    //       name        thr slow trip  ramp_h skew  ph edge send
    run_case("t17",       17, 0,  500.0, 6,  0.0, 0, 0, 1);
    run_case("t17_lead",  17, 0,  500.0, 6, -1.0, 1, 0, 1);
    run_case("t17_lag",   17, 0,  500.0, 6,  1.0, 2, 0, 1);
    run_case("t0",         0, 0,  500.0, 6,  0.0, 0, 0, 0);
    run_case("t1",         1, 0,  500.0, 5,  0.0, 3, 0, 1);
    run_case("t63",       63, 0,  500.0, 3,  0.0, 4, 0, 1);
    run_case("none",      64, 0,  500.0, 6,  0.0, 0, 0, 0);
    run_case("slow17",    17, 1,  500.0, 6,  0.0, 1, 0, 1);
    run_case("slow1",      1, 1,  500.0, 6,  0.0, 2, 0, 0);
    for (int p = 0; p < 5; p++)
      run_case($sformatf("late_p%0d", p), 1, 0, 1900.0, 8, 0.0, p, 0, 1);
    run_case("edge_rel",  17, 0,  500.0, 6,  0.0, 0, 1, 1);
    for (int t = 0; t <= 64; t++)
      run_case($sformatf("sweep_t%0d", t), t, 0, 500.0, (t * 5) % 8 + 1, real'(t % 3) - 1.0,
               t % 5, 0, 1'b0);

    foreach (misses[i]) $display("miss: %s", misses[i]);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("search_cycles = %0d", search_cycles);
    $finish;
  end

endmodule
