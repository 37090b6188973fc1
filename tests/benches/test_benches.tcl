#!/usr/bin/env tclsh
# Tests of the benches' own measurement code (benches/rx_lib.tcl, park.tcl, wake.tcl): known
# answers tight enough to catch a factor of 2 or a swapped sign, unequal values in both orders,
# and missing or garbled input, which must fail. The envelope measurement runs in ngspice on a
# synthetic tank voltage whose decay rate is known. Ends with "N passed, M failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches park.tcl]
source [file join $root benches wake.tcl]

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

# --- parse_gcodes ---
set log "junk\ngcode 32 2.45E+09 -0.0015\ngcode 16 2.4575E+09 7.5E-05\n gcode 17 2.4575E+09 -5.4E-05\n"
set g [parse_gcodes $log]
check "three codes read" {[dict size $g] == 3}
check "code 17 conductance" {[lindex [dict get $g 17] 1] == -5.4e-05}
check "code 16 resonance" {[lindex [dict get $g 16] 0] == 2.4575e9}
fails "garbled conductance" { parse_gcodes "gcode 17 2.45E+09 nan-ish" }
fails "missing field" { parse_gcodes "gcode 17 2.45E+09" }
fails "no lines" { parse_gcodes "nothing here" }

# --- lowest_below: both orders of insertion, bracket needed ---
set up   [dict create 14 {2.45e9 2e-4} 15 {2.45e9 1e-4} 16 {2.45e9 -3e-5} 17 {2.45e9 -1.5e-4}]
set down [dict create 17 {2.45e9 -1.5e-4} 16 {2.45e9 -3e-5} 15 {2.45e9 1e-4} 14 {2.45e9 2e-4}]
check "threshold 16 (ascending)" {[lowest_below $up 0.0] == 16}
check "threshold 16 (descending)" {[lowest_below $down 0.0] == 16}
check "limit moves the answer" {[lowest_below $up -1e-4] == 17}
fails "unbracketed threshold" { lowest_below [dict create 16 {2.45e9 -3e-5} 17 {2.45e9 -1e-4}] 0.0 }
check "code 0 trips" {[lowest_below [dict create 0 {2.4e9 -1e-5} 1 {2.4e9 -2e-4}] 0.0] == 0}
check "none trips" {[lowest_below [dict create 62 {2.4e9 2e-4} 63 {2.4e9 1e-4}] 0.0] == 64}
fails "none without code 63" { lowest_below [dict create 61 {2.4e9 2e-4} 62 {2.4e9 1e-4}] 0.0 }

# --- rule_park: G limits -8.1 uS (2 us trial) and -2.0 uS (8 us retest) with the design numbers ---
# code 16 grows too slowly for a trial (-5 uS) but trips the retest: park steps down to 15.
set slow [dict create 14 {2.45e9 2e-4} 15 {2.45e9 9e-5} 16 {2.45e9 -5e-6} 17 {2.45e9 -1.2e-4}]
check "slow code steps the park down" {[rule_park $slow] == 15}
# code 16 grows at -1 uS: below the retest's reach, so the park stays on it.
set slower [dict create 14 {2.45e9 2e-4} 15 {2.45e9 9e-5} 16 {2.45e9 -1e-6} 17 {2.45e9 -1.2e-4}]
check "slower code parks on it" {[rule_park $slower] == 16}
check "plain threshold parks one below" {[rule_park $up] == 15}
check "code 0 tripping parks at 0" {[rule_park [dict create 0 {2.4e9 -1e-4} 1 {2.4e9 -2e-4}]] == 0}

# --- env_ratio ---
check "known ratio" {[near [env_ratio "envelope 15 2e-3 1e-3\n" 15] 0.5 1e-9]}
check "ratio the right way up" {[near [env_ratio "envelope 16 1e-3 3e-3\nenvelope 15 2e-3 1e-3\n" 16] 3.0 1e-9]}
fails "missing envelope" { env_ratio "envelope 15 2e-3 1e-3\n" 16 }
fails "repeated envelope" { env_ratio "envelope 15 2e-3 1e-3\nenvelope 15 2e-3 1e-3\n" 15 }
fails "garbled envelope" { env_ratio "envelope 15 2e-3 abc\n" 15 }
fails "no envelope at the burst's end" { env_ratio "envelope 15 0 1e-3\n" 15 }

# --- envelope_control in ngspice: a synthetic tank voltage, envelope exp(-(cval-15) * 2e6 * t) ---
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build tests benches]}]
file mkdir $dir
set fake "* synthetic tank: 1 GHz, envelope rate (cval - 15) x 2e6 /s from 100 ns
.param cval=0 arf=0 frf=1e9
.subckt fake
btp tp 0 v = 1.2 + (time > 100n ? 1m*exp(-(cval-15)*2e6*(time-100n))*sin(2*3.14159265*frf*(time-100n)) : 0)
btn tn 0 v = 1.2 - (time > 100n ? 1m*exp(-(cval-15)*2e6*(time-100n))*sin(2*3.14159265*frf*(time-100n)) : 0)
.ends
xtop fake
[envelope_control 1e9 {16 14}]
.end
"
if {[catch {run_ngspice $dir fake_envelope $fake} text]} {
    incr failed; puts "FAIL envelope run: $text"
} else {
    check "decaying code: exp(-2)" {[near [env_ratio $text 16] [expr {exp(-2.0)}] 0.01]}
    check "growing code: exp(+2)" {[near [env_ratio $text 14] [expr {exp(2.0)}] 0.01]}
}
fails "ngspice error fails the bench" { run_ngspice $dir broken "* broken\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n" }

# --- wake: read_bits, code_of, gate_pwl, read_value ---
set bits "bit 0 1.79 1.8\nbit 1 0.01 1.8\nbit 2 1.8 1.79\nbit 3 1.78 1.8\n"
check "1011 read clean" {[read_bits $bits 1.8 {1 0 1 1}] eq {0 1011}}
check "1011 against 1111" {[read_bits $bits 1.8 {1 1 1 1}] eq {1 1011}}
check "valid low is an error" {[lindex [read_bits [string map {"bit 3 1.78 1.8" "bit 3 1.78 0.02"} $bits] 1.8 {1 0 1 1}] 0] == 1}
fails "missing bit" { read_bits "bit 0 1.8 1.8\nbit 1 0 1.8\nbit 2 1.8 1.8\n" 1.8 {1 0 1 1} }
fails "garbled bit" { read_bits [string map {"bit 2 1.8 1.79" "bit 2 high 1.79"} $bits] 1.8 {1 0 1 1} }
check "code MSB first" {[code_of {1.8 0 0 0 0 1.7} 1.8] == 33}
check "code at low supply" {[code_of {0 1.6 0 0 0 0} 1.62] == 16}
check "value read" {[read_value "calibrated 2.5e-05\n" calibrated] == 2.5e-05}
fails "value missing" { read_value "power 1e-3\n" calibrated }

# --- wake: ring_frequency (40 cycles between the two crossings) ---
check "ring at 2.4390 GHz" {[near [ring_frequency "ring 1.0e-07 1.164e-07\n"] [expr {40 / 16.4e-9}] 1e-9]}
fails "ring reversed" { ring_frequency "ring 1.164e-07 1.0e-07\n" }
fails "ring missing" { ring_frequency "nothing\n" }
fails "ring garbled" { ring_frequency "ring 1.0e-07 x\n" }

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
