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

# --- rx_tagged, parse_gcodes (DF: the resonance less 2.44 GHz) ---
check "tagged lines read" {[rx_tagged "x\nfcode 3 17 -1.2E+05\n fcode 4 17 5E+05\nfcodex 1 2 3\n" fcode 3] eq {{3 17 -1.2E+05} {4 17 5E+05}}}
fails "tagged: wrong count" { rx_tagged "fcode 3 17\n" fcode 3 }
fails "tagged: nan" { rx_tagged "fcode 3 17 nan\n" fcode 3 }
fails "tagged: garbled" { rx_tagged "fcode 3 17 1.2e5x\n" fcode 3 }
set log "junk\ngcode 108 32 1.0E+07 -0.0015\ngcode 108 16 1.75E+07 7.5E-05\n gcode 108 17 1.75E+07 -5.4E-05\ngcode 109 17 1.6E+07 -4E-05\n"
set g [parse_gcodes $log 108]
check "three codes read at ftune 108" {[dict size $g] == 3}
check "code 17 conductance" {[lindex [dict get $g 17] 1] == -5.4e-05}
check "code 16 resonance: the offset added to 2.44 GHz" {[lindex [dict get $g 16] 0] == 2.4575e9}
check "the other ftune's line left out" {[lindex [dict get [parse_gcodes $log 109] 17] 1] == -4e-05}
fails "no line at that ftune" { parse_gcodes $log 110 }
fails "garbled conductance" { parse_gcodes "gcode 108 17 1E+07 nan-ish" 108 }
fails "missing field" { parse_gcodes "gcode 108 17 1E+07" 108 }
fails "code not an integer" { parse_gcodes "gcode 108 17.5 1E+07 1e-5" 108 }
fails "no lines" { parse_gcodes "nothing here" 108 }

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

# --- nearest_code, trim_step: unequal values in both orders, ties, the ends, a gap ---
check "nearest: above the target" {[nearest_code [dict create 10 2.4412e9 11 2.4398e9 12 2.4385e9] 2.44e9] == 11}
check "nearest: listed the other way" {[nearest_code [dict create 12 2.4385e9 11 2.4398e9 10 2.4412e9] 2.44e9] == 11}
check "nearest: below is not better for being below" {[nearest_code [dict create 10 2.4403e9 11 2.4396e9] 2.44e9] == 10}
check "nearest: a tie takes the lower code" {[nearest_code [dict create 11 2.4395e9 10 2.4405e9] 2.44e9] == 10}
check "nearest: an overlap (the upper bit's code back above)" {[nearest_code [dict create 127 2.4380e9 128 2.4414e9 125 2.4409e9 126 2.4394e9] 2.44e9] == 126}
fails "nearest: nothing to pick" { nearest_code [dict create] 2.44e9 }
check "step: the larger gap, below" {[trim_step [dict create 9 2.4430e9 10 2.4412e9 11 2.4398e9] 10] == 1.8e6}
check "step: the larger gap, above" {[trim_step [dict create 9 2.4426e9 10 2.4412e9 11 2.4390e9] 10] == 2.2e6}
check "step: a code back above counts by its size" {[trim_step [dict create 127 2.4380e9 128 2.4414e9 126 2.4394e9] 127] == 3.4e6}
check "step: code 0 has one neighbour" {[trim_step [dict create 0 2.4412e9 1 2.4398e9] 0] == 1.4e6}
check "step: code 255 has one neighbour" {[trim_step [dict create 254 2.4412e9 255 2.4398e9] 255] == 1.4e6}
fails "step: a neighbour not run" { trim_step [dict create 10 2.4412e9 11 2.4398e9] 10 }
fails "step: the code not run" { trim_step [dict create 9 2.4412e9 11 2.4398e9] 10 }

# --- tune_read on written logs ---
set tl "window 2.36091E+09 2.52091E+09\ngcode 108 32 0 -1e-3\ngcode 108 17 9.12E+05 1.3E-04\ngcode 108 18 8.6E+05 -1.1E-08\nround 1 108 17 912000
fcode 106 17 3.9E+06\nfcode 107 17 2.09E+06\nfcode 108 17 9.12E+05\nfcode 109 17 -8.9E+05\nfcode 110 17 -2.44E+06
ghead 108 0 8.6E+06 0.0035\nghead 108 63 -2E+05 -0.0033\n"
set r [tune_read [string map {"fcode 109 17 -8.9E+05" "fcode 109 17 -9.5E+05"} "${tl}tune 108 17 1 1\n"]]
check "tune_read: ft, park, thr" {[dict get $r ft] == 108 && [dict get $r park] == 17 && [dict get $r thr] == 18}
check "tune_read: f0 at the park" {[dict get $r f0] == 2.440912e9}
check "tune_read: step, the larger gap" {abs([dict get $r fstep] - 1.862e6) < 1}
check "tune_read: headroom -G(63)/G(0)" {abs([dict get $r headroom] - 0.3300 / 0.35) < 1e-9}
check "tune_read: the sweep" {[dict get $r window] eq {2.36091E+09 2.52091E+09}}
fails "tune_read: no window line" { tune_read [string map {"window 2.36091E+09 2.52091E+09\n" ""} "${tl}tune 108 17 1 1\n"] }
fails "tune_read: a nearer trim code at the park" { tune_read "${tl}tune 108 17 1 1\n" }
fails "tune_read: the park not one below the threshold" { tune_read [string map {"fcode 106 17" "fcode 106 16"} "${tl}tune 108 16 1 1\n"] }
fails "tune_read: no tune line" { tune_read $tl }
fails "tune_read: two tune lines" { tune_read "${tl}tune 108 17 1 1\ntune 108 17 1 1\n" }
fails "tune_read: settled neither 1 nor 2" { tune_read "${tl}tune 108 17 3 0\n" }
fails "tune_read: garbled tune line" { tune_read "${tl}tune 108 17 one 1\n" }
fails "tune_read: headroom without code 63" { tune_read [string map {"ghead 108 63 -2E+05 -0.0033\n" ""} "${tl}tune 108 17 1 1\n"] }
# rounds that move each other: the round nearest at its own park is kept (settled 2)
set cyc "window 2.36E+09 2.52E+09\ngcode 127 20 1.5E+05 1.5E-04\ngcode 127 21 -6.25E+05 5E-05\ngcode 127 22 -6E+05 -6E-05\nround 1 127 21 -625000
fcode 126 21 2.92E+05\nfcode 127 21 -6.25E+05\nfcode 128 21 1.211E+06
gcode 126 20 7.51E+05 5E-05\ngcode 126 21 6E+05 -5E-05\nround 2 126 20 751000\nfcode 125 20 1.67E+06\nfcode 126 20 7.51E+05\nfcode 127 20 -1.67E+05\n"
set r [tune_read "${cyc}tune 127 21 2 2\n"]
check "tune_read: the round nearer at its park" {[dict get $r ft] == 127 && [dict get $r park] == 21 && [dict get $r settled] == 2}
check "tune_read: the round's f0" {[dict get $r f0] == 2.439375e9}
fails "tune_read: the farther round kept" { tune_read "${cyc}tune 126 20 2 2\n" }
set cyc2 [string map {"round 1 127 21 -625000" "round 1 127 21 -825000"} $cyc]
fails "tune_read: the round's line says the other was nearer" { tune_read "${cyc2}tune 127 21 2 2\n" }

# --- tune_control in ngspice on a synthetic tank: L = 2 nH a node; C a node = c0 + 1.6 fF x the
# bank's weight (bits 1..64, and 125 for bit 7: 3 LSB short, so codes 125..127 overlap 128..130)
# + cw x the DAC code; G a node = (20.5 + gw (weight - 126) - code) x 100 uS. The level sources
# that the search alters drive the weights through behavioural voltage sources (C x (1 - w) across
# a unit capacitor is C x w) ---
proc fake_tank {c0 cw gw cg} {
    set w "(v(f0)+2*v(f1)+4*v(f2)+8*v(f3)+16*v(f4)+32*v(f5)+64*v(f6)+125*v(f7))/1.8"
    set code "(v(c0)+2*v(c1)+4*v(c2)+8*v(c3)+16*v(c4)+32*v(c5))/1.8"
    set src ""
    foreach n {c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0} { append src "v$n $n 0 0\n" }
    set node ""
    foreach n {tp tn} {
        append node "l$n $n 0 2n\nc$n $n 0 $c0\ncb$n $n x$n 1.6e-15\nbx$n x$n 0 v = v($n)*(1 - $w)
cc$n $n y$n $cw\nby$n y$n 0 v = v($n)*(1 - $code)\nbg$n $n 0 i = (20.5 + $gw*($w - 126) - $code)*100u*v($n)\n"
    }
    return "* synthetic tank for the trim search
${src}.subckt fake c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0
$node.ends
xtop c5 c4 c3 c2 c1 c0 f7 f6 f5 f4 f3 f2 f1 f0 fake
iac xtop.tn xtop.tp dc 0 ac 1
[tune_control {v(xtop.tp) - v(xtop.tn)} 1.8 $cg 1]
.end
"
}
# the known answer: the nearest trim code to 2.44 GHz at DAC code p, over all 256
proc fake_nearest {c0 cw p} {
    set best -1
    for {set k 0} {$k < 256} {incr k} {
        set wk 0
        foreach b {0 1 2 3 4 5 6 7} wb {1 2 4 8 16 32 64 125} { if {($k >> $b) & 1} { incr wk $wb } }
        set f [expr {1.0 / (2 * 3.14159265358979 * sqrt(2e-9 * ($c0 + 1.6e-15 * $wk + $cw * $p)))}]
        if {$best < 0 || abs($f - 2.44e9) < $be} { set best $k; set be [expr {abs($f - 2.44e9)}] }
    }
    return $best
}
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build tests benches]}]
file mkdir $dir
# settled: searched at DAC code 30, parked at 20 (2.5 MHz away), across the overlap at 128
if {[catch {tune_read [run_ngspice $dir fake_tune [fake_tank 1.9218e-12 0.15e-15 0 30]]} r]} {
    incr failed; puts "FAIL fake tune run: $r"
} else {
    check "fake: threshold 21, park 20" {[dict get $r thr] == 21 && [dict get $r park] == 20}
    check "fake: the nearest of all 256 trim codes at the park" {[dict get $r ft] == [fake_nearest 1.9218e-12 0.15e-15 20]}
    check "fake: settled in the second round" {[dict get $r settled] == 1 && [dict get $r rounds] == 2}
    check "fake: headroom (42.5 - 20.5) / 20.5 x (G at 63, 0)" {abs([dict get $r headroom] - 42.5 / 20.5) < 1e-3}
}
# rounds that move each other: trim 126 parks at 20, where 127 is nearer; 127 parks at 21, where
# 126 is nearer. Kept: 127 at 21 (0.63 MHz off, against 0.75 MHz for 126 at 20)
if {[catch {tune_read [run_ngspice $dir fake_tune_cycle [fake_tank 1.90840e-12 0.8e-15 1 20]]} r]} {
    incr failed; puts "FAIL fake tune cycle run: $r"
} else {
    check "fake cycle: 127 at 21, the round kept" {[dict get $r ft] == 127 && [dict get $r park] == 21 && [dict get $r settled] == 2}
}

# --- core.sp's copy of the search: rx_lib.tcl's tune_control for the core's nodes, line for line ---
set f [open [file join $root benches core.sp]]; set core [read $f]; close $f
set a [string first "* ---- rx_lib.tcl: tune_control {v(tp) - v(tn)} {\$vv} $tune_code 0," $core]
set b [string first "* ---- end of tune_control ----" $core]
if {$a < 0 || $b < $a} {
    incr failed; puts "FAIL core.sp: no marked copy of tune_control"
} else {
    set copy [string range $core [expr {[string first \n $core $a] + 1}] [expr {$b - 1}]]
    set lines [split [tune_control "v(tp) - v(tn)" {$vv} $tune_code 0] \n]
    check "core.sp's search is tune_control's" {$copy eq "[join [lrange $lines 1 end-1] \n]\n"}
}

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
.param cval=0 arf=0 frf=1e9 ftv=0
.subckt fake
btp tp 0 v = 1.2 + (time > 100n ? 1m*exp(-(cval-15)*2e6*(time-100n))*sin(2*3.14159265*frf*(time-100n)) : 0)
btn tn 0 v = 1.2 - (time > 100n ? 1m*exp(-(cval-15)*2e6*(time-100n))*sin(2*3.14159265*frf*(time-100n)) : 0)
.ends
xtop fake
[envelope_control 1e9 0 {16 14} 20e-12]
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

# --- wake: the controller's back-off, read from the RTL that the co-simulation compiles ---
check "back-off from the product RTL is a count" {[string is integer -strict [rh_backoff]] && [rh_backoff] >= 1}
set wake_rtl_saved $wake_rtl
set wake_rtl [file join $root tests cases wake ctrl_backoff4.sv]
check "back-off read from a header" {[rh_backoff] == 4}
set wake_rtl [file join $root tests cases wake ctrl_nobackoff.sv]
fails "back-off missing" { rh_backoff }
set wake_rtl [file join $root tests cases wake no_such_file.sv]
fails "back-off file missing" { rh_backoff }
set wake_rtl $wake_rtl_saved

# --- wake: ramp_bit, ramp_step against the binary search one height at a time ---
check "ramp bit reads 0: quiet" {[ramp_bit "rampbit 16 0.02 0.0123\n" 16 1.8] eq {1 0.0123}}
check "ramp bit reads 1" {[ramp_bit "rampbit 16 1.79 0.051\n" 16 1.8] eq {0 0.051}}
fails "ramp bit of another height" { ramp_bit "rampbit 8 0.02 0.0123\n" 16 1.8 }
fails "ramp bit repeated" { ramp_bit "rampbit 16 0.02 0.0123\nrampbit 16 0.02 0.0123\n" 16 1.8 }
fails "ramp bit garbled" { ramp_bit "rampbit 16 low 0.0123\n" 16 1.8 }
fails "ramp step: a height not run" { ramp_step 0 16 8 [dict create 16 1 8 1] }
# every outcome of the 15 even heights 2..30 (monotone or not): the two rounds of three keep what
# the four single steps keep
proc serial_ramp {quiet} {
    set kept 0
    foreach b {16 8 4 2} { if {[dict get $quiet [expr {$kept + $b}]]} { incr kept $b } }
    return $kept
}
proc rounds_ramp {quiet} {
    set kept 0
    foreach {b1 b2} {16 8 4 2} {
        set run [dict create]
        foreach t [list [expr {$kept + $b2}] [expr {$kept + $b1}] [expr {$kept + $b1 + $b2}]] { dict set run $t [dict get $quiet $t] }
        set kept [ramp_step $kept $b1 $b2 $run]
    }
    return $kept
}
set same 1; set seen [dict create]
for {set m 0} {$m < 32768} {incr m} {
    set q [dict create]
    for {set i 0} {$i < 15} {incr i} { dict set q [expr {2 * ($i + 1)}] [expr {($m >> $i) & 1}] }
    set a [serial_ramp $q]
    if {$a != [rounds_ramp $q]} { set same 0; break }
    dict set seen $a 1
}
check "rounds of three keep the binary search's height, all 32768 outcomes" {$same}
check "every even height 0..30 is reached" {[dict size $seen] == 16}
check "monotone: quiet up to 22 keeps 22" {[rounds_ramp [dict create 2 1 4 1 6 1 8 1 10 1 12 1 14 1 16 1 18 1 20 1 22 1 24 0 26 0 28 0 30 0]] == 22}

# --- the decks: ftune lines and pins ---
set sh [static_head h.spice n.spice /r "cval=3"]
check "static head: ftv 0 unless given" {[string match "*.param cval=3 ftv=0\n*" $sh]}
check "static head: ftv as given" {[string match "*.param cval=3 ftv=77\n*" [static_head h.spice n.spice /r "cval=3 ftv=77"]]}
check "static head: trim bit 7 from ftv" {[string match "*vf7 f7 0 {vdd*bit(ftv,7)}*" $sh]}
check "static head: trim bit 0 from ftv" {[string match "*vf0 f0 0 {vdd*bit(ftv,0)}*" $sh]}
check "static deck: ftune pins after rh0" {[string match "*\nxtop rf c5 c4 c3 c2 c1 c0 lo lo lo lo lo f7 f6 f5 f4 f3 f2 f1 f0 lo *" [static_deck h n /r ""]]}
check "bits deck: ftune pins after h0" {[string match "*\nxtop rf c5 c4 c3 c2 c1 c0 h4 h3 h2 h1 h0 f7 f6 f5 f4 f3 f2 f1 f0 qo *" [bits_deck h n /r 2.44e9 1e-6 ""]]}
if {[file exists [file join $root build rtl wurx_ctrl.vvp]]} {
    set co [cosim_deck h n $root [dict create trel 0.45e-6 load 1 code 17 f0 2.44e9 sigma 0 arf 0 ftune_in 130] "" ""]
    check "cosim: ftune_in 130 on fi7 and fi1" {[string match "*vfi7 fi7 0 {vdd}\nvfi6 fi6 0 0\n*vfi1 fi1 0 {vdd}\nvfi0 fi0 0 0\n*" $co]}
    check "cosim: ftune_in after rh_in into the controller" {[string first "ain \[clk rst qclk cmp ld ci5 ci4 ci3 ci2 ci1 ci0 ti4 ti3 ti2 ti1 ti0 hi4 hi3 hi2 hi1 hi0 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0\]" $co] >= 0}
    check "cosim: ftune after trim out of the controller" {[string first "\] \[c5 c4 c3 c2 c1 c0 h4 h3 h2 h1 h0 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0 p1 p0 cal " $co] >= 0}
    check "cosim: ftune pins of the top after rh0" {[string match "*\nxtop rf c5 c4 c3 c2 c1 c0 h4 h3 h2 h1 h0 f7 f6 f5 f4 f3 f2 f1 f0 qo re ki pr cc cal p1 p0 t4 *" $co]}
    check "cosim: ftune_in 0 unless given" {[string match "*vfi7 fi7 0 0\n*vfi0 fi0 0 0\n*" [cosim_deck h n $root [dict create trel 0.45e-6 load 1 code 17 f0 2.44e9 sigma 0 arf 0] "" ""]]}
    fails "cosim: ftune_in 256" { cosim_deck h n $root [dict create trel 0.45e-6 load 1 code 17 f0 2.44e9 sigma 0 arf 0 ftune_in 256] "" "" }
    fails "cosim: ftune_in -1" { cosim_deck h n $root [dict create trel 0.45e-6 load 1 code 17 f0 2.44e9 sigma 0 arf 0 ftune_in -1] "" "" }
    fails "cosim: ftune_in garbled" { cosim_deck h n $root [dict create trel 0.45e-6 load 1 code 17 f0 2.44e9 sigma 0 arf 0 ftune_in 1x] "" "" }
} else {
    incr failed; puts "FAIL cosim deck: build/rtl/wurx_ctrl.vvp is missing (make rtl)"
}

# the tank coils' Q of a crossing run: none by default, a number into the instance, a garbled one fails
set rx_qt ""
check "coil Q: none by default" {[coil_q] eq ""}
set rx_qt 8
check "coil Q 8 reaches wurx_top" {[coil_q] eq " qt=8"}
check "coil Q 8 in the static deck's instance" {[regexp {wurx_top qt=8\n} [static_deck h n r ".end"]]}
set rx_qt 8x
fails "coil Q garbled" {coil_q}
set rx_qt -2
fails "coil Q negative" {coil_q}
set rx_qt ""

# --- wake: the trial threshold over a strobe period (strobe_park) ---
# tt, extracted core (design run): state 0 +140.1, +8.7, -118.3 uS at codes 17-19; state 1 +21.4, -110.1, -237.1
set sl "gstrobe 0 16 2.4399E+09 2.758E-04\ngstrobe 0 17 2.4399E+09 1.401E-04\ngstrobe 0 18 2.4398E+09 8.67E-06\ngstrobe 0 19 2.4398E+09 -1.183E-04\n"
append sl "gstrobe 1 16 2.4607E+09 1.570E-04\ngstrobe 1 17 2.4607E+09 2.14E-05\ngstrobe 1 18 2.4606E+09 -1.101E-04\ngstrobe 1 19 2.4606E+09 -2.371E-04\n"
check "strobed threshold at tt: 18, park 17" {[strobe_park $sl {16 17 18 19}] eq {17 18}}
check "lines in either order" {[strobe_park [join [lreverse [split [string trim $sl] "\n"]] "\n"] {16 17 18 19}] eq {17 18}}
check "the mean, not one state: +20 and -10 uS stays quiet" {[strobe_park "gstrobe 0 4 1 2e-5\ngstrobe 1 4 1 -1e-5\ngstrobe 0 5 1 -1e-6\ngstrobe 1 5 1 -2e-5\ngstrobe 0 3 1 1e-4\ngstrobe 1 3 1 1e-4\n" {3 4 5}] eq {4 5}}
fails "strobe: a state missing" { strobe_park "gstrobe 0 17 1 1e-4\ngstrobe 0 18 1 -1e-4\ngstrobe 1 18 1 -1e-4\n" {17 18} }
fails "strobe: the lowest code already negative" { strobe_park "gstrobe 0 17 1 -1e-5\ngstrobe 1 17 1 -1e-4\ngstrobe 0 18 1 -1e-4\ngstrobe 1 18 1 -1e-4\n" {17 18} }
fails "strobe: none negative" { strobe_park "gstrobe 0 17 1 1e-5\ngstrobe 1 17 1 1e-4\n" {17} }
fails "strobe: garbled" { strobe_park "gstrobe 0 17 1 1e-5x\ngstrobe 1 17 1 1e-4\n" {17} }
fails "strobe: twice" { strobe_park "gstrobe 0 17 1 -1e-5\ngstrobe 0 17 1 -1e-5\ngstrobe 1 17 1 -1e-4\n" {17} }
check "strobe deck: cal high, cmp_clk high in state 1" {[regexp {^.control\nalter vcl dc = 1.8\n} [strobe_control 119 {17 18} 2.44e9 1.8]] && [regexp {alter vcs dc = 1.8\n} [strobe_control 119 {17 18} 2.44e9 1.8]]}
check "static deck: cmp_clk and cal on their own sources" {[regexp {\nvcs cs 0 0\nvcl cl 0 0\n} [static_deck h n /r ""]] && [regexp { f0 lo lo lo lo cs cl lo } [static_deck h n /r ""]]}

check "transient decks: KLU and abstol 100 pA" {[regexp {\n.options klu abstol=1e-10\n} [bits_deck h n r 2.4e9 0 ".control\n.endc"]] && [string match ".options klu abstol=1e-10\n*" [envelope_control 2.4e9 119 {18} 37e-12]]}
puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
