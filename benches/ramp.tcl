#!/usr/bin/env tclsh
# ramp: the ramp's start level and the regeneration a code of rh, on received bits at the park.
#
# One corner per call (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST, SIGNOFF_VDD and
# SIGNOFF_CORNER). The whole receiver (wurx_top) with its logic lines driven by bench sources as the
# controller drives them in a received bit (slot 0 quench and pk_rst, slots 1-2 Q-enhanced at the
# code, ramp_en from 600 ns, the strobe at 900 ns: the lines of rx_lib.tcl's bits_deck, repeated a
# bit at a time).
#  1. AC with the receiver held static (rx_lib.tcl: tune, as the wake bench): the frequency trim
#     ftune and the park P, one code below the lowest code with G < 0.
#  2. The resonance as the transient sees it (wake.tcl: ring_control): the tone goes there.
#  3. The start level's memory, at a fixed ramp height h (the corner's in the command line): two
#     transients side by side, [rest] 0 0 and [rest] 1 0. The rest is the operating point, with
#     ramp_en low and the tank quenched, as long as a receiver that has heard no bit for a while.
#     The '1' is a tone of 356 uV EMF peak (-65 dBm) at the transient's resonance, as the wake
#     bench's. Every '0' carries the same small tone (a_q EMF peak, restarted in phase at each bit's
#     slot 1, off in slot 0), so the quiet bits compare like for like: no noise, whose samples
#     would differ from bit to bit. The quiet bit's amplitude is the tank's a node at the strobe,
#     max |v(tp) - v(tp)| / 2 over 880 to 900 ns of the bit, as the wake bench's ramp trials
#     measure it: quiet_rest_mv (the first bit of [rest] 0 0), quiet_after0_mv (its second) and
#     quiet_after1_mv (the second bit of [rest] 1 0). ramp_memory is the largest of the three over
#     the smallest, less 1: 0 when a bit's regeneration does not depend on the bits before it.
#  4. The regeneration a code of rh: quiet bits after a rest at h - d and h + d (two transients side
#     by side) with the one at h from step 3: np_per_code_lo = ln(A(h) / A(h - d)) / d,
#     np_per_code_hi = ln(A(h + d) / A(h)) / d, np_per_code = ln(A(h + d) / A(h - d)) / (2 d).
#     The tone keeps every quiet bit in the linear range: amplitudes of a few mV to ~25 mV a node,
#     against the pair's limit cycle of ~40 mV one LSB past the threshold.
# The first bit starts 180 ns into its quench slot: from the operating point the tank is already
# quenched, so the first 180 ns would change nothing. Devices are silent in transient and the tone
# is the only input. Transients at the wake bench's 37 ps step limit and solver options.
# Arguments: CORNER=H for each corner (the fixed height h there; a corner without one fails),
# d=D (the step of rh, 2 unless given), aq=V (the quiet tone's EMF peak, 4 uV unless given).
# Figures: ramp_memory, quiet_rest_mv, quiet_after0_mv, quiet_after1_mv, one_mv (the '1' of [rest]
# 1 0 at its strobe), np_per_code, np_per_code_lo, np_per_code_hi, quiet_lo_mv, quiet_hi_mv, rh_fixed,
# rh_step, park_code, thr_code, ftune, f0_ghz, f0_tran_ghz.

source [file join [file dirname [info script]] wake.tcl]

# the first bit's start, into its quench slot (see above)
set ramp_toff 180e-9
set ramp_aq 1.5e-6
set ramp_d 2
set ramp_one 356e-6

# PWL points of a logic line over nb bits of 1 us, bit k from k us - toff: low from each bit's `on`
# (if inv, high) to its `off`, edges e. With toff the first bit's points before t = 0 are left out
# (the operating point holds the line's level at the bit's start).
proc seq_pwl {nb toff on off inv vhi e} {
    set lo [expr {$inv ? $vhi : 0}]; set hi [expr {$inv ? 0 : $vhi}]
    set pts [list 0 $lo]
    for {set k 0} {$k < $nb} {incr k} {
        set t0 [expr {$k * 1e-6 - $toff}]
        foreach {t v} [list [expr {$t0 + $on}] $lo [expr {$t0 + $on + $e}] $hi [expr {$t0 + $off}] $hi [expr {$t0 + $off + $e}] $lo] {
            if {$t > 0} { lappend pts [format %.6g $t] $v }
        }
    }
    return "pwl([join $pts])"
}

# The bit sequence deck: nb bits from t = 0 (the first starting toff into its quench), the code
# cval and height rhv as parameters (alterparam), the RF pin a 50 ohm source with a tone at f0 of
# EMF peak amps(k) in bit k, on from 200 ns to 1 us of the bit, its phase restarted at 200 ns (the
# phase reference vtb steps in the middle of slot 0, where the tone is off).
proc seq_deck {header netlist root f0 amps toff control} {
    set V "{vdd}"
    set e 200e-12
    set nb [llength $amps]
    set ap [list 0 0]; set tp [list 0 [format %.6g [expr {200e-9 - $toff}]]]
    for {set k 0} {$k < $nb} {incr k} {
        set t0 [expr {$k * 1e-6 - $toff}]
        set a [lindex $amps $k]
        foreach {t v} [list [expr {$t0 + 200e-9}] 0 [expr {$t0 + 201e-9}] $a [expr {$t0 + 999e-9}] $a [expr {$t0 + 1e-6}] 0] {
            if {$t > 0} { lappend ap [format %.6g $t] $v }
        }
        if {$k > 0} {
            lappend tp [format %.6g [expr {$t0 + 100e-9}]] [format %.6g [expr {$t0 - 1e-6 + 200e-9}]]
            lappend tp [format %.6g [expr {$t0 + 101e-9}]] [format %.6g [expr {$t0 + 200e-9}]]
        }
    }
    return "* wurx receiver, bits in a row driven by bench sources
[static_head $header $netlist $root "cval=0 rhv=0"]
vh4 h4 0 {vdd*bit(rhv,4)}
vh3 h3 0 {vdd*bit(rhv,3)}
vh2 h2 0 {vdd*bit(rhv,2)}
vh1 h1 0 {vdd*bit(rhv,1)}
vh0 h0 0 {vdd*bit(rhv,0)}
vlo lo 0 0
vqo qo 0 [seq_pwl $nb $toff 200e-9 1e-6 1 $V $e]
vpr pr 0 [seq_pwl $nb $toff 200e-9 1e-6 1 $V $e]
vre re 0 [seq_pwl $nb $toff 600e-9 1e-6 0 $V $e]
vcc cc 0 [seq_pwl $nb $toff 900e-9 999.6e-9 0 $V $e]
va ta 0 pwl([join $ap])
vtb tb 0 pwl([join $tp])
brfa rfa 0 v = v(ta)*sin(2*3.14159265*$f0*(time - v(tb)))
rrf rfa rf 50
xtop rf c5 c4 c3 c2 c1 c0 h4 h3 h2 h1 h0 f7 f6 f5 f4 f3 f2 f1 f0 qo re lo pr cc lo lo lo lo lo lo lo lo cmp iref vdd 0 wurx_top
* next-stage load: the controller's input, est.
ccmp cmp 0 5f
[tran_options]
$control
.end
"
}

# ngspice control: at code, ftune ft and height rh, one transient over the bits of the deck up to
# the last bit's strobe; prints "quiet TAG K RH AMP" for each bit K of judged (tank amplitude a node,
# the max over 880 to 900 ns of bit K).
proc seq_control {tag code ft rh nb toff judged tmax} {
    set tend [expr {($nb - 1) * 1e-6 - $toff + 905e-9}]
    set out "[tran_options]
.control
alterparam cval = $code
alterparam ftv = $ft
alterparam rhv = $rh
reset
save v(xtop.tp) v(xtop.tn)
tran 100p [format %.6g $tend] 0 $tmax
let vd = abs(v(xtop.tp) - v(xtop.tn))/2
"
    foreach k $judged {
        set t0 [expr {$k * 1e-6 - $toff}]
        append out "meas tran amp$k max vd from=[format %.6g [expr {$t0 + 880e-9}]] to=[format %.6g [expr {$t0 + 900e-9}]]\necho quiet $tag $k $rh \$&amp$k\n"
    }
    return "$out.endc"
}

# The amplitude of bit k in run tag at height rh from "quiet TAG K RH AMP" lines; missing,
# repeated, garbled or not positive fails.
proc quiet_amp {text tag k rh} {
    set hits {}
    foreach l [rx_tagged $text quiet 4] {
        lassign $l tg kk r a
        if {$tg eq $tag && $kk eq $k} { lappend hits [list $r $a] }
    }
    # rx_tagged reads numbers only, so a tag is a number too
    if {[llength $hits] != 1} { error "ramp: want one amplitude for bit $k of run $tag, found [llength $hits]" }
    lassign [lindex $hits 0] r a
    if {$r != $rh} { error "ramp: bit $k of run $tag ran at height $r, not $rh" }
    if {$a <= 0} { error "ramp: no amplitude for bit $k of run $tag ($a)" }
    return $a
}

# The spread of the quiet amplitudes: max over min, less 1.
proc spread {amps} {
    if {[llength $amps] < 2} { error "ramp: a spread needs two amplitudes" }
    set lo [tcl::mathfunc::min {*}$amps]; set hi [tcl::mathfunc::max {*}$amps]
    if {$lo <= 0} { error "ramp: an amplitude is not positive" }
    return [expr {$hi / $lo - 1.0}]
}

# Nepers a code between heights r1 < r2 with amplitudes a1, a2.
proc np_code {a1 a2 r1 r2} {
    if {$a1 <= 0 || $a2 <= 0} { error "ramp: an amplitude is not positive" }
    if {$r2 <= $r1} { error "ramp: heights $r1 and $r2 are not rising" }
    return [expr {log($a2 / $a1) / ($r2 - $r1)}]
}

# The fixed height at corner from the arguments "CORNER=H"; none fails.
proc corner_height {heights corner} {
    if {![dict exists $heights $corner]} { error "ramp: no ramp height given for corner $corner" }
    set h [dict get $heights $corner]
    if {![string is integer -strict $h] || $h < 0 || $h > 31} { error "ramp: ramp height $h at $corner is out of range" }
    return $h
}

proc main {args} {
    global env tmax ramp_toff ramp_aq ramp_d ramp_one
    set heights [dict create]
    foreach a $args {
        if {[regexp {^d=(\d+)$} $a - v]} { set ramp_d $v; continue }
        if {[regexp {^aq=(\S+)$} $a - v] && [string is double -strict $v] && $v > 0} { set ramp_aq $v; continue }
        if {[regexp {^([a-z_]+)=(\S+)$} $a - c v]} { dict set heights $c $v; continue }
        error "ramp: unknown argument $a"
    }
    need_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD SIGNOFF_CORNER}
    set dir $env(SIGNOFF_DIR); set root [pwd]; set vdd $env(SIGNOFF_VDD)
    set hd $env(SIGNOFF_HEADER); set n $env(SIGNOFF_NETLIST)
    set h [corner_height $heights $env(SIGNOFF_CORNER)]
    set d $ramp_d
    if {$d < 1 || $h - $d < 0 || $h + $d > 31} { error "ramp: heights [expr {$h - $d}] and [expr {$h + $d}] leave 0 to 31" }
    # 1. the frequency trim and the park
    set tu [tune $dir $hd $n $root $vdd]
    set thr [dict get $tu thr]
    set ft [dict get $tu ft]
    if {$thr == 0 || $thr == 64} { error "ramp: threshold code $thr leaves no park in the DAC's range" }
    set park [expr {$thr - 1}]
    set f0 [dict get $tu f0]
    # 2. the resonance as the transient sees it
    set fr [ring_frequency [run_ngspice $dir ramp_ring [static_deck $hd $n $root [ring_control $park $ft $f0 $tmax]]]]
    puts "thr_code = $thr"
    puts "park_code = $park"
    puts "ftune = $ft"
    puts "f0_ghz = [format %.4f [expr {$f0 / 1e9}]]"
    puts "f0_tran_ghz = [format %.4f [expr {$fr / 1e9}]]"
    puts "rh_fixed = $h"
    puts "rh_step = $d"
    set aq $ramp_aq
    # 3 and 4: [rest] 0 0 and [rest] 1 0 at h side by side, then [rest] 0 at h + d; every start is
    # waited for before a failure is raised
    set text [dict create]
    foreach round [list [list [list 0 [list $aq $aq] $h {0 1}] [list 1 [list $ramp_one $aq] $h {0 1}]] \
                        [list [list 2 [list $aq] [expr {$h + $d}] {0}]]] {
        set handles {}
        foreach r $round {
            lassign $r tag amps rh judged
            set ctl [seq_control $tag $park $ft $rh [llength $amps] $ramp_toff $judged $tmax]
            lappend handles [run_ngspice_start $dir ramp_$tag [seq_deck $hd $n $root $fr $amps $ramp_toff $ctl]]
        }
        set err ""
        foreach r $round hdl $handles {
            if {[catch {run_ngspice_finish $hdl} t]} {
                if {$err eq ""} { set err $t }
                continue
            }
            dict set text [lindex $r 0] $t
        }
        if {$err ne ""} { error $err }
    }
    set a_rest [quiet_amp [dict get $text 0] 0 0 $h]
    set a_0 [quiet_amp [dict get $text 0] 0 1 $h]
    set a_one [quiet_amp [dict get $text 1] 1 0 $h]
    set a_1 [quiet_amp [dict get $text 1] 1 1 $h]
    set a_hi [quiet_amp [dict get $text 2] 2 0 [expr {$h + $d}]]
    foreach {name a} [list quiet_rest_mv $a_rest quiet_after0_mv $a_0 quiet_after1_mv $a_1 one_mv $a_one quiet_hi_mv $a_hi] {
        puts "$name = [format %.3f [expr {$a * 1e3}]]"
    }
    puts "ramp_memory = [format %.4f [spread [list $a_rest $a_0 $a_1]]]"
    puts "np_per_code = [format %.4f [np_code $a_rest $a_hi $h [expr {$h + $d}]]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main {*}$argv} err]} { puts stderr $err; exit 1 }
}
