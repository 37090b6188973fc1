#!/usr/bin/env bash
# Compile and run the controller's self-checking bench (ctrl_tb) in Icarus, around the real-number
# model (model/wurx_model.sv).
# Prints the bench's case lines, load_cycles = N (a quiet load of a stored calibration, release
# to cal_done), load_step_cycles = N (the longest load that holds after steps down), and ends
# with its three figures:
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
grep -v -e '^load_cycles = ' -e '^load_step_cycles = ' -e '^failures = ' -e '^unknown_outputs = ' -e '^search_cycles = ' \
  "$out/ctrl_tb.log"
if [ $rc -ne 0 ]; then
  echo "ctrl_tb: simulation failed (vvp exit $rc)" >&2
  exit 1
fi
status=0
for fig in load_cycles load_step_cycles failures unknown_outputs search_cycles; do
  line=$(grep -E "^$fig = [0-9]+$" "$out/ctrl_tb.log" | tail -n 1)
  if [ -z "$line" ]; then
    echo "ctrl_tb: no figure $fig" >&2
    status=1
  fi
done
[ $status -eq 0 ] || exit 1
for fig in load_cycles load_step_cycles failures unknown_outputs search_cycles; do
  grep -E "^$fig = [0-9]+$" "$out/ctrl_tb.log" | tail -n 1
done
