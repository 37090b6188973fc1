#!/usr/bin/env tclsh
# Tests of the ramp bench's own code (benches/ramp.tcl): the bit sequence's logic lines and tone,
# the reading of its amplitudes, the spread and the nepers a code. Known answers tight enough to
# catch a factor of 2 or a swapped sign, unequal values in both orders, and missing or garbled
# input, which must fail. The amplitude measurement runs in ngspice on a synthetic tank voltage
# whose amplitude at each bit's strobe is known. Ends with "N passed, M failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches ramp.tcl]

set passed 0; set failed 0
proc check {name cond} {
    global passed failed
    if {[uplevel 1 [list expr $cond]]} { incr passed } else { incr failed; puts "FAIL $name" }
}
proc fails {name script} {
    global passed failed
    if {[catch {uplevel 1 $script}]} { incr passed } else { incr failed; puts "FAIL $name: no error" }
}
proc near {a b tol} { expr {abs($a - $b) <= $tol * abs($b)} }

# --- seq_pwl: the bits_deck lines, bit after bit, the first bit 180 ns into its quench ---
check "q_off: high, low from 200 ns to 1 us of each bit" {[seq_pwl 2 180e-9 200e-9 1e-6 1 V 200e-12] eq
    "pwl(0 V 2e-08 V 2.02e-08 0 8.2e-07 0 8.202e-07 V 1.02e-06 V 1.0202e-06 0 1.82e-06 0 1.8202e-06 V)"}
check "ramp_en: high from 600 ns to 1 us" {[seq_pwl 2 180e-9 600e-9 1e-6 0 V 200e-12] eq
    "pwl(0 0 4.2e-07 0 4.202e-07 V 8.2e-07 V 8.202e-07 0 1.42e-06 0 1.4202e-06 V 1.82e-06 V 1.8202e-06 0)"}
check "cmp_clk: the strobe at 900 ns, low again at 999.8 ns" {[seq_pwl 1 0 900e-9 999.6e-9 0 V 200e-12] eq
    "pwl(0 0 9e-07 0 9.002e-07 V 9.996e-07 V 9.998e-07 0)"}
check "no offset: the bits_deck's own times" {[seq_pwl 1 0 200e-9 1e-6 1 V 200e-12] eq "pwl(0 V 2e-07 V 2.002e-07 0 1e-06 0 1.0002e-06 V)"}

# --- seq_deck: the tone by bit, its phase restarted at each bit's slot 1 ---
set dk [seq_deck h.spice n.spice /r 2.38e9 {3e-4 1e-6} 180e-9 ".control\n.endc"]
check "tone: the '1' then the quiet bit, off in slot 0" {[regexp -line {^va ta 0 pwl\(0 0 2e-08 0 2.1e-08 3e-4 8.19e-07 3e-4 8.2e-07 0 1.02e-06 0 1.021e-06 1e-6 1.819e-06 1e-6 1.82e-06 0\)$} $dk]}
check "tone: phase reference at each bit's 200 ns, stepped in slot 0" {[regexp -line {^vtb tb 0 pwl\(0 2e-08 9.2e-07 2e-08 9.21e-07 1.02e-06\)$} $dk]}
check "tone: at f0 from the bit's phase reference" {[string first "brfa rfa 0 v = v(ta)*sin(2*3.14159265*2.38e9*(time - v(tb)))" $dk] >= 0}
check "ramp height lines from rhv" {[string match "*vh4 h4 0 {vdd*bit(rhv,4)}*vh0 h0 0 {vdd*bit(rhv,0)}*" $dk]}
check "the top's pins: rh after the code, ftune after rh, the driven lines" {[string match "*\nxtop rf c5 c4 c3 c2 c1 c0 h4 h3 h2 h1 h0 f7 f6 f5 f4 f3 f2 f1 f0 qo re lo pr cc lo *" $dk]}
check "transient options of the wake bench" {[string match "*\n.options klu abstol=1e-10\n*" $dk]}

# --- seq_control: the run's end and the windows ---
set sc [seq_control 1 18 119 4 2 180e-9 {0 1} 37e-12]
check "run ends 5 ns after the last strobe" {[string match "*\ntran 100p 1.725e-06 0 37e-12\n*" $sc]}
check "window of bit 1: 880 to 900 ns of the bit" {[string match "*meas tran amp1 max vd from=1.7e-06 to=1.72e-06\necho quiet 1 1 4 \$&amp1\n*" $sc]}
check "code, ftune and height by alterparam" {[string match "*alterparam cval = 18\nalterparam ftv = 119\nalterparam rhv = 4\nreset*" $sc]}

# --- quiet_amp ---
set log "quiet 0 0 4 0.0108\nquiet 0 1 4 0.0255\nquiet 1 1 4 0.0259\nquiet 2 0 6 0.0319\n"
check "bit 1 of run 0" {[quiet_amp $log 0 1 4] == 0.0255}
check "bit 1 of run 1, not of run 0" {[quiet_amp $log 1 1 4] == 0.0259}
check "run 2 at height 6" {[quiet_amp $log 2 0 6] == 0.0319}
fails "missing bit" { quiet_amp $log 1 0 4 }
fails "repeated bit" { quiet_amp "${log}quiet 0 1 4 0.0255\n" 0 1 4 }
fails "another height" { quiet_amp $log 2 0 4 }
fails "garbled amplitude" { quiet_amp "quiet 0 0 4 1.2e-2x\n" 0 0 4 }
fails "nan amplitude" { quiet_amp "quiet 0 0 4 nan\n" 0 0 4 }
fails "no amplitude" { quiet_amp "quiet 0 0 4 0\n" 0 0 4 }
fails "missing field" { quiet_amp "quiet 0 0 0.01\n" 0 0 4 }

# --- spread, np_code, corner_height ---
check "spread: 10 against 25.5 and 25.9" {[near [spread {0.0108 0.0255 0.0259}] [expr {0.0259 / 0.0108 - 1}] 1e-12]}
check "spread: either order" {[spread {0.0259 0.0108 0.0255}] == [spread {0.0108 0.0255 0.0259}]}
check "spread: equal amplitudes, 0" {[spread {0.02 0.02 0.02}] == 0.0}
check "spread: 10 %" {[near [spread {0.02 0.022 0.021}] 0.1 1e-12]}
fails "spread: one amplitude" { spread {0.02} }
fails "spread: a zero" { spread {0.02 0 0.03} }
check "np: e^1 over two codes, 0.5" {[near [np_code 0.01 [expr {0.01 * exp(1)}] 4 6] 0.5 1e-12]}
check "np: a falling amplitude is negative" {[np_code 0.02 0.01 4 6] < 0}
fails "np: heights not rising" { np_code 0.01 0.02 6 4 }
fails "np: a zero amplitude" { np_code 0 0.02 4 6 }
set hs [dict create tt 4 ss_hot 12]
check "height of the corner" {[corner_height $hs ss_hot] == 12}
fails "no height for the corner" { corner_height $hs ff_cold }
fails "height out of range" { corner_height [dict create tt 32] tt }
fails "height garbled" { corner_height [dict create tt 4x] tt }

# --- seq_control in ngspice: a synthetic tank whose amplitude a node is 1 mV x (1 + bit) x (1 + t
# into the bit / 1 us), so 2.88 to 2.9 mV at bit 0's window end is 1.9 mV and bit 1's 3.8 mV ---
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build tests benches]}]
file mkdir $dir
set fake "* synthetic tank: 1 GHz, amplitude by bit, bits from -180 ns
.param cval=0 rhv=0 ftv=0
.subckt fake
btp tp 0 v = 1.2 + 1m*(1 + floor((time + 180n)/1u))*(1 + (time + 180n - 1u*floor((time + 180n)/1u))/1u)*sin(2*3.14159265*1g*time)
btn tn 0 v = 1.2 - 1m*(1 + floor((time + 180n)/1u))*(1 + (time + 180n - 1u*floor((time + 180n)/1u))/1u)*sin(2*3.14159265*1g*time)
.ends
xtop fake
[seq_control 7 18 119 4 2 180e-9 {0 1} 20e-12]
.end
"
if {[catch {run_ngspice $dir fake_seq $fake} text]} {
    incr failed; puts "FAIL sequence run: $text"
} else {
    check "bit 0 at its strobe: 1.9 mV" {[near [quiet_amp $text 7 0 4] 1.9e-3 0.005]}
    check "bit 1 at its strobe: 3.8 mV" {[near [quiet_amp $text 7 1 4] 3.8e-3 0.005]}
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
