#!/usr/bin/env bash
# Compile and run the controller's self-checking bench (ctrl_tb) in Icarus, around the real-number
# model (model/wurx_model.sv).
# Prints the bench's case lines, then its figures: ramp_backoff = N (the controller's back-off in
# codes of rh), ramp_zero_err = X (the worst, over the Np a code of its table, of the mean '0'
# error at the kept ramp height above that of rh = 0), load_cycles = N (a stored code held at
# once: quiet, the code one up tripping; release to cal_done), load_step_cycles = N (the longest
# load held after steps down), load_up_cycles = N (after steps up), load_fallback_cycles = N (the
# longest load that fell back to the whole calibration), and last its three figures:
#   failures = N, unknown_outputs = N, search_cycles = N
# Exits non-zero if the bench does not compile, does not run to its end, or prints no figures.
# Output folder: $SIGNOFF_DIR if set, else build/run/ctrl under the repository.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/run/ctrl}
mkdir -p "$out"

iverilog -g2012 -Wall -Wno-timescale -o "$out/ctrl_tb.vvp" \
  "$root/rtl/wurx_ctrl.sv" "$root/model/wurx_model.sv" "$here/ctrl_tb.sv" \
  > "$out/compile.log" 2>&1
rc=$?
cat "$out/compile.log"
if [ $rc -ne 0 ]; then
  echo "ctrl_tb: compile failed" >&2
  exit 1
fi

vvp -n "$out/ctrl_tb.vvp" > "$out/ctrl_tb.log" 2>&1
rc=$?
figs="ramp_backoff ramp_zero_err load_cycles load_step_cycles load_up_cycles load_fallback_cycles failures unknown_outputs search_cycles"
grep -v -E "^(${figs// /|}) = " "$out/ctrl_tb.log"
if [ $rc -ne 0 ]; then
  echo "ctrl_tb: simulation failed (vvp exit $rc)" >&2
  exit 1
fi
status=0
num='[0-9]+(\.[0-9]+)?(e[-+][0-9]+)?'
for fig in $figs; do
  line=$(grep -E "^$fig = $num$" "$out/ctrl_tb.log" | tail -n 1)
  if [ -z "$line" ]; then
    echo "ctrl_tb: no figure $fig" >&2
    status=1
  fi
done
[ $status -eq 0 ] || exit 1
for fig in $figs; do
  grep -E "^$fig = $num$" "$out/ctrl_tb.log" | tail -n 1
done
