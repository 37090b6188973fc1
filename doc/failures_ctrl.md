# Design failures: controller (wurx_ctrl) and its bench (ctrl_tb)

Each entry: what failed, its cause, its fix. Runs are tests/ctrl/run_ctrl_tb.sh (RTL in Icarus 13).

- **ctrl_tb crashed vvp at its first case (segmentation fault, no output).** Cause: Icarus 13 fails on
  a `realtime` declared inside a `for` loop of an automatic function (trip_at). Fix: the variable is
  declared at the top of the function.
- **ctrl_tb's list comparisons printed "function argument type=8" and crashed.** Cause: Icarus 13
  takes no queue as a function argument. Fix: queues are compared as their printed lists (macro
  CTRL_TB_LIST).
- **A case was reported failing for a bit strobe of the case before it.** Cause: the pending check
  "strobe 100 ns before the next bit edge" survived the reset that starts the next case, and was
  judged against a bit edge of the new case. Fix: the check is cleared at each reset. Found by
  running the bench against copies of the controller with deliberate faults.
- **Listed limitation of the bench, not fixed: qclk sampled on CLK5's rising edge passes the
  exactly aligned case.** Cause: with both clocks rising at the same instant, Icarus orders the
  two events in the design's favour; hardware would not. The 1 ns lagging case (t17_lag) and the
  sweep cases with a lagging qclk fail on that fault, so it is caught.
- **Listed limitation of the bench: the reset value of the qclk sample flops is not observed.**
  Cause: calibration spends at least 30 CLK5 cycles before the first use of qclk, so both reset
  values give the same outputs. No fix needed; they reset high so that only a real rising edge
  of qclk counts as a new high.
