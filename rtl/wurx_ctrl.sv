`timescale 1ns/1ps
// wurx_ctrl: calibration and per-bit quench sequencer
module wurx_ctrl #(
  parameter int K = 5,           // detection level d: K steps either side of the sampler's zero; K >= 2
  // Ramp-height back-off, in codes of rh below the highest height kept quiet. The '0' error at
  // the height kept asks for a regeneration of about 1.2 Np at every corner (a Rayleigh envelope
  // that trips a share p of quiet bits trips p^(e^(2 s)) after s Np less; 1.2 Np gives p^11). A
  // code of rh is 0.52 Np at tt, 0.28 at ss_hot, 0.24 at ss_cold and 0.37 at ff_cold (ramp
  // bench at the park, doc/gain_budget.md), so 1.2 Np is 3 codes at tt and 4 to 5 at the others.
  // The '1' does not allow it at tt: it is bound by the limit cycle and clears the trip by only
  // 1 to 2 dB (design review E6), and the receiver at tt read 0000 at rh 0 (kept 6 less 6) and
  // 1011 at rh 4 (kept 6 less 2; wake bench, extracted core). Two codes: 1.04 Np at tt, 0.47 to
  // 0.74 Np at the other corners, where the '0' error at the height kept is above the 1e-3 aimed
  // at (ctrl_tb, ramp_bound: listed misses); the fix is the bit decision's margin (A1, the
  // ramp's last step and the trip sized together), after which this grows to the 1.2 Np.
  parameter int RH_BACKOFF = 2
) (
  input  logic       clk,       // CLK5, 5 MHz
  input  logic       rst_n,     // asynchronous reset, active low
  input  logic       qclk,      // 1 MHz, rising on the bit edge (with CLK5's rising edge)
  input  logic       cmp,       // comparator output, held between strobes
  input  logic       load,      // sampled at reset release: restore a stored calibration
  input  logic [5:0] code_in,   // the stored park code
  input  logic [4:0] trim_in,   // the stored sampler zero (flip code of the trim search)
  input  logic [4:0] rh_in,     // the stored ramp height
  input  logic [7:0] ftune_in,  // the stored frequency trim (factory): taken, load high or low
  output logic [5:0] code,      // quench DAC code
  output logic [4:0] rh,        // ramp height
  output logic [4:0] trim,      // sampler offset trim
  output logic [7:0] ftune,     // the tank's frequency trim: ftune_in from reset release on
  output logic [1:0] ph,        // sampler phase tap
  output logic       cal,       // 1: strobes judge the tank sampler; 0: the bit path
  output logic       q_off,     // 1: all DAC current steered away from the tail (quench)
  output logic       ramp_en,   // 1: the ramp runs; 0: ramp held in reset
  output logic       kick,      // step that seeds the tank at the start of a trial
  output logic       pk_rst,    // peak detector reset
  output logic       cmp_clk,   // comparator strobe
  output logic       data,      // received bit
  output logic       valid,     // high for one CLK5 cycle with each received bit
  output logic       cal_done,  // calibration finished (with or without cal_err)
  output logic       cal_err    // a trim level or the threshold out of range: parked at 0
);

  // Worst case, CLK5 rising edges from reset release to cal_done (ctrl_tb measures it): edges
  // 1-2 synchroniser; 3-7 the five trim strobes, which also make the first trial's quench
  // cycle; 8 the first kick; 7 trials of 9 end by 70; the retest (quench, 16 strobes) by 87;
  // the bit edge by 91; 11 ramp bits of 5 cycles (3 + 3 + 3 + 2): cal_done at 146, against 150.
  // ftune: ftune_in at edge 3, with the first code (load high or low), held until the next reset;
  // 0 while reset is low. The trim search and every trial come after it.
  // Load, a stored calibration: edge 3 sets the code and starts the quench cycle, 4 the kick;
  // every retest is a quench cycle and up to 16 strobes (17 cycles). The stored code quiet ends
  // its retest at 20; the code one up is retested next and its trip holds the stored code:
  // cal_done at 22 to 37. A quiet code one up becomes the code to hold and the next one up is
  // retested, up to three codes above the stored one: held after three steps up by
  // 20 + 4 x 17 = 88. A tripping stored code steps down one and retests; the first quiet one is
  // held (the code above it tripped): after three steps down by 20 + 3 x 17 = 71. Past three
  // steps either way (a trip at the third step down, a quiet fourth code up), or a step that
  // would leave 0..63, the whole calibration runs from the trim search, adding its retests to
  // the 146: at most 146 + 17 x 4 = 214 down, 146 + 17 x 5 = 231 up. A loaded code below 3
  // steps no further than code 0, whose trip falls back too (a threshold at 0 then ends in
  // cal_err, as from reset). A stored trim out of range runs the calibration from reset (146).
  localparam logic [3:0] LAST_TRIAL  = 4'd7;   // 8 strobes: a trial
  localparam logic [3:0] LAST_RETEST = 4'd15;  // 16 strobes: a retest

  typedef enum logic [2:0] {
    S_INIT,  // first edge after the synchronised release
    S_TRIM,  // trim search, tank quenched, one strobe a cycle
    S_TQ,    // trial: the quench cycle at the trial code
    S_TE,    // trial: strobes after the kick, one a cycle
    S_SLOT   // per-bit sequence, slots 0-4
  } state_t;

  typedef enum logic [2:0] {
    P_LOAD,    // retest of the loaded code, or of one up to three below it
    P_SEARCH,  // threshold search
    P_RETEST,  // retest of the park
    P_RAMP,    // ramp-height search
    P_RUN      // reception
  } phase_t;

  state_t     state;
  phase_t     phase;
  logic [1:0] rst_sync;
  logic [6:0] lo, hi;      // threshold interval, 0..64 (64: no code trips)
  logic [3:0] cnt;         // strobe of the trial under way, 0-based
  logic [1:0] lstep;       // steps below the loaded code so far, 0..3
  logic [1:0] lup;         // steps above the loaded code so far, 0..3
  logic       lprobe;      // the load's retest under way is of the code one above the one to hold
  logic [2:0] slot;
  logic [2:0] tbit;        // trim bit under test, 4..0
  logic [4:0] tacc;        // trim bits kept: codes below the flip read 1
  logic [4:0] c0;          // flip code: the lowest trim reading 0, tank quenched
  logic [2:0] rbit;        // ramp-height bit under trial, 4..1
  logic [1:0] nq;          // quiet bits so far at the height under trial
  logic [4:0] hacc;        // ramp height kept so far; on a load, the stored height until used
  logic       strobe;      // cmp_clk wanted in the second half of this cycle
  logic       qs, qs_d;    // qclk sampled on CLK5's falling edge, and the sample before
  logic       cf, cr;      // cmp_clk: falling-edge toggle and its rising-edge copy
  logic       ft_held;     // ftune taken since the reset

  // ---- Falling edge: qclk samples and the strobe's rising half ----
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      qs   <= 1'b1;  // reset high: only a real rising edge of qclk counts as a new high
      qs_d <= 1'b1;
      cf   <= 1'b0;
    end else begin
      qs   <= qclk;
      qs_d <= qs;
      if (strobe) cf <= ~cf;
    end
  end

  wire new_high = qs & ~qs_d;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cr <= 1'b0;
    else        cr <= cf;
  end

  // Only one of cf, cr changes on any edge: no glitch; rises on falling edges only.
  assign cmp_clk = cf ^ cr;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  // ---- Frequency trim: taken once, on the first edge after the synchroniser (S_INIT's), and
  // held by its own flag, so that no state of the sequencer can take it again ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      ftune   <= 8'd0;
      ft_held <= 1'b0;
    end else if (rst_sync[1] && !ft_held) begin
      ftune   <= ftune_in;
      ft_held <= 1'b1;
    end
  end

  // ---- Trim search ----
  wire [4:0] tkeep = cmp ? trim : tacc;                  // 1: trim still below the flip
  wire [5:0] c0_n  = {1'b0, tkeep} + 6'd1;               // 32: no code reads 0
  // The zero lies between c0 - 1 and c0: the levels c0 + K and c0 - 1 - K are K steps from it.
  /* verilator lint_off WIDTHEXPAND */
  wire       t_err = (c0_n < K + 1) || (c0_n + K > 31); // also covers no flip either way
  /* verilator lint_on WIDTHEXPAND */
  wire [4:0] t_hi  = c0 + 5'(K);                         // + polarity: trips when out = 1
  wire [4:0] t_lo  = c0 - 5'(K + 1);                     // - polarity: trips when out = 0
  wire [4:0] t_hi_n = c0_n[4:0] + 5'(K);
  /* verilator lint_off WIDTHEXPAND */
  wire       l_err = (trim_in < K + 1) || (trim_in + K > 31);  // the same test on the stored zero
  /* verilator lint_on WIDTHEXPAND */

  // ---- Trials: strobe n uses + polarity and tap n mod 4 for n mod 8 < 4, else - polarity and
  // tap 3 - n mod 4: a tank whose phase steps with the taps (5 MHz x (N + 3/8) or (N + 7/8))
  // meets the - half's taps at four phases a quarter period apart, so no frequency is blind ----
  wire       trip   = cnt[2] ? ~cmp : cmp;
  wire       last   = cnt == ((phase == P_SEARCH) ? LAST_TRIAL : LAST_RETEST);
  wire [3:0] cnt_n  = cnt + 4'd1;
  wire [6:0] mid    = {1'b0, code};
  wire [6:0] lo_n   = trip ? lo : mid + 7'd1;
  wire [6:0] hi_n   = trip ? mid : hi;
  /* verilator lint_off UNUSEDSIGNAL */
  wire [6:0] sum    = lo_n + hi_n;                       // its half is the next trial code
  /* verilator lint_on UNUSEDSIGNAL */

  // ---- Ramp height ----
  // A quiet bit is one noise sample, and the noise envelope at the strobe is Rayleigh: a height
  // whose noise trips a share p of quiet bits trips p^(e^(2 s)) at s Np below it. A binary
  // search over rh[4:1] (heights in steps of two codes: a code is 0.2 to 0.45 Np, and the
  // back-off is RH_BACKOFF): a height is kept after 3 quiet bits (the last one, rh[1], after 2), and a
  // trip ends it at once. Three bits at every height that can end the search, since a height kept
  // on one bit errs with (1-p) p^M, M = e^(2 s RH_BACKOFF), 3e-2 at M = 11; with 3, (1-p)^3 p^M
  // peaks at 7e-4. The mean '0' error at the rh kept, over every noisy height and chance, exceeds
  // that of rh = 0 itself by at most 9e-4 at 0.2 Np a code, 3e-4 at 0.23 (ctrl_tb, ramp_bound).
  // rh = the height kept less RH_BACKOFF, 0 at least; eleven bits at most.
  wire [1:0] need  = (rbit == 3'd1) ? 2'd2 : 2'd3;      // quiet bits to keep the height
  wire       hdone = cmp || (nq + 2'd1 == need);
  wire       keep  = ~cmp && (nq + 2'd1 == need);
  wire [4:0] hk    = keep ? rh : hacc;
  wire [4:0] hnext = hk | (5'd1 << (rbit - 3'd1));
  /* verilator lint_off WIDTHEXPAND */
  wire [4:0] hback = (hk > RH_BACKOFF) ? hk - 5'(RH_BACKOFF) : 5'd0;
  /* verilator lint_on WIDTHEXPAND */

  // ---- Load: what the retest that ends now decides (a trip, or none) ----
  // hold: a step down is quiet (the code above it tripped), or the code one above the one to
  // hold trips; up: a quiet code becomes the one to hold and its next code up is retested; down:
  // the stored code, or a step below it, trips; else the stored park is stale. The code one up
  // is judged over a retest's 16 strobes, not a trial's 8: a code that trips only in the later
  // strobes then holds the code below it, as the retest of the park does from reset.
  wire       l_hold = lprobe ? trip : (~trip && lstep != 2'd0);
  wire       l_up   = ~trip && (lprobe ? lup != 2'd3 : lstep == 2'd0) && code != 6'd63;
  wire       l_down = trip && ~lprobe && lstep != 2'd3 && code != 6'd0;

  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_INIT;
      phase    <= P_SEARCH;
      lo       <= 7'd0;
      hi       <= 7'd64;
      cnt      <= 4'd0;
      lstep    <= 2'd0;
      lup      <= 2'd0;
      lprobe   <= 1'b0;
      slot     <= 3'd0;
      tbit     <= 3'd4;
      tacc     <= 5'd0;
      c0       <= 5'd16;
      rbit     <= 3'd4;
      nq       <= 2'd0;
      hacc     <= 5'd0;
      strobe   <= 1'b0;
      code     <= 6'd0;
      rh       <= 5'd0;
      trim     <= 5'd16;  // first trim strobe: MSB
      ph       <= 2'd0;
      cal      <= 1'b1;
      q_off    <= 1'b1;
      ramp_en  <= 1'b0;
      kick     <= 1'b0;
      pk_rst   <= 1'b1;
      data     <= 1'b0;
      valid    <= 1'b0;
      cal_done <= 1'b0;
      cal_err  <= 1'b0;
    end else if (rst_sync[1]) begin
      valid <= 1'b0;
      case (state)
        // The tank is quenched from reset on; its code is set now, so that the trim search
        // also serves as the first trial's quench cycle. A load skips the trim search: this
        // cycle is the quench cycle of the loaded code's retest.
        S_INIT: begin
          if (load && !l_err) begin
            phase <= P_LOAD;
            code  <= code_in;
            lstep <= 2'd0;
            lup   <= 2'd0;
            lprobe <= 1'b0;
            c0    <= trim_in;
            trim  <= trim_in + 5'(K);
            hacc  <= rh_in;
            state <= S_TQ;
          end else begin                                // a stored trim out of range is stale
            phase  <= P_SEARCH;
            code   <= 6'd32;
            state  <= S_TRIM;
            strobe <= 1'b1;
          end
        end

        S_TRIM: begin
          if (tbit != 3'd0) begin
            tacc <= tkeep;
            trim <= tkeep | (5'd1 << (tbit - 3'd1));
            tbit <= tbit - 3'd1;
          end else if (t_err) begin
            trim     <= tkeep;
            strobe   <= 1'b0;
            code     <= 6'd0;
            cal      <= 1'b0;
            cal_err  <= 1'b1;
            cal_done <= 1'b1;
            phase    <= P_RUN;
            state    <= S_SLOT;
            slot     <= 3'd0;
          end else begin                                // release: the first trial
            c0     <= c0_n[4:0];
            trim   <= t_hi_n;
            state  <= S_TE;
            q_off  <= 1'b0;
            pk_rst <= 1'b0;
            kick   <= 1'b1;
            cnt    <= 4'd0;
          end
        end

        S_TQ: begin
          state  <= S_TE;
          q_off  <= 1'b0;
          pk_rst <= 1'b0;
          kick   <= 1'b1;
          strobe <= 1'b1;
          cnt    <= 4'd0;
        end

        // cmp holds the decision of strobe cnt, made in the cycle that ends here.
        S_TE: begin
          if (trip || last) begin
            q_off  <= 1'b1;
            pk_rst <= 1'b1;
            kick   <= 1'b0;
            strobe <= 1'b0;
            ph     <= 2'd0;
            trim   <= t_hi;
            state  <= S_TQ;
            if (phase == P_SEARCH) begin
              lo <= lo_n;
              hi <= hi_n;
              if (lo_n < hi_n) begin
                code <= sum[6:1];
              end else if (lo_n == 7'd0 || lo_n == 7'd64) begin
                code     <= 6'd0;                       // code 0 trips, or none does
                cal      <= 1'b0;
                cal_err  <= 1'b1;
                cal_done <= 1'b1;
                phase    <= P_RUN;
                state    <= S_SLOT;
                slot     <= 3'd0;
              end else begin
                code  <= lo_n[5:0] - 6'd1;              // park one below the threshold
                phase <= P_RETEST;
              end
            end else if (phase == P_RETEST && trip && code == 6'd0) begin
              cal      <= 1'b0;                         // code 0 grows: nowhere to park
              cal_err  <= 1'b1;
              cal_done <= 1'b1;
              phase    <= P_RUN;
              state    <= S_SLOT;
              slot     <= 3'd0;
            end else if (phase == P_RETEST) begin
              if (trip) code <= code - 6'd1;            // slow growth at the park: one down
              cal   <= 1'b0;                            // the park holds: ramp-height search
              trim  <= c0;                              // the sampler's zero, for the bit path
              phase <= P_RAMP;
              state <= S_SLOT;
              slot  <= 3'd0;
              rbit  <= 3'd4;
              nq    <= 2'd0;
              hacc  <= 5'd0;
              rh    <= 5'd16;
            end else if (l_hold) begin
              if (lprobe) code <= code - 6'd1;          // the code one up tripped: hold below it
              cal      <= 1'b0;                         // the stored calibration holds
              trim     <= c0;
              rh       <= hacc;
              cal_done <= 1'b1;
              phase    <= P_RUN;
              state    <= S_SLOT;
              slot     <= 3'd0;
            end else if (l_up) begin
              code   <= code + 6'd1;                    // quiet: retest the code one up
              if (lprobe) lup <= lup + 2'd1;            // which was quiet too: it is held if its
              lprobe <= 1'b1;                           // own code one up trips
            end else if (l_down) begin
              code  <= code - 6'd1;                     // a load's retest trips: one below
              lstep <= lstep + 2'd1;
            end else begin
              code   <= 6'd32;                          // stored park stale: full calibration,
              phase  <= P_SEARCH;                       // from the trim search
              state  <= S_TRIM;
              strobe <= 1'b1;
              trim   <= 5'd16;
              tbit   <= 3'd4;
              tacc   <= 5'd0;
            end
          end else begin
            cnt  <= cnt_n;
            ph   <= cnt_n[2] ? ~cnt_n[1:0] : cnt_n[1:0];  // ~n = 3 - n on two bits
            trim <= cnt_n[2] ? t_lo : t_hi;
          end
        end

        S_SLOT: begin
          case (slot)
            3'd0: if (new_high) begin                   // slot 0 began on the bit edge
              slot   <= 3'd1;
              q_off  <= 1'b0;
              pk_rst <= 1'b0;
            end
            3'd1: slot <= 3'd2;
            3'd2: begin
              slot    <= 3'd3;
              ramp_en <= 1'b1;
            end
            3'd3: begin
              slot   <= 3'd4;
              strobe <= 1'b1;                           // strobe on this slot's falling edge
            end
            default: begin                              // slot 4 ends: the next bit edge
              slot    <= 3'd0;
              q_off   <= 1'b1;
              pk_rst  <= 1'b1;
              ramp_en <= 1'b0;
              strobe  <= 1'b0;
              if (phase == P_RAMP) begin
                if (!hdone) begin
                  nq <= nq + 2'd1;
                end else begin
                  nq   <= 2'd0;
                  hacc <= hk;
                  if (rbit != 3'd1) begin
                    rbit <= rbit - 3'd1;
                    rh   <= hnext;
                  end else begin
                    rh       <= hback;
                    cal_done <= 1'b1;
                    phase    <= P_RUN;
                  end
                end
              end else if (!cal_err) begin
                data  <= cmp;
                valid <= 1'b1;
              end
            end
          endcase
        end

        default: state <= S_INIT;
      endcase
    end
  end

endmodule
