`timescale 1ns/1ps
// rx_standin: behavioural stand-in for the analog receiver (DAC, tank, peak detector, latched
// comparator) around wurx_ctrl, until the real-number model takes its place. It keeps only what
// the controller's logic depends on, as timing rules:
//   - the tank is released when q_off and pk_rst fall; a code at or above the threshold thr grows
//     and reads as a trip trip_ns after the release; with slow set, code thr-1 also grows but
//     trips only slow_ns after the release (growth too slow for a 2 us search trial);
//   - in the per-bit sequence (ramp on), the envelope reaches the trip level if the RF input is a
//     '1', or if the ramp height rh is at or above ramp_h (a quiet input's noise regenerated
//     past the trip level), provided the tank had its Q-enhanced slots (released for at least
//     700 ns) and its ramp (on for at least 300 ns) when the strobe comes;
//   - the comparator decides on cmp_clk's rising edge, after dec_ns, and holds its output until
//     the next strobe, as a latch with an SR output stage does. Quenched, or with the detector
//     in reset, it reads 0.
// thr = 64 stands for a DAC whose full scale does not reach the threshold.
module rx_standin (
  input  logic [5:0] code,
  input  logic [2:0] rh,
  input  logic       q_off,
  input  logic       ramp_en,
  input  logic       pk_rst,
  input  logic       cmp_clk,
  input  logic       rf,        // the RF input's bit: 1 = tone on
  output logic       cmp
);
  // Set by the bench before each reset.
  int      thr     = 17;
  bit      slow    = 1'b0;
  realtime trip_ns = 500.0;    // third strobe of a trial
  realtime slow_ns = 3900.0;   // twentieth strobe of the retest
  int      ramp_h  = 8;        // 8: no ramp height trips a quiet input
  realtime dec_ns  = 5.0;

  realtime t_rel  = 0.0;       // last release of the tank (q_off falling)
  realtime t_pk   = 0.0;       // last release of the detector (pk_rst falling)
  realtime t_ramp = 0.0;       // last start of the ramp

  initial cmp = 1'b0;

  always @(negedge q_off)   t_rel  = $realtime;
  always @(negedge pk_rst)  t_pk   = $realtime;
  always @(posedge ramp_en) t_ramp = $realtime;

  always @(posedge cmp_clk) begin : decide
    realtime t;
    bit trip;
    t = $realtime;
    trip = 1'b0;
    if (q_off === 1'b0 && pk_rst === 1'b0) begin
      if (int'(code) >= thr && t - t_rel >= trip_ns - 0.01)
        trip = 1'b1;                                        // self-oscillation
      if (slow && int'(code) == thr - 1 && t - t_rel >= slow_ns - 0.01)
        trip = 1'b1;                                        // slow growth just above threshold
      if (ramp_en === 1'b1 && t - t_rel >= 699.99 && t - t_pk >= 699.99
          && t - t_ramp >= 299.99 && (rf === 1'b1 || int'(rh) >= ramp_h))
        trip = 1'b1;                                        // driven '1', or the ramp too high
    end
    #(dec_ns) cmp = trip;
  end
endmodule
