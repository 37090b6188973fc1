`timescale 1ns/1ps
// model_run_tests: known-answer tests of the harness's arithmetic (model_run_pkg in
// benches/model_run.sv): the EMF of an available power, the log-interpolated BER crossing and the
// factory pick of ftune. Compiled with benches/model_run.sv and -s model_run_tests; +bad=N runs
// the Nth garbled bracket and +badpick=N the Nth window with no pick, each of which must stop the
// run ($fatal). Ends with "N passed, M failed"; exits non-zero on any
// failure.
module model_run_tests;
  import model_run_pkg::*;
  int passed = 0, failed = 0;

  task automatic check(string name, bit ok, string detail);
    if (ok) begin passed++; $display("PASS %-22s %s", name, detail); end
    else begin failed++; $display("FAIL %-22s %s", name, detail); end
  endtask

  // a window's outcomes as text, code lo first: '#' read right, '.' not
  function automatic bit [255:0] pv(string m);
    bit [255:0] v;
    v = '0;
    for (int i = 0; i < m.len(); i++) v[i] = m[i] == "#";
    return v;
  endfunction

  task automatic pick_is(string name, string m, int lo, int w_lo, int w_hi, int w_pick);
    int r_lo, r_hi, p;
    ftune_pick(pv(m), m.len(), lo, r_lo, r_hi, p);
    check(name, r_lo == w_lo && r_hi == w_hi && p == w_pick,
          $sformatf("run %0d..%0d pick %0d against %0d..%0d pick %0d", r_lo, r_hi, p, w_lo, w_hi, w_pick));
  endtask

  function automatic bit near(real a, real b, real tol);
    return (a - b <= tol * (b < 0.0 ? -b : b)) && (b - a <= tol * (b < 0.0 ? -b : b));
  endfunction

  initial begin
    real x;
    int bad, r_lo, r_hi, p;
    if ($value$plusargs("badpick=%d", bad)) begin
      case (bad)
        1: ftune_pick(pv("..........."), 11, 100, r_lo, r_hi, p);  // no code reads right
        2: ftune_pick(pv("###........"), 11, 100, r_lo, r_hi, p);  // the run at the window's bottom
        3: ftune_pick(pv("......#####"), 11, 100, r_lo, r_hi, p);  // and at its top
        4: ftune_pick(pv("..#####...."), 11, 250, r_lo, r_hi, p);  // a window past code 255
        default: ftune_pick(pv(".#"), 2, 100, r_lo, r_hi, p);     // under 3 codes
      endcase
      $display("bad pick %0d passed: %0d", bad, p);
      $finish;
    end
    if ($value$plusargs("bad=%d", bad)) begin
      case (bad)
        1: x = ber_cross(-92.0, 5.0e-4, -91.0, 2.0e-4, 10000, 1.0e-3);  // lower point meets
        2: x = ber_cross(-92.0, 5.0e-3, -91.0, 2.0e-3, 10000, 1.0e-3);  // upper point misses
        3: x = ber_cross(-91.0, 5.0e-3, -92.0, 2.0e-4, 10000, 1.0e-3);  // powers swapped
        default: x = ber_cross(-92.0, 5.0e-3, -91.0, 0.0, 0, 1.0e-3);   // no bits
      endcase
      $display("bad bracket %0d passed: %g", bad, x);
      $finish;
    end
    // architecture's figures: -80 dBm is 63 uV of EMF, -65 dBm 356 uV
    check("emf_80dbm", near(emf_of(-80.0), 63.25e-6, 1.0e-3), $sformatf("%g V against 63.25 uV", emf_of(-80.0)));
    check("emf_65dbm", near(emf_of(-65.0), 355.7e-6, 1.0e-3), $sformatf("%g V against 355.7 uV", emf_of(-65.0)));
    // 1e-2 at -93, 1e-4 at -91: 1e-3 at -92 (log midway); 1e-2 and 1e-3 at -93, -92: -92
    x = ber_cross(-93.0, 1.0e-2, -91.0, 1.0e-4, 10000, 1.0e-3);
    check("cross_mid", near(x, -92.0, 1.0e-9), $sformatf("%0.4f dBm against -92", x));
    x = ber_cross(-93.0, 1.0e-2, -92.0, 1.0e-3, 10000, 1.0e-3);
    check("cross_at_upper", near(x, -92.0, 1.0e-9), $sformatf("%0.4f dBm against -92", x));
    // 4e-3 at -60, 2.5e-4 at -59: a quarter... log10(4) / log10(16) = 0.5 of the way: -59.5
    x = ber_cross(-60.0, 4.0e-3, -59.0, 2.5e-4, 10000, 1.0e-3);
    check("cross_quarter", near(x, -59.5, 1.0e-9), $sformatf("%0.4f dBm against -59.5", x));
    // no error at the upper point of 10000 bits: 5e-5; with 2e-2 below: log10(20) / log10(400)
    x = ber_cross(-50.0, 2.0e-2, -49.0, 0.0, 10000, 1.0e-3);
    check("cross_no_error", near(x, -50.0 + $log10(20.0) / $log10(400.0), 1.0e-9),
          $sformatf("%0.4f dBm against %0.4f", x, -50.0 + $log10(20.0) / $log10(400.0)));
    // the factory pick of ftune: the middle of the longest run (the lower of two middles), from the
    // window's first code; the longer run first and second; two as long: the one nearer the
    // window's centre (120), either side
    pick_is("pick_one_run",   "......#######......", 120, 126, 132, 129);
    pick_is("pick_even_run",  "....######.........", 120, 124, 129, 126);
    pick_is("pick_longer_2nd", ".##.#......#####...", 110, 121, 125, 123);
    pick_is("pick_longer_1st", "...#####.....##.#..", 110, 113, 117, 115);
    pick_is("pick_tie_upper", ".###.......###.....", 111, 122, 124, 123);
    pick_is("pick_tie_lower", ".....###.......###.", 111, 116, 118, 117);
    pick_is("pick_single",    "........#..........", 0, 8, 8, 8);
    $display("%0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "model_run_tests: %0d failed", failed);
    $finish;
  end
endmodule
