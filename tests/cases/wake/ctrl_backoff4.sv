// a controller header for the wake bench tests: the back-off parameter alone
module c #(
  parameter int K = 5,
  parameter int RH_BACKOFF = 4   // codes
) ();
endmodule
