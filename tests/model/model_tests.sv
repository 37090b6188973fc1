`timescale 1ns/1ps
// model_tests: known-answer tests of wurx_model (model/wurx_model.sv)
//
// Run by tests/model/run_model_tests.sh with +params=tests/cases/model_params_tt.txt (a made-up
// tt-like file); +load_only stops after loading the file (the script's garbled copies). Each test drives the model's pins directly and compares with a closed form:
// deterministic answers within 1 %, noise within 6 % (about 4 sigma of its estimate), tight enough
// to catch a factor of 2, a swapped tap or a wrong sign. Ends with "N passed, M failed" and exits
// non-zero ($fatal) on any failure.
module model_tests;
  localparam real PI = 3.141592653589793;

  real        rf = 0.0, iref = 20.0e-6, vdd = 1.8, vss = 0.0;
  logic [5:0] code = 6'd16;
  logic [4:0] rh = 5'd0, trim = 5'd16;
  logic [7:0] ftune = 8'd150;  // the file's ftune: the tank at f0_hz
  logic [1:0] ph = 2'd0;
  logic       q_off = 1'b1, ramp_en = 1'b0, kick = 1'b0, pk_rst = 1'b1, cmp_clk = 1'b0, cal = 1'b1;
  logic       cmp;

  wurx_model m (
    .rfin(rf), .code(code), .rh(rh), .ftune(ftune), .q_off(q_off), .ramp_en(ramp_en), .kick(kick),
    .pk_rst(pk_rst), .cmp_clk(cmp_clk), .cal(cal), .ph(ph), .trim(trim), .cmp(cmp),
    .iref(iref), .vdd(vdd), .vss(vss)
  );

  int passed = 0, failed = 0;

  task automatic check(string name, bit ok, string detail);
    if (ok) begin passed++; $display("PASS %-22s %s", name, detail); end
    else begin failed++; $display("FAIL %-22s %s", name, detail); end
  endtask

  function automatic bit near(real a, real b, real tol);  // |a - b| <= tol |b|
    return (a - b <= tol * (b < 0.0 ? -b : b)) && (b - a <= tol * (b < 0.0 ? -b : b));
  endfunction

  function automatic real mag();
    return $sqrt(m.vr * m.vr + m.vi * m.vi);
  endfunction

  // Quench for 1 us (the tank at rest), then release at code c with pk_rst low.
  task automatic rest_then(int c);
    q_off = 1'b1; pk_rst = 1'b1; ramp_en = 1'b0; kick = 1'b0; rf = 0.0;
    code = 6'(c);
    #1000;
    m.sync();
    m.vr = 0.0; m.vi = 0.0;
    q_off = 1'b0; pk_rst = 1'b0;
    #0;
  endtask

  // Bernoulli closed form of the free tank: x(t) = x0 e^{-kt} / (1 + b x0 (1 - e^{-kt}) / k)
  function automatic real free_amp(real a0, real g, real t);
    real k, b, x0, e;
    k = g / m.c_f; b = m.lsb_s / (m.c_f * m.a1_v * m.a1_v); x0 = a0 * a0; e = $exp(-k * t);
    return $sqrt(x0 * e / (1.0 + b * x0 * (1.0 - e) / k));
  endfunction

  initial begin
    string pfile;
    real g, a, want, got, t0, r, s, sum, x, i_n, h0, ph_want;
    int n, c;
    if (!$value$plusargs("params=%s", pfile)) $fatal(1, "model_tests: no +params=FILE");
    m.load_params(pfile);
    if ($test$plusargs("load_only")) begin
      $display("loaded %s: T %0d, LSB %g S", pfile, m.thr_code, m.lsb_s);
      $finish;
    end
    #1;

    // ---- parameter file as read ----
    check("params_threshold", m.thr_code == 17 && near(m.lsb_s, 1.30e-4, 1.0e-3),
          $sformatf("T %0d (17), LSB %g S (1.30e-4)", m.thr_code, m.lsb_s));
    check("params_ftune", m.ftune_cal == 150 && m.f_step_hz == 1.4e6 && m.f_tank_hz == m.f0_hz,
          $sformatf("ftune %0d (150), f_step_hz %g (1.4e6), tank %0.6f GHz at the pins' %0d (f0_hz %0.6f)",
                    m.ftune_cal, m.f_step_hz, m.f_tank_hz / 1.0e9, ftune, m.f0_hz / 1.0e9));
    check("params_ramp_row", near(m.ramp_s[31][30], 31.0 * 31.6e-6, 2.0e-3) && m.ramp_s[0][40] == 0.0 &&
          near(m.ramp_s[1][15], 31.6e-6 * 0.25, 2.0e-3),
          $sformatf("ramp_s[31][30] %g, [1][15] %g", m.ramp_s[31][30], m.ramp_s[1][15]));

    // ---- free decay, small signal: exp(-G t / 2C) (code 15: G = +197 uS) ----
    m.en_v = 0.0; m.kick_v = 1.0e-6; m.kick_phase = 0.0;
    rest_then(15);
    kick = 1'b1; #50; m.sync();
    g = m.g_code_s[15];
    want = 1.0e-6 * $exp(-g * 50.0e-9 / (2.0 * m.c_f));
    check("decay_small", near(mag(), want, 0.01), $sformatf("|V| %g against %g", mag(), want));
    // the same code under q_off decays at g_code_s[0]
    q_off = 1'b1; #10; m.sync();
    want = want * $exp(-m.g_code_s[0] * 10.0e-9 / (2.0 * m.c_f));
    check("decay_q_off", near(mag(), want, 0.01), $sformatf("|V| %g against %g (G = g_code_s[0])", mag(), want));

    // ---- free decay from 0.1 V (the describing function): Bernoulli closed form ----
    m.kick_v = 0.1;
    rest_then(15);
    kick = 1'b1; #20; m.sync();
    want = free_amp(0.1, m.g_code_s[15], 20.0e-9);
    got = mag();
    #80; m.sync();
    check("decay_large", near(got, want, 0.01) && near(mag(), free_amp(0.1, m.g_code_s[15], 100.0e-9), 0.01),
          $sformatf("|V| %g, %g against %g, %g (the linear decay would give %g)", got, mag(), want,
                    free_amp(0.1, m.g_code_s[15], 100.0e-9), 0.1 * $exp(-m.g_code_s[15] * 20.0e-9 / (2.0 * m.c_f))));

    // ---- growth from the kick to the limit cycle A1 sqrt(dG / LSB): codes 17 and 20 ----
    m.kick_v = 2.3e-3;
    for (int i = 0; i < 2; i++) begin
      c = (i == 0) ? 17 : 20;
      rest_then(c);
      kick = 1'b1; #100; m.sync();
      got = mag();
      want = free_amp(2.3e-3, m.g_code_s[c], 100.0e-9);
      #3000; m.sync();
      a = m.a1_v * $sqrt(-m.g_code_s[c] / m.lsb_s);
      check($sformatf("limit_cycle_%0d", c), near(got, want, 0.01) && near(mag(), a, 0.01),
            $sformatf("|V| at 100 ns %g against %g; after 3 us %g against A1 sqrt(dG/LSB) %g", got, want, mag(), a));
      kick = 1'b0;
    end

    // ---- steady state of a tone at f0: i / G, i = gm_eff EMF / 2 (code 15, small signal) ----
    rest_then(15);
    rf = 20.0e-6;
    #400; m.sync();
    want = 0.5 * m.gm_eff_s * 20.0e-6 / m.g_code_s[15];
    check("tone_f0", near(mag(), want, 0.01), $sformatf("|V| %g against i / G = %g", mag(), want));
    // compressed (code 16, 1 mV and 63 mV EMF, -20 dBm): (G + LSB V^2 / A1^2) V = i, solved by
    // bisection
    for (int i = 0; i < 2; i++) begin
      real lo, hi, mid, i1, emf;
      emf = (i == 0) ? 1.0e-3 : 63.2e-3;
      rest_then(16);
      rf = emf;
      #400; m.sync();
      i1 = 0.5 * m.gm_eff_s * emf;
      lo = 0.0; hi = i1 / m.g_code_s[16];
      repeat (60) begin
        mid = 0.5 * (lo + hi);
        if ((m.g_code_s[16] + m.lsb_s * mid * mid / (m.a1_v * m.a1_v)) * mid > i1) hi = mid; else lo = mid;
      end
      check((i == 0) ? "tone_compressed" : "tone_compressed_strong", near(mag(), mid, 0.01),
            $sformatf("|V| %g against %g (uncompressed i / G %g)", mag(), mid, i1 / m.g_code_s[16]));
    end

    // ---- a tone off f0: |1 / (1 + j 2C 2 pi df / G)| and its phase, both sides ----
    for (int i = 0; i < 3; i++) begin
      real df, hr, hi_, vr_t, vi_t, th;
      df = (i == 0) ? 5.0e6 : ((i == 1) ? -5.0e6 : 20.0e6);
      rest_then(15);
      m.sync();
      m.f_rf_hz = m.f0_hz + df; m.rf_phase = 0.0;
      rf = 20.0e-6;
      #400; m.sync();
      g = m.g_code_s[15];
      x = 2.0 * m.c_f * 2.0 * PI * df / g;
      want = 0.5 * m.gm_eff_s * 20.0e-6 / g / $sqrt(1.0 + x * x);
      // V exp(-j w t) / i against 1 / (G (1 + j x)): phase -atan(x)
      th = -2.0 * PI * (df * $realtime * 1.0e-9 - $floor(df * $realtime * 1.0e-9));
      vr_t = m.vr * $cos(th) - m.vi * $sin(th);
      vi_t = m.vr * $sin(th) + m.vi * $cos(th);
      got = $atan2(vi_t, vr_t);
      check($sformatf("tone_off_%0.0fMHz", df / 1.0e6), near(mag(), want, 0.01) &&
            got - (-$atan(x)) < 0.01 && (-$atan(x)) - got < 0.01,
            $sformatf("|V| %g against %g, phase %0.4f against %0.4f rad", mag(), want, got, -$atan(x)));
      m.sync(); m.f_rf_hz = m.f0_hz;
    end
    rf = 0.0;

    // ---- the frequency trim: f0(ftune) = f0_hz - (ftune - ftune_cal) f_step_hz. Two codes up
    // lower the tank by two steps, three down raise it by three ----
    ftune = 8'(m.ftune_cal + 2); #1; m.sync();
    got = m.f_tank_hz - m.f0_hz;
    ftune = 8'(m.ftune_cal - 3); #1; m.sync();
    x = m.f_tank_hz - m.f0_hz;
    check("ftune_steps", near(got, -2.0 * m.f_step_hz, 1.0e-6) && near(x, 3.0 * m.f_step_hz, 1.0e-6),
          $sformatf("ftune + 2: %0.4f MHz (-2 steps: %0.4f); ftune - 3: %0.4f MHz (%0.4f)", got / 1.0e6,
                    -2.0e-6 * m.f_step_hz, x / 1.0e6, 3.0e-6 * m.f_step_hz));
    // a tone at f0(ftune) drives the tank to i / G at any ftune (code 15, small signal): at the
    // file's ftune, at 40 codes up and at 60 down, each to within 1 % of the same steady state
    begin
      real v[3];
      int fts[3];
      fts = '{0, 40, -60};
      for (int i = 0; i < 3; i++) begin
        ftune = 8'(m.ftune_cal + fts[i]);
        rest_then(15);
        m.sync(); m.f_rf_hz = m.f0_of(int'(ftune)); m.rf_phase = 0.0;
        rf = 20.0e-6;
        #400; m.sync();
        v[i] = mag();
        rf = 0.0;
      end
      want = 0.5 * m.gm_eff_s * 20.0e-6 / m.g_code_s[15];
      check("ftune_tone_on_f0", near(v[0], want, 0.01) && near(v[1], want, 0.01) && near(v[2], want, 0.01),
            $sformatf("|V| %g, %g, %g at ftune %0d, %0d, %0d against i / G = %g", v[0], v[1], v[2],
                      m.ftune_cal, m.ftune_cal + 40, m.ftune_cal - 60, want));
    end
    // a tone at f0_hz with the trim two codes up: the tank two steps below it, so the tone is
    // 2 f_step_hz above the tank: |1 / (1 + j x)| and phase -atan(x), x = 2C 2 pi df / G > 0
    // (the sign tells a tank moved the wrong way)
    begin
      real df, vr_t, vi_t, th;
      ftune = 8'(m.ftune_cal + 2);
      rest_then(15);
      m.sync(); m.f_rf_hz = m.f0_hz; m.rf_phase = 0.0;
      rf = 20.0e-6;
      #400; m.sync();
      df = 2.0 * m.f_step_hz;
      g = m.g_code_s[15];
      x = 2.0 * m.c_f * 2.0 * PI * df / g;
      want = 0.5 * m.gm_eff_s * 20.0e-6 / g / $sqrt(1.0 + x * x);
      th = -2.0 * PI * (df * $realtime * 1.0e-9 - $floor(df * $realtime * 1.0e-9));
      vr_t = m.vr * $cos(th) - m.vi * $sin(th);
      vi_t = m.vr * $sin(th) + m.vi * $cos(th);
      got = $atan2(vi_t, vr_t);
      check("ftune_detuned", near(mag(), want, 0.01) && got - (-$atan(x)) < 0.01 && (-$atan(x)) - got < 0.01,
            $sformatf("|V| %g against %g, phase %0.4f against %0.4f rad (tone %0.2f MHz above the tank)",
                      mag(), want, got, -$atan(x), df / 1.0e6));
      rf = 0.0;
      m.sync(); m.f_rf_hz = m.f0_hz;
    end
    // the trim moves the frequency, not the charge: a ringing tank keeps its node voltage
    // Re{V exp(j 2 pi f t)} across a change of ftune, and rings at the new frequency after it
    begin
      real v0, v1, ta;
      ftune = 8'(m.ftune_cal);
      m.kick_v = 1.0e-3; m.kick_phase = 0.3;
      rest_then(15);
      kick = 1'b1;
      #37.123; m.sync();
      ta = $realtime;
      v0 = m.vr * $cos(2.0 * PI * m.frac(m.f_tank_hz * ta * 1.0e-9)) - m.vi * $sin(2.0 * PI * m.frac(m.f_tank_hz * ta * 1.0e-9));
      ftune = 8'(m.ftune_cal + 37); #0; m.sync();
      v1 = m.vr * $cos(2.0 * PI * m.frac(m.f_tank_hz * ta * 1.0e-9)) - m.vi * $sin(2.0 * PI * m.frac(m.f_tank_hz * ta * 1.0e-9));
      check("ftune_continuous", near(v1, v0, 1.0e-6) && (v0 > 1.0e-4 || v0 < -1.0e-4) &&
            near(m.f_tank_hz, m.f0_hz - 37.0 * m.f_step_hz, 1.0e-12),
            $sformatf("node %g V before the change, %g V after; tank %0.6f GHz", v0, v1, m.f_tank_hz / 1.0e9));
      kick = 1'b0;
      ftune = 8'(m.ftune_cal);
    end

    // ---- the ramp, small signal: ln|V(t)/V0| = -(G t - integral of the table's ramp) / 2C ----
    for (int i = 0; i < 2; i++) begin
      c = (i == 0) ? 16 : 18;
      m.kick_v = (i == 0) ? 1.0e-6 : 1.0e-12;
      rest_then(c);
      rh = 5'd8;
      kick = 1'b1;
      ramp_en = 1'b1;
      #300; m.sync();
      // the table's linear pieces integrate as trapezoids over 0..300 ns, scaled by code / park
      s = 0.0;
      for (int k = 0; k < 30; k++) s += 0.5 * (m.ramp_s[8][k] + m.ramp_s[8][k+1]) * 10.0e-9;
      s = s * real'(c) / real'(m.park_code);
      want = m.kick_v * $exp(-(m.g_code_s[c] * 300.0e-9 - s) / (2.0 * m.c_f));
      check($sformatf("ramp_code%0d", c), near(mag(), want, 0.01),
            $sformatf("|V| %g against %g (%0.3f Np of ramp)", mag(), want, s / (2.0 * m.c_f)));
      ramp_en = 1'b0; kick = 1'b0; rh = 5'd0;
    end

    // ---- the step sizes: a compressed '1' through the ramp at the default steps against 0.5 ns ----
    begin
      real fine;
      for (int pass = 0; pass < 2; pass++) begin
        m.dt_ramp_ns = pass ? 10.0 : 0.5;
        m.dt_tone_ns = pass ? 50.0 : 0.5;
        rest_then(16);
        rh = 5'd10;
        rf = 300.0e-6;
        #400;
        ramp_en = 1'b1;
        #300; m.sync();
        if (pass == 0) fine = m.peak;
        else check("steps_one_bit", near(m.peak, fine, 0.01),
                   $sformatf("peak at the strobe %g (the model's steps) against %g (0.5 ns)", m.peak, fine));
        ramp_en = 1'b0; rf = 0.0; rh = 5'd0;
      end
    end

    // ---- the sampler: held 2 |V| cos(2 pi f0 t + arg V) samp_gain at tap_s[ph] after the edge ----
    m.kick_v = 2.0e-3;
    for (int p = 0; p < 5; p++) begin
      real ts, tk;
      string tname;
      ftune = 8'(m.ftune_cal + ((p == 4) ? 37 : 0));   // the last on tap 1, the tank 37 codes down
      rest_then(16);
      cal = 1'b1; ph = 2'(p % 4 + p / 4); trim = 5'd17;
      m.kick_phase = 0.7;
      kick = 1'b1; tk = $realtime;
      #100 cmp_clk = 1'b1;
      ts = $realtime + m.tap_s[ph] * 1.0e9;
      #5 cmp_clk = 1'b0;
      a = 2.0e-3 * $exp(-m.g_code_s[16] * (ts - tk) * 1.0e-9 / (2.0 * m.c_f));
      want = 2.0 * m.samp_gain * a * $cos(2.0 * PI * m.f0_of(int'(ftune)) * (ts - tk) * 1.0e-9 + 0.7);
      if (p == 4) tname = "sampler_ftune"; else tname = $sformatf("sampler_tap%0d", p);
      check(tname, want - m.held < 0.01 * 2.0 * a && m.held - want < 0.01 * 2.0 * a &&
            cmp === (want > m.samp_level(17)),
            $sformatf("held %g V against %g, cmp %b", m.held, want, cmp));
      kick = 1'b0;
    end
    ftune = 8'(m.ftune_cal);

    // ---- the trim's levels, and the trim search's reading with the tank quenched ----
    check("samp_levels", near(m.samp_level(m.samp_c0 + 5), m.samp_thr_p_v, 1.0e-9) &&
          near(m.samp_level(m.samp_c0 - 6), m.samp_thr_m_v, 1.0e-9) &&
          m.samp_level(m.samp_c0) > 0.0 && m.samp_level(m.samp_c0 - 1) < 0.0,
          $sformatf("level(c0+5) %g, level(c0-6) %g, level(c0) %g, level(c0-1) %g", m.samp_level(m.samp_c0 + 5),
                    m.samp_level(m.samp_c0 - 6), m.samp_level(m.samp_c0), m.samp_level(m.samp_c0 - 1)));
    begin
      int ones;
      string got_s;
      q_off = 1'b1; pk_rst = 1'b1; cal = 1'b1; ph = 2'd0;
      #1000;
      ones = 0; got_s = "";
      for (int t = 0; t < 32; t++) begin
        trim = 5'(t);
        #100 cmp_clk = 1'b1; #100 cmp_clk = 1'b0;
        got_s = {got_s, $sformatf("%0d", cmp)};
        if ((cmp === 1'b1) != (t < m.samp_c0)) ones = -100;
        else if (cmp === 1'b1) ones++;
      end
      check("samp_quenched", ones == m.samp_c0, $sformatf("trims 0..31 read %s (1 below c0 = %0d)", got_s, m.samp_c0));
    end

    // ---- the bit path: the detector's peak against trip_v, after the decision delay ----
    for (int i = 0; i < 2; i++) begin
      real want_v, emf;
      want_v = ((i == 0) ? 0.9 : 1.1) * m.trip_v;
      // the EMF whose compressed steady state at code 15 is want_v
      emf = 2.0 * (m.g_code_s[15] + m.lsb_s * want_v * want_v / (m.a1_v * m.a1_v)) * want_v / m.gm_eff_s;
      rest_then(15);
      cal = 1'b0;
      rf = emf;
      #600 cmp_clk = 1'b1;
      #(0.5 * m.dec_ns);
      got = real'(cmp === ((i == 0) ? 1'b0 : 1'b1));  // still the old decision
      #(m.dec_ns);
      check((i == 0) ? "bit_path_below" : "bit_path_above",
            near(m.peak, want_v, 0.01) && cmp === ((i == 0) ? 1'b0 : 1'b1) && (i == 0 || got == 0.0),
            {$sformatf("peak %g (aim %g, trip %g): cmp %b", m.peak, want_v, m.trip_v, cmp),
             (i == 0) ? "" : ", not before the decision delay"});
      #10 cmp_clk = 1'b0;
      rf = 0.0;
    end
    // pk_rst clears the peak: the next strobe reads 0
    pk_rst = 1'b1;
    #100 cmp_clk = 1'b1; #10 cmp_clk = 1'b0;
    check("bit_path_reset", cmp === 1'b0 && m.peak == 0.0, $sformatf("cmp %b, peak %g", cmp, m.peak));

    // ---- the detector holds the crest of a beat: a tone 40 MHz off f0 from rest at code 15,
    // V(t) = B (exp(j w t) - exp(-a t)) with B = i / (G + j 2C w): its largest |V| over the
    // first 100 ns on a 10 ps grid ----
    begin
      real df, br, bi, aa, w, best, tt, yr, yi, i1;
      df = 40.0e6;
      rest_then(15);
      m.sync(); m.f_rf_hz = m.f0_hz + df; m.rf_phase = 0.0;
      rf = 1.0e-3;
      #100; m.sync();
      g = m.g_code_s[15]; w = 2.0 * PI * df; aa = g / (2.0 * m.c_f);
      i1 = 0.5 * m.gm_eff_s * 1.0e-3;
      br = i1 * g / (g * g + (2.0 * m.c_f * w) ** 2);
      bi = -i1 * 2.0 * m.c_f * w / (g * g + (2.0 * m.c_f * w) ** 2);
      best = 0.0;
      for (int j = 1; j <= 10000; j++) begin
        tt = j * 1.0e-11;
        yr = $cos(w * tt) - $exp(-aa * tt);
        yi = $sin(w * tt);
        x = $sqrt((br * yr - bi * yi) ** 2 + (br * yi + bi * yr) ** 2);
        if (x > best) best = x;
      end
      check("peak_beat", near(m.peak, best, 0.01) && best > 1.3 * $sqrt(br * br + bi * bi),
            $sformatf("peak %g against %g (steady %g)", m.peak, best, $sqrt(br * br + bi * bi)));
      rf = 0.0; m.sync(); m.f_rf_hz = m.f0_hz;
    end

    // ---- unknown logic at a strobe: an unknown decision ----
    rest_then(15);
    trim = 5'bx0000; cal = 1'b1;
    #100 cmp_clk = 1'b1; #10 cmp_clk = 1'b0;
    check("unknown_input", cmp === 1'bx, $sformatf("cmp %b with trim %b", cmp, trim));
    trim = 5'd16;
    #100 cmp_clk = 1'b1; #10 cmp_clk = 1'b0;
    ftune = 8'bx0010110;
    #100 cmp_clk = 1'b1; #10 cmp_clk = 1'b0;
    check("unknown_ftune", cmp === 1'bx, $sformatf("cmp %b with ftune %b", cmp, ftune));
    ftune = 8'(m.ftune_cal);
    #100 cmp_clk = 1'b1; #10 cmp_clk = 1'b0;

    // ---- no bias: no tone current, code ignored (G = g_code_s[0]) ----
    rest_then(16);
    iref = 5.0e-6;
    rf = 1.0e-3;
    #400; m.sync();
    check("no_bias", mag() == 0.0, $sformatf("|V| %g with iref 5 uA", mag()));
    iref = 20.0e-6; rf = 0.0;

    // ---- noise: stationary E|V|^2 = (i_n/2)^2 / (2 G C) (code 15), 4000 samples 100 ns apart,
    // with the model's long steps and with 1 ns steps ----
    m.en_v = 1.3e-9;
    i_n = m.gm_eff_s * m.en_v;
    g = m.g_code_s[15];
    want = (0.5 * i_n) ** 2 / (2.0 * g * m.c_f);
    for (int pass = 0; pass < 2; pass++) begin
      m.seed = 11 + pass; m.reseed();
      m.dt_long_ns = pass ? 1.0 : 1000.0;
      rest_then(15);
      #1000;
      sum = 0.0; r = 0.0;
      n = pass ? 1500 : 4000;
      for (int j = 0; j < n; j++) begin
        #100; m.sync();
        x = m.vr * m.vr + m.vi * m.vi;
        sum += x;
        if (x > 3.0 * want) r += 1.0;  // |V|^2 is exponential: a share exp(-3) above 3 E|V|^2
      end
      check(pass ? "noise_stationary_1ns" : "noise_stationary_long",
            near(sum / n, want, pass ? 0.10 : 0.06) && (pass || near(r / n, $exp(-3.0), 0.2)),
            $sformatf("E|V|^2 %g against %g over %0d samples; above 3 E|V|^2: %0.4f against %0.4f", sum / n, want,
                      n, r / n, $exp(-3.0)));
    end
    m.dt_long_ns = 1000.0;
    // growing from rest at code 17 (G < 0), 100 ns: E|V|^2 = S (e^{2|a|T} - 1) / (|a| 4 C^2)
    begin
      real aa;
      m.seed = 21; m.reseed();
      g = m.g_code_s[17];
      aa = -g / (2.0 * m.c_f);
      want = 2.0 * (0.5 * i_n) ** 2 * ($exp(2.0 * aa * 100.0e-9) - 1.0) / (2.0 * aa) / (4.0 * m.c_f * m.c_f);
      sum = 0.0;
      for (int j = 0; j < 3000; j++) begin
        q_off = 1'b1; code = 6'd17; #200; m.sync(); m.vr = 0.0; m.vi = 0.0;
        q_off = 1'b0; #100; m.sync();
        sum += m.vr * m.vr + m.vi * m.vi;
      end
      check("noise_growing", near(sum / 3000.0, want, 0.06),
            $sformatf("E|V|^2 %g against %g after 100 ns at G = %g S (%g at G = 0)", sum / 3000.0, want, g,
                      2.0 * (0.5 * i_n) ** 2 * 100.0e-9 / (4.0 * m.c_f * m.c_f)));
    end
    // quiet bits under the ramp (code 16, rh 8, 300 ns after 400 ns Q-enhanced; A1 10 V: linear):
    // E|V|^2 at the strobe against the variance equation d(s2)/dt = -2 a(t) s2 + S / 4C^2 (a
    // quadrature, a = G / 2C), integrated here in 0.1 ns steps through the table's linear pieces
    begin
      real s2, gg, tt, sf;
      m.seed = 41; m.reseed();
      sf = (0.5 * i_n) ** 2 / (4.0 * m.c_f * m.c_f);
      s2 = (0.5 * i_n) ** 2 / (4.0 * m.g_code_s[16] * m.c_f);       // stationary before the ramp
      for (int j = 0; j < 3000; j++) begin
        tt = j * 0.1e-9;
        gg = m.g_code_s[16] - (m.ramp_s[8][int'($floor(tt / 10.0e-9))] + (tt / 10.0e-9 - $floor(tt / 10.0e-9)) *
             (m.ramp_s[8][int'($floor(tt / 10.0e-9)) + 1] - m.ramp_s[8][int'($floor(tt / 10.0e-9))]));
        s2 = s2 + 0.1e-9 * (-gg / m.c_f * s2 + sf);
      end
      want = 2.0 * s2;
      sum = 0.0;
      rh = 5'd8;
      m.a1_v = 10.0;                                    // the tank linear up to the strobe
      for (int j = 0; j < 3000; j++) begin
        q_off = 1'b1; pk_rst = 1'b1; ramp_en = 1'b0; code = 6'd16;
        #200 q_off = 1'b0; pk_rst = 1'b0;
        #400 ramp_en = 1'b1;
        #300 m.sync();
        sum += m.vr * m.vr + m.vi * m.vi;
      end
      ramp_en = 1'b0; rh = 5'd0;
      m.sync(); m.a1_v = 0.04;
      check("noise_ramp", near(sum / 3000.0, want, 0.06),
            $sformatf("E|V|^2 at the strobe %g against %g (%g before the ramp)", sum / 3000.0, want,
                      2.0 * (0.5 * i_n) ** 2 / (4.0 * m.g_code_s[16] * m.c_f)));
    end
    // the same seed gives the same noise; another seed another
    begin
      real v1, v2, v3;
      for (int j = 0; j < 3; j++) begin
        m.seed = (j == 2) ? 32 : 31; m.reseed();
        rest_then(15);
        #300; m.sync();
        if (j == 0) v1 = m.vr; else if (j == 1) v2 = m.vr; else v3 = m.vr;
      end
      check("noise_seeded", v1 == v2 && v1 != v3, $sformatf("seed 31: %g, %g; seed 32: %g", v1, v2, v3));
    end

    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "model_tests: %0d failed", failed);
    $finish;
  end
endmodule
