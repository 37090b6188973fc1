// a controller header for the wake bench tests, with no back-off parameter
module c #(parameter int K = 5) ();
endmodule
