#!/usr/bin/env tclsh
# Tests of the model bench's own measurement code (benches/model.tcl): known answers tight enough to
# catch a factor of 2 or a swapped sign, unequal values in both orders where a first or a worst is
# picked, and missing or garbled input, which must fail. Two of its control blocks run in ngspice
# on synthetic tank voltages whose envelope is known. Ends with "N passed, M failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root benches model.tcl]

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
set pi 3.14159265358979

# --- child_cpu: bash's times, the children's line ---
check "children's user + system" {[near [child_cpu "0m0.002s 0m0.000s\n0m3.739s 0m0.193s\n"] 3.932 1e-9]}
check "minutes count" {[near [child_cpu "0m0.1s 0m0.0s\n2m5.500s 0m1.000s"] 126.5 1e-9]}
check "the shell's own line is not counted" {[near [child_cpu "9m0.000s 0m0.000s\n0m1.000s 0m0.000s"] 1.0 1e-9]}
fails "one line only" { child_cpu "0m3.739s 0m0.193s" }
fails "garbled time" { child_cpu "0m0.0s 0m0.0s\n3.7s 0m0.1s" }
fails "one field" { child_cpu "0m0.0s 0m0.0s\n0m3.7s" }

# --- tagged, tagged1 ---
set log "junk\nquiet 1.037 1.032\n zdiff 3.0e4 41.2\nzdiffx 1 2\n"
check "tagged line read" {[tagged1 $log zdiff 2] eq {3.0e4 41.2}}
check "prefix of another tag not read" {[llength [tagged $log zdiff 2]] == 1}
fails "wrong count" { tagged $log quiet 3 }
fails "nan value" { tagged "innoise nan\n" innoise 1 }
fails "garbled value" { tagged "innoise 1.2e-9x\n" innoise 1 }
fails "missing tag" { tagged1 $log innoise 1 }
fails "repeated tag" { tagged1 "innoise 1e-9\ninnoise 2e-9\n" innoise 1 }

# --- cap_from_slope: a parallel LC node, 2.15 pF and 2 nH, about its resonance ---
set C 2.15e-12; set L 2e-9
set f0 [expr {1 / (2 * $pi * sqrt($L * $C))}]
proc bnode {f C L} { expr {2 * 3.14159265358979 * $f * $C - 1 / (2 * 3.14159265358979 * $f * $L)} }
set f1 [expr {$f0 - 2e6}]; set f2 [expr {$f0 + 2e6}]
check "C from the susceptance's slope" {[near [cap_from_slope [bnode $f1 $C $L] [bnode $f2 $C $L] $f1 $f2] $C 1e-4]}
fails "frequencies swapped" { cap_from_slope [bnode $f1 $C $L] [bnode $f2 $C $L] $f2 $f1 }
fails "susceptance falling" { cap_from_slope [bnode $f2 $C $L] [bnode $f1 $C $L] $f1 $f2 }

# --- parse_gtable: 64 codes, G falling 125 uS a code through zero between 18 and 19 ---
proc gline {c} {
    set C 2.15e-12; set L 2e-9
    set f [expr {2.358e9 - $c * 5e4}]
    set g [expr {(18.5 - $c) * 125e-6}]
    set f1 [expr {$f - 2e6}]; set f2 [expr {$f + 2e6}]
    set w1 [expr {2 * 3.14159265358979 * $f1}]; set w2 [expr {2 * 3.14159265358979 * $f2}]
    set w0 [expr {2 * 3.14159265358979 * $f}]
    set Lc [expr {1 / ($w0 * $w0 * $C)}]
    return "gtab $c $f $g [expr {$w1 * $C - 1 / ($w1 * $Lc)}] [expr {$w2 * $C - 1 / ($w2 * $Lc)}] [expr {1.4e-3 + $c * 32e-6}]"
}
set glog "op done\n"
for {set c 63} {$c >= 0} {incr c -1} { append glog "[gline $c]\n" }
set gt [parse_gtable $glog]
check "64 codes read (written 63 down to 0)" {[dict size $gt] == 64}
check "code 18's G" {[near [gval $gt 18] 62.5e-6 1e-9]}
check "code 19's G is negative" {[near [gval $gt 19] -62.5e-6 1e-9]}
check "code 30's C" {[near [lindex [dict get $gt 30] 2] 2.15e-12 1e-4]}
check "code 5's coil current" {[near [lindex [dict get $gt 5] 3] [expr {1.4e-3 + 5 * 32e-6}] 1e-9]}
check "threshold 19 from the table" {[lowest_below $gt 0.0] == 19}
check "one LSB" {[near [lsb_at $gt 19] 125e-6 1e-9]}
check "dG/dI: 125 uS per 32 uA" {[near [ramp_slope $gt 19] [expr {125e-6 / 32e-6}] 1e-9]}
fails "a code missing" { parse_gtable [string map [list "[gline 40]\n" ""] $glog] }
fails "a code twice" { parse_gtable "$glog[gline 7]\n" }
fails "code 64" { parse_gtable "$glog[string map {"gtab 7 " "gtab 64 "} [gline 7]]\n" }
fails "garbled line" { parse_gtable [string map [list [gline 12] "gtab 12 2.35e9 abc 1 2 3"] $glog] }
fails "short line" { parse_gtable [string map [list [gline 12] "gtab 12 2.35e9 1e-4 1 2"] $glog] }
set flat [dict create 18 {2.4e9 1e-4 2e-12 1e-3} 19 {2.4e9 1e-4 2e-12 1.03e-3}]
fails "no LSB where G does not fall" { lsb_at $flat 19 }
set back [dict create 18 {2.4e9 1e-4 2e-12 1.03e-3} 19 {2.4e9 -2e-5 2e-12 1e-3}]
fails "no slope where the current does not rise" { ramp_slope $back 19 }

# --- ramp_table: I rises by rh x 1 uA x k/40 after the edge; slope 4 S/A ---
proc rline {rh} {
    set l "rampi $rh 2.0e-3"
    for {set k 0} {$k <= 40} {incr k} { append l " [expr {2.0e-3 + $rh * 1e-6 * $k / 40.0}]" }
    return $l
}
set rlog ""
for {set rh 31} {$rh >= 0} {incr rh -1} { append rlog "[rline $rh]\n" }
set rt [ramp_table $rlog 4.0]
check "32 heights" {[dict size $rt] == 32}
check "41 points a height" {[llength [dict get $rt 17]] == 41}
check "rh 31 at 300 ns: 4 S/A x 23.25 uA" {[near [lindex [dict get $rt 31] 30] [expr {4.0 * 31e-6 * 30 / 40}] 1e-9]}
check "zero at the edge" {abs([lindex [dict get $rt 31] 0]) < 1e-12}
check "rh 0 is zero" {abs([lindex [dict get $rt 0] 40]) < 1e-12}
check "rh 8 at 400 ns" {[near [lindex [dict get $rt 8] 40] 32e-6 1e-9]}
check "less current, negative conductance" {[lindex [dict get [ramp_table "[rline 0]\n[string map {"rampi 1 2.0e-3" "rampi 1 2.1e-3"} [rline 1]]\n[join [lmap r [lrange [lsort -integer [dict keys $rt]] 2 end] {rline $r}] \n]" 4.0] 1] 0] < 0}
fails "a height missing" { ramp_table [string map [list "[rline 5]\n" ""] $rlog] 4.0 }
fails "a height twice" { ramp_table "$rlog[rline 5]\n" 4.0 }
fails "a short height" { ramp_table [string map [list [rline 5] [join [lrange [split [rline 5]] 0 end-1]]] $rlog] 4.0 }
fails "height 32" { ramp_table "$rlog[string map {"rampi 5 " "rampi 32 "} [rline 5]]\n" 4.0 }

# --- fit_envelope: exp(-15e6 t) from 1 mV at 5.1 ns; and a growing one ---
set pts {}
foreach t {15e-9 40e-9 65e-9 90e-9 115e-9} { lappend pts [list $t [expr {1e-3 * exp(-15e6 * ($t - 5.1e-9))}]] }
lassign [fit_envelope $pts 5.1e-9] b a
check "decay rate" {[near $b -15e6 1e-6]}
check "amplitude at the kick" {[near $a 1e-3 1e-6]}
lassign [fit_envelope [lreverse $pts] 5.1e-9] b2 a2
check "points in either order" {[near $b2 -15e6 1e-6] && [near $a2 1e-3 1e-6]}
set gpts [lmap p $pts { list [lindex $p 0] [expr {2e-3 * exp(8e6 * ([lindex $p 0] - 5.1e-9))}] }]
lassign [fit_envelope $gpts 5.1e-9] b3 a3
check "growth rate" {[near $b3 8e6 1e-6] && [near $a3 2e-3 1e-6]}
fails "two points" { fit_envelope [lrange $pts 0 1] 0 }
fails "zero amplitude" { fit_envelope [linsert $pts 0 {10e-9 0}] 0 }
fails "all at one time" { fit_envelope {{1e-8 1e-3} {1e-8 2e-3} {1e-8 3e-3}} 0 }

# --- a1_code: 0.3 LSB past the threshold, growth time at most taumax ---
# LSB 125 uS, C 2.15 pF: T = 19 at -20 uS (0.16 LSB: too near), 20 at -145 uS
set near19 [dict create 18 {2.4e9 105e-6 2.15e-12 0} 19 {2.4e9 -20e-6 2.15e-12 0} 20 {2.4e9 -145e-6 2.15e-12 0} 21 {2.4e9 -270e-6 2.15e-12 0}]
for {set c 22} {$c < 64} {incr c} { dict set near19 $c {2.4e9 -3e-4 2.15e-12 0} }
check "the code 0.3 LSB past" {[lindex [a1_code $near19 19 125e-6 2.15e-12 100e-9] 0] == 20}
check "its growth time 2C/|G|" {[near [lindex [a1_code $near19 19 125e-6 2.15e-12 100e-9] 1] [expr {4.3e-12 / 145e-6}] 1e-9]}
dict set near19 19 {2.4e9 -60e-6 2.15e-12 0}
check "the threshold itself when far enough" {[lindex [a1_code $near19 19 125e-6 2.15e-12 100e-9] 0] == 19}
check "a slow code is passed over" {[lindex [a1_code $near19 19 125e-6 2.15e-12 50e-9] 0] == 20}
fails "none fast enough" { a1_code $near19 19 125e-6 2.15e-12 1e-9 }

# --- a1_from ---
check "A1 from a settled amplitude" {[near [a1_from 0.027 0.0269 0.49] [expr {0.027 / sqrt(0.49)}] 1e-9]}
fails "not settled (2% apart)" { a1_from 0.027 0.02646 0.49 }
fails "not settled, falling" { a1_from 0.02646 0.027 0.49 }
fails "no limit cycle" { a1_from 0 0 0.49 }
fails "below the threshold" { a1_from 0.027 0.027 -0.1 }

# --- first_rise, strobe_bracket ---
set xs {0 0.02 0.03 0.04 0.05}
check "trip interpolated" {[near [first_rise $xs {-0.0047 -0.003 -0.001 0.001 0.004} 0.0] 0.035 1e-9]}
check "trip at another level" {[near [first_rise $xs {-0.0047 -0.003 -0.001 0.001 0.004} 0.0025] 0.045 1e-9]}
check "the first of two rises" {[near [first_rise $xs {-0.0047 0.001 -0.001 0.001 0.004} 0.0] [expr {0.02 * 0.0047 / 0.0057}] 1e-9]}
check "a fall is no rise" {[near [first_rise $xs {0.001 -0.001 -0.002 0.001 0.004} 0.0] [expr {0.03 + 0.01 * 2 / 3.0}] 1e-9]}
fails "never reaches the trip" { first_rise $xs {-0.0047 -0.003 -0.001 0.0 -0.0001} 0.0005 }
fails "amplitudes not rising" { first_rise {0 0.03 0.02} {-1 0 1} 0.5 }
fails "unequal lists" { first_rise {0 0.01} {-1 0 1} 0.5 }
check "strobe bracket" {[strobe_bracket $xs {0 0 0 1.8 1.8} 0.9] eq {0.03 0.04}}
check "strobe bracket, a stray 1 below" {[strobe_bracket $xs {0 1.8 0 1.8 1.8} 0.9] eq {0.03 0.02}}
check "strobe bracket, none reads 1" {[strobe_bracket $xs {0 0 0 0 0} 0.9] eq {0.05 -1}}

# --- flip_code ---
check "flip at 17" {[flip_code [concat [lrepeat 17 1.8] [lrepeat 15 0]] 0.9] == 17}
check "the lowest 0, not the last 1" {[flip_code {1.8 1.8 0 1.8 0 0} 0.9] == 2}
check "code 0 reads 0" {[flip_code {0.01 1.8} 0.9] == 0}
fails "none reads 0" { flip_code [lrepeat 32 1.8] 0.9 }

# --- track_gain: h0 = 2 A g sin psi, h1 = 2 A g cos psi a tap ---
set A 0.03; set gs {0.90 0.95 1.00 0.97}; set psis {0.1 1.2 2.5 -2.0}
set h0 [lmap g $gs p $psis { expr {2 * $A * $g * sin($p)} }]
set h1 [lmap g $gs p $psis { expr {2 * $A * $g * cos($p)} }]
check "gain, mean over the taps" {[near [track_gain $h0 $h1 $A] 0.955 1e-9]}
fails "no amplitude" { track_gain $h0 $h1 0 }
fails "unequal held lists" { track_gain $h0 [lrange $h1 0 2] $A }

# --- inside: a bisection's result away from its range's ends ---
check "inside the range" {[inside 0.0141 0.06 thr] == 0.0141}
check "negative inside" {[inside -0.0123 0.06 thr] == -0.0123}
fails "at the top end" { inside 0.05995 0.06 thr }
fails "at the bottom end" { inside -0.01999 0.02 trip }

# --- gm_eff: |2 v_d / Z_d| ---
check "gm from complex numbers" {[near [gm_eff {3.0 4.0} {1000.0 0.0}] 0.01 1e-12]}
check "gm with a reactive Z" {[near [gm_eff {257.992 241.646} {30384.4 41.2073}] [expr {2 * hypot(257.992, 241.646) / hypot(30384.4, 41.2073)}] 1e-12]}
check "gm is not twice too large" {[gm_eff {1.0 0.0} {100.0 0.0}] < 0.021}
fails "zero impedance" { gm_eff {1 0} {0 0} }

# --- params_text ---
proc good_params {} {
    set p [dict create f0_hz 2.358e9 ftune 109 f_step_hz 1.8e6 c_f 2.23e-12 gm_eff_s 0.0233 en_v 1.33e-9 a1_v 0.0386 kick_v 8.0e-4 \
        park_code 18 trip_v 0.038 samp_c0 17 samp_thr_p_v 0.0141 samp_thr_m_v -0.0123 samp_gain 0.945 \
        tap_s {4.7e-10 5.2e-10 5.8e-10 6.4e-10}]
    dict set p g_code_s [lmap c [lrepeat 64 0] { expr {1e-4} }]
    set rows {}
    for {set rh 0} {$rh < 32} {incr rh} { lappend rows [lrepeat 41 [expr {$rh * 1e-6}]] }
    dict set p ramp_s $rows
    return $p
}
set ptext [params_text [good_params]]
set pnames [dict create]; set plines 0
foreach line [split $ptext \n] {
    if {[regexp {^\s*#} $line] || [string trim $line] eq ""} continue
    incr plines
    regexp {^(\w+) = (.*)$} $line - k v
    dict incr pnames $k
    if {$k eq "g_code_s"} { set gcount [llength $v] }
    if {$k eq "tap_s"} { set tcount [llength $v] }
    if {$k eq "ramp_s" && [lindex $v 0] == 31} { set r31 $v }
}
check "every name once, ramp_s 32 times" {[dict size $pnames] == 17 && [dict get $pnames ramp_s] == 32 && [lsort [dict values [dict remove $pnames ramp_s]]] eq [lrepeat 16 1]}
check "48 lines" {$plines == 48}
check "64 conductances" {$gcount == 64}
check "4 taps" {$tcount == 4}
check "ramp line: RH then 41 values" {[llength $r31] == 42 && [lindex $r31 1] == 3.1e-05}
check "integers stay integers" {[string match "*\npark_code = 18\n*" $ptext] && [string match "*\nsamp_c0 = 17\n*" $ptext] && [string match "*\nftune = 109\n*" $ptext]}
check "the trim's step in Hz" {[string match "*\nf_step_hz = 1800000\n*" $ptext]}
check "negative value kept" {[string match "*\nsamp_thr_m_v = -0.0123\n*" $ptext]}
check "names as the contract" {[lsort [dict keys $pnames]] eq [lsort $names]}
fails "a name missing" { params_text [dict remove [good_params] en_v] }
fails "ftune missing" { params_text [dict remove [good_params] ftune] }
fails "f_step_hz missing" { params_text [dict remove [good_params] f_step_hz] }
fails "an unknown name" { params_text [dict set [good_params] q_tank 10] }
fails "63 conductances" { params_text [dict set [good_params] g_code_s [lrepeat 63 1e-4]] }
fails "3 taps" { params_text [dict set [good_params] tap_s {1e-10 2e-10 3e-10}] }
fails "31 ramp heights" { params_text [dict set [good_params] ramp_s [lrepeat 31 [lrepeat 41 0]]] }
fails "a short ramp height" { params_text [dict set [good_params] ramp_s [concat [lrepeat 31 [lrepeat 41 0]] [list [lrepeat 40 0]]]] }
fails "not a number" { params_text [dict set [good_params] kick_v abc] }
fails "nan" { params_text [dict set [good_params] kick_v NaN] }
fails "two values for one" { params_text [dict set [good_params] f0_hz {2.4e9 2.5e9}] }

# --- harness_read ---
set hlog "model harness\nsearch_cycles = 98\nthr_err_lsb = 0.4\npark_off_share = 0.07\nzero_err = 0\nzero_bits = 4000
sens_dbm = -75.2\nsens_bits = 20000\nsens_244_dbm = -73.1\noffch_db = 12.5\nmodel_thr_code = 19\nadm_thr_code = 19\ninfo: seed 1 done\n"
set hf [harness_read $hlog $harness_figures]
check "harness figures read" {[dict get $hf sens_dbm] == -75.2 && [dict get $hf adm_thr_code] == 19}
check "every expected figure" {[llength [dict keys $hf]] == 11}
fails "a figure missing" { harness_read [string map {"offch_db = 12.5\n" ""} $hlog] $harness_figures }
fails "a figure garbled" { harness_read [string map {"sens_dbm = -75.2" "sens_dbm = low"} $hlog] $harness_figures }
check "an extra figure kept" {[dict get [harness_read "${hlog}ber_floor = 0.002\n" $harness_figures] ber_floor] == 0.002}

# --- logic_src, rx_deck ---
check "one rising edge through 1 kohm" {[logic_src ki ki 0 {5e-9} {1} 1.8] eq "vki ki_s 0 pwl(0 0 5e-09 0 5.2e-09 1.8)\nrki ki_s ki 1k"}
check "a repeated level adds no edge" {[logic_src t t 1 {1e-9 2e-9} {1 0} 1.62] eq "vt t_s 0 pwl(0 1.62 2e-09 1.62 2.2e-09 0)\nrt t_s t 1k"}
fails "times and levels differ" { logic_src t t 0 {1e-9 2e-9} {1} 1.8 }
set deck [rx_deck h.spice n.spice /r "cval=3" {kick ki cmp_clk cc} "" ""]
check "pins bound in wurx_top's order" {[regexp {\nxtop rf c5 c4 c3 c2 c1 c0 lo lo lo lo lo f7 f6 f5 f4 f3 f2 f1 f0 lo lo ki lo cc lo lo lo lo lo lo lo lo cmp iref vdd 0 wurx_top\n} $deck]}
fails "no such pin" { rx_deck h.spice n.spice /r "cval=3" {kik ki} "" "" }

# --- gtable_control: the trim search's sweep, or its own about code 0 ---
set gc [gtable_control 1.8 {2.36091E+09 2.52091E+09}]
check "the search's sweep kept" {[string match "*\nset fa = 2.36091E+09\nset fb = 2.52091E+09\n*" $gc] && ![string match "*max_at*" $gc]}
check "its own sweep without one" {[string match "*meas ac fwide max_at zm*" [gtable_control 1.8]]}
check "every code's trim lines at the deck's ftv: no trim line altered" {![string match "*alter vf*" $gc]}

# --- in ngspice: the kick envelope and the settled amplitude on synthetic tank voltages ---
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : [file join $root build tests model_bench]}]
file mkdir $dir
set cpu0 $char_cpu
# 2.30 GHz, 1 mV a node from the kick at 5.1 ns, decaying at 15 per us, on a 4 mV DC offset
set fake "* synthetic tank after a kick
.subckt fake
btp tp 0 v = 1.8 + 2m + (time > 5.1n ? 1m*exp(-15e6*(time-5.1n))*sin(2*3.14159265*2.3e9*(time-5.1n)) : 0)
btn tn 0 v = 1.8 - 2m - (time > 5.1n ? 1m*exp(-15e6*(time-5.1n))*sin(2*3.14159265*2.3e9*(time-5.1n)) : 0)
.ends
xtop fake
.control
[kick_env_control 5.1e-9 20e-12].endc
.end
"
if {[catch {run_deck $dir fake_kick $fake} text]} {
    incr failed; puts "FAIL kick envelope run: $text"
} else {
    set kenv [tagged $text kenv 2]
    check "20 envelope windows" {[llength $kenv] == 20}
    lassign [fit_envelope $kenv 5.1e-9] rate kick
    check "decay rate from the windows" {[near $rate -15e6 0.01]}
    check "kick amplitude a node, extrapolated" {[near $kick 1e-3 0.01]}
}
# 27 mV a node, steady, on an offset
set fake "* synthetic limit cycle
.subckt fake
btp tp 0 v = 1.79 + 27m*sin(2*3.14159265*2.3e9*time)
btn tn 0 v = 1.80 - 27m*sin(2*3.14159265*2.3e9*time)
.ends
xtop fake
[a1_control 300e-9 60e-9 20e-12]
.end
"
if {[catch {run_deck $dir fake_a1 $fake} text]} {
    incr failed; puts "FAIL limit cycle run: $text"
} else {
    lassign [tagged1 $text a1amp 4] mxl mnl mxp mnp
    check "amplitude a node, last window" {[near [expr {($mxl - $mnl) / 4}] 0.027 0.002]}
    check "amplitude a node, earlier window" {[near [expr {($mxp - $mnp) / 4}] 0.027 0.002]}
}
check "CPU time counted" {$char_cpu > $cpu0}
fails "ngspice error fails the run" { run_deck $dir broken "* broken\nx1 a b nosuchcell\n.tran 1n 10n\n.end\n" }

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
