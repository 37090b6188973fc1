`timescale 1ns/1ps
// wurx_model: real-number envelope model of wurx_top (spice/wurx_top.spice)
//
// Pins as wurx_top's, in its order, with buses as vectors and reals for the RF and analog pins.
// The parameters come from block simulations at one corner (benches/model.tcl writes them;
// load_params reads them); every figure that this model gives is the model's, at that corner.
//
// The tank's resonance follows the frequency trim: f0(ftune) = f0_hz - (ftune - ftune_cal)
// f_step_hz, ftune_cal and f_step_hz from the file (keys ftune and f_step_hz).
//
// Left out (the parameters hold them at the corner, the park and ftune_cal): the tank's frequency
// moving with the DAC code (one f0 for all codes), every other parameter moving with ftune (the
// bank's loss and capacitance: G, C, Gm_eff and the noise stay as measured at ftune_cal; only f0
// follows ftune, in steps of f_step_hz), vdd and vss (read by no equation: the parameters are
// taken at the corner's supply), the detector's and the comparators' own noise and offsets past what the
// parameters hold, the tank's own noise apart from what the input-referred noise carries, the
// kick's charge on the sampler's strobes, and what a missing bias does to the detector and the
// comparators.
module wurx_model (
  input  real        rfin,     // EMF peak of the OOK tone at the RF pin, V (0: no tone)
  input  logic [5:0] code,     // quench DAC code
  input  logic [4:0] rh,       // ramp height
  input  logic [7:0] ftune,    // the tank's frequency trim: f0 falls as ftune rises
  input  logic       q_off,    // 1: the DAC's current steered away (quench)
  input  logic       ramp_en,  // 1: the ramp runs; 0: the ramp held in reset
  input  logic       kick,     // each step leaves kick_v in the tank
  input  logic       pk_rst,   // peak detector reset
  input  logic       cmp_clk,  // comparator strobe
  input  logic       cal,      // 1: the strobe judges the tank's sampler; 0: the bit path
  input  logic [1:0] ph,       // the sampler's phase tap
  input  logic [4:0] trim,     // the sampler's offset trim
  output logic       cmp,      // comparator decision, held between strobes
  input  real        iref,     // bias reference current into the IP, A
  input  real        vdd,      // not used (see above)
  input  real        vss       // not used
);
  localparam real PI     = 3.141592653589793;
  localparam real I_BIAS = 10.0e-6; // iref below this: no bias
  localparam int  K_HI   = 5;       // samp_thr_p_v is the level at trim samp_c0 + K_HI,
  localparam int  K_LO   = 6;       // samp_thr_m_v at samp_c0 - K_LO (the controller's K = 5)

  // ---- Parameters at the corner (SI units; names and meaning as in model_params.txt) ----
  real f0_hz        = 2.4e9;   // tank resonance at the park code, at ftune = ftune_cal
  int  ftune_cal    = 0;       // the frequency trim the parameters were measured at (key ftune)
  real f_step_hz    = 1.4e6;   // the tank's step a ftune code near ftune_cal, Hz (> 0: f0 falls)
  real c_f          = 2.0e-12; // capacitance a node: half of d Im(Y_node)/d omega at f0
  real g_code_s[64];           // G_net a node at each code (Q-enhanced logic), S; < 0 grows
  real gm_eff_s     = 0.0;     // LNA: current into tp per volt of source EMF, S
  real en_v         = 0.0;     // input-referred noise, EMF at the RF pin, V/sqrt(Hz)
  real a1_v         = 0.04;    // limit cycle a node: A1 sqrt(dG / LSB) past the threshold
  real kick_v       = 0.0;     // tank amplitude a node left by one step on kick, V
  real ramp_s[32][41];         // conductance the ramp subtracts, by rh, at 0, 10, ... 400 ns
  int  park_code    = 1;       // the code the ramp was measured at
  real trip_v       = 0.04;    // bit path: amplitude a node at the strobe that reads 1
  int  samp_c0      = 16;      // sampler: flip code (lowest trim reading 0, tank quenched)
  real samp_thr_p_v = 0.0;     // sampler: held difference at which out turns 1, trim c0 + 5
  real samp_thr_m_v = 0.0;     // sampler: the same at trim c0 - 6
  real samp_gain    = 1.0;     // sampler: held difference over the tank's differential amplitude
  real tap_s[4];               // sampler: cmp_clk rising to the sampling instant, by ph, s

  // ---- Set by a bench (call sync() before changing any of these in a run) ----
  // The model carries the tone's complex envelope around the tank's resonance f0(ftune), not its
  // carrier: the tone's frequency enters only as the envelope's rotation at f_rf_hz - f0(ftune),
  // so it is a variable.
  real f_rf_hz      = 2.4e9;   // the tone's frequency (load_params sets it to f0_hz)
  real rf_phase     = 0.0;     // the tone's phase at t = 0, rad
  real kick_phase   = 0.0;     // the tank's RF phase at a rising kick (a falling one: + pi), rad
  int  seed         = 1;       // noise generator's seed (reseed() restarts it)
  real dec_ns       = 1.0;     // comparator decision delay after the strobe
  real dt_ramp_ns   = 10.0;    // step under the ramp: the ramp table's own grid
  real dt_tone_ns   = 50.0;    // step with a tone on the compressed tank, ramp off
  real dt_long_ns   = 1000.0;  // longest step otherwise (the update is exact for a held G)

  // ---- Derived by refresh() ----
  int  thr_code     = 64;      // admittance threshold T: lowest code with g_code_s < 0 (64: none)
  real lsb_s        = 0.0;     // LSB = g_code_s[T-1] - g_code_s[T] (T held to 1..63)
  real f_tank_hz    = 2.4e9;   // the tank's resonance at the ftune pins, f0(ftune) (retune)
  logic [7:0] ftune_t = 8'hxx; // the ftune that f_tank_hz was made for (unknown: f0_hz)

  // the ramp's row at rh, scaled by code / park_code, and the key it was made for
  real row[41];
  int  row_rh = -1;
  real row_scale = -1.0;

  // ---- State ----
  real vr = 0.0, vi = 0.0;     // complex envelope a node: v(t) = Re{V exp(j 2 pi f0(ftune) t)}, V
  real t_st = 0.0;             // time of the state, ns
  real peak = 0.0;             // detector: largest |V| since pk_rst fell
  real t_ramp = 0.0;           // ramp_en's last rise, ns
  real held = 0.0;             // sampler's last held difference (tp - tn), V
  bit  loaded = 1'b0;          // parameters checked (refresh): the comparator decides
  // the inputs in force since the last event (the integration uses these, not the new values)
  real        rf_l = 0.0, iref_l = 20.0e-6;
  logic [5:0] code_l = 6'd0;
  logic [4:0] rh_l = 5'd0;
  logic       qoff_l = 1'b1, ramp_l = 1'b0, kick_l = 1'b0, pk_l = 1'b1;

  initial cmp = 1'b0;

  // ==== Noise generator: $random on a state of its own (rng), started from seed through a
  // multiplicative hash so that neighbouring seeds start apart; restarted when seed changes, or
  // by reseed() ====
  int rng = 0;
  int rng_seed = 0;
  bit rng_on = 1'b0;
  function automatic void reseed();
    rng = int'(32'(seed) * 32'd2654435761 + 32'd1013904223);
    repeat (4) void'($random(rng));
    rng_seed = seed;
    rng_on = 1'b1;
  endfunction

  // ==== Parameters ====
  // The admittance threshold and the LSB there, checks; the bench calls refresh() after setting
  // any parameter directly (load_params calls it).
  function automatic void refresh();
    int tc;
    row_rh = -1;                                  // the ramp's row is made again
    thr_code = 64;
    for (int c = 63; c >= 0; c--) if (g_code_s[c] < 0.0) thr_code = c;
    tc = (thr_code < 1) ? 1 : ((thr_code > 63) ? 63 : thr_code);
    lsb_s = g_code_s[tc-1] - g_code_s[tc];
    if (!(lsb_s > 0.0)) $fatal(1, "wurx_model: LSB %g S at code %0d is not positive", lsb_s, tc);
    if (!(c_f > 0.0) || !(f0_hz > 0.0) || !(a1_v > 0.0) || park_code < 1 || park_code > 63)
      $fatal(1, "wurx_model: c_f, f0_hz, a1_v must be positive and park_code 1..63");
    if (!(samp_thr_p_v > samp_thr_m_v))
      $fatal(1, "wurx_model: samp_thr_p_v %g not above samp_thr_m_v %g", samp_thr_p_v, samp_thr_m_v);
    if (ftune_cal < 0 || ftune_cal > 255 || !(f_step_hz > 0.0) || !(f0_of(255) > 0.0))
      $fatal(1, "wurx_model: ftune_cal %0d not in 0..255, or f_step_hz %g or f0 at ftune 255 not positive",
             ftune_cal, f_step_hz);
    ftune_t = 8'hxx;                              // f_tank_hz made again from the pins
    retune();
    loaded = 1'b1;
  endfunction

  // The tank's resonance at frequency trim ft.
  function automatic real f0_of(int ft);
    return f0_hz - real'(ft - ftune_cal) * f_step_hz;
  endfunction

  // The tank to the resonance of the ftune pins (f0_hz while they are unknown). The envelope turns
  // with it, V' = V exp(j 2 pi (f_old - f_new) t), so that the node's voltage Re{V exp(j 2 pi f t)}
  // is the same at the state's time t_st: the trim moves the frequency, not the tank's charge.
  function automatic void retune();
    real f, th, r, i;
    if (ftune === ftune_t && !$isunknown(ftune)) return;
    f = $isunknown(ftune) ? f0_hz : f0_of(int'(ftune));
    th = 2.0 * PI * frac((f_tank_hz - f) * t_st * 1.0e-9);
    r = vr * $cos(th) - vi * $sin(th);
    i = vr * $sin(th) + vi * $cos(th);
    vr = r; vi = i;
    f_tank_hz = f;
    ftune_t = ftune;
  endfunction

  // A number as ngspice or Tcl prints it: sign, digits with one optional point, optional exponent.
  function automatic bit is_number(string s);
    int i, n, nd;
    n = s.len(); i = 0; nd = 0;
    if (i < n && (s[i] == "+" || s[i] == "-")) i++;
    while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    if (i < n && s[i] == ".") begin
      i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
    end
    if (nd == 0) return 1'b0;
    if (i < n && (s[i] == "e" || s[i] == "E")) begin
      i++; nd = 0;
      if (i < n && (s[i] == "+" || s[i] == "-")) i++;
      while (i < n && s[i] >= "0" && s[i] <= "9") begin i++; nd++; end
      if (nd == 0) return 1'b0;
    end
    return i == n;
  endfunction

  function automatic bit is_space(byte c);
    return c == 8'd32 || c == 8'd9 || c == 8'd10 || c == 8'd13;  // space, tab, LF, CR
  endfunction

  // Strict reader of model_params.txt: '#' starts a comment; each line `name = v1 v2 ...`; every
  // name exactly once except ramp_s, 32 lines `ramp_s = RH g0 .. g40`, each RH 0..31 once. Any
  // unknown or missing name, wrong count or non-number ends the run ($fatal).
  task automatic load_params(input string path);
    int fd, ln, eq, nv, hrow, seen_f0, seen_c, seen_g, seen_gm, seen_en, seen_a1, seen_kick;
    int seen_park, seen_trip, seen_c0, seen_p, seen_m, seen_gain, seen_tap, seen_ft, seen_fs, n_ramp;
    int seen_rh[32];
    string line, name, rest, tok;
    real v[64];
    bit ok;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "wurx_model: cannot open the parameter file '%s'", path);
    seen_f0 = 0; seen_c = 0; seen_g = 0; seen_gm = 0; seen_en = 0; seen_a1 = 0; seen_kick = 0;
    seen_park = 0; seen_trip = 0; seen_c0 = 0; seen_p = 0; seen_m = 0; seen_gain = 0; seen_tap = 0;
    seen_ft = 0; seen_fs = 0;
    n_ramp = 0;
    foreach (seen_rh[h]) seen_rh[h] = 0;
    ln = 0;
    forever begin
      read_line(fd, line, ok);
      if (!ok) break;
      ln++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin line = line.substr(0, i - 1); break; end
      eq = -1;
      for (int i = 0; i < line.len(); i++) if (line[i] == "=") begin eq = i; break; end
      if (eq < 0) begin
        for (int i = 0; i < line.len(); i++)
          if (!is_space(line[i])) $fatal(1, "wurx_model: %s line %0d: no '='", path, ln);
        continue;
      end
      name = "";
      for (int i = 0; i < eq; i++) if (!is_space(line[i])) name = {name, line.substr(i, i)};
      rest = line.substr(eq + 1, line.len() - 1);
      // numbers after '=', whitespace-separated
      nv = 0; tok = "";
      for (int i = 0; i <= rest.len(); i++) begin
        if (i == rest.len() || is_space(rest[i])) begin
          if (tok.len() > 0) begin
            if (!is_number(tok)) $fatal(1, "wurx_model: %s line %0d: '%s' is not a number", path, ln, tok);
            if (nv >= 64) $fatal(1, "wurx_model: %s line %0d: more than 64 numbers", path, ln);
            v[nv] = tok.atoreal(); nv++; tok = "";
          end
        end else tok = {tok, rest.substr(i, i)};
      end
      if      (name == "f0_hz")        begin want(path, ln, name, nv, 1, seen_f0);   f0_hz = v[0]; end
      else if (name == "ftune")        begin want(path, ln, name, nv, 1, seen_ft);   ftune_cal = whole(path, ln, v[0], 0, 255); end
      else if (name == "f_step_hz")    begin want(path, ln, name, nv, 1, seen_fs);   f_step_hz = v[0]; end
      else if (name == "c_f")          begin want(path, ln, name, nv, 1, seen_c);    c_f = v[0]; end
      else if (name == "g_code_s")     begin want(path, ln, name, nv, 64, seen_g);   foreach (g_code_s[c]) g_code_s[c] = v[c]; end
      else if (name == "gm_eff_s")     begin want(path, ln, name, nv, 1, seen_gm);   gm_eff_s = v[0]; end
      else if (name == "en_v")         begin want(path, ln, name, nv, 1, seen_en);   en_v = v[0]; end
      else if (name == "a1_v")         begin want(path, ln, name, nv, 1, seen_a1);   a1_v = v[0]; end
      else if (name == "kick_v")       begin want(path, ln, name, nv, 1, seen_kick); kick_v = v[0]; end
      else if (name == "park_code")    begin want(path, ln, name, nv, 1, seen_park); park_code = whole(path, ln, v[0], 1, 63); end
      else if (name == "trip_v")       begin want(path, ln, name, nv, 1, seen_trip); trip_v = v[0]; end
      else if (name == "samp_c0")      begin want(path, ln, name, nv, 1, seen_c0);   samp_c0 = whole(path, ln, v[0], 0, 32); end
      else if (name == "samp_thr_p_v") begin want(path, ln, name, nv, 1, seen_p);    samp_thr_p_v = v[0]; end
      else if (name == "samp_thr_m_v") begin want(path, ln, name, nv, 1, seen_m);    samp_thr_m_v = v[0]; end
      else if (name == "samp_gain")    begin want(path, ln, name, nv, 1, seen_gain); samp_gain = v[0]; end
      else if (name == "tap_s")        begin want(path, ln, name, nv, 4, seen_tap);  foreach (tap_s[p]) tap_s[p] = v[p]; end
      else if (name == "ramp_s") begin
        if (nv != 42) $fatal(1, "wurx_model: %s line %0d: ramp_s has %0d numbers, not RH and 41", path, ln, nv);
        hrow = whole(path, ln, v[0], 0, 31);
        if (seen_rh[hrow] != 0) $fatal(1, "wurx_model: %s line %0d: ramp_s for rh %0d twice", path, ln, hrow);
        seen_rh[hrow] = 1; n_ramp++;
        for (int k = 0; k < 41; k++) ramp_s[hrow][k] = v[k+1];
      end
      else $fatal(1, "wurx_model: %s line %0d: unknown name '%s'", path, ln, name);
    end
    $fclose(fd);
    if (!(seen_f0 && seen_ft && seen_fs && seen_c && seen_g && seen_gm && seen_en && seen_a1 &&
          seen_kick && seen_park && seen_trip && seen_c0 && seen_p && seen_m && seen_gain && seen_tap))
      $fatal(1, "wurx_model: %s lacks a name (f0 ftune f_step c g gm en a1 kick park trip c0 p m gain tap: %0d%0d%0d%0d%0d%0d%0d%0d%0d%0d%0d%0d%0d%0d%0d%0d)",
             path, seen_f0, seen_ft, seen_fs, seen_c, seen_g, seen_gm, seen_en, seen_a1, seen_kick,
             seen_park, seen_trip, seen_c0, seen_p, seen_m, seen_gain, seen_tap);
    if (!(f_step_hz > 0.0))
      $fatal(1, "wurx_model: %s: f_step_hz %g is not positive (f0 falls as ftune rises)", path, f_step_hz);
    if (n_ramp != 32) $fatal(1, "wurx_model: %s has %0d ramp_s lines, not 32", path, n_ramp);
    if (!(gm_eff_s >= 0.0) || !(en_v >= 0.0) || !(kick_v >= 0.0) || !(trip_v > 0.0) || !(samp_gain > 0.0))
      $fatal(1, "wurx_model: %s: gm_eff_s, en_v, kick_v must be >= 0, trip_v and samp_gain > 0", path);
    foreach (tap_s[p]) if (!(tap_s[p] >= 0.0 && tap_s[p] < 50.0e-9))  // well inside the strobe
      $fatal(1, "wurx_model: %s: tap_s[%0d] = %g s is outside 0 to 50 ns", path, p, tap_s[p]);
    refresh();
    f_rf_hz = f0_hz;
  endtask

  // One line of the file, any length (Icarus's $fgets splits long lines); 0 at the end.
  task automatic read_line(input int fd, output string line, output bit ok);
    int c;
    line = "";
    c = $fgetc(fd);
    ok = c != -1;
    while (c != -1 && c != 10) begin
      line = {line, $sformatf("%c", c)};
      c = $fgetc(fd);
    end
  endtask

  task automatic want(string path, int ln, string name, int nv, int n, inout int seen);
    if (seen != 0) $fatal(1, "wurx_model: %s line %0d: %s given twice", path, ln, name);
    if (nv != n) $fatal(1, "wurx_model: %s line %0d: %s has %0d numbers, not %0d", path, ln, name, nv, n);
    seen = 1;
  endtask

  function automatic int whole(string path, int ln, real x, int lo, int hi);
    if (x != $floor(x) || x < lo || x > hi)
      $fatal(1, "wurx_model: %s line %0d: %g is not a whole number in %0d..%0d", path, ln, x, lo, hi);
    return int'(x);
  endfunction

  // ==== The tank ====
  // Envelope of one node (Hou, "Super-regenerative Receiver for UWB-FM", chapter 3: KCL of the
  // tank, Eq. 3.1, with a slowly varying damping, Eq. 3.8 and 3.20; its particular solution,
  // Eq. 3.29): v(t) = Re{V(t) exp(j 2 pi f0 t)} with
  //     2C dV/dt = -G_eff(t) V + i(t) + i_n(t)
  //     G_eff = G_net(code, q_off, ramp) + LSB (|V| / A1)^2
  // The second term is the pair's describing function: past the threshold the tank settles at
  // |V| = A1 sqrt(dG / LSB) with dG = -G_net (doc/gain_budget.md and the architecture's "Search at
  // reset": the limit bench's A1). G_net is g_code_s[code] less the ramp; q_off, or no bias
  // (iref below 10 uA), leaves the tank without DAC current: g_code_s[0], no ramp. No bias also
  // leaves the LNA without gain: no tone current and no input noise.
  //
  // Each step of h holds G_net (at the step's midpoint) and takes every term exactly for it:
  //  - the free tank with the describing function, a Bernoulli equation in x = |V|^2:
  //      dx/dt = -k x - b x^2,  k = G_net / C,  b = LSB / (C A1^2)
  //      x(h) = x0 exp(-k h) / (1 + b x0 h psi(k h)),   psi(z) = (1 - exp(-z)) / z
  //    so the step holds G_h = -(C / h) ln(x(h) / x0), which gives the free amplitude exactly;
  //  - the tone, the node's share of the LNA current, i = gm_eff EMF / 2 (doc/gain_budget.md),
  //    a phasor turning at w = 2 pi (f_rf - f0):
  //      V(h) = V0 exp(-a h) + i(0) h exp(j w h) psi((a + j w) h) / 2C,   a = G / 2C
  //    (Hou Eq. 3.29 with G held); with a tone on, G over the step is the fixed point of the
  //    describing function's mean over the step, G = G_net + LSB xm / A1^2 with
  //    xm = (x1 - x0) / ln(x1 / x0) (x taken as exponential from x0 to x1, the step's end;
  //    x0 at steady state);
  //  - the noise, exact for an Ornstein-Uhlenbeck process with G held (below).
  // Under the ramp the step is the ramp table's 10 ns grid, and G at its midpoint integrates the
  // table's linear pieces exactly in the linear tank (against 0.5 ns steps, the strobe's
  // amplitude of a compressed '1' moves by under 1 %: tests/model, steps_one_bit). A step
  // grows the envelope by at most np_step neper where G_net < 0, so that the describing
  // function and the noise follow the growth, and with a tone on the compressed tank (|V| above
  // A1 / 10) the describing function takes at most np_step / 2 neper over it, a bound that
  // doubles each step while |V| stays within 1 % (a steady state), up to 64 times.

  real np_step = 1.0;

  // Constants of the stretch between two events (advance_to sets them, step reads them).
  bit  s_tone, s_noisy, s_have_a;
  real s_a, s_gn;                 // with a tone on: the last step's G / 2C and G_net,
  real s_ir, s_ii, s_t_i = -1.0;  // the tone's current at time s_t_i (ns),
  real s_h = -1.0, s_cr, s_ci;    // and its turn over a step of s_h
  real s_hmul = 1.0;              // growth of the describing function's step bound
  real s_b,      // LSB / (C A1^2)
       s_bl,     // LSB / A1^2
       s_nf,     // noise: (i_n / 2) / 2C
       s_wr,     // 2 pi (f_rf - f0)
       s_ia;     // |i| = gm_eff EMF / 2

  // Advance the tank to t_ns with the inputs in force since the last event; the detector holds
  // the largest |V| (and the crest of a beat inside a step, see step). The ramp: the table at
  // rh, linear between its 10 ns points and held past 400 ns, scaled by code / park_code (it
  // copies the code's sinks); none while ramp_en is low.
  task advance_to(input real t_ns);
    bit  bias, quench, ramp_on;
    real g_c, scale, y2, x_s, h, hc, gn, pk, m, x, tr, x_lin, lg, var_q, z, e;
    int  k;
    bias    = iref_l >= I_BIAS;
    quench  = qoff_l !== 1'b0 || !bias || $isunknown(code_l);
    g_c     = quench ? g_code_s[0] : g_code_s[code_l];
    ramp_on = !quench && ramp_l === 1'b1 && !$isunknown(rh_l) && code_l != 6'd0;
    scale   = ramp_on ? real'(code_l) / real'(park_code) : 0.0;
    if (ramp_on && (row_rh != int'(rh_l) || row_scale != scale)) begin
      for (int j = 0; j <= 40; j++) row[j] = ramp_s[rh_l][j] * scale;
      row_rh = int'(rh_l); row_scale = scale;
    end
    s_tone  = bias && rf_l != 0.0 && gm_eff_s != 0.0;
    s_noisy = bias && en_v > 0.0 && gm_eff_s > 0.0;
    s_have_a = 1'b0;
    s_t_i = -1.0; s_h = -1.0;
    s_hmul = 1.0;
    s_bl    = lsb_s / (a1_v * a1_v);
    s_b     = s_bl / c_f;
    s_nf    = 0.5 * gm_eff_s * en_v / (2.0 * c_f);
    s_wr    = 2.0 * PI * (f_rf_hz - f_tank_hz);
    s_ia    = 0.5 * gm_eff_s * rf_l;
    // with a tone on, the level it drives the tank to: the smaller of the linear steady state
    // |i / Y|^2 and the compressed one, (|i| A1^2 / LSB)^(2/3)
    x_s = 0.0;
    if (s_tone) begin
      y2 = g_c * g_c + (2.0 * c_f * s_wr) * (2.0 * c_f * s_wr);
      x_s = s_ia * s_ia / y2;
      m = $pow((s_ia < 0.0 ? -s_ia : s_ia) / s_bl, 2.0 / 3.0);
      if (m < x_s) x_s = m;
    end
    x_lin = 0.003 * a1_v * a1_v;
    if (0.01 * trip_v * trip_v < x_lin) x_lin = 0.01 * trip_v * trip_v;
    while (t_st < t_ns - 1.0e-6) begin
      x = vr * vr + vi * vi;
      // Linear and undriven under the ramp (no tone, |V| below A1 / 18 and trip_v / 10, and so
      // through the step): up to four pieces of the table in one step, each with G at its
      // midpoint (the describing function held at x0), the noise of the pieces drawn as one
      // Gaussian of their summed variance: the same as four steps, with one draw.
      if (ramp_on && t_st - t_ramp < 400.0 && !s_tone && x < x_lin) begin
        lg = 0.0; var_q = 0.0;
        for (int j = 0; j < 4 && t_st < t_ns - 1.0e-6 && t_st - t_ramp < 400.0; j++) begin
          h = dt_ramp_ns;
          if (h > t_ns - t_st) h = t_ns - t_st;
          tr = (t_st + 0.5 * h - t_ramp) / 10.0;
          if (tr >= 40.0) gn = g_c - row[40];
          else if (tr <= 0.0) gn = g_c;
          else begin
            k = int'($floor(tr));
            gn = g_c - (row[k] + (tr - k) * (row[k+1] - row[k]));
          end
          z = (gn + s_bl * x) * h * 1.0e-9 / c_f;                // 2 a h
          e = $exp(-z);
          if (x * e * $exp(lg) + 2.0 * (var_q * e + s_nf * s_nf * h * 1.0e-9 * 4.0) > x_lin && j > 0) break;
          var_q = var_q * e + s_nf * s_nf * h * 1.0e-9 * ((z > -1.0e-6 && z < 1.0e-6) ? 1.0 - 0.5 * z : (1.0 - e) / z);
          lg = lg - z;
          t_st = t_st + h;
        end
        e = $exp(0.5 * lg);
        vr = vr * e;
        vi = vi * e;
        if (s_noisy) begin
          if (!rng_on || rng_seed != seed) reseed();
          z = $sqrt(-2.0 * var_q * $ln((real'($unsigned($random(rng))) + 0.5) / 4294967296.0));
          tr = 2.0 * PI * (real'($unsigned($random(rng))) + 0.5) / 4294967296.0;
          vr = vr + z * $cos(tr);
          vi = vi + z * $sin(tr);
        end
        if (pk_l === 1'b0) begin
          m = vr * vr + vi * vi;
          if (m > peak * peak) peak = $sqrt(m);
        end
        continue;
      end
      // the step: under the ramp its table's grid; else dt_tone_ns while a tone drives the tank
      // into compression (|V| or the level the tone drives it to above A1 / 10); else long
      if (s_tone && x_s > x) x = x_s;
      if (ramp_on && t_st - t_ramp < 400.0) h = dt_ramp_ns;
      else if (s_tone && x > 0.01 * a1_v * a1_v) h = dt_tone_ns;
      else h = dt_long_ns;
      if (h > t_ns - t_st) h = t_ns - t_st;
      for (int pass = 0; pass < 2; pass++) begin
        // G_net at the step's midpoint: g_code_s less the ramp
        gn = g_c;
        if (ramp_on) begin
          tr = (t_st + 0.5 * h - t_ramp) / 10.0;
          if (tr >= 40.0) gn = g_c - row[40];
          else if (tr > 0.0) begin
            k = int'($floor(tr));
            gn = g_c - (row[k] + (tr - k) * (row[k+1] - row[k]));
          end
        end
        if (pass == 1) break;
        // at most np_step neper of growth (G_net < 0) and, with a tone on the compressed tank,
        // np_step / 2 of the describing function, LSB x / A1^2 / 2C
        y2 = (gn < 0.0) ? -gn : 0.0;
        if (s_tone && x > 0.01 * a1_v * a1_v && 2.0 * s_bl * x > y2) y2 = 2.0 * s_bl * x;
        if (y2 <= 0.0) break;
        hc = np_step * 2.0 * c_f / y2 * 1.0e9 * ((gn < 0.0) ? 1.0 : s_hmul);
        if (h <= hc) break;
        h = hc;
      end
      m = vr * vr + vi * vi;
      step(t_st, h * 1.0e-9, gn, pk);
      t_st = t_st + h;
      // a tone's steady state (|V|^2 moving by under 1 % a step) lets the next step double, up
      // to 64 of the describing function's bound (the fixed point holds it at any step)
      x = vr * vr + vi * vi;
      if (s_tone && x - m < 0.01 * x && m - x < 0.01 * x) begin
        if (s_hmul < 64.0) s_hmul = 2.0 * s_hmul;
      end else s_hmul = 1.0;
      if (pk_l === 1'b0) begin
        m = vr * vr + vi * vi;
        if (m > peak * peak) peak = $sqrt(m);
        if (pk > peak) peak = pk;
      end
    end
  endtask

  // One step of h seconds from t0 (ns) with G_net held at gn (the equations above).
  task step(input real t0, input real h, input real gn, output real pk);
    real x0, z, u, e, d, lf2, a, f, ir, ii, th, pr, pii, mr, mi, cr, ci, zr, zi, hc2;
    real fr, fi, v1r, v1i, x1, xm, r, br, bi, ar, ai, tk, tp, ek, q;
    x0 = vr * vr + vi * vi;
    // ln(x(h) / x0) of the free tank (Bernoulli); growing (G < 0), the same divided through by
    // exp(-k h); linear (b x0 h below 1e-12), -k h
    z = gn * h / c_f;                                          // k h
    u = s_b * x0 * h;
    if (u < 1.0e-12) lf2 = -z;
    else begin
      if (z < 0.0) z = -z;
      e = $exp(-z);
      d = (z < 1.0e-6) ? 1.0 - 0.5 * z : (1.0 - e) / z;        // psi(|k| h)
      lf2 = (gn >= 0.0) ? -z - $ln(1.0 + u * d) : -$ln(e + u * d);
    end
    pk = 0.0;
    if (s_tone) begin
      // i(t0) = gm_eff EMF / 2 at the tone's phase, and its turn over the step exp(j w h)
      if (s_t_i != t0) begin
        th = 2.0 * PI * frac((f_rf_hz - f_tank_hz) * t0 * 1.0e-9) + rf_phase;
        s_ir = s_ia * $cos(th);
        s_ii = s_ia * $sin(th);
      end
      ir = s_ir; ii = s_ii;
      if (h != s_h) begin
        s_h = h; s_cr = $cos(s_wr * h); s_ci = $sin(s_wr * h);
      end
      cr = s_cr; ci = s_ci;
      s_ir = ir * cr - ii * ci;                                // the current at the step's end
      s_ii = ir * ci + ii * cr;
      s_t_i = t0 + h * 1.0e9;
      hc2 = h / (2.0 * c_f);
      // G over the step: a fixed point of G = G_net + LSB xm / A1^2, from the last step's G (or
      // G_net + LSB x0 / A1^2), until it moves by under 1e-4 neper over the step (four passes
      // at most)
      a = s_have_a ? s_a + (gn - s_gn) / (2.0 * c_f) : (gn + s_bl * x0) / (2.0 * c_f);
      zi = s_wr * h;
      for (int pass = 0; pass < 4; pass++) begin
        // f = exp(-a h); m = h exp(j w h) psi((a + j w) h) / 2C; forced term i m
        zr = a * h;
        f = $exp(-zr);
        d = zr * zr + zi * zi;
        if (d < 1.0e-10) begin
          pr = 1.0 - zr / 2.0 + (zr * zr - zi * zi) / 6.0;
          pii = -zi / 2.0 + zr * zi / 3.0;
        end else begin
          pr = ((1.0 - f * cr) * zr + f * ci * zi) / d;
          pii = (f * ci * zr - (1.0 - f * cr) * zi) / d;
        end
        mr = hc2 * (cr * pr - ci * pii);
        mi = hc2 * (cr * pii + ci * pr);
        fr = ir * mr - ii * mi;
        fi = ir * mi + ii * mr;
        v1r = vr * f + fr;
        v1i = vi * f + fi;
        x1 = v1r * v1r + v1i * v1i;
        // mean of x over the step, x taken as exponential between x0 and x1 (log mean)
        if (x0 < 1.0e-6 * x1) xm = x1 / 3.0;                   // from rest: V ~ t
        else if (x1 < 1.0e-6 * x0) xm = x0 / 3.0;
        else if (x1 - x0 < 1.0e-4 * x0 && x0 - x1 < 1.0e-4 * x0) xm = 0.5 * (x0 + x1);
        else xm = (x1 - x0) / $ln(x1 / x0);
        q = (gn + s_bl * xm) / (2.0 * c_f) - a;
        if ((q < 0.0 ? -q : q) * h < 1.0e-4) break;
        a = a + q;
      end
      s_a = a; s_gn = gn; s_have_a = 1'b1;
      // The detector holds the crest of the beat between the free ring and the forced tone:
      // V(t) = A exp(-a t) + B exp(j w t), B = i / (2C (a + j w)), A = V0 - B; |V| crests where
      // w t = arg(A conj(B)) (mod 2 pi): the first crest in the step, or the last if growing.
      if (pk_l === 1'b0 && s_wr * h * s_wr * h > 0.01) begin
        q = 2.0 * c_f * (a * a + s_wr * s_wr);
        br = (ir * a + ii * s_wr) / q;
        bi = (ii * a - ir * s_wr) / q;
        ar = vr - br; ai = vi - bi;
        ek = (a < 0.0) ? f : 1.0;                              // |V| <= |A| ek + |B| in the step
        if ($sqrt(ar * ar + ai * ai) * ek + $sqrt(br * br + bi * bi) <= peak) ek = -1.0;
      end else ek = -1.0;
      if (ek > 0.0) begin
        tp = 2.0 * PI / (s_wr > 0.0 ? s_wr : -s_wr);
        tk = $atan2(ai * br - ar * bi, ar * br + ai * bi) / s_wr;
        tk = tk - tp * $floor(tk / tp);
        if (a < 0.0) tk = tk + tp * $floor((h - tk) / tp);
        // the largest |V| lies off the crest of the cosine by -a (|A| e^{-a t} + |B|) / (|B| w^2)
        q = $sqrt(br * br + bi * bi);
        tk = tk - a * ($sqrt(ar * ar + ai * ai) * $exp(-a * tk) + q) / (q * s_wr * s_wr);
        if (tk > 0.0 && tk < h) begin
          ek = $exp(-a * tk);
          pk = $sqrt((ar * ek + br * $cos(s_wr * tk) - bi * $sin(s_wr * tk)) ** 2 +
                     (ai * ek + br * $sin(s_wr * tk) + bi * $cos(s_wr * tk)) ** 2);
        end
      end
      vr = vr * f + fr;
      vi = vi * f + fi;
      z = 2.0 * a * h;
    end else begin
      if (x0 > 0.0) begin
        f = $exp(0.5 * lf2);                                   // exp(-G_h h / 2C)
        vr = vr * f;
        vi = vi * f;
      end
      z = -lf2;                                                // 2 a h = G_h h / C
    end
    // Noise: the input-referred noise en_v (V/sqrt(Hz) at the RF pin, one-sided) drives the node
    // through the LNA, i_n = gm_eff en_v, a node's share i_n / 2. Each quadrature of the
    // envelope of a white current of one-sided density S = (i_n/2)^2 has a two-sided density S,
    // so over the step each gains a Gaussian of variance
    //     S h psi(2 a h) / (4 C^2)      (stationary at G > 0: S / (4 G C) each; E|V|^2 twice it)
    // drawn by Box-Muller. en_v is an estimate from .noise at the park code: ngspice has no
    // periodic noise analysis and its devices are silent in transient.
    if (s_noisy) begin
      d = (z > -1.0e-6 && z < 1.0e-6) ? 1.0 - 0.5 * z : (1.0 - $exp(-z)) / z;
      if (!rng_on || rng_seed != seed) reseed();
      r = s_nf * $sqrt(-2.0 * h * d * $ln((real'($unsigned($random(rng))) + 0.5) / 4294967296.0));
      th = 2.0 * PI * (real'($unsigned($random(rng))) + 0.5) / 4294967296.0;
      vr = vr + r * $cos(th);
      vi = vi + r * $sin(th);
    end
  endtask

  function real frac(real x);
    return x - $floor(x);
  endfunction

  // Bring the state to now (a bench calls this before reading the state or changing a parameter).
  task automatic sync();
    advance_to($realtime);
  endtask

  // ==== Inputs: the tank is advanced to each change with the inputs in force before it ====
  always @(rfin or code or rh or ftune or q_off or ramp_en or kick or pk_rst or iref) begin
    real th;
    sync();
    retune();
    if (kick !== kick_l && kick_l !== 1'bx && kick !== 1'bx && kick !== 1'bz) begin
      // a step on kick: kick_v at kick_phase (rising) or opposite (falling) in the tank's RF
      th = kick_phase + (kick ? 0.0 : PI) - 2.0 * PI * frac(f_tank_hz * $realtime * 1.0e-9);
      vr = vr + kick_v * $cos(th);
      vi = vi + kick_v * $sin(th);
    end
    if (ramp_en === 1'b1 && ramp_l !== 1'b1) t_ramp = $realtime;
    if (pk_rst !== 1'b0) peak = 0.0;
    else if (pk_l !== 1'b0) peak = $sqrt(vr * vr + vi * vi);
    rf_l = rfin; iref_l = iref; code_l = code; rh_l = rh;
    qoff_l = q_off; ramp_l = ramp_en; kick_l = kick; pk_l = pk_rst;
  end

  // ==== Comparator ====
  // Sampler level at trim t: linear through samp_thr_p_v at c0 + 5 and samp_thr_m_v at c0 - 6.
  function automatic real samp_level(int t);
    return samp_thr_p_v + real'(t - (samp_c0 + K_HI)) * (samp_thr_p_v - samp_thr_m_v) / real'(K_HI + K_LO);
  endfunction

  // At cmp_clk rising: cal high, the sampler holds the tank's difference at tap_s[ph] after the
  // edge, 2 |V| cos(2 pi f0 t + arg V) samp_gain, against the trim's level (quenched, the held
  // difference is about 0, so the trims below the flip read 1, as the controller's trim search
  // expects: rtl/wurx_ctrl.sv); cal low, the bit path reads the detector against trip_v. The
  // decision follows after dec_ns and holds until the next strobe.
  always @(posedge cmp_clk) begin : strobe
    logic o;
    real ts, th;
    sync();
    if ((^{cal, ph, trim, code, ftune, q_off, pk_rst, ramp_en}) === 1'bx || !loaded) o = 1'bx;
    else if (cal) begin
      ts = $realtime + tap_s[ph] * 1.0e9;
      advance_to(ts);
      th = 2.0 * PI * frac(f_tank_hz * ts * 1.0e-9);
      held = 2.0 * samp_gain * (vr * $cos(th) - vi * $sin(th));
      o = held > samp_level(int'(trim));
    end else o = peak > trip_v;
    #(dec_ns) cmp = o;
  end

endmodule
