`timescale 1ns/1ps
// ctrl_tb: self-checking bench of wurx_ctrl around the real-number model (model/wurx_model.sv)
//
// Each case sets the model's parameters for what it tests (bench values, not a corner's): a G
// table with its threshold where the case wants it (growing at -2C/tau_g from it, slowly at
// -2C/tau_slow just below it if the case asks, decaying at +2C/tau_d below, code 0 quenching at
// G_Q unless it grows), A1 so that the growing codes' limit cycle is a_lim, the tank's frequency
// and the kick's phase, the sampler's flip code and trim step, and a ramp table, noise and tone
// that make the ramp-height cases. The expected outcomes come from those parameters: the tank's
// free envelope in closed form (noise off in the trials), carried from reset through every
// trial, quench and trim strobe as the controller schedules them; the ramp-height search
// replayed over the bits seen. The frequency trim: the model's f0 follows the controller's ftune
// (f0_hz, ftune_cal and f_step_hz set so that the case's ftune_in puts the tank at the case's
// frequency), and every case checks ftune through reset and release and changes ftune_in after it.
module ctrl_tb;

  localparam int K              = 5;    // detection level, trim steps from the flip
  localparam int MAX_CAL_CYCLES = 150;  // specification: calibration within 150 CLK5 cycles
  localparam int CAL_CYCLES     = 146;  // wurx_ctrl's count: calibration from reset, at worst
  localparam int LOAD_CYCLES    = 20;   // wurx_ctrl's count: a quiet first retest, release to its end
  localparam int RETEST_CYCLES  = 17;   // wurx_ctrl's count: a retest at most (quench, 16 strobes)
  localparam int LOAD_DOWN      = 4;    // a load retests its code and up to three below it,
  localparam int LOAD_UP        = 5;    // or its code and up to four above it (three held)
  localparam int LOAD_MAX_CYCLES = CAL_CYCLES + LOAD_UP * RETEST_CYCLES;  // 231: fallback
  localparam int WATCHDOG       = 400;  // CLK5 cycles before a case is declared stuck
  localparam int N_SEEDS        = 40;   // seeds of each noisy ramp-height set
  localparam real PI            = 3.141592653589793;
  localparam real MIN_COVER     = 0.25; // least phase cover of a trial over tank frequencies
  // the model's bench values
  localparam real C_TB     = 2.15e-12;  // F a node
  localparam real G_Q      = 2.0e-3;    // S: code 0 (the quench) where it decays: 200 ns is 93 Np
  localparam real GM_TB    = 0.023;     // S
  localparam real EMF_ONE  = 5.0e-3;    // V: a sent '1' (-42 dBm), trips at any height
  localparam real TRIP_TB  = 10.0e-3;   // V a node: the bit path's trip
  localparam real R_BIG    = 200.0e-6;  // S: the ramp of a height that trips (nmode 0): 13 Np
  localparam real V_QUIET  = 1.0e-3;    // V: rms |V| of the quiet tank at tau_d (nmode 0, 1)
  localparam real F_TB     = 2.4e9;     // Hz: the tank at df = 0 (480 RF periods in 200 ns)
  localparam real TAU_D    = 300.0;     // ns: decay of the codes below the threshold
  localparam real LSB_MV   = 1.2;       // the trim's step, mV a node
  localparam int  FT_CAL   = 100;       // the model's ftune_cal
  localparam real F_STEP   = 1.4e6;     // Hz: the model's f_step_hz
  real lsb_v = LSB_MV * 1.0e-3;         // the same, V of held difference (samp_gain 0.5: a node)
  // Nepers a code of rh that ramp_bound takes: the four corners' (ramp bench at the park,
  // np_per_code, extracted core, clean-clone CI C13)
  localparam int N_NP = 4;
  real   np_tab[N_NP]  = '{0.235, 0.281, 0.372, 0.519};
  string np_from[N_NP] = '{"ss_cold", "ss_hot", "ff_cold", "tt"};
  int    back;                          // the controller's back-off in codes (dut.RH_BACKOFF)

  logic       clk = 1'b0, qclk = 1'b0, rst_n = 1'b1, load = 1'b0;
  real        rf = 0.0, iref = 20.0e-6, vdd = 1.8, vss = 0.0;  // rf: EMF at the RF pin
  logic [5:0] code_in = 6'd0;
  logic [4:0] trim_in = 5'd16, rh_in = 5'd0;
  logic [7:0] ftune_in = 8'd0;
  logic       cmp;
  logic [5:0] code;
  logic [4:0] rh, trim;
  logic [7:0] ftune;
  logic [1:0] ph;
  logic       cal, q_off, ramp_en, kick, pk_rst, cmp_clk, data, valid, cal_done, cal_err;

  wurx_ctrl #(.K(K)) dut (
    .clk(clk), .rst_n(rst_n), .qclk(qclk), .cmp(cmp), .load(load), .code_in(code_in),
    .trim_in(trim_in), .rh_in(rh_in), .ftune_in(ftune_in),
    .code(code), .rh(rh), .trim(trim), .ftune(ftune), .ph(ph), .cal(cal), .q_off(q_off), .ramp_en(ramp_en),
    .kick(kick), .pk_rst(pk_rst), .cmp_clk(cmp_clk), .data(data), .valid(valid),
    .cal_done(cal_done), .cal_err(cal_err)
  );

  wurx_model rx (
    .rfin(rf), .code(code), .rh(rh), .ftune(ftune), .q_off(q_off), .ramp_en(ramp_en), .kick(kick),
    .pk_rst(pk_rst), .cmp_clk(cmp_clk), .cal(cal), .ph(ph), .trim(trim), .cmp(cmp),
    .iref(iref), .vdd(vdd), .vss(vss)
  );

  int failures = 0, unknown_outputs = 0, search_cycles = 0, load_cycles = 0, load_step_cycles = 0;
  int load_up_cycles = 0, load_fallback_cycles = 0;
  real ramp_zero_err = 0.0;  // worst over np_tab of ramp_bound's '0' error
  string worst_case = "";
  string misses[$];

  function automatic void fail(string msg);
    failures++;
    if (failures <= 60) $display("FAIL %0.3f ns: %s", $realtime, msg);
  endfunction

  function automatic bit near(realtime a, realtime b, realtime tol);
    return (a - b <= tol) && (b - a <= tol);
  endfunction

  // Trial strobe n (0-based from the kick): + polarity (trim c0 + K) and tap n mod 4 for
  // n mod 8 < 4, else - polarity (trim c0 - 1 - K) and tap 3 - n mod 4; rev 0: the - half's
  // taps in the + half's order (blind at 5 MHz x (N + 3/8), (N + 7/8)), for comparison.
  function automatic bit pol_of(int n);
    return (n % 8) < 4;
  endfunction
  function automatic int tap_of(int n, bit rev);
    return (pol_of(n) || !rev) ? n % 4 : 3 - n % 4;
  endfunction
  function automatic int trim_of(int n, int c0);
    return pol_of(n) ? c0 + K : c0 - 1 - K;
  endfunction

  // ---- Clocks: CLK5 rises on multiples of 200 ns; qclk on multiples of 1000 ns plus qskew ----
  always begin
    clk = 1'b1; #100;
    clk = 1'b0; #100;
  end

  realtime qskew = 0.0;  // negative leads CLK5, positive lags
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
  int sent_bit[$], sent_pat[$];
  bit tx_on = 1'b0;
  realtime t_qclk_r = -1.0, t_strobe_bit = -1.0;
  bit strobe_pending = 1'b0;

  always @(posedge qclk) begin
    t_qclk_r = $realtime;
    if (strobe_pending) begin
      if (!near(t_qclk_r - t_strobe_bit, 100.0, 1.001))
        fail($sformatf("bit strobe %0.3f ns before the bit edge, not 100", t_qclk_r - t_strobe_bit));
      strobe_pending = 1'b0;
    end
    if (tx_on && tx.size() > 0) begin
      sent_bit.push_back(tx.pop_front());
      sent_pat.push_back(1);
    end else begin
      sent_bit.push_back(0);
      sent_pat.push_back(0);
    end
    rf = (sent_bit[$] != 0) ? EMF_ONE : 0.0;
  end

  // nmode 2: each bit of the ramp-height search takes the next scripted outcome as a tone ('1')
  // or none ('0') at the RF pin (a search bit: cal low and cal_done low 1 ns after its edge)
  int  script[$];
  bit  script_on = 1'b0;
  always @(posedge qclk) begin
    #1;
    if (script_on && !tx_on && rst_n === 1'b1 && cal === 1'b0 && cal_done === 1'b0)
      rf = (script.size() > 0 && script.pop_front() != 0) ? EMF_ONE : 0.0;
  end

  // Noise (nmode 0, 1): the input-referred noise only during the ramp-height search, so that
  // the trials stay deterministic and reception reads the tone alone
  bit  noise_case = 1'b0;
  real en_case = 0.0;
  always @(cal or cal_done or cal_err or rst_n) begin
    rx.sync();
    rx.en_v = (noise_case && rst_n === 1'b1 && cal === 1'b0 && cal_done === 1'b0 && cal_err === 1'b0)
              ? en_case : 0.0;
  end

  // ---- Monitors ----
  bit mon = 1'b0;  // armed from the first reset on

  wire [35:0] outs = {code, rh, trim, ftune, ph, cal, q_off, ramp_en, kick, pk_rst, cmp_clk, data, valid,
                      cal_done, cal_err};
  always @(outs or posedge clk or negedge clk or posedge mon)
    if (mon && $isunknown(outs)) begin
      unknown_outputs++;
      if (unknown_outputs <= 10) $display("UNKNOWN %0.3f ns: outputs %b", $realtime, outs);
    end

  realtime t_qoff_r = -1.0, t_qoff_f = -1.0, t_qoff_chg = -1.0, t_pk_f = -1.0, t_pk_chg = -1.0;
  realtime t_ramp_r = -1.0, t_code_chg = -1.0, t_strobe = -1.0, t_kick_r = -1.0;
  realtime t_valid_r = -1.0, t_tp_chg = -1.0;

  always @(code) t_code_chg = $realtime;
  always @(posedge ramp_en) t_ramp_r = $realtime;

  // Trim, phase tap and cal change on CLK5's rising edges only (reset aside).
  always @(trim or ph or cal) begin
    t_tp_chg = $realtime;
    if (mon && rst_n === 1'b1 && clk !== 1'b1) fail("trim, ph or cal changed off a rising edge");
  end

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

  // ftune: 0 while reset is low; after a release, ftune_in as it stood at the release, taken on
  // a rising edge of CLK5 (the third after the release, with the first code; the second or third
  // if the release falls on an edge), once, and held while ftune_in changes (run_case changes it
  // from the fifth edge on).
  int      ft_now = -1;     // ftune expected from the take on (-1: reset, or not yet taken)
  int      ft_rel = -1;     // ftune_in at the release
  int      ft_changes = 0;  // changes of ftune since the release
  realtime t_rel = -1.0;
  always @(ftune) begin
    if (mon && rst_n === 1'b0 && ftune !== 8'd0) fail($sformatf("ftune %b while reset is low", ftune));
    if (mon && rst_n === 1'b1) begin
      ft_changes++;
      if (ft_changes > 1) fail($sformatf("ftune changed again to %0d after its take", ftune));
      if (clk !== 1'b1 || $realtime <= t_rel) fail("ftune changed off a rising edge after the release");
      if (ft_rel < 0 || ftune !== 8'(ft_rel))
        fail($sformatf("ftune took %0d, ftune_in at the release was %0d", ftune, ft_rel));
    end
  end

  // the rising edges after a release, the release's own edge not counted (on_edge: a release on
  // a rising edge, which the synchroniser may or may not count)
  task automatic ft_watch(bit on_edge, int after);
    int k;
    k = 0;
    while (k < 5 && rst_n === 1'b1) begin
      @(posedge clk);
      if ($realtime <= t_rel) continue;
      k++;
      #1;
      if (rst_n !== 1'b1) break;
      if ((k == 1 || (k == 2 && !on_edge)) && ftune !== 8'd0)
        fail($sformatf("ftune %0d at edge %0d after the release, before the synchroniser", ftune, k));
      if (k == 3) begin
        if (ftune !== 8'(ft_rel)) fail($sformatf("ftune %0d at edge 3 after the release, ftune_in %0d", ftune, ft_rel));
        ft_now = ft_rel;
      end
      if (k == 5) ftune_in = 8'(after);  // a new stored value: not taken until the next reset
    end
  endtask

  // Logs of the case under way: trim strobes, trials (search, retest), ramp-height bits.
  int got_trims[$], got_codes[$], got_strobes[$], got_trip[$], got_rh[$], got_rt[$];
  int tr_strobes = 0, tr_trip = 0;
  realtime t_prev_strobe = -1.0;
  int ex_c0_now = -1;    // flip code, for the trim of trial strobes (-1: not yet known)
  int ex_c0_found = -1;  // flip code the trim search finds, from its first strobe on
  int ex_park_now = -1;  // expected park, for bit strobes
  int ex_trim_now = -1;  // expected trim in the bit sequence: the flip code (-1: after cal_err)
  int ex_rh_now = -1;

  always @(posedge cmp_clk) begin
    int n;
    t_strobe = $realtime;
    if (mon) begin
      if (clk !== 1'b0) fail("cmp_clk rose off CLK5's falling edge");
      if (t_strobe == t_qoff_chg) fail("cmp_clk rose on a change of q_off");
      if (t_strobe == t_pk_chg) fail("cmp_clk rose on a change of pk_rst");
      if (t_strobe - t_tp_chg < 99.999) fail("trim, ph or cal changed less than 100 ns before a strobe");
      if (kick === 1'b1) begin
        // trial strobe n: tap and trim as tap_of, trim_of; the level d either side of zero
        n = tr_strobes;
        tr_strobes++;
        if (n == 0) begin
          if (!near(t_strobe - t_kick_r, 100.0, 0.001))
            fail("first strobe of a trial not in the second half of the kick's cycle");
        end else if (!near(t_strobe - t_prev_strobe, 200.0, 0.001))
          fail("trial strobes not on every cycle");
        if (ramp_en !== 1'b0 || q_off !== 1'b0 || pk_rst !== 1'b0 || rh !== 5'd0 || cal !== 1'b1)
          fail("trial strobe with the ramp on, the tank quenched, rh set or cal low");
        if (int'(ph) != tap_of(n, 1'b1)) fail($sformatf("trial strobe %0d on tap %0d", n, ph));
        if (ex_c0_now >= 0 && int'(trim) != trim_of(n, ex_c0_now))
          fail($sformatf("trial strobe %0d at trim %0d, flip %0d", n, trim, ex_c0_now));
        if (ex_c0_now == rx.samp_c0 &&  // a stored zero that moved puts the levels off +-d
            !near(lvl(int'(trim)), (pol_of(n) ? 1.0 : -1.0) * (K + 0.5) * lsb_v, 1e-12))
          fail($sformatf("trial strobe %0d at level %0.2f mV, not %sd", n,
                         1.0e3 * lvl(int'(trim)), pol_of(n) ? "+" : "-"));
        if (got_codes.size() == 0 || code !== got_codes[$])
          fail("code moved during a trial");
        t_prev_strobe = t_strobe;
        fork begin
          #50;
          if ((pol_of(n) ? cmp === 1'b1 : cmp === 1'b0) && tr_trip == 0) tr_trip = n + 1;
        end join_none
      end else if (cal === 1'b1) begin
        // trim strobe: tank quenched; the trials after it use the flip it finds
        if (q_off !== 1'b1 || pk_rst !== 1'b1 || ramp_en !== 1'b0)
          fail("cal strobe outside a trial with the tank released");
        got_trims.push_back(int'(trim));
        ex_c0_now = ex_c0_found;
      end else begin
        // per-bit sequence (ramp-height search and reception)
        if (q_off !== 1'b0 || pk_rst !== 1'b0 || ramp_en !== 1'b1)
          fail("bit strobe outside slot 4");
        if (!near(t_strobe - t_qoff_f, 700.0, 0.001)) fail("q_off did not fall 700 ns before the bit strobe");
        if (!near(t_strobe - t_pk_f, 700.0, 0.001)) fail("pk_rst did not fall 700 ns before the bit strobe");
        if (!near(t_strobe - t_ramp_r, 300.0, 0.001)) fail("ramp_en did not rise 300 ns before the bit strobe");
        if (!near(t_qoff_f - t_qclk_r, 200.0, 1.001))
          fail($sformatf("slot 1 began %0.3f ns after the bit edge, not 200", t_qoff_f - t_qclk_r));
        if (ex_park_now >= 0 && int'(code) != ex_park_now)
          fail($sformatf("bit sequence at code %0d, park %0d", code, ex_park_now));
        if (ex_trim_now >= 0 && int'(trim) != ex_trim_now)
          fail($sformatf("bit sequence at trim %0d, flip %0d", trim, ex_trim_now));
        if (cal_done === 1'b0) begin
          got_rh.push_back(int'(rh));
          fork begin
            #50;
            got_rt.push_back(int'(cmp));
          end join_none
        end else if (ex_rh_now >= 0 && int'(rh) != ex_rh_now)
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
      if (ft_now < 0 || ftune !== 8'(ft_now)) fail($sformatf("trial at ftune %0d, not the released %0d", ftune, ft_rel));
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

  // ---- Expected behaviour: the specified calibration applied to the model's parameters (the
  // reference tank below); the ramp-height search is replayed over the outcomes seen, since
  // noise trips are random ----
  int ex_trims[$], ex_codes[$], ex_strobes[$], ex_trip[$];
  int ex_c0, ex_park, ex_rh;
  int ex_c0_first;  // flip code of the first trial's levels: the stored one on a load
  int ex_nload;     // retests of a stored calibration
  bit ex_err;
  bit ex_loaded;    // the stored calibration holds: no search

  // ---- The reference tank: the model's free envelope in closed form (noise off, no tone), on a
  // time axis of its own (ns; phases only differ between events on it). v = Re{V e^{j 2 pi f0 t}};
  // at a held G the amplitude follows the Bernoulli equation of the describing function,
  //   x(t) = x0 e^{-kt} / (1 + b x0 (1 - e^{-kt}) / k),  x = |V|^2, k = G / C, b = LSB / (C A1^2)
  // and the phase stays; a kick adds kick_v at kick_phase (+ pi when it falls). ----
  real r_vr, r_vi, r_t;
  real r_f0;  // the tank at the case's ftune_in: the model's f0(ftune) after the release

  function automatic real r_x(real x0, real g, real dt);
    real k, b, t, e, q;
    if (x0 <= 0.0 || dt <= 0.0) return x0;
    k = g / rx.c_f; b = rx.lsb_s / (rx.c_f * rx.a1_v * rx.a1_v); t = dt * 1.0e-9;
    e = $exp(-k * t);
    q = (k * t > -1.0e-9 && k * t < 1.0e-9) ? t : (1.0 - e) / k;
    return x0 * e / (1.0 + b * x0 * q);
  endfunction

  function automatic real frac(real x);
    return x - $floor(x);
  endfunction

  task automatic r_go(real t, real g);   // to t at G = g
    real x0, f;
    x0 = r_vr * r_vr + r_vi * r_vi;
    if (x0 > 0.0) begin
      f = $sqrt(r_x(x0, g, t - r_t) / x0);
      r_vr = r_vr * f; r_vi = r_vi * f;
    end
    r_t = t;
  endtask

  task automatic r_kick(real t, bit rise);
    real th;
    th = rx.kick_phase + (rise ? 0.0 : PI) - 2.0 * PI * frac(r_f0 * t * 1.0e-9);
    r_vr = r_vr + rx.kick_v * $cos(th);
    r_vi = r_vi + rx.kick_v * $sin(th);
  endtask

  // the sampler's held difference at ts (G = g since r_t): 2 samp_gain Re{V e^{j 2 pi f0 ts}}
  function automatic real r_held(real ts, real g);
    real x0, f, th;
    x0 = r_vr * r_vr + r_vi * r_vi;
    if (x0 <= 0.0) return 0.0;
    f = $sqrt(r_x(x0, g, ts - r_t) / x0);
    th = 2.0 * PI * frac(r_f0 * ts * 1.0e-9);
    return 2.0 * rx.samp_gain * f * (r_vr * $cos(th) - r_vi * $sin(th));
  endfunction

  // the trim's level: linear through samp_thr_p_v at c0 + K and samp_thr_m_v at c0 - 1 - K
  function automatic real lvl(int t);
    return rx.samp_thr_p_v + real'(t - (rx.samp_c0 + K)) * (rx.samp_thr_p_v - rx.samp_thr_m_v) / real'(2 * K + 1);
  endfunction

  function automatic real tap_ns(int p);
    return rx.tap_s[p] * 1.0e9;
  endfunction

  // A trial at code c kicked at tk (quenched at g_code_s[0] since r_t): lim strobes at most,
  // strobe n at tk + 100 + 200 n on tap_of(n, rev) at trim_of(n, ex_c0); returns the strobe that
  // trips (1..lim, 0: none) and leaves the tank at the trial's end, the kick falling, quenched.
  task automatic r_trial(int c, int lim, bit rev, real tk, output int k);
    real ts;
    bit o;
    r_go(tk, rx.g_code_s[0]);
    r_kick(tk, 1'b1);
    k = 0;
    for (int n = 0; n < lim && k == 0; n++) begin
      ts = tk + 100.0 + 200.0 * n + tap_ns(tap_of(n, rev));
      o = r_held(ts, rx.g_code_s[c]) > lvl(trim_of(n, ex_c0));
      if (pol_of(n) ? o : !o) k = n + 1;
    end
    r_go(tk + 200.0 * ((k != 0) ? k : lim), rx.g_code_s[c]);
    r_kick(r_t, 1'b0);
  endtask

  // Strobe k (1..lim) of a trial at code c from a tank at rest, on the flip ex_c0; 0: none.
  task automatic trip_at(int c, int lim, bit rev, output int k);
    r_vr = 0.0; r_vi = 0.0; r_t = 0.0;
    r_trial(c, lim, rev, 0.0, k);
  endtask

  // A trial of the schedule: kicked at tk, pushed to the expected lists; tk moves to the next
  // edge a kick can take (the trial's end), tripped says if it tripped.
  task automatic push_trial(int c, int lim, inout real tk, output bit tripped);
    int k;
    r_trial(c, lim, 1'b1, tk, k);
    ex_codes.push_back(c); ex_strobes.push_back(k != 0 ? k : lim); ex_trip.push_back(k != 0);
    tripped = k != 0;
    tk = r_t;
  endtask

  // The trim search, its strobes at ts0 + 200 j on tap 0 with the tank quenched: the trims (if
  // push) and the flip code it finds.
  task automatic trim_search(bit push, real ts0, output int c0);
    int acc, t;
    acc = 0;
    for (int b = 4; b >= 0; b--) begin
      t = acc | (1 << b);
      if (push) ex_trims.push_back(t);
      if (r_held(ts0 + 200.0 * (4 - b) + tap_ns(0), rx.g_code_s[0]) > lvl(t)) acc = t;
    end
    c0 = acc + 1;
  endtask

  function automatic bit level_err(int c0);
    return c0 - 1 - K < 0 || c0 + K > 31;
  endfunction

  // The specified calibration on the reference tank, at the times the controller keeps (0: the
  // edge after the synchroniser; the tank at rest): a stored calibration (load with a stored zero
  // in range) retests at the stored zero's levels, from 200, each retest 200 after the last one's
  // end: the loaded code; if it trips, down one code at a time until one is quiet, which is held
  // (up to three below the loaded code, no lower than code 0); if it is quiet, the code one up,
  // and on up while they stay quiet until one trips, and the code below that is held (up to three
  // above the loaded code, no higher than 63, so at most four retests above it). Past that, or
  // without load, the trim search (strobes from 100, or 100 after the last retest) and the first
  // trial 900 after its first strobe, each trial 200 after the last one's end, and the retest.
  // The ramp-height search is checked by ramp_replay.
  int ex_ldown, ex_lup;  // steps down, up of a held stored calibration
  task automatic reference(bit ld, int c_in, int t_in);
    int lo, hi, mid, c;
    bit tr, probe;
    real tk, ts0;
    ex_trims = {}; ex_codes = {}; ex_strobes = {}; ex_trip = {};
    ex_err = 1'b0; ex_park = 0; ex_loaded = 1'b0; ex_nload = 0; ex_ldown = 0; ex_lup = 0;
    r_vr = 0.0; r_vi = 0.0; r_t = 0.0;
    ts0 = 100.0;
    ex_c0_first = -1;
    if (ld && !level_err(t_in)) begin
      ex_c0 = t_in;
      ex_c0_first = t_in;
      tk = 200.0;
      c = c_in; probe = 1'b0;
      while (1) begin
        ex_nload++;
        push_trial(c, 16, tk, tr);
        if (probe && tr) begin ex_park = c - 1; ex_loaded = 1'b1; return; end   // one up trips
        if (!probe && !tr && ex_ldown > 0) begin ex_park = c; ex_loaded = 1'b1; return; end
        if (!tr && c < 63 && (probe ? c - c_in < 4 : 1'b1)) begin
          ex_lup = probe ? c - c_in : 0;                     // c quiet: the code to hold
          probe = 1'b1;
          c++;
        end else if (tr && !probe && ex_ldown < 3 && c > 0) begin
          ex_ldown++;
          c--;
        end else break;
        tk = tk + 200.0;
      end
      ts0 = tk + 100.0;
    end
    trim_search(1'b1, ts0, ex_c0);
    ex_c0_found = ex_c0;
    if (ex_c0_first < 0) ex_c0_first = ex_c0;
    if (level_err(ex_c0)) begin ex_err = 1'b1; return; end
    tk = ts0 + 900.0;
    lo = 0; hi = 64;
    while (lo < hi) begin
      mid = (lo + hi) / 2;
      push_trial(mid, 8, tk, tr);
      tk = tk + 200.0;
      if (tr) hi = mid; else lo = mid + 1;
    end
    if (lo == 0 || lo == 64) begin ex_err = 1'b1; return; end
    ex_park = lo - 1;
    push_trial(ex_park, 16, tk, tr);
    if (tr) begin
      if (ex_park == 0) begin ex_err = 1'b1; return; end
      ex_park--;
    end
  endtask

  // The specified ramp-height search replayed over the outcomes seen (got_rt): a binary search
  // over rh[4:1], a height kept after three quiet bits (rh[1]: two), the first trip rejecting it;
  // rh = the height kept less the back-off, 0 at least. Returns the trial heights it expects in
  // ex_rtry and the final rh in ex_rh (-1: the outcomes ran out first).
  int ex_rtry[$];
  function automatic int need_of(int rbit);
    return (rbit == 1) ? 2 : 3;
  endfunction
  function automatic int backed(int hk);
    return (hk > back) ? hk - back : 0;
  endfunction
  task automatic ramp_replay(output int used);
    int h, rbit, nq, trial;
    bit tr;
    ex_rtry = {}; ex_rh = -1;
    h = 0; rbit = 4; nq = 0; trial = 16; used = 0;
    while (ex_rh < 0) begin
      ex_rtry.push_back(trial);
      if (used >= got_rt.size()) begin
        ex_rh = -1;  // the search stopped early
        return;
      end
      tr = got_rt[used];
      used++;
      if (!tr && nq + 1 < need_of(rbit)) begin nq++; continue; end
      if (!tr) h = trial;
      nq = 0;
      if (rbit > 1) begin
        rbit--;
        trial = h | (1 << rbit);
      end else ex_rh = backed(h);
    end
  endtask

  // Phase cover of a trial of lim strobes (8: search, 16: retest): the least, over every tank
  // frequency and phase, of the strobes' best signed sample as a share of the envelope; a limit
  // cycle of amplitude A trips wherever A cover > d. At an offset fo (in 5 MHz) the signed
  // phases a_n = 2 pi fo (n + 1/2) + tap pi / 4 (+ pi at - polarity) leave a largest gap G on
  // the circle, and a tank phase in its middle gives cos(G / 2). cov_fo, cov_th0: the worst.
  real cov_fo, cov_th0;
  task automatic tap_cover(int lim, bit rev, int nf, output real w);
    real a[16];
    real g, gmax, gmid, fo, x;
    int j;
    w = 2.0;
    for (int i = 0; i < nf; i++) begin
      fo = real'(i) / nf;
      for (int n = 0; n < lim; n++) begin
        x = 2.0 * PI * fo * (n + 0.5) + tap_of(n, rev) * PI / 4.0 + (pol_of(n) ? 0.0 : PI);
        x = x - 2.0 * PI * $floor(x / (2.0 * PI));
        j = n;
        while (j > 0 && a[j-1] > x) begin a[j] = a[j-1]; j--; end
        a[j] = x;
      end
      gmax = a[0] + 2.0 * PI - a[lim-1]; gmid = a[lim-1] + gmax / 2.0;
      for (int n = 1; n < lim; n++) begin
        g = a[n] - a[n-1];
        if (g > gmax) begin gmax = g; gmid = a[n-1] + g / 2.0; end
      end
      if ($cos(gmax / 2.0) < w) begin w = $cos(gmax / 2.0); cov_fo = fo; cov_th0 = -gmid; end
    end
  endtask

  // Icarus takes no queue as a function argument: queues are compared as their printed lists.
  `define CTRL_TB_LIST(q, s) begin s = ""; foreach (q[i]) s = {s, (i ? "," : ""), $sformatf("%0d", q[i])}; end

  // ---- Case knobs (dflt, then each case's own); setup_tank and setup_bits turn them into the
  // model's parameters after the reset ----
  int  nx_c0, nx_thr, nx_nmode, nx_ramp_h, nx_h_star, nx_seed, nx_code_in, nx_trim_in, nx_rh_in;
  int  nx_n_slow, nx_ftune_in, nx_ftune_after;
  real nx_tau_g, nx_tau_slow, nx_a_lim, nx_th0, nx_df, nx_p_star, nx_np;
  bit  nx_slow, nx_load;
  int  nx_script[$];
  string nx_strobes;  // strobes of each trial the case is made for ("": not checked)

  // c0 the sampler's flip code (0, 32: none); thr the lowest code that grows (64: none) at
  // tau_g (ns); slow: the n_slow codes below it grow at tau_slow; a_lim (mV) the growing codes'
  // limit cycle; th0 (rad) the kick's RF phase; df the tank: GHz off 2.4 GHz, or GHz itself if 1
  // or more (at ftune = ftune_in, taken at the release; ftune_after: ftune_in from the fifth edge
  // after it, which ftune must not take); nmode 0: heights from ramp_h trip quiet bits, 1: a
  // share p_star trips at h_star, np Np a height more, 2: quiet bits trip as script says; seed the noise's; load,
  // code_in, trim_in, rh_in, ftune_in the load port; strobes the trials the case is made for.
  task automatic dflt();
    nx_c0 = 16; nx_thr = 17; nx_tau_g = 150.0; nx_tau_slow = 2000.0; nx_slow = 1'b0; nx_n_slow = 1;
    nx_a_lim = 1.0e3; nx_th0 = 0.0;
    nx_df = 0.0; nx_nmode = 0; nx_ramp_h = 32; nx_h_star = 16; nx_p_star = 0.3; nx_seed = 1; nx_np = 0.23;
    nx_script = {}; nx_load = 1'b0; nx_code_in = 0; nx_trim_in = 16; nx_rh_in = 11; nx_strobes = "";
    nx_ftune_in = 150; nx_ftune_after = 105;
  endtask

  // ---- The model's parameters for the case: the tank, the sampler and the bit path (before the
  // reference, after the reset), then the ramp, noise and tone of the ramp-height cases (after
  // it: they follow the expected park) ----

  task automatic setup_tank();
    real gg, gd, gs;
    rx.sync();
    rx.vr = 0.0; rx.vi = 0.0; rx.peak = 0.0;               // the tank at rest
    rx.c_f = C_TB;
    gg = 2.0 * C_TB / (nx_tau_g * 1.0e-9);
    gd = 2.0 * C_TB / (TAU_D * 1.0e-9);
    gs = 2.0 * C_TB / (nx_tau_slow * 1.0e-9);
    for (int c = 0; c < 64; c++)
      if (c >= nx_thr) rx.g_code_s[c] = -gg - 1.0e-9 * (c - nx_thr);  // 1 nS a code: an LSB at T = 0
      else if (nx_slow && c >= nx_thr - nx_n_slow) rx.g_code_s[c] = -gs;
      else rx.g_code_s[c] = (c == 0) ? G_Q : gd + 1.0e-9 * (nx_thr - 1 - c);  // an LSB at T = 64
    rx.samp_thr_p_v = (K + 0.5) * lsb_v;                     // zero between c0 - 1 and c0
    rx.samp_thr_m_v = -(K + 0.5) * lsb_v;
    rx.refresh();                                            // LSB at the threshold
    rx.a1_v = nx_a_lim * 1.0e-3 * $sqrt(rx.lsb_s / gg);    // limit cycle a_lim at the growing codes
    // the case's tank frequency at ftune = ftune_in: f0(ftune) = f0_hz - (ftune - FT_CAL) F_STEP
    r_f0 = (nx_df >= 1.0) ? nx_df * 1.0e9 : F_TB + nx_df * 1.0e9;
    rx.ftune_cal = FT_CAL; rx.f_step_hz = F_STEP;
    rx.f0_hz = r_f0 + real'(nx_ftune_in - FT_CAL) * F_STEP;
    rx.f_rf_hz = r_f0; rx.rf_phase = 0.0;
    rx.kick_v = 3.0e-3;                                      // about d / 2
    rx.kick_phase = nx_th0;
    rx.gm_eff_s = GM_TB; rx.en_v = 0.0;
    rx.trip_v = TRIP_TB;
    lsb_v = LSB_MV * 1.0e-3;
    rx.samp_c0 = nx_c0; rx.samp_gain = 0.5;                 // held: |V| cos, volts a node
    for (int p = 0; p < 4; p++) rx.tap_s[p] = p / (8.0 * F_TB);  // an eighth of a period apart
    rx.seed = nx_seed; rx.reseed();
    for (int h = 0; h < 32; h++) for (int k = 0; k <= 40; k++) rx.ramp_s[h][k] = 0.0;
    rx.park_code = 16;
    rx.refresh();
  endtask

  // nmode 0: heights from ramp_h on trip any quiet bit (R_BIG regenerates the noise 13 Np to the
  // limit cycle), lower heights add no ramp (the quiet tank stays at V_QUIET rms against a trip
  // of 10 V_QUIET); the ramp copies the code's sinks, so at a park of 0 no height trips.
  // nmode 1: a step of ramp at 200 ns, regenerating the quiet tank by about np Np more a height
  // (the measured nepers a code, np_tab), so that a share of about p* of quiet bits trips at h*;
  // p_tab holds the chance at each height from the variance equation. nmode 2: no ramp; the
  // scripted outcomes come as tones.
  real p_tab[32];
  bit  use_tab = 1'b0;
  int  p_key = -1;
  real p_key_np = -1.0;

  task automatic setup_bits();
    real gd, n_w;
    gd = 2.0 * C_TB / (TAU_D * 1.0e-9);
    rx.sync();
    rx.park_code = (ex_park >= 1) ? ex_park : 1;
    noise_case = nx_nmode != 2;
    en_case = 2.0 * $sqrt(2.0 * gd * C_TB) * V_QUIET / GM_TB;  // E|V|^2 = (i_n/2)^2 / (2 G C)
    script_on = nx_nmode == 2;
    script = nx_script;
    for (int h = 0; h < 32; h++) begin
      n_w = $ln(TRIP_TB / (V_QUIET * $sqrt(-$ln(nx_p_star)))) + nx_np * (h - nx_h_star);
      for (int k = 0; k <= 40; k++)
        case (nx_nmode)
          0: rx.ramp_s[h][k] = (h >= nx_ramp_h) ? R_BIG : 0.0;
          1: rx.ramp_s[h][k] = (k < 20) ? 0.0 : ((gd + 2.0 * C_TB * n_w / 105.0e-9 > 0.0) ?
                                                 gd + 2.0 * C_TB * n_w / 105.0e-9 : 0.0);
          default: rx.ramp_s[h][k] = 0.0;
        endcase
    end
    rx.refresh();
    if (nx_nmode == 1 && (p_key != nx_h_star || p_key_np != nx_np)) begin
      for (int h = 0; h < 32; h++) p_tab[h] = p_quiet(h);
      p_key = nx_h_star; p_key_np = nx_np;
    end
  endtask

  // Chance that a quiet bit at the park trips at height h: E|V|^2 at the strobe from the
  // variance equation of a quadrature, d(s2)/dt = -(G / C) s2 + S / 4C^2, in 1 ns steps with G
  // held (400 ns Q-enhanced from a quenched tank, then 300 ns of the ramp); |V| Rayleigh.
  function automatic real p_quiet(int h);
    real sq, s2, g, z, tt, w;
    int k;
    sq = (0.5 * GM_TB * en_case) ** 2 / (4.0 * C_TB * C_TB);
    s2 = 0.0;
    for (int j = 0; j < 700; j++) begin
      g = rx.g_code_s[ex_park];
      if (j >= 400) begin
        tt = (j - 400 + 0.5) / 10.0;
        k = int'($floor(tt));
        w = rx.ramp_s[h][k] + (tt - k) * (rx.ramp_s[h][k+1] - rx.ramp_s[h][k]);
        g = g - w * real'(ex_park) / real'(rx.park_code);
      end
      z = g * 1.0e-9 / C_TB;
      s2 = s2 * $exp(-z) + sq * 1.0e-9 * ((z > -1.0e-9 && z < 1.0e-9) ? 1.0 : (1.0 - $exp(-z)) / z);
    end
    return $exp(-TRIP_TB * TRIP_TB / (2.0 * s2));
  endfunction

  // Figures of the last case, for the noisy sets.
  int  last_rh;
  real last_p0;

  // ---- Cases whose path hangs on the tank's phase: the kick phase in 256 steps and, if scan_f,
  // the tank frequency (5 MHz x (480 + i / 40), i = 0..39; or, with scan_a, the trial's worst
  // frequency for the phase cover and 8 steps of 1.25 kHz x 2^k either side of it, and the
  // limit cycle a_lim x (0.9 .. 1.1)) sought on the reference for the first that takes the path
  // want; none: the case fails ----
  localparam int P_RETEST0 = 1;  // the trim in range, code 0's search trial quiet, its retest trips
  localparam int P_SEARCH0 = 2;  // the trim in range, the search ends on code 0 tripping

  function automatic bit path_is(int want);
    int n;
    n = ex_codes.size();
    if (!ex_err || level_err(ex_c0) || n < 2 || ex_codes[n-1] != 0) return 1'b0;
    if (want == P_RETEST0) return ex_codes[n-2] == 0 && !ex_trip[n-2] && ex_trip[n-1];
    return ex_codes[n-2] == 1 && ex_trip[n-2] && ex_trip[n-1];
  endfunction

  task automatic seek(string name, int want, bit scan_f, bit scan_a);
    real a0, fw, cw;
    a0 = nx_a_lim;
    if (scan_a) begin
      tap_cover(8, 1'b1, 4000, cw);
      fw = cov_fo;
    end
    for (int m = 0; m < (scan_a ? 5 : 1); m++)
      for (int i = 0; i < (scan_a ? 17 : (scan_f ? 40 : 1)); i++)
        for (int j = 0; j < 256; j++) begin
          if (scan_a) begin
            nx_a_lim = a0 * (0.9 + 0.05 * m);
            nx_df = 5.0e-3 * (480.0 + fw);                     // GHz
            if (i < 8) nx_df = nx_df - 1.25e-6 * (2 ** (7 - i));
            else if (i > 8) nx_df = nx_df + 1.25e-6 * (2 ** (i - 9));
          end else if (scan_f) nx_df = 5.0e-3 * (480.0 + i / 40.0);
          nx_th0 = 2.0 * PI * j / 256.0;
          setup_tank();
          reference(nx_load, nx_code_in, nx_trim_in);
          if (path_is(want)) begin
            $display("note: %s: kick phase %0.4f rad, tank at %0.7f GHz, a_lim %0.2f mV take the path",
                     name, nx_th0, r_f0 / 1.0e9, nx_a_lim);
            return;
          end
        end
    fail($sformatf("%s: no kick phase or tank frequency takes the path the case is made for", name));
  endtask

  // ---- One case ----
  //   skew: qclk against CLK5; rphase: CLK5 cycle of the bit at reset release; on_edge: release
  //   on a rising edge of CLK5; send: 1011 after calibration; rmode: reset 0 at a CLK5 phase,
  //   1 in slot 3 of a bit; abort: 1 stop in the third trial (the next case resets there);
  //   quiet: print only a failing case; full: counts toward search_cycles.
  task automatic run_case(string name, realtime skew, int rphase, bit on_edge, bit send,
                          int rmode, bit abort, bit quiet, bit full);
    int f0, n, nbits, used, hq;
    string rxs, gs, es;
    f0 = failures;

    if (rmode == 1) begin
      // in slot 3 of a bit: 50 ns after the edge that raises ramp_en
      n = 0;
      do begin @(posedge clk); #1; n++; end while (ramp_en !== 1'b1 && n < WATCHDOG);
      if (ramp_en !== 1'b1) fail($sformatf("%s: no bit sequence to reset in", name));
      #49;
    end else begin
      @(negedge clk); #30;
    end
    rst_n = 1'b0;
    #0.001;
    mon = 1'b1;
    if (code !== 6'd0 || rh !== 5'd0 || trim !== 5'd16 || ph !== 2'd0 || cal !== 1'b1 ||
        q_off !== 1'b1 || ramp_en !== 1'b0 || kick !== 1'b0 || pk_rst !== 1'b1 ||
        cmp_clk !== 1'b0 || data !== 1'b0 || valid !== 1'b0 || cal_done !== 1'b0 ||
        cal_err !== 1'b0 || ftune !== 8'd0)
      fail($sformatf("%s: outputs not at their reset values: %b", name, outs));
    strobe_pending = 1'b0;
    setup_tank();
    load = nx_load; code_in = 6'(nx_code_in); trim_in = 5'(nx_trim_in); rh_in = 5'(nx_rh_in);
    ftune_in = 8'(nx_ftune_in);
    ft_now = -1; ft_rel = -1; ft_changes = 0;
    qskew = skew;
    tx_on = 1'b0; tx = {};
    got_trims = {}; got_codes = {}; got_strobes = {}; got_trip = {}; got_rh = {}; got_rt = {};
    rx_bits = {}; rx_pattern_ok = 0;
    reference(nx_load, nx_code_in, nx_trim_in);
    setup_bits();
    ex_c0_now = -1; ex_park_now = -1; ex_rh_now = -1; ex_trim_now = -1;

    // hold reset over two bit periods (the new skew settles), release in the chosen phase
    repeat (3) @(posedge qclk);
    #(200.0 * rphase - skew + (on_edge ? 0.0 : 150.0));
    rst_n = 1'b1;
    t_rel = $realtime; ft_rel = int'(ftune_in);
    fork ft_watch(on_edge, nx_ftune_after); join_none
    ex_c0_now = ex_c0_first;
    ex_park_now = ex_park;
    ex_trim_now = ex_err ? -1 : ex_c0;

    if (abort) begin
      n = 0; nbits = 0;  // nbits counts the kicks here
      while (nbits < 3 && n < WATCHDOG) begin
        @(posedge clk); #1; n++;
        if (kick === 1'b1 && t_kick_r > $realtime - 2.0) nbits++;
      end
      if (nbits < 3) fail($sformatf("%s: no third trial", name));
      #249;
      if (!quiet) $display("case %-14s reset in its third trial", name);
      return;
    end

    n = 0;
    while (n < WATCHDOG && cal_done !== 1'b1) begin
      @(posedge clk);
      n++;
      #1;
    end
    #60;  // the last ramp bit's outcome is logged 50 ns after its strobe
    if (cal_done !== 1'b1) fail($sformatf("%s: no cal_done within %0d cycles", name, WATCHDOG));
    if (full && n > MAX_CAL_CYCLES) fail($sformatf("%s: calibration took %0d cycles", name, n));
    if (full && n > CAL_CYCLES)
      fail($sformatf("%s: calibration took %0d cycles, over the %0d stated", name, n, CAL_CYCLES));
    if (full && n > search_cycles) begin search_cycles = n; worst_case = name; end
    // a stored calibration that holds: 20 cycles for the first retest, 17 more for each retest
    // after it (steps down, or the codes one up); one that falls back: the calibration from reset
    // plus its retests, at most five of them (231)
    if (ex_loaded && n > LOAD_CYCLES + RETEST_CYCLES * (ex_nload - 1))
      fail($sformatf("%s: stored calibration took %0d cycles, over the %0d stated", name, n,
                     LOAD_CYCLES + RETEST_CYCLES * (ex_nload - 1)));
    if (nx_load && !ex_loaded && n > CAL_CYCLES + RETEST_CYCLES * ex_nload)
      fail($sformatf("%s: calibration after %0d retests took %0d cycles, over the %0d stated", name,
                     ex_nload, n, CAL_CYCLES + RETEST_CYCLES * ex_nload));
    if (nx_load && (ex_nload > LOAD_UP || (ex_ldown > 0 && ex_nload > LOAD_DOWN) || n > LOAD_MAX_CYCLES))
      fail($sformatf("%s: load took %0d retests and %0d cycles, over the %0d and %0d stated", name,
                     ex_nload, n, LOAD_UP, LOAD_MAX_CYCLES));
    if (ex_loaded && ex_ldown == 0 && ex_lup == 0 && n > load_cycles) load_cycles = n;
    if (ex_loaded && ex_ldown > 0 && n > load_step_cycles) load_step_cycles = n;
    if (ex_loaded && ex_lup > 0 && n > load_up_cycles) load_up_cycles = n;
    if (nx_load && !ex_loaded && ex_nload > 0 && n > load_fallback_cycles) load_fallback_cycles = n;

    if (ex_loaded) begin
      ex_rh = nx_rh_in;
      if (got_rt.size() != 0)
        fail($sformatf("%s: %0d ramp-height bits after a stored calibration", name, got_rt.size()));
    end else begin
      ramp_replay(used);
      if (ex_err) ex_rh = 0;
    end
    ex_rh_now = ex_rh;
    if (!ex_err && !ex_loaded) begin
      if (ex_rh < 0)
        fail($sformatf("%s: the ramp search stopped after %0d bits", name, got_rt.size()));
      else if (used != got_rt.size())
        fail($sformatf("%s: %0d ramp bits, the search needs %0d", name, got_rt.size(), used));
      `CTRL_TB_LIST(got_rh, gs)  `CTRL_TB_LIST(ex_rtry, es)
      if (gs != es) fail($sformatf("%s: ramp heights %s, expected %s", name, gs, es));
      // largest quiet height (at a park of 0 there is no ramp: the ramp copies the code's sinks),
      // on the search's grid of two codes, less the back-off
      hq = (nx_ramp_h > 31 || ex_park == 0) ? 31 : nx_ramp_h - 1;
      if (nx_nmode == 0 && ex_rh != backed((hq > 0 ? hq : 0) & ~1))
        fail($sformatf("%s: search keeps rh %0d with heights from %0d tripping", name, ex_rh, nx_ramp_h));
    end

    if (int'(code) != ex_park || cal_err !== ex_err || int'(rh) != ex_rh || cal !== 1'b0)
      fail($sformatf("%s: code %0d rh %0d cal_err %0d cal %0d, expected %0d %0d %0d 0", name,
                     code, rh, cal_err, cal, ex_park, ex_rh, ex_err));
    if (!ex_err && int'(trim) != ex_c0)
      fail($sformatf("%s: trim %0d after calibration, expected %0d", name, trim, ex_c0));
    if (ftune !== 8'(nx_ftune_in) || ft_changes != (nx_ftune_in != 0) || ftune_in !== 8'(nx_ftune_after))
      fail($sformatf("%s: ftune %0d after calibration (%0d changes), ftune_in %0d at the release and %0d now",
                     name, ftune, ft_changes, nx_ftune_in, ftune_in));
    `CTRL_TB_LIST(got_trims, gs)   `CTRL_TB_LIST(ex_trims, es)
    if (gs != es) fail($sformatf("%s: trim strobes %s, expected %s", name, gs, es));
    `CTRL_TB_LIST(got_codes, gs)   `CTRL_TB_LIST(ex_codes, es)
    if (gs != es) fail($sformatf("%s: trial codes %s, expected %s", name, gs, es));
    `CTRL_TB_LIST(got_strobes, gs) `CTRL_TB_LIST(ex_strobes, es)
    if (gs != es) fail($sformatf("%s: trial strobes %s, expected %s", name, gs, es));
    if (nx_strobes != "" && es != nx_strobes)
      fail($sformatf("%s: trial strobes %s, the case is made for %s", name, es, nx_strobes));
    `CTRL_TB_LIST(got_trip, gs)    `CTRL_TB_LIST(ex_trip, es)
    if (gs != es) fail($sformatf("%s: trial trips %s, expected %s", name, gs, es));
    last_rh = int'(rh);
    last_p0 = (nx_nmode == 1) ? p_tab[rh] : 0.0;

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
    if (ftune !== 8'(nx_ftune_in)) fail($sformatf("%s: ftune %0d after reception, %0d taken", name, ftune, nx_ftune_in));
    rxs = "";
    foreach (rx_bits[i]) rxs = {rxs, $sformatf("%0d", rx_bits[i])};
    if (rxs.len() == 0) rxs = "-";
    `CTRL_TB_LIST(got_codes, gs)
    if (gs.len() == 0) gs = "-";
    if (!quiet || failures != f0)
      $display("case %-14s c0=%0d T=%0d: code=%0d rh=%0d trim=%0d ftune=%0d cal_err=%0d cycles=%0d trials=%s trims=%0d rx=%s %s",
               name, nx_c0, nx_thr, code, rh, trim, ftune, cal_err, n, gs, got_trims.size(), rxs,
               failures == f0 ? "ok" : "FAIL");
    if (failures != f0) misses.push_back(name);
  endtask

  // A tank at frequency df (GHz) and phase th0 with a limit cycle a_lim, threshold 17: a trial
  // at code 17 must trip, so the park is 16; told against the - half's taps in the same order.
  task automatic tank_case(string name, real df, real th0, real a_lim, real tau_g, int rphase);
    int f0, k1, k0;
    dflt(); nx_df = df; nx_th0 = th0; nx_a_lim = a_lim; nx_tau_g = tau_g; nx_ramp_h = 8;
    run_case(name, 0.0, rphase, 0, 1, 0, 0, 0, 1);
    f0 = failures;
    trip_at(17, 8, 1'b1, k1);
    trip_at(17, 8, 1'b0, k0);
    if (k1 == 0 || int'(code) != 16 || cal_err !== 1'b0)
      fail($sformatf("%s: code 17 trips at strobe %0d of 8; parked at %0d, cal_err %0d", name, k1,
                     code, cal_err));
    $display("case %-14s f0 = %0.6f GHz: code 17 trips at strobe %0d of 8 (same tap order: %0d, 0 never) %s",
             name, df, k1, k0, failures == f0 ? "ok" : "FAIL");
    if (failures != f0) misses.push_back(name);
  endtask

  // The specified ramp-height search taken over every outcome with the noise chances p(h): a
  // Rayleigh envelope with p(h*) = p* and np Np a height (ramp_bound), or the model's p_tab
  // (use_tab, the noisy sets): the mean of p(rh kept) ("0" error), or the chance that the
  // height kept (rh plus the back-off) is h* or above, a noisy one.
  function automatic real p_nz(int h, int hs, real ps, real np);
    real z;
    if (h < 0) h = 0;
    if (use_tab) return p_tab[h];                          // the model's chances (noisy sets)
    z = $sqrt(-2.0 * $ln(ps)) * $exp(np * real'(hs - h));
    return $exp(-z * z / 2.0);
  endfunction

  function automatic real ramp_mean(int h, int rbit, int hs, real ps, real np, bit kept_hs);
    real q;
    int t;
    if (rbit == 0) return kept_hs ? ((h >= hs) ? 1.0 : 0.0) : p_nz(backed(h), hs, ps, np);
    t = h | (1 << rbit);
    q = (1.0 - p_nz(t, hs, ps, np)) ** need_of(rbit);
    return q * ramp_mean(t, rbit - 1, hs, ps, np, kept_hs) +
           (1.0 - q) * ramp_mean(h, rbit - 1, hs, ps, np, kept_hs);
  endfunction

  // A noisy ramp height: p* of quiet bits trip at h*, np Np a height, over N_SEEDS seeds. The
  // height kept is h* or above well under the 70% that one bit a height gives ((1-p*)^1 at 0.3),
  // and the mean '0' error at the rh kept, exact over the model's chances, is at most 1e-3.
  task automatic noisy_set(string name, int hs, real ps, real np, real max_kept);
    int kept, f0;
    real perr, pk, pe;
    kept = 0; perr = 0.0; f0 = failures;
    for (int s = 0; s < N_SEEDS; s++) begin
      dflt();
      nx_nmode = 1; nx_h_star = hs; nx_p_star = ps; nx_np = np; nx_seed = 1000 * hs + s + 7;
      run_case($sformatf("%s_s%0d", name, s), 0.0, s % 5, 1'b0, 1'b0, 0, 1'b0, 1'b1, 1'b1);
      if (last_rh + back >= hs) kept++;  // the height kept was the noisy one or above
      perr += last_p0 / N_SEEDS;
    end
    use_tab = 1'b1;
    pk = ramp_mean(0, 4, hs, ps, np, 1'b1);
    pe = ramp_mean(0, 4, hs, ps, np, 1'b0);
    use_tab = 1'b0;
    if (real'(kept) / N_SEEDS > max_kept || pk > max_kept)
      fail($sformatf("%s: noisy height kept %0d of %0d times, chance %0.3f", name, kept, N_SEEDS, pk));
    // a '0' error over 1e-3 is a listed miss, as in ramp_bound
    if (pe > 1.0e-3) misses.push_back($sformatf("%s_zero_err", name));
    $display("case %-14s h*=%0d p*=%0.2f %0.2f Np a code (model: p(h*-%0d) %0.1e, p(h*-1) %0.3f, p(h*) %0.3f, p(h*+1) %0.3f): h* or above kept %0d/%0d (chance %0.3f, limit %0.2f), mean '0' error at rh %0.1e seen, %0.1e exact, limit 1e-3 %s",
             name, hs, ps, np, back, p_tab[backed(hs)], p_tab[hs - 1], p_tab[hs], p_tab[hs + 1], kept,
             N_SEEDS, pk, max_kept, perr, pe, failures != f0 ? "FAIL" : (pe > 1.0e-3 ? "miss" : "ok"));
    if (failures != f0) misses.push_back(name);
  endtask

  // The back-off and bit counts against the '0' error at np Np a code: the worst mean over every
  // noisy height h* and chance p*, less what rh = 0 itself gives (no search does better), at
  // most 1e-3.
  task automatic ramp_bound(string from, real np);
    real e, w;
    int wh;
    real wp;
    w = 0.0; wh = 0; wp = 0.0;
    for (int hs = 1; hs < 32; hs++)
      for (int i = 1; i < 200; i++) begin
        e = ramp_mean(0, 4, hs, real'(i) / 200.0, np, 1'b0) - p_nz(0, hs, real'(i) / 200.0, np);
        if (e > w) begin w = e; wh = hs; wp = real'(i) / 200.0; end
      end
    // a '0' error over 1e-3 is a listed miss (the back-off that the '1' allows, rtl/wurx_ctrl.sv)
    if (w > ramp_zero_err) ramp_zero_err = w;
    $display("case %-14s %0.2f Np a code (%s), back-off %0d codes = %0.2f Np: worst mean '0' error at the rh kept, above rh = 0's own, %0.1e (h*=%0d, p*=%0.3f), limit 1e-3 %s",
             "ramp_bound", np, from, back, np * back, w, wh, wp, w > 1.0e-3 ? "miss" : "ok");
    if (w > 1.0e-3) misses.push_back($sformatf("ramp_bound_%0.2f", np));
  endtask

  int trim_c0s[4] = '{6, 9, 22, 26};

  initial begin
    back = dut.RH_BACKOFF;
    #20;
    //                           skew rph edge send rmode abort quiet full
    // qclk aligned, leading and lagging
    dflt(); nx_ramp_h = 6;
    run_case("t17",              0.0, 0, 0, 1, 0, 0, 0, 1);
    dflt(); nx_ramp_h = 6;
    run_case("t17_lead",        -1.0, 1, 0, 1, 0, 0, 0, 1);
    dflt(); nx_ramp_h = 6;
    run_case("t17_lag",          1.0, 2, 0, 1, 0, 0, 0, 1);
    dflt(); nx_ramp_h = 6;
    run_case("edge_rel",         0.0, 0, 1, 1, 0, 0, 0, 1);

    // trim search: flip codes, the two ends of the usable range, and no flip
    for (int i = 0; i < 4; i++) begin
      dflt(); nx_c0 = trim_c0s[i]; nx_ramp_h = 9 + i;
      run_case($sformatf("trim_c%0d", nx_c0), 0.0, i, 0, 1, 0, 0, 0, 1);
    end
    dflt(); nx_c0 = 4;  run_case("trim_c4_err",    0.0, 1, 0, 0, 0, 0, 0, 1);
    dflt(); nx_c0 = 5;  run_case("trim_c5_err",    0.0, 0, 0, 0, 0, 0, 0, 1);  // c0 - 1 - K < 0
    dflt(); nx_c0 = 27; run_case("trim_c27_err",   0.0, 2, 0, 0, 0, 0, 0, 1);
    dflt(); nx_c0 = 0;  run_case("trim_noflip_0",  0.0, 3, 0, 0, 0, 0, 0, 1);
    dflt(); nx_c0 = 32; run_case("trim_noflip_1",  0.0, 4, 0, 0, 0, 0, 0, 1);

    // thresholds
    dflt(); nx_thr = 0;  nx_ramp_h = 6;  run_case("t0",   0.0, 0, 0, 0, 0, 0, 0, 1);
    dflt(); nx_thr = 1;  nx_ramp_h = 5;  run_case("t1",   0.0, 3, 0, 1, 0, 0, 0, 1);
    dflt(); nx_thr = 46; nx_ramp_h = 20; run_case("t46",  0.0, 1, 0, 1, 0, 0, 0, 1);
    dflt(); nx_thr = 63; nx_ramp_h = 3;  run_case("t63",  0.0, 4, 0, 1, 0, 0, 0, 1);
    dflt(); nx_thr = 64; nx_ramp_h = 6;  run_case("none", 0.0, 0, 0, 0, 0, 0, 0, 1);

    // slow growth just above the threshold: only the retest's 16 strobes see it
    dflt(); nx_slow = 1; nx_ramp_h = 6;            run_case("slow17", 0.0, 1, 0, 1, 0, 0, 0, 1);
    dflt(); nx_slow = 1; nx_thr = 46; nx_c0 = 12;  run_case("slow46", 0.0, 3, 0, 1, 0, 0, 0, 1);
    // Code 0 growing slowly: its G is the quench's, so the tank cannot be quenched and carries
    // each trial's oscillation into the next, settling at code 0's limit cycle (a_lim 28 mV and
    // tau_slow 300 ns make it about 20 mV: missed by 8 strobes at the worst phase and frequency,
    // caught by 16). The kick phase, tank frequency and a_lim are sought for the path the case
    // is made for: code 0's trial quiet, its retest tripping: cal_err.
    dflt(); nx_slow = 1; nx_thr = 1; nx_a_lim = 28.0; nx_tau_slow = 300.0;
    seek("slow1", P_RETEST0, 1'b1, 1'b1);                run_case("slow1",  0.0, 2, 0, 0, 0, 0, 0, 1);

    // RF phase: a limit cycle of 7.2 mV, just above d (6.6 mV), that only the - polarity, or
    // only one tap, catches
    dflt(); nx_a_lim = 7.2; nx_th0 = 3.141592653589793;
    run_case("ph_minus_only",    0.0, 0, 0, 1, 0, 0, 0, 1);
    dflt(); nx_a_lim = 7.2; nx_th0 = -3.141592653589793 / 2.0; nx_thr = 46;
    run_case("ph_tap2_only",     0.0, 2, 0, 1, 0, 0, 0, 1);
    dflt(); nx_a_lim = 7.2; nx_th0 = 3.0 * 3.141592653589793 / 4.0; nx_thr = 1;
    run_case("ph_tap1_minus",    0.0, 4, 0, 1, 0, 0, 0, 1);
    // tone 2.5 MHz off a 5 MHz multiple: caught on tap 2 after two steps of pi (at this offset
    // both halves meet the same four signed phases: cover 0.707 at th0 = 0, which would need
    // 9.3 mV, and 0.383 at the worst th0)
    dflt(); nx_a_lim = 7.2; nx_df = 0.0025; nx_thr = 30; nx_th0 = PI;
    run_case("ph_drift",         0.0, 1, 0, 1, 0, 0, 0, 1);

    // Tank frequency: the phase cover of a trial and of a retest over every frequency; at
    // 5 MHz x (480 + 7/8) and (480 + 3/8) the tank's phase steps with the taps, which the
    // - half's reversed taps undo; at the worst frequency, a limit cycle of 1.05 d / cover
    begin
      real c8, c16, c8s, fw, tw;
      int f0;
      f0 = failures;
      tap_cover(8, 1'b0, 20000, c8s);
      tap_cover(16, 1'b1, 20000, c16);
      tap_cover(8, 1'b1, 20000, c8);
      fw = cov_fo; tw = cov_th0;
      if (c8 < MIN_COVER || c16 < c8)
        fail($sformatf("ph_cover: trial %0.3f, retest %0.3f", c8, c16));
      $display("case %-14s least cover: trial %0.3f at 5 MHz x (N + %0.4f), retest %0.3f, limit %0.2f; same tap order %0.3f %s",
               "ph_cover", c8, fw, c16, MIN_COVER, c8s, failures == f0 ? "ok" : "FAIL");
      if (failures != f0) misses.push_back("ph_cover");
      tank_case("blind_7_8", 5.0e-3 * (480.0 + 7.0 / 8.0), PI / 8.0, 1.0e3, 150.0, 2);
      tank_case("blind_3_8", 5.0e-3 * (480.0 + 3.0 / 8.0), PI / 8.0, 1.0e3, 150.0, 3);
      tank_case("ph_worst_f", 5.0e-3 * (480.0 + fw), tw, 1.05 * (K + 0.5) * LSB_MV / c8,
                100.0, 4);
    end

    // worst calibration length: threshold 1, every trip on a trial's last strobe (tap 0 at -d,
    // th0 = pi), retest quiet, the ramp search's longest path (every height takes all its bits:
    // 16 kept, 24 trips on its third, 20 kept, 22 trips on its second), reset released at each
    // CLK5 phase of the bit
    for (int p = 0; p < 5; p++) begin
      dflt(); nx_thr = 1; nx_tau_g = 1400.0; nx_th0 = PI; nx_nmode = 2;
      nx_script = {0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1}; nx_strobes = "8,8,8,8,8,8,8,16";
      run_case($sformatf("late_p%0d", p), 0.0, p, 0, 1, 0, 0, 0, 1);
    end
    // every height trips on its last bit: none kept, rh 0; every one quiet: 30 kept
    dflt(); nx_nmode = 2; nx_script = {0, 0, 1, 0, 0, 1, 0, 0, 1, 0, 1};
    run_case("ramp_trip_last", 0.0, 2, 0, 1, 0, 0, 0, 1);
    dflt(); nx_nmode = 2; nx_script = {0, 0, 0, 0, 0, 0, 0, 0, 0, 0, 0};
    run_case("ramp_all_quiet", 0.0, 1, 0, 1, 0, 0, 0, 1);
    dflt(); nx_ramp_h = 0;  run_case("ramp_h0",  0.0, 3, 0, 1, 0, 0, 0, 1);
    dflt(); nx_ramp_h = 32; run_case("ramp_none", 0.0, 4, 0, 1, 0, 0, 0, 1);

    // stored calibration (load: code, trim, rh), the tank's park P = 16 (threshold 17): the
    // stored code quiet and the code one up tripping holds it, at each release phase, no trim or
    // ramp search; a trip steps the code down one and retests, up to three below the loaded code;
    // a quiet code one up steps up one and retests the next, up to three above it
    for (int p = 0; p < 5; p++) begin
      dflt(); nx_load = 1; nx_code_in = 16; nx_trim_in = 16; nx_rh_in = 9 + 5 * p;
      nx_strobes = "16,2";
      run_case($sformatf("load_quiet_p%0d", p), 0.0, p, 0, 1, 0, 0, 0, 0);
    end
    dflt(); nx_load = 1; nx_code_in = 17; nx_rh_in = 7; nx_ftune_in = 3;     // P + 1
    nx_strobes = "2,16";
    run_case("load_once",        0.0, 1, 0, 1, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 18; nx_rh_in = 7; nx_ramp_h = 7;       // P + 2
    run_case("load_twice",       0.0, 2, 0, 1, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 19; nx_rh_in = 12;                     // P + 3
    nx_strobes = "2,2,2,16";
    run_case("load_thrice",      0.0, 3, 0, 1, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 15; nx_rh_in = 13;                     // P - 1
    nx_strobes = "16,16,2";
    run_case("load_up_once",     0.0, 4, 0, 1, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 14; nx_rh_in = 2; nx_ftune_in = 17;    // P - 2
    nx_strobes = "16,16,16,2";
    run_case("load_up_twice",    0.0, 0, 0, 1, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 13; nx_rh_in = 30;                     // P - 3
    nx_strobes = "16,16,16,16,2";
    run_case("load_up_thrice",   0.0, 1, 0, 1, 0, 0, 0, 0);
    // the longest load that holds above the loaded code: P - 3 = 16, the code one above P (20,
    // below the threshold 21) tripping on a retest's 16th strobe only (slow growth): 20 + 4 x 17
    dflt(); nx_load = 1; nx_code_in = 16; nx_thr = 21; nx_slow = 1; nx_n_slow = 1;
    nx_tau_slow = 2700.0; nx_th0 = PI; nx_rh_in = 4; nx_strobes = "16,16,16,16,16";
    run_case("load_up_late",     0.0, 2, 0, 1, 0, 0, 0, 0);
    // P - 4: four codes up quiet, past three steps: the calibration from reset, no cal_err
    dflt(); nx_load = 1; nx_code_in = 12; nx_ramp_h = 11; nx_ftune_in = 201;
    nx_strobes = "16,16,16,16,16,2,8,2,2,2,2,16";
    run_case("load_up_four",     0.0, 2, 0, 1, 0, 0, 0, 0);
    // the threshold moved far up (17 to 40) since the stored 16: the calibration from reset
    dflt(); nx_load = 1; nx_code_in = 16; nx_thr = 40; nx_ramp_h = 19;
    run_case("load_thr_far_up",  0.0, 3, 0, 1, 0, 0, 0, 0);
    // at the top of the DAC: 62 held with 63 tripping; a quiet 63 has no code one up to retest,
    // and no code trips (threshold 64): the calibration from reset ends in cal_err
    dflt(); nx_load = 1; nx_code_in = 61; nx_thr = 63; nx_rh_in = 19;
    nx_strobes = "16,16,2";
    run_case("load_top_62",      0.0, 4, 0, 1, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 62; nx_thr = 64; nx_rh_in = 19;
    run_case("load_top_none",    0.0, 0, 0, 0, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 63; nx_thr = 64; nx_rh_in = 19;
    run_case("load_63_quiet",    0.0, 1, 0, 0, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 16; nx_slow = 1; nx_rh_in = 0;
    run_case("load_slow",        0.0, 3, 0, 1, 0, 0, 0, 0);
    // the stored code one above the park trips, and so does the park (slow growth, as from the
    // input noise near the threshold): two below the loaded code holds
    dflt(); nx_load = 1; nx_code_in = 17; nx_slow = 1; nx_rh_in = 5;
    run_case("load_slow_park",   0.0, 4, 0, 1, 0, 0, 0, 0);
    // the longest load that holds below the loaded code: three codes trip on a retest's 16th
    // strobe (slow growth), the fourth below the loaded one is quiet; 20 + 3 x 17
    dflt(); nx_load = 1; nx_code_in = 19; nx_thr = 20; nx_slow = 1; nx_n_slow = 3;
    nx_tau_slow = 2700.0; nx_th0 = PI; nx_rh_in = 3; nx_strobes = "16,16,16,16";
    run_case("load_steps_late",  0.0, 0, 0, 1, 0, 0, 0, 0);
    // the threshold drifted four codes down: four retests trip, the calibration from reset
    dflt(); nx_load = 1; nx_code_in = 20; nx_ramp_h = 7; nx_ftune_in = 240;
    run_case("load_four_trip",   0.0, 1, 0, 1, 0, 0, 0, 0);
    // three steps from code 3 hold at code 0
    dflt(); nx_load = 1; nx_code_in = 3; nx_thr = 1; nx_rh_in = 21;
    run_case("load_hold_zero",   0.0, 2, 0, 1, 0, 0, 0, 0);
    // code 0 trips: the steps end there, the calibration from reset finds code 0 tripping too
    // and raises cal_err; from a loaded 0, 1 and 2. Code 0 growing, the tank cannot be quenched:
    // the trim search after the retests reads its oscillation, so the kick phase and tank
    // frequency are sought for which it still finds a flip code in range
    dflt(); nx_load = 1; nx_code_in = 0; nx_thr = 0; nx_rh_in = 31;
    seek("load_zero", P_SEARCH0, 1'b1, 1'b0);
    run_case("load_zero",        0.0, 4, 0, 0, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 1; nx_thr = 0; nx_rh_in = 31;
    seek("load_one_zero", P_SEARCH0, 1'b1, 1'b0);
    run_case("load_one_zero",    0.0, 0, 0, 0, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 2; nx_thr = 0; nx_rh_in = 31;
    seek("load_two_zero", P_SEARCH0, 1'b1, 1'b0);
    run_case("load_two_zero",    0.0, 1, 0, 0, 0, 0, 0, 0);
    // code 0 trips only slowly: the search parks at 0, whose retest trips: cal_err (code 0's
    // limit cycle about 20 mV as in slow1; kick phase, tank frequency, a_lim sought for that path)
    dflt(); nx_load = 1; nx_code_in = 2; nx_thr = 1; nx_slow = 1; nx_rh_in = 31; nx_a_lim = 28.0;
    nx_tau_slow = 300.0;
    seek("load_two_slow0", P_RETEST0, 1'b1, 1'b1);
    run_case("load_two_slow0",   0.0, 2, 0, 0, 0, 0, 0, 0);
    // the stored zero at the ends of its range holds; one past them is stale: the calibration
    // from reset, trim search first, no cal_err
    dflt(); nx_load = 1; nx_code_in = 16; nx_c0 = 6; nx_trim_in = 6; nx_rh_in = 31;
    run_case("load_trim6",       0.0, 0, 0, 1, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 16; nx_c0 = 26; nx_trim_in = 26; nx_rh_in = 0;
    run_case("load_trim26",      0.0, 1, 0, 1, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 16; nx_trim_in = 5; nx_ramp_h = 7;
    run_case("load_trim5_stale", 0.0, 2, 0, 1, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 16; nx_trim_in = 27; nx_ramp_h = 9;
    run_case("load_trim27_stale", 0.0, 3, 0, 1, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 16; nx_trim_in = 0; nx_c0 = 6;
    run_case("load_trim0_stale", 0.0, 4, 0, 1, 0, 0, 0, 0);
    // the sampler's zero moved from the stored 16 to 10: all four retests trip at the stored
    // levels, the trim search finds 10 and the calibration goes on from there
    dflt(); nx_load = 1; nx_code_in = 16; nx_trim_in = 16; nx_c0 = 10; nx_ramp_h = 12;
    run_case("load_trim_moved",  0.0, 0, 0, 1, 0, 0, 0, 0);
    // the sampler has lost its flip since the stored 16: all four retests trip, the trim search
    // finds no flip: cal_err
    dflt(); nx_load = 1; nx_code_in = 16; nx_c0 = 32;
    run_case("load_trim_err",    0.0, 0, 0, 0, 0, 0, 0, 0);

    // the longest stored-calibration paths: four retests trip on their 16th strobe (codes 4 to 1,
    // slow), then the calibration from reset: its trials trip on their 8th strobe, the park (4,
    // slow) trips on the retest's 16th and the ramp search takes its longest path; at each
    // release phase of the bit, against the 146 of a calibration from reset plus four retests
    for (int p = 0; p < 5; p++) begin
      dflt(); nx_load = 1; nx_code_in = 4; nx_thr = 5; nx_tau_g = 1400.0; nx_th0 = PI;
      nx_slow = 1; nx_n_slow = 4; nx_tau_slow = 2700.0; nx_nmode = 2;
      nx_script = {0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1}; nx_strobes = "16,16,16,16,8,8,8,8,8,8,16";
      run_case($sformatf("load_late_p%0d", p), 0.0, p, 0, 1, 0, 0, 0, 0);
    end
    // and five quiet retests (codes 1 to 5, below the slow 6 and 7 and the threshold 8), then the
    // same: against the 146 plus five retests
    for (int p = 0; p < 5; p++) begin
      dflt(); nx_load = 1; nx_code_in = 1; nx_thr = 8; nx_tau_g = 1400.0; nx_th0 = PI;
      nx_slow = 1; nx_n_slow = 2; nx_tau_slow = 2700.0; nx_nmode = 2;
      nx_script = {0, 0, 0, 0, 0, 1, 0, 0, 0, 0, 1};
      run_case($sformatf("load_up_late_p%0d", p), 0.0, p, 0, 1, 0, 0, 0, 0);
    end

    // the frequency trim (every case checks it too): ftune_in taken at the release with load low
    // and high, at the ends of its range, on a release on a rising edge of CLK5; held while
    // ftune_in changes after the release; a second reset, in slot 3 of a bit, takes a new value
    dflt(); nx_ftune_in = 0; nx_ftune_after = 255; nx_ramp_h = 6;
    run_case("ftune_0",          0.0, 3, 0, 1, 0, 0, 0, 1);
    dflt(); nx_ftune_in = 8'hA5; nx_ftune_after = 8'h5A; nx_ramp_h = 6;
    run_case("ftune_load0",      0.0, 1, 0, 1, 0, 0, 0, 1);
    dflt(); nx_ftune_in = 77; nx_ftune_after = 78; nx_ramp_h = 6;
    run_case("ftune_reset2",     0.0, 4, 0, 1, 1, 0, 0, 1);
    dflt(); nx_load = 1; nx_code_in = 16; nx_rh_in = 9; nx_ftune_in = 8'h3C; nx_ftune_after = 8'hC3;
    run_case("ftune_load1",      0.0, 2, 0, 1, 0, 0, 0, 0);
    dflt(); nx_load = 1; nx_code_in = 16; nx_rh_in = 9; nx_ftune_in = 255; nx_ftune_after = 0;
    run_case("ftune_255_edge",   0.0, 0, 1, 1, 0, 0, 0, 0);

    // reset in the middle of a bit, in the middle of a trial; clean restarts
    dflt(); nx_ramp_h = 6;
    run_case("rst_mid_bit",      0.0, 1, 0, 1, 1, 0, 0, 1);
    dflt(); nx_ramp_h = 6;
    run_case("abort_trial",      0.0, 2, 0, 0, 0, 1, 0, 1);
    dflt(); nx_ramp_h = 6;
    run_case("rst_mid_trial",    1.0, 3, 0, 1, 0, 0, 0, 1);

    // a noisy height at the smallest measured step (0.23 Np a code, ss_hot) and the largest
    // (0.4, tt), at heights on and off the search's grid; then the bound at every step of np_tab
    noisy_set("noisy16_023", 16, 0.3, 0.23, 0.5);
    noisy_set("noisy13_023", 13, 0.3, 0.23, 0.5);
    noisy_set("noisy22_023", 22, 0.3, 0.23, 0.5);
    noisy_set("noisy14_040", 14, 0.3, 0.40, 0.5);
    noisy_set("noisy11_040", 11, 0.3, 0.40, 0.5);
    for (int i = 0; i < N_NP; i++) ramp_bound(np_from[i], np_tab[i]);

    // every threshold, with varied flip codes, phases, ramp heights, skews and release phases,
    // and stored values that load low must leave unused
    for (int t = 0; t <= 64; t++) begin
      dflt();
      nx_thr = t; nx_c0 = 6 + (t * 7) % 21; nx_th0 = real'(t % 8) * 3.141592653589793 / 4.0;
      nx_a_lim = (t % 2) ? 7.2 : 1.0e3; nx_ramp_h = (t * 5) % 33;
      nx_trim_in = (t * 11) % 32; nx_rh_in = (t * 3) % 32;  // load low: not used
      nx_ftune_in = (t * 37 + 11) % 256; nx_ftune_after = 255 - nx_ftune_in;
      run_case($sformatf("sweep_t%0d", t), real'(t % 3) - 1.0, t % 5, 0, 0, 0, 0, 0, 1);
    end

    foreach (misses[i]) $display("miss: %s", misses[i]);
    $display("worst calibration: %s", worst_case);
    $display("ramp_backoff = %0d", back);
    $display("ramp_zero_err = %0.2e", ramp_zero_err);
    $display("load_cycles = %0d", load_cycles);
    $display("load_step_cycles = %0d", load_step_cycles);
    $display("load_up_cycles = %0d", load_up_cycles);
    $display("load_fallback_cycles = %0d", load_fallback_cycles);
    $display("failures = %0d", failures);
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("search_cycles = %0d", search_cycles);
    $finish;
  end

endmodule
