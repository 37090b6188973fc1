#!/usr/bin/env tclsh
# park: the oscillation threshold on transistors and the two park rows (design review R3, R4, R7).
#
# One corner and one mismatch sample per call (signoff sets SIGNOFF_CORNER, SIGNOFF_SEED, SIGNOFF_DIR,
# SIGNOFF_HEADER and SIGNOFF_NETLIST). The whole receiver (wurx_top) is held static: the DAC code,
# ramp height and logic lines are bench levels, the comparator is idle, and the RF pin sees a 50 ohm
# source. Two ngspice starts with the same netlist, so both see the same mismatch draw:
#  1. AC: the tank's resonance, then its per-node conductance G(code) = 2 Re(i/v(tp,tn)) at the
#     resonance of each code, bracketed by a binary search for the lowest code with G < 0 (thr_code).
#     The park is the code that the controller's search rule picks from the same admittances: the
#     lowest code growing fast enough to trip in a 2 us trial, less one, stepped down once more if it
#     still grows fast enough to trip in the 8 us retest.
#  2. Two 1.5 us transients, at the park and one code up, each with a five-RF-cycle burst of -80 dBm
#     (63 uV EMF peak) at the resonance: about 3 mV in the tank, linear (a long burst drives the tank
#     into limiting, R4). decay_ratio and grow_ratio are the envelope of v(tp,tn), less its DC,
#     1 us after the burst's end over the envelope at its end.
# Figures: thr_code, park_code, decay_ratio, grow_ratio, f0_ghz, g_park_us, g_up_us (per node).
# Left out: device noise (ngspice devices are silent in transient); the comparator's trip level and
# the kick amplitude enter the search rule as the design numbers below, not from this run.

source [file join [file dirname [info script]] rx_lib.tcl]

# Envelope ratio from an "envelope CODE A0 A1" line: the envelope 1 us after the burst over the
# envelope at its end. A missing, repeated or garbled line fails.
proc env_ratio {text code} {
    set hits [regexp -all -inline -line "^\\s*envelope\\s+$code\\s+(\\S+)\\s+(\\S+)\\s*$" $text]
    if {[llength $hits] != 3} { error "park: want one envelope line for code $code, found [expr {[llength $hits] / 3}]" }
    lassign $hits - a0 a1
    if {![string is double -strict $a0] || ![string is double -strict $a1]} { error "park: unreadable envelope for code $code" }
    if {$a0 <= 0} { error "park: no envelope at the burst's end for code $code ($a0)" }
    return [expr {$a1 / $a0}]
}

# ngspice control: for each code, a 1.5 us transient with five cycles of -80 dBm at f0 from 100 ns;
# prints "envelope CODE A0 A1": the peak of |v(tp,tn) - DC| over 1 ns from the burst's end (A0)
# and from 1 us later (A1). The DC is the mean over the 40 ns before the burst.
proc envelope_control {f0 codes} {
    set te [expr {100e-9 + 5.0 / $f0}]
    return ".control
alterparam frf = $f0
alterparam arf = 63e-6
foreach c $codes
  alterparam cval = \$c
  reset
  save v(xtop.tp) v(xtop.tn)
  tran 20p 1.5u
  let vd = v(xtop.tp) - v(xtop.tn)
  meas tran vdc avg vd from=60n to=100n
  let ve = abs(vd - vdc)
  meas tran a0 max ve from=$te to=[expr {$te + 1e-9}]
  meas tran a1 max ve from=[expr {$te + 1e-6}] to=[expr {$te + 1.001e-6}]
  echo envelope \$c \$&a0 \$&a1
  destroy all
end
.endc"
}

# --- the bench ---

proc main {} {
    global env rule
    need_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST}
    set dir $env(SIGNOFF_DIR); set root [pwd]
    # 1. resonance and admittance bracketing, one ngspice start
    set g [bracket $dir $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root]
    set thr [lowest_below $g 0.0]
    set park [rule_park $g]
    set up [expr {min($park + 1, 63)}]
    foreach c [list $park $up] {
        if {![dict exists $g $c]} { error "park: code $c was not evaluated" }
    }
    set f0 [lindex [dict get $g $park] 0]
    # 2. the two transients, same netlist
    set tr [envelope_control $f0 [list $park $up]]
    set text [run_ngspice $dir park_tran [static_deck $env(SIGNOFF_HEADER) $env(SIGNOFF_NETLIST) $root $tr]]
    puts "thr_code = $thr"
    puts "park_code = $park"
    puts "f0_ghz = [format %.4f [expr {$f0 / 1e9}]]"
    puts "g_park_us = [format %.2f [expr {[lindex [dict get $g $park] 1] * 1e6}]]"
    puts "g_up_us = [format %.2f [expr {[lindex [dict get $g $up] 1] * 1e6}]]"
    puts "decay_ratio = [format %.4g [env_ratio $text $park]]"
    puts "grow_ratio = [format %.4g [env_ratio $text $up]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main err]} { puts stderr $err; exit 1 }
}
