#!/usr/bin/env bash
# Tests of the real-number model (model/wurx_model.sv) in Icarus: the known-answer tests of
# tests/model/model_tests.sv on tests/cases/model_params_tt.txt, then garbled copies of that
# file, each of which must stop the run ($fatal, non-zero exit) with its own reason, copies that
# must still load (CRLF line ends, comments after the numbers), and the harness's arithmetic
# (tests/model/model_run_tests.sv: the BER crossing and the factory pick of ftune).
# Ends with "N passed, M failed"; exits non-zero on any failure, or if anything cannot run.
# Output folder: $SIGNOFF_DIR if set, else build/run/model_tests under the repository.
set -u
here=$(cd "$(dirname "$0")" && pwd)
root=$(cd "$here/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/run/model_tests}
good=$root/tests/cases/model_params_tt.txt
mkdir -p "$out"
for tool in iverilog vvp sed; do
  command -v $tool >/dev/null 2>&1 || { echo "run_model_tests: no $tool" >&2; exit 1; }
done
[ -s "$good" ] || { echo "run_model_tests: no $good" >&2; exit 1; }

if ! iverilog -g2012 -Wall -Wno-timescale -o "$out/model_tests.vvp" \
     "$root/model/wurx_model.sv" "$here/model_tests.sv" > "$out/compile.log" 2>&1; then
  cat "$out/compile.log"
  echo "run_model_tests: compile failed" >&2
  exit 1
fi

passed=0; failed=0

# Known answers
vvp -n "$out/model_tests.vvp" +params="$good" > "$out/model_tests.log" 2>&1
rc=$?
grep -E '^(PASS|FAIL) ' "$out/model_tests.log"
line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/model_tests.log" | tail -n 1)
if [ $rc -ne 0 ] || [ -z "$line" ]; then
  tail -n 5 "$out/model_tests.log"
  echo "FAIL model_tests: vvp exit $rc${line:+, $line}"
  failed=$((failed + 1))
fi
if [ -n "$line" ]; then
  passed=$((passed + $(echo "$line" | cut -d' ' -f1)))
  failed=$((failed + $(echo "$line" | cut -d' ' -f3)))
fi

# A garbled copy (sed script, or 'empty' / 'none') must fail with the reason given.
bad() {
  local name=$1 script=$2 reason=$3 f=$out/bad_$1.txt
  case $script in
    empty) : > "$f" ;;
    none)  rm -f "$f" ;;
    *)     sed -e "$script" "$good" > "$f" ;;
  esac
  vvp -n "$out/model_tests.vvp" +params="$f" +load_only > "$out/bad_$name.log" 2>&1
  local rc=$?
  if [ $rc -ne 0 ] && grep -q -e "$reason" "$out/bad_$name.log"; then
    passed=$((passed + 1)); echo "PASS bad_$name"
  else
    failed=$((failed + 1)); echo "FAIL bad_$name: exit $rc, $(grep -m1 -E 'FATAL|loaded' "$out/bad_$name.log")"
  fi
}
bad missing    '/^kick_v /d'                                  'lacks a name'
bad count      's/^\(g_code_s = .*\) [^ ]*$/\1/'              'g_code_s has 63 numbers'
bad extra      's/^\(tap_s = .*\)$/\1 3e-10/'                 'tap_s has 5 numbers'
bad word       's/^trip_v = .*/trip_v = 0.04x/'               'is not a number'
bad nan        's/^en_v = .*/en_v = nan/'                     'is not a number'
bad points     's/^a1_v = .*/a1_v = 1.2.3/'                   'is not a number'
bad twice      '$a a1_v = 0.05'                               'a1_v given twice'
bad unknown    '$a gain_db = 3'                               "unknown name 'gain_db'"
bad no_equals  's/^c_f = /c_f /'                              "no '='"
bad ramp31     '/^ramp_s = 31 /d'                             '31 ramp_s lines'
bad ramp_rh    's/^ramp_s = 6 /ramp_s = 5 /'                  'ramp_s for rh 5 twice'
bad ramp_rh32  's/^ramp_s = 31 /ramp_s = 32 /'                'not a whole number in 0..31'
bad ramp_short 's/^\(ramp_s = 3 .*\) [^ ]*$/\1/'              'ramp_s has 41 numbers'
bad park_half  's/^park_code = .*/park_code = 16.5/'          'not a whole number'
bad thr_order  's/^samp_thr_m_v = .*/samp_thr_m_v = 0.02/'    'not above samp_thr_m_v'
bad tap_far    's/^tap_s = .*/tap_s = 1.2e-10 1.7e-10 2.3e-10 1e-6/' 'outside 0 to 50 ns'
bad ftune_missing '/^ftune /d'                                'lacks a name'
bad fstep_missing '/^f_step_hz /d'                            'lacks a name'
bad ftune_half  's/^ftune = .*/ftune = 150.5/'                'not a whole number in 0..255'
bad ftune_range 's/^ftune = .*/ftune = 256/'                  'not a whole number in 0..255'
bad ftune_twice '$a ftune = 151'                              'ftune given twice'
bad fstep_sign  's/^f_step_hz = .*/f_step_hz = -1.4e6/'       'f_step_hz -1.4e+06 is not positive'
bad fstep_word  's/^f_step_hz = .*/f_step_hz = 1.4MHz/'       'is not a number'
bad empty      empty                                          'lacks a name'
bad no_file    none                                           'cannot open'

# Copies that must load: CRLF line ends; a comment after the numbers.
ok() {
  local name=$1 script=$2 f=$out/ok_$1.txt
  sed -e "$script" "$good" > "$f"
  if vvp -n "$out/model_tests.vvp" +params="$f" +load_only > "$out/ok_$name.log" 2>&1 &&
     grep -q '^loaded .*: T 17, LSB 0.00013 S' "$out/ok_$name.log"; then
    passed=$((passed + 1)); echo "PASS ok_$name"
  else
    failed=$((failed + 1)); echo "FAIL ok_$name: $(grep -m1 -E 'FATAL|loaded' "$out/ok_$name.log")"
  fi
}
ok crlf    's/$/\r/'
ok comment 's/^\(trip_v = .*\)$/\1   # a node, detect bench/'

# The harness's arithmetic (benches/model_run.sv, model_run_pkg): known answers, then garbled
# brackets that must stop the run.
if ! iverilog -g2012 -Wall -Wno-timescale -s model_run_tests -o "$out/model_run_tests.vvp" \
     "$root/rtl/wurx_ctrl.sv" "$root/model/wurx_model.sv" "$root/benches/model_run.sv" \
     "$here/model_run_tests.sv" > "$out/compile_run.log" 2>&1; then
  cat "$out/compile_run.log"
  echo "FAIL model_run_tests: compile failed"
  failed=$((failed + 1))
else
  vvp -n "$out/model_run_tests.vvp" > "$out/model_run_tests.log" 2>&1
  rc=$?
  grep -E '^(PASS|FAIL) ' "$out/model_run_tests.log"
  line=$(grep -E '^[0-9]+ passed, [0-9]+ failed$' "$out/model_run_tests.log" | tail -n 1)
  if [ $rc -ne 0 ] || [ -z "$line" ]; then
    echo "FAIL model_run_tests: vvp exit $rc${line:+, $line}"
    failed=$((failed + 1))
  fi
  if [ -n "$line" ]; then
    passed=$((passed + $(echo "$line" | cut -d' ' -f1)))
    failed=$((failed + $(echo "$line" | cut -d' ' -f3)))
  fi
  for b in 1 2 3 4; do
    vvp -n "$out/model_run_tests.vvp" +bad=$b > "$out/bad_bracket_$b.log" 2>&1
    rc=$?
    if [ $rc -ne 0 ] && grep -q 'no bracket' "$out/bad_bracket_$b.log"; then
      passed=$((passed + 1)); echo "PASS bad_bracket_$b"
    else
      failed=$((failed + 1)); echo "FAIL bad_bracket_$b: exit $rc"
    fi
  done
  # windows with no pick of ftune: none right, a run at either end, past code 255, under 3 codes
  for b in 1 2 3 4 5; do
    vvp -n "$out/model_run_tests.vvp" +badpick=$b > "$out/bad_pick_$b.log" 2>&1
    rc=$?
    if [ $rc -ne 0 ] && grep -q 'no pick' "$out/bad_pick_$b.log"; then
      passed=$((passed + 1)); echo "PASS bad_pick_$b"
    else
      failed=$((failed + 1)); echo "FAIL bad_pick_$b: exit $rc"
    fi
  done
fi

echo "$passed passed, $failed failed"
[ $failed -eq 0 ]
