`timescale 1ns/1ps
// wurx_ctrl: calibration and per-bit quench sequencer of the wurx receiver.
//
// After reset the controller
//   1. searches the quench DAC code for the oscillation threshold T, binary over 65 outcomes
//      (codes 0..63 and "none"), seven trials at most. A trial is one quench cycle at the trial
//      code, then release with a step on kick and up to 10 cycles (2 us) with the ramp off and
//      the comparator strobed every cycle; the first trip ends it. T = 0 or T = 64 raises
//      cal_err and parks at code 0; otherwise the park is P = T-1;
//   2. retests the park for 40 cycles (8 us); a trip steps P down once (from P = 0: cal_err).
//      This catches a code just above the threshold whose growth is too slow for 2 us;
//   3. searches the ramp height rh (3 bits, MSB first) with the per-bit sequence at code P and a
//      quiet input: a bit that does not trip is kept. rh is the largest height that stays quiet,
//      less one step. cal_done rises at the end of calibration, pass or fail;
//   4. then runs the per-bit sequence for ever, five CLK5 cycles a bit, aligned to qclk:
//        slot 0     quench: q_off=1, ramp_en=0 (ramp reset), pk_rst=1
//        slots 1-2  Q-enhanced at the park: q_off=0, pk_rst=0, ramp_en=0
//        slots 3-4  ramp: ramp_en=1
//      The strobe (cmp_clk high) runs from CLK5's falling edge in slot 4 to the rising edge that
//      starts slot 0, so strobe and quench reset never share an edge. data <= cmp at that edge,
//      with valid high for the one cycle of slot 0 (never raised after cal_err).
//
// Worst calibration length, in CLK5 rising edges from reset release to cal_done: 3 to start (two
// in the synchroniser), 7 x 11 for the search, 41 for the retest, up to 5 waiting for the bit
// edge, 14 to the end of the third ramp trial: 140, against 150. ctrl_tb (RTL in Icarus,
// tests/ctrl/run_ctrl_tb.sh) measures the same 140 at its worst case.
//
// Clocking: one domain, CLK5. Rising-edge flops hold the state and every output except cmp_clk.
// qclk rises on CLK5's rising edge at the bit edge, so it is sampled on CLK5's falling edge, 100 ns
// away from both of its edges; a new high (sample 1 after sample 0) moves slot 0 to slot 1 at the
// next rising edge, so that slot 0 starts on the bit edge. cmp_clk is the XOR of a falling-edge
// toggle flop and its rising-edge copy: only one of the two changes on any edge, so it is free of
// glitches, rises only on falling edges and falls only on rising edges.
// rst_n clears every flop at once (outputs defined immediately) and is released through a
// two-flop synchroniser, so that its release is timed against CLK5.
module wurx_ctrl (
  input  logic       clk,       // CLK5, 5 MHz
  input  logic       rst_n,     // asynchronous reset, active low
  input  logic       qclk,      // 1 MHz quench clock, rising on the bit edge
  input  logic       cmp,       // comparator output, held between strobes
  output logic [5:0] code,      // quench DAC code
  output logic [2:0] rh,        // ramp height
  output logic       q_off,     // 1: all DAC current steered away from the tail (quench)
  output logic       ramp_en,   // 1: the slope current charges the ramp; 0: ramp held in reset
  output logic       kick,      // step that seeds the tank at the start of a search trial
  output logic       pk_rst,    // peak detector reset
  output logic       cmp_clk,   // comparator strobe
  output logic       data,      // received bit
  output logic       valid,     // high for one CLK5 cycle with each received bit
  output logic       cal_done,  // calibration finished (with or without cal_err)
  output logic       cal_err    // threshold out of the DAC's range: parked at code 0
);

  localparam logic [5:0] N_TRIAL  = 6'd10;  // strobes of a search trial: 2 us
  localparam logic [5:0] N_RETEST = 6'd40;  // strobes of the park retest: 8 us

  typedef enum logic [1:0] {
    S_INIT,  // quench after reset, until the synchronised release
    S_TQ,    // trial: the quench cycle at the trial code
    S_TE,    // trial: evaluation cycles after the kick, one strobe each
    S_SLOT   // per-bit sequence, slots 0-4
  } state_t;

  typedef enum logic [1:0] {
    P_SEARCH,  // step 1, threshold search
    P_RETEST,  // step 2, park retest
    P_RAMP,    // step 3, ramp-height search
    P_RUN      // step 4, reception
  } phase_t;

  state_t     state;
  phase_t     phase;
  logic [1:0] rst_sync;    // reset release synchroniser
  logic [6:0] lo, hi;      // search interval, 0..64 (64: no code trips)
  logic [5:0] cnt;         // strobes so far in the evaluation of a trial
  logic [2:0] slot;        // per-bit slot, 0-4
  logic [1:0] rbit;        // ramp-height bit under trial, 2..0
  logic [2:0] hacc;        // ramp height kept so far
  logic       strobe;      // cmp_clk wanted in the second half of this cycle
  logic       qs, qs_d;    // qclk sampled on CLK5's falling edge, and the sample before
  logic       cf, cr;      // cmp_clk: falling-edge toggle and its rising-edge copy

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

  wire new_high = qs & ~qs_d;  // stable from one falling edge to the next

  // ---- Rising edge: the strobe's falling half ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) cr <= 1'b0;
    else        cr <= cf;
  end

  assign cmp_clk = cf ^ cr;

  // ---- Reset release ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) rst_sync <= 2'b00;
    else        rst_sync <= {rst_sync[0], 1'b1};
  end

  // ---- Search arithmetic (combinational, from registers) ----
  wire  [6:0] mid  = {1'b0, code};                      // the code under trial
  wire  [6:0] lo_n = cmp ? lo : mid + 7'd1;             // trip: threshold at or below mid
  wire  [6:0] hi_n = cmp ? mid : hi;
  /* verilator lint_off UNUSEDSIGNAL */
  wire  [6:0] sum  = lo_n + hi_n;                       // at most 127; its half is the next mid
  /* verilator lint_on UNUSEDSIGNAL */
  wire  [5:0] limit = (phase == P_RETEST) ? N_RETEST : N_TRIAL;
  wire  [2:0] bitv = 3'b001 << rbit;
  wire  [2:0] h_n  = cmp ? hacc : (hacc | bitv);        // keep the bit if a quiet input stays quiet

  // ---- Rising edge: state and outputs ----
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      state    <= S_INIT;
      phase    <= P_SEARCH;
      lo       <= 7'd0;
      hi       <= 7'd64;
      cnt      <= 6'd0;
      slot     <= 3'd0;
      rbit     <= 2'd2;
      hacc     <= 3'd0;
      strobe   <= 1'b0;
      code     <= 6'd0;
      rh       <= 3'd0;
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
        // Quench already held since reset: first trial at the middle code.
        S_INIT: begin
          state <= S_TQ;
          code  <= 6'd32;
        end

        // One quench cycle done: release the tank at the trial code and step kick.
        S_TQ: begin
          state  <= S_TE;
          q_off  <= 1'b0;
          pk_rst <= 1'b0;
          kick   <= 1'b1;
          strobe <= 1'b1;
          cnt    <= 6'd1;
        end

        // cmp holds the decision of the strobe in the cycle that ends here.
        S_TE: begin
          if (cmp || cnt == limit) begin
            // End of the trial: quench at once.
            q_off  <= 1'b1;
            pk_rst <= 1'b1;
            kick   <= 1'b0;
            strobe <= 1'b0;
            state  <= S_TQ;
            if (phase == P_SEARCH) begin
              lo <= lo_n;
              hi <= hi_n;
              if (lo_n < hi_n) begin
                code <= sum[6:1];                       // next trial
              end else if (lo_n == 7'd0 || lo_n == 7'd64) begin
                code     <= 6'd0;                       // code 0 trips, or none does
                cal_err  <= 1'b1;
                cal_done <= 1'b1;
                phase    <= P_RUN;
                state    <= S_SLOT;
                slot     <= 3'd0;
              end else begin
                code  <= lo_n[5:0] - 6'd1;              // park one below the threshold
                phase <= P_RETEST;
              end
            end else begin                              // end of the park retest
              state <= S_SLOT;
              slot  <= 3'd0;
              if (cmp && code == 6'd0) begin
                cal_err  <= 1'b1;                       // code 0 grows: nowhere to park
                cal_done <= 1'b1;
                phase    <= P_RUN;
              end else begin
                if (cmp) code <= code - 6'd1;           // slow growth at the park: one down
                phase <= P_RAMP;
                rbit  <= 2'd2;
                hacc  <= 3'd0;
                rh    <= 3'b100;                        // first ramp trial: MSB alone
              end
            end
          end else begin
            cnt <= cnt + 6'd1;
          end
        end

        // Per-bit sequence.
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
                hacc <= h_n;
                if (rbit != 2'd0) begin
                  rbit <= rbit - 2'd1;
                  rh   <= h_n | (bitv >> 1);            // next trial height
                end else begin
                  rh       <= (h_n != 3'd0) ? h_n - 3'd1 : 3'd0;
                  cal_done <= 1'b1;
                  phase    <= P_RUN;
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
