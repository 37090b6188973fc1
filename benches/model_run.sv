`timescale 1ns/1ps
// model_run: the real-number model (model/wurx_model.sv) with the controller (rtl/wurx_ctrl.sv)
//
// Run by benches/model.tcl at each corner with the parameters it characterised:
//   vvp -n model_run.vvp +params=FILE [+seeds=N] [+draws=N] [+bits=N] [+ber_out=FILE]
// The controller's ftune_in is the file's ftune, the code the parameters were measured at, so that
// every figure is at the channel that the parameters hold. With +ftune_scan[=H] it runs the
// datasheet's factory trim of ftune instead (below) and prints only that.
// Prints its figures as `name = number` lines (every figure is the model's, at the parameters'
// corner), other lines start with "note:". Ends through $finish, or $fatal (non-zero exit) on a
// missing or garbled parameter file, or a run that does not finish.
//   search_cycles   worst over the seeds (reset, RF pin quiet, noise on): CLK5 rising edges from
//                   reset release to cal_done
//   thr_err_lsb     worst over the same seeds of |P + 1 - T|, P the park (0 where the search ends
//                   in cal_err), T the admittance threshold (lowest code with g_code_s < 0)
//   park_off_share  share of the draws (a new noise seed each, the G table shifted by u LSB, u
//                   uniform in [-0.5, 0.5)) whose park is not T' - 1; a draw whose search ends in
//                   cal_err counts as parked off
//   zero_err        '0' error rate at the height seed 1's search kept, over zero_bits quiet bits
//   sens_dbm        power (dBm available from 50 ohm) for BER 1e-3 at 1 Mb/s, tone at f0, seed 1's
//                   calibration, random equiprobable bits; log-interpolated between the two powers
//                   that bracket 1e-3, sens_bits bits counted at each (a bracket's upper point
//                   without an error counts as 0.5 errors). If no power up to the sweep's top
//                   reaches 1e-3: the top, and ber_floor = the BER there; if the '0' error alone
//                   (half of zero_err) is above 1e-3, no sweep runs: the top, and ber_floor = that half
//   sens_244_dbm    the same with the tone at 2.44 GHz; offch_db: the same at f0 + 20 MHz, less
//                   sens_dbm
//   model_thr_code  park + 1 of seed 1; adm_thr_code: T
// +ftune_scan[=H]: the factory trim of ftune on a chip seen only at its pins. For each code of the
// window ftune +-H (H = 24 unless given; the file's ftune, clipped to 0..255), in turn: reset with
// ftune_in at the code and load low, the RF pin quiet, a calibration from reset (noise seed 1000 +
// code); then a 2.44 GHz tone at -65 dBm sending 1011 four times, read through data and valid. A
// code passes when its calibration ends without cal_err and all 16 bits read right. The pick is
// the middle of the longest run of passing codes (ftune_pick, below).
//   ftune_window_lo, ftune_window_hi   the window
//   ftune_run_lo, ftune_run_hi         the longest run of passing codes
//   ftune_pick                         its middle: the trim to store
//   ftune_chan_code                    the code whose f0 lies nearest 2.44 GHz by the file's f0_hz,
//                                      ftune and f_step_hz (the model's own answer, to compare)
// The harness's arithmetic, tested by tests/model/model_run_tests.sv.
package model_run_pkg;
  // EMF peak of a tone of p_dbm available from 50 ohm: V_emf,peak = sqrt(8 R P)
  function automatic real emf_of(real p_dbm);
    return $sqrt(8.0 * 50.0 * 10.0 ** ((p_dbm - 30.0) / 10.0));
  endfunction

  // Power at which the BER crosses aim, log BER straight between (p_lo, b_lo), b_lo above aim,
  // and (p_hi, b_hi), b_hi at most aim, p_lo below p_hi; an upper point without an error counts
  // 0.5 errors of its n_hi bits. Anything else is no bracket: $fatal.
  function automatic real ber_cross(real p_lo, real b_lo, real p_hi, real b_hi, int n_hi, real aim);
    if (!(p_lo < p_hi) || !(b_lo > aim) || !(b_hi <= aim) || b_hi < 0.0 || n_hi < 1 || !(aim > 0.0))
      $fatal(1, "model_run: no bracket of %g: %g at %g dBm, %g at %g dBm", aim, b_lo, p_lo, b_hi, p_hi);
    if (b_hi <= 0.0) b_hi = 0.5 / n_hi;
    return p_lo + ($log10(b_lo) - $log10(aim)) / ($log10(b_lo) - $log10(b_hi)) * (p_hi - p_lo);
  endfunction

  // The factory pick of ftune over a window of n codes from lo (pass[i]: code lo + i read right):
  // the longest run of passing codes (of two as long, the one whose middle lies nearer the
  // window's centre, lo + (n - 1) / 2; then the lower) and its middle, the lower of two. No
  // passing code, a run that reaches either end of the window (its middle is then unknown), or a
  // window outside 0..255 or under 3 codes is no pick: $fatal.
  task automatic ftune_pick(input bit [255:0] pass, input int n, input int lo, output int r_lo,
                            output int r_hi, output int pick);
    int a, best_a, best_b, len, best_len, dc, best_dc;
    if (n < 3 || n > 256 || lo < 0 || lo + n > 256)
      $fatal(1, "model_run: no pick: a window of %0d codes from %0d", n, lo);
    best_len = 0; best_a = -1; best_b = -1; best_dc = 0;
    a = -1;
    for (int i = 0; i <= n; i++) begin
      if (i < n && pass[i]) begin
        if (a < 0) a = i;
      end else if (a >= 0) begin
        len = i - a;
        dc = (a + i - 1) / 2 - (n - 1) / 2;               // the run's middle from the centre
        if (dc < 0) dc = -dc;
        if (len > best_len || (len == best_len && dc < best_dc)) begin
          best_len = len; best_a = a; best_b = i - 1; best_dc = dc;
        end
        a = -1;
      end
    end
    if (best_len == 0) $fatal(1, "model_run: no pick: no code of %0d..%0d reads right", lo, lo + n - 1);
    if (best_a == 0 || best_b == n - 1)
      $fatal(1, "model_run: no pick: the run %0d..%0d reaches the window's end (%0d..%0d): widen it",
             lo + best_a, lo + best_b, lo, lo + n - 1);
    r_lo = lo + best_a;
    r_hi = lo + best_b;
    pick = (r_lo + r_hi) / 2;
  endtask
endpackage

module model_run;
  import model_run_pkg::*;
  localparam int  K        = 5;       // the controller's detection level (trim steps)
  localparam int  WATCHDOG = 400;     // CLK5 cycles before a calibration is declared stuck
  localparam real P_TOP    = -20.0;   // top of each BER sweep, dBm
  localparam real P_START  = -100.0;  // start of the sweep at f0, dBm
  localparam real BER_AIM  = 1.0e-3;
  localparam real F_244    = 2.44e9;
  localparam real F_OFFCH  = 20.0e6;  // off-channel offset from f0

  // ---- Clocks: CLK5 rises on multiples of 200 ns, QCLK (1 MHz) with it on multiples of 1000 ns ----
  logic clk = 1'b1, qclk = 1'b1, rst_n = 1'b0;
  always begin #100 clk = ~clk; end
  always begin #500 qclk = ~qclk; end

  // ---- The receiver and its controller ----
  real rf = 0.0, iref = 20.0e-6, vdd = 1.8, vss = 0.0;
  logic       cmp;
  logic [5:0] code;
  logic [4:0] rh, trim;
  logic [7:0] ftune, ft_in = 8'd0;  // ft_in: the stored frequency trim on the load port
  logic [1:0] ph;
  logic       cal, q_off, ramp_en, kick, pk_rst, cmp_clk, data, valid, cal_done, cal_err;

  wurx_ctrl #(.K(K)) ctrl (
    .clk(clk), .rst_n(rst_n), .qclk(qclk), .cmp(cmp), .load(1'b0), .code_in(6'd0),
    .trim_in(5'd16), .rh_in(5'd0), .ftune_in(ft_in), .code(code), .rh(rh), .trim(trim),
    .ftune(ftune), .ph(ph), .cal(cal),
    .q_off(q_off), .ramp_en(ramp_en), .kick(kick), .pk_rst(pk_rst), .cmp_clk(cmp_clk),
    .data(data), .valid(valid), .cal_done(cal_done), .cal_err(cal_err)
  );

  wurx_model rx (
    .rfin(rf), .code(code), .rh(rh), .ftune(ftune), .q_off(q_off), .ramp_en(ramp_en), .kick(kick),
    .pk_rst(pk_rst), .cmp_clk(cmp_clk), .cal(cal), .ph(ph), .trim(trim), .cmp(cmp),
    .iref(iref), .vdd(vdd), .vss(vss)
  );

  // ---- Bits: xorshift32 from a fixed seed; one bit a QCLK period while tx_left > 0 ----
  bit [31:0] bs = 32'h2545F491;
  function automatic bit next_bit();
    bs = bs ^ (bs << 13); bs = bs ^ (bs >> 17); bs = bs ^ (bs << 5);
    return bs[16];
  endfunction

  int  qn = 0;          // QCLK periods so far
  int  tx_left = 0;     // bits still to send
  int  tx_mode = 0;     // 0: quiet bits, 1: random bits, 2: 1011 repeated
  int  tx_k = 0;        // bits of the pattern sent
  real tx_emf = 0.0;    // EMF peak of a '1', V
  bit  tx_bit[16];      // the bit sent in each period (by period mod 16), and whether it is
  bit  tx_due[16];      // still to be counted (bit's zero start value: none)
  int  n_bits = 0, n_err = 0;

  always @(posedge qclk) begin
    bit b;
    qn++;
    if (tx_left > 0) begin
      case (tx_mode)
        1: b = next_bit();
        2: begin b = tx_k % 4 != 1; tx_k++; end         // 1 0 1 1
        default: b = 1'b0;
      endcase
      tx_bit[qn % 16] = b;
      tx_due[qn % 16] = 1'b1;
      tx_left--;
      rf = b ? tx_emf : 0.0;
    end else rf = 0.0;
  end

  // The controller presents each period's bit with valid at the next period's edge.
  always @(posedge valid) begin
    #50;
    if (tx_due[(qn - 1) % 16]) begin
      n_bits++;
      if (data !== tx_bit[(qn - 1) % 16]) n_err++;
      tx_due[(qn - 1) % 16] = 1'b0;
    end
  end

  // ---- A calibration from reset: the tank quenched and the RF pin quiet while reset is held,
  // the noise restarted from seed s; released 150 ns into the first CLK5 cycle of a bit. Returns
  // the CLK5 rising edges to cal_done (to the park, if stop_at_park), the park (the code when
  // cal falls after the retest) and cal_err. ----
  task automatic calibrate(input int s, input bit stop_at_park, output int cycles, output int park,
                           output bit err);
    int n;
    bit parked;
    rst_n = 1'b0;
    tx_left = 0;
    repeat (2) @(posedge qclk);
    rx.sync();
    rx.seed = s;
    rx.reseed();
    @(posedge qclk);
    #150;
    rst_n = 1'b1;
    n = 0; parked = 1'b0; park = 0; err = 1'b0;
    while (n < WATCHDOG && cal_done !== 1'b1 && !(stop_at_park && parked)) begin
      @(posedge clk);
      n++;
      #1;
      if (!parked && cal === 1'b0) begin
        parked = 1'b1;
        err = cal_err === 1'b1;
        park = err ? 0 : int'(code);
      end
    end
    if (n >= WATCHDOG) $fatal(1, "model_run: seed %0d: no cal_done within %0d cycles", s, WATCHDOG);
    cycles = n;
  endtask

  // ---- Bits at one power and tone frequency: nbits quiet, random or 1011 bits (mode 0, 1, 2),
  // counted ----
  task automatic measure(input real p_dbm, input real f_hz, input int nbits, input int mode,
                         output int errs, output int bits);
    int w;
    @(posedge qclk);
    #300;                            // between the period's edge and its strobe
    rx.sync();
    rx.f_rf_hz = f_hz;
    tx_emf = emf_of(p_dbm);
    tx_mode = mode;
    tx_k = 0;
    n_bits = 0; n_err = 0;
    tx_left = nbits;
    w = 0;
    while (n_bits < nbits && w < nbits + 10) begin
      @(posedge qclk);
      w++;
    end
    #100;
    if (n_bits != nbits) $fatal(1, "model_run: %0d of %0d bits received", n_bits, nbits);
    errs = n_err;
    bits = n_bits;
  endtask

  // ---- BER sweep for one tone. Coarse: cbits a point (a point with at most 2 errors counts as
  // meeting 1e-3 there), bisection on whole dBm between a power that misses (p0, or 10 dB steps
  // down from it) and one that meets (the sweep's top; if the top misses on cbits, it is missed
  // there with 10 errors or more above 5e-3, else fbits at the top decide), down to 2 dB. Fine:
  // fbits a point at 1 dB steps from the crossing that the coarse bracket predicts until two
  // adjacent powers bracket 1e-3; the sensitivity is log-interpolated between them. nbits: the
  // bits at each of them (or at the top, not reached). ----
  real pts_p[$], pts_b[$];
  int  pts_n[$];
  real fb[0:400];                    // fine BER at each whole dBm (index: dBm + 300)
  bit  fm[0:400];                    // measured

  task automatic point(input real p, input real f_hz, input int nb, input bit keep, input string tag,
                       output real ber);
    int e, n;
    measure(p, f_hz, nb, 1, e, n);
    ber = real'(e) / n;
    if (keep) begin pts_p.push_back(p); pts_b.push_back(ber); pts_n.push_back(n); end
    $display("note: f %0.4f GHz  %7.2f dBm  BER %0.2e (%0d/%0d%s)", f_hz / 1.0e9, p, ber, e, n, tag);
  endtask

  task automatic sweep(input real f_hz, input real p0, input int cbits, input int fbits,
                       input bit keep, output real sens, output bit reached, output real floor_ber,
                       output int nbits);
    real lo, hi, mid, b, b_lo, b_hi, p, c_aim;
    bit found;
    int guard;
    foreach (fm[i]) fm[i] = 1'b0;
    reached = 1'b0; sens = P_TOP;
    c_aim = 2.0 / cbits;                                 // a coarse point "meets" 1e-3 with <= 2 errors
    if (c_aim < BER_AIM) c_aim = BER_AIM;
    hi = P_TOP;
    point(hi, f_hz, cbits, keep, ", coarse", b);
    floor_ber = b; nbits = cbits;
    if (b * cbits >= 10.0 && b > 5.0 * BER_AIM) return;  // 10 errors or more, above 5e-3: missed
    if (b > c_aim) begin                                 // the top, on fbits, decides
      point(hi, f_hz, fbits, keep, "", b);
      fb[int'(hi) + 300] = b; fm[int'(hi) + 300] = 1'b1;
      floor_ber = b; nbits = fbits;
      if (b > BER_AIM) return;                           // not reached up to the top
    end
    lo = $floor(p0);
    point(lo, f_hz, cbits, keep, ", coarse", b_lo);
    while (b_lo <= c_aim && lo > -199.0) begin
      hi = lo; lo = lo - 10.0;
      point(lo, f_hz, cbits, keep, ", coarse", b_lo);
    end
    if (b_lo <= c_aim) $fatal(1, "model_run: BER at most 1e-3 down to %0.0f dBm", lo);
    b_hi = 0.0;
    while (hi - lo > 2.0) begin
      mid = $floor(0.5 * (lo + hi));
      point(mid, f_hz, cbits, keep, ", coarse", b);
      if (b > c_aim) begin lo = mid; b_lo = b; end
      else begin hi = mid; b_hi = b; end
    end
    // fine: from the whole dBm under the crossing that the coarse bracket predicts (log BER
    // straight between its ends, an end without an error at 0.5 errors), up while it misses
    // 1e-3, down while it meets
    if (b_hi < 0.5 / cbits) b_hi = 0.5 / cbits;
    if (b_lo > 0.5) b_lo = 0.5;
    p = (b_lo > b_hi) ? lo + ($log10(b_lo) - $log10(BER_AIM)) / ($log10(b_lo) - $log10(b_hi)) * (hi - lo)
                      : hi;
    if (p < lo) p = lo;
    if (p > hi + 2.0) p = hi + 2.0;
    p = $floor(p); found = 1'b0; guard = 0;
    while (!found && guard < int'(P_TOP - P_START) + 20) begin
      guard++;
      if (!fm[int'(p) + 300]) begin
        point(p, f_hz, fbits, keep, "", b);
        fb[int'(p) + 300] = b; fm[int'(p) + 300] = 1'b1;
      end
      b = fb[int'(p) + 300];
      if (b > BER_AIM) begin
        if (fm[int'(p) + 301]) found = 1'b1;
        else if (p + 1.0 > P_TOP) begin floor_ber = b; return; end
        else p = p + 1.0;
      end else begin
        if (fm[int'(p) + 299]) found = 1'b1;
        else p = p - 1.0;
      end
    end
    if (!found) $fatal(1, "model_run: the fine BER points did not bracket 1e-3");
    if (fb[int'(p) + 300] > BER_AIM) begin lo = p; hi = p + 1.0; end
    else begin lo = p - 1.0; hi = p; end
    sens = ber_cross(lo, fb[int'(lo) + 300], hi, fb[int'(hi) + 300], fbits, BER_AIM);
    reached = 1'b1; nbits = fbits;
  endtask

  // ---- The factory trim of ftune (+ftune_scan[=H]): see the header ----
  localparam real P_FTUNE = -65.0;   // dBm, the tone that the trim is judged with
  localparam int  N_FTUNE = 16;      // bits a code: 1011 four times
  task automatic ftune_scan();
    int h, lo, hi, cycles, park, e, n, r_lo, r_hi, pick, chan;
    bit err;
    bit [255:0] pass;
    string map;
    if (!$value$plusargs("ftune_scan=%d", h)) h = 24;
    if (h < 1 || h > 127) $fatal(1, "model_run: +ftune_scan=%0d: the half-window must be 1..127", h);
    lo = rx.ftune_cal - h; if (lo < 0) lo = 0;
    hi = rx.ftune_cal + h; if (hi > 255) hi = 255;
    pass = '0; map = "";
    for (int k = lo; k <= hi; k++) begin
      ft_in = 8'(k);
      calibrate(1000 + k, 1'b0, cycles, park, err);
      if (err) begin e = N_FTUNE; n = 0; end
      else measure(P_FTUNE, F_244, N_FTUNE, 2, e, n);
      if (ftune !== 8'(k)) $fatal(1, "model_run: ftune %0d with ftune_in %0d", ftune, k);
      pass[k - lo] = !err && e == 0 && n == N_FTUNE;
      map = {map, pass[k - lo] ? "#" : "."};
      $display("note: ftune %0d: tank %0.4f GHz, tone %+0.2f MHz off it; park %0d rh %0d cal_err %0d; %0d of %0d bits wrong",
               k, rx.f_tank_hz / 1.0e9, (F_244 - rx.f_tank_hz) / 1.0e6, park, rh, err, e, N_FTUNE);
    end
    chan = rx.ftune_cal + int'($floor((rx.f0_hz - F_244) / rx.f_step_hz + 0.5));
    $display("note: ftune %0d..%0d read 1011 x4 at %0.0f dBm, 2.44 GHz ('#' right): %s", lo, hi, P_FTUNE, map);
    ftune_pick(pass, hi - lo + 1, lo, r_lo, r_hi, pick);
    $display("ftune_window_lo = %0d", lo);
    $display("ftune_window_hi = %0d", hi);
    $display("ftune_run_lo = %0d", r_lo);
    $display("ftune_run_hi = %0d", r_hi);
    $display("ftune_pick = %0d", pick);
    $display("ftune_chan_code = %0d", chan);
  endtask

  // ---- The run ----
  initial begin
    string pfile, bfile;
    int seeds, draws, bits, cbits, cycles, park, t_adm, worst_cyc, worst_thr, off, p1, e, n, fd, j, nb;
    int z_e, z_n;
    bit err, reached, r244, roff;
    real u, lsb, g0[64], sens, s244, soff, fl, fl244, floff;
    bit [31:0] us;

    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "model_run: no +params=FILE");
    if (!$value$plusargs("seeds=%d", seeds)) seeds = 20;
    if (!$value$plusargs("draws=%d", draws)) draws = 200;
    if (!$value$plusargs("bits=%d", bits)) bits = 10000;
    if (!$value$plusargs("ber_out=%s", bfile)) bfile = "";
    if (seeds < 1 || draws < 1 || bits < 100) $fatal(1, "model_run: seeds, draws >= 1 and bits >= 100");
    cbits = (bits / 50 > 100) ? bits / 50 : 100;      // bits of a coarse point
    rx.load_params(pfile);
    ft_in = 8'(rx.ftune_cal);
    if ($test$plusargs("ftune_scan")) begin
      ftune_scan();
      $finish;
    end
    t_adm = rx.thr_code;
    lsb = rx.lsb_s;
    foreach (g0[c]) g0[c] = rx.g_code_s[c];

    // Draws: the G table shifted by u LSB, u uniform in [-0.5, 0.5), a new noise seed each.
    off = 0; n = 0;
    us = 32'h9E3779B9;
    for (int d = 0; d < draws; d++) begin
      us = us ^ (us << 13); us = us ^ (us >> 17); us = us ^ (us << 5);
      u = real'(us >> 8) / 16777216.0 - 0.5;
      rx.sync();
      foreach (g0[c]) rx.g_code_s[c] = g0[c] + u * lsb;
      rx.refresh();
      calibrate(1000 + d, 1'b1, cycles, park, err);
      if (err || park != rx.thr_code - 1) off++;
      if (err) n++;
    end
    rx.sync();
    foreach (g0[c]) rx.g_code_s[c] = g0[c];
    rx.refresh();
    $display("note: draws: %0d of %0d parked off T' - 1 (%0d of them ended in cal_err, counted as off)",
             off, draws, n);

    // Seeds from reset, seed 1 last: its calibration stays for the bits.
    worst_cyc = 0; worst_thr = 0; p1 = 0;
    for (int s = seeds; s >= 1; s--) begin
      calibrate(s, 1'b0, cycles, park, err);
      if (cycles > worst_cyc) worst_cyc = cycles;
      if ((park + 1 - t_adm > 0 ? park + 1 - t_adm : t_adm - park - 1) > worst_thr)
        worst_thr = park + 1 - t_adm > 0 ? park + 1 - t_adm : t_adm - park - 1;
      $display("note: seed %0d: %0d cycles, park %0d, rh %0d, trim %0d, cal_err %0d", s, cycles,
               park, rh, trim, err);
      if (s == 1) p1 = park;
    end
    if (cal_err === 1'b1) $display("note: seed 1's calibration ended in cal_err: no bit is received (zero_err 1, sens_dbm and sens_244_dbm the sweep's top)");

    // Quiet bits at seed 1's height, then the BER sweeps. A calibration that ended in cal_err
    // receives nothing: every figure of the bits is then its worst (no bit read, not reached).
    if (cal_err === 1'b1) begin
      z_e = 1; z_n = 1; nb = 0;
      sens = P_TOP; reached = 1'b0; fl = 1.0;
      s244 = P_TOP; r244 = 1'b0; fl244 = 1.0;
      soff = P_TOP; roff = 1'b0; floff = 1.0;
    end else begin
      measure(-300.0, rx.f0_hz, bits, 0, z_e, z_n);
      if (0.5 * real'(z_e) / z_n > BER_AIM) begin
        // Half the bits are '0's, which read the same at any power: their error alone puts the
        // BER above the aim everywhere, so no sweep can reach it. The floor is that half.
        $display("note: the '0' error at the kept height (%0d of %0d) alone puts the BER above %0.0e at every power: no sweep", z_e, z_n, BER_AIM);
        fl = 0.5 * real'(z_e) / z_n; nb = z_n;
        sens = P_TOP; reached = 1'b0;
        s244 = P_TOP; r244 = 1'b0; fl244 = fl;
        soff = P_TOP; roff = 1'b0; floff = fl;
        // coarse points for the curve alone
        if (bfile != "")
          for (real p = P_START; p <= P_TOP + 0.5; p = p + 10.0) point(p, rx.f0_hz, cbits, 1'b1, ", coarse", u);
      end else begin
        sweep(rx.f0_hz, P_START, cbits, bits, 1'b1, sens, reached, fl, nb);
        sweep(F_244, reached ? sens : P_START, cbits, bits, 1'b0, s244, r244, fl244, j);
        sweep(rx.f0_hz + F_OFFCH, reached ? sens : P_START, cbits, bits, 1'b0, soff, roff, floff, j);
      end
    end

    if (bfile != "") begin
      fd = $fopen(bfile, "w");
      if (fd == 0) $fatal(1, "model_run: cannot write %s", bfile);
      $fwrite(fd, "# p_dbm ber (model, tone at f0, seed 1's calibration; the point with the most bits at each power)\n");
      // by power, ascending
      for (int i = 1; i < pts_p.size(); i++)
        for (j = i; j > 0 && pts_p[j-1] > pts_p[j]; j--) begin
          u = pts_p[j]; pts_p[j] = pts_p[j-1]; pts_p[j-1] = u;
          u = pts_b[j]; pts_b[j] = pts_b[j-1]; pts_b[j-1] = u;
          n = pts_n[j]; pts_n[j] = pts_n[j-1]; pts_n[j-1] = n;
        end
      foreach (pts_p[i]) begin
        j = i;
        while (j + 1 < pts_p.size() && pts_p[j+1] == pts_p[i]) j++;
        if (i == 0 || pts_p[i-1] != pts_p[i]) begin
          e = i;
          for (int k = i; k <= j; k++) if (pts_n[k] > pts_n[e]) e = k;
          $fwrite(fd, "%0.2f %0.4e\n", pts_p[e], pts_b[e]);
        end
      end
      $fclose(fd);
    end
    if (!r244) $display("note: sens_244_dbm: no power up to %0.0f dBm reached 1e-3 (BER %0.2e there)", P_TOP, fl244);
    if (!roff) $display("note: offch_db: no power up to %0.0f dBm reached 1e-3 at f0 + 20 MHz (BER %0.2e there)", P_TOP, floff);

    $display("search_cycles = %0d", worst_cyc);
    $display("thr_err_lsb = %0d", worst_thr);
    $display("park_off_share = %0.4f", real'(off) / draws);
    $display("zero_err = %0.4e", real'(z_e) / z_n);
    $display("zero_bits = %0d", (cal_err === 1'b1) ? 0 : z_n);
    $display("sens_dbm = %0.2f", sens);
    $display("sens_bits = %0d", nb);
    if (!reached) $display("ber_floor = %0.4e", fl);
    $display("sens_244_dbm = %0.2f", s244);
    $display("offch_db = %0.2f", soff - sens);
    $display("model_thr_code = %0d", p1 + 1);
    $display("adm_thr_code = %0d", t_adm);
    $finish;
  end
endmodule
