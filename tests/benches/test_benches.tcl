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

# --- read_table, rising_edges, bit_at, code_at ---
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build tests benches]}]
file mkdir $dir
proc write_file {path text} { set f [open $path w]; puts -nonewline $f $text; close $f; return $path }
set tab [read_table [write_file [file join $dir t1.txt] " time v(a) v(b)\n 0 0 1.8\n 1e-9 1.8 0\n 2e-9 1.8 1.8\n"]]
check "table columns" {[dict get $tab v(b)] eq {1.8 0 1.8}}
fails "short row" { read_table [write_file [file join $dir t2.txt] "time v(a)\n0 0\n1e-9\n"] }
fails "garbled value" { read_table [write_file [file join $dir t3.txt] "time v(a)\n0 0\n1e-9 high\n"] }
fails "no rows" { read_table [write_file [file join $dir t4.txt] "time v(a)\n"] }
fails "no file" { read_table [file join $dir nosuch.txt] }
check "one edge, interpolated" {[near [lindex [rising_edges {0 1 2 3} {0 0 1.8 1.8} 0.9] 0] 1.5 1e-9]}
check "two edges, in order" {[rising_edges {0 1 2 3 4} {0 1.8 0 1.8 1.8} 0.9] eq {0.5 2.5}}
check "falling is no edge" {[llength [rising_edges {0 1 2} {1.8 0 0} 0.9]] == 0}
check "bit before and after" {[bit_at {0 1 2} {0 1.8 0} 1.5 0.9] == 1 && [bit_at {0 1 2} {0 1.8 0} 2 0.9] == 0}
fails "time outside the run" { bit_at {0 1 2} {0 1.8 0} 3 0.9 }
set ctab [dict create time {0 1} v(c1) {1.8 0} v(c0) {0 1.8}]
check "code MSB first at t=0" {[code_at $ctab {v(c1) v(c0)} 0 0.9] == 2}
check "code MSB first at t=1" {[code_at $ctab {v(c1) v(c0)} 1 0.9] == 1}
fails "missing line" { code_at $ctab {v(c2) v(c0)} 0 0.9 }

# --- park: the trials' decisions, from synthetic logic lines (code 17 loaded, park 16) ---
# kick at 3.0 us; the retest trips and the next kick comes at 3.6 us with code 16; cal falls at 7.2 us.
proc lines_table {kicks codes calfall tend} {
    set t {}; set ki {}; set cal {}
    foreach n {c5 c4 c3 c2 c1 c0} { set col($n) {} }
    for {set i 0} {$i <= round($tend / 1e-8)} {incr i} {
        set tt [expr {$i * 1e-8}]
        lappend t $tt
        set k 0; foreach tk $kicks { if {$tt >= $tk && $tt < $tk + 1e-7} { set k 1.8 } }
        lappend ki $k
        lappend cal [expr {$tt < $calfall ? 1.8 : 0}]
        set c [lindex $codes 0 1]
        foreach pair $codes { if {$tt >= [lindex $pair 0]} { set c [lindex $pair 1] } }
        foreach n {c5 c4 c3 c2 c1 c0} b {5 4 3 2 1 0} { lappend col($n) [expr {($c >> $b) & 1 ? 1.8 : 0}] }
    }
    set tab [dict create time $t v(ki) $ki v(cal) $cal v(ce) [lrepeat [llength $t] [expr {[llength $kicks] ? 0 : 1.8}]]]
    foreach n {c5 c4 c3 c2 c1 c0} { dict set tab v($n) $col($n) }
    foreach n {t4 t3 t2 t1 t0} b {4 3 2 1 0} { dict set tab v($n) [lrepeat [llength $t] [expr {(16 >> $b) & 1 ? 1.8 : 0}]] }
    return $tab
}
set good [trial_decisions [lines_table {3.0e-6 3.6e-6} {{0 17} {3.5e-6 16}} 7.2e-6 7.3e-6] 17 1.8]
check "P+1 trips in a trial" {[trip_one_up $good 16 200e-9] == 1}
check "P quiet" {[trip_at_park $good 16 2] == 0}
check "trim read" {[lindex $good 5] == 16}
set late [trial_decisions [lines_table {3.0e-6 5.0e-6} {{0 17} {4.9e-6 16}} 8.6e-6 8.7e-6] 17 1.8]
check "P+1 trips only after 8 strobes" {[trip_one_up $late 16 200e-9] == 0}
set none [trial_decisions [lines_table {3.0e-6} {{0 17}} 6.6e-6 6.7e-6] 17 1.8]
check "P+1 never trips" {[trip_one_up $none 16 200e-9] == 0}
set again [trial_decisions [lines_table {3.0e-6 3.6e-6 4.0e-6} {{0 17} {3.5e-6 16} {3.9e-6 32}} 9.9e-6 9.8e-6] 17 1.8]
check "P trips: full calibration follows" {[trip_at_park $again 16 2] == 1}
fails "load did not take" { trial_decisions [lines_table {3.0e-6} {{0 20}} 6.6e-6 6.7e-6] 17 1.8 }
set terr [trial_decisions [lines_table {} {{0 17}} 6.6e-6 6.7e-6] 17 1.8]
check "trim cal_err: no trial, both trip rows fail" {[lindex $terr 6] == 1 && [trip_one_up $terr 16 200e-9] == 0 && [trip_at_park $terr 16 2] == 1}
set noerr [lines_table {} {{0 17}} 6.6e-6 6.7e-6]
dict set noerr v(ce) [lrepeat [llength [dict get $noerr time]] 0]
fails "no kick without cal_err" { trial_decisions $noerr 17 1.8 }

# --- env_ratio ---
check "known ratio" {[near [env_ratio "envelope 15 2e-3 1e-3\n" 15] 0.5 1e-9]}
check "ratio the right way up" {[near [env_ratio "envelope 16 1e-3 3e-3\nenvelope 15 2e-3 1e-3\n" 16] 3.0 1e-9]}
fails "missing envelope" { env_ratio "envelope 15 2e-3 1e-3\n" 16 }
fails "repeated envelope" { env_ratio "envelope 15 2e-3 1e-3\nenvelope 15 2e-3 1e-3\n" 15 }
fails "garbled envelope" { env_ratio "envelope 15 2e-3 abc\n" 15 }
fails "no envelope at the burst's end" { env_ratio "envelope 15 0 1e-3\n" 15 }

# --- envelope_control in ngspice: a synthetic tank voltage, envelope exp(-(cval-15) * 2e6 * t) ---
set fake "* synthetic tank: 1 GHz, envelope rate (cval - 15) x 2e6 /s from 100 ns
.param cval=0 arf=0 frf=1e9
.subckt fake
btp tp 0 v = 1.2 + (time > 100n ? 1m*exp(-(cval-15)*2e6*(time-100n))*sin(2*3.14159265*frf*(time-100n)) : 0)
btn tn 0 v = 1.2 - (time > 100n ? 1m*exp(-(cval-15)*2e6*(time-100n))*sin(2*3.14159265*frf*(time-100n)) : 0)
.ends
xtop fake
[envelope_control 1e9 {16 14} 20e-12]
.end
"
if {[catch {run_ngspice $dir fake_envelope $fake} text]} {
    incr failed; puts "FAIL envelope run: $text"
} else {
    check "decaying code: exp(-2)" {[near [env_ratio $text 16] [expr {exp(-2.0)}] 0.01]}
    check "growing code: exp(+2)" {[near [env_ratio $text 14] [expr {exp(2.0)}] 0.01]}
}
fails "ngspice error fails the bench" { run_ngspice $dir broken "* broken\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n" }
# two runs side by side: each log comes back to its own finish, and a failing one still fails
set ha [run_ngspice_start $dir side_a "* a\nv1 a 0 1\nr1 a 0 1k\n.control\nop\necho side_a_ok\n.endc\n.end\n"]
set hb [run_ngspice_start $dir side_b "* broken\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n"]
fails "side-by-side run with an error fails" { run_ngspice_finish $hb }
check "side-by-side run returns its own log" {[string match "*side_a_ok*" [run_ngspice_finish $ha]]}
# --- wake: unknown_lines (0.5 V for two table points) ---
check "unknown line held 2 points" {[unknown_lines [dict create time {0 1 2 3} v(a) {0 0.5 0.52 1.8} v(b) {0 0.5 1.8 0.5}]] == 1}
check "edges are not unknown" {[unknown_lines [dict create time {0 1 2} v(a) {0 0.5 1.8} v(b) {1.8 0.49 0}]] == 0}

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
