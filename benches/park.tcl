#!/usr/bin/env tclsh
# park: the oscillation threshold on transistors and the two park rows.
#
# One corner and one mismatch sample per call (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_VDD). Every run holds the whole receiver (wurx_top) with the same
# netlist, so all see the same mismatch draw (the pair's offsets included, drawn before any search).
#  1. AC, logic lines held (rx_lib.tcl: tune): the frequency trim ftune and the threshold, each
#     where the other leaves it. The tank's per-node conductance G(code) = 2 Re(i/v(tp,tn)) at the
#     resonance of each code, bracketed for the lowest code with G < 0 (thr_ac_code); the park P is
#     one code below; ftune is the trim code whose resonance at P lies nearest 2.44 GHz. The sampler
#     of the comparator is on the tank, as in every mode. Then G at codes 0 and 63 with that ftune,
#     each at its own resonance: headroom = -G(63)/G(0), the DAC's headroom on tank loss (G(0) is the
#     loaded tank's loss with no tail current; 0.2: the full scale still overcomes 20% more loss).
#  2. Two transients at that ftune, at P and P + 1, each with a five-RF-cycle burst of -80 dBm (63 uV
#     EMF peak) at the AC resonance: about 3 mV in the tank, linear (a long burst drives the tank
#     into limiting).
#     decay_ratio and grow_ratio are the envelope of v(tp,tn), less its DC, 1 us after the burst's
#     end over the envelope at its end. The threshold on transistors is the lowest code whose
#     envelope grows (architecture: "Threshold on transistors"); the admittance only brackets it.
#     Where the two disagree (the transient's P + 1 does not grow, ratio < 1, or its P grows,
#     ratio > 1: at a code within a few uS of G = 0 the transient shows more loss than the AC),
#     the park moves one code that way and the new neighbour is run, at most twice; park_moved
#     says how far. The search's trials judge the transient tank, so this is the code they pick.
# The search's own decisions at P and P + 1 on transistors (trip_at_park, trip_one_up) come from the
# wake bench, whose controller loads P + 1 and must step to P: at the nominal draw of each corner.
# Figures: thr_code (on transistors), thr_ac_code (by admittance), park_code, park_moved, decay_ratio,
# grow_ratio, ftune, f0_ghz (AC, at the AC park with ftune), f0_err_mhz (|f0 - 2.44 GHz|), f_step_mhz
# (the larger gap to the neighbouring trim codes' resonances there), f0_err_steps (the one over the
# other), headroom, tune_rounds, g_park_us,
# g_up_us (per node, at the final park and the code above).
# Transients at a 37 ps step limit (11 points an RF period: the trapezoidal rule then rings an LC
# about 2.5% low, which moves no decay or growth rate; at 40 ps, 2500 steps landed on a clock edge
# and ngspice stopped with a time step too small).

source [file join [file dirname [info script]] rx_lib.tcl]

set tmax 37e-12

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

# ngspice control: for each code, a transient with five cycles of -80 dBm at f0 from 100 ns;
# prints "envelope CODE A0 A1": the peak of |v(tp,tn) - DC| over 1 ns from the burst's end (A0)
# and from 1 us later (A1). The DC is the mean over the 40 ns before the burst.
proc envelope_control {f0 ft codes tmax {plotdir ""}} {
    set te [expr {100e-9 + 5.0 / $f0}]
    # with a plot folder (a design run for the datasheet's curve): each code's |v(tp,tn) - DC| there
    set wr [expr {$plotdir ne "" ? "\n  wrdata $plotdir/envelope_\$c ve" : ""}]
    return "[tran_options]
.control
alterparam ftv = $ft
alterparam frf = $f0
alterparam arf = 63e-6
foreach c $codes
  alterparam cval = \$c
  reset
  save v(xtop.tp) v(xtop.tn)
  tran 20p [expr {$te + 1.002e-6}] 0 $tmax
  let vd = v(xtop.tp) - v(xtop.tn)
  meas tran vdc avg vd from=60n to=100n
  let ve = abs(vd - vdc)
  meas tran a0 max ve from=$te to=[expr {$te + 1e-9}]
  meas tran a1 max ve from=[expr {$te + 1e-6}] to=[expr {$te + 1.001e-6}]
  echo envelope \$c \$&a0 \$&a1$wr
  destroy all
end
.endc"
}

proc main {args} {
    global env tmax f_target
    need_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
    set dir $env(SIGNOFF_DIR); set root [pwd]; set vdd $env(SIGNOFF_VDD)
    set h $env(SIGNOFF_HEADER); set n $env(SIGNOFF_NETLIST)
    # `plot`: a design run that also writes the two envelopes for the datasheet (Makefile: doc/envelope.png)
    set plot ""
    # `qt=Q`: a crossing run outside CI with the tank coils' Q at Q (static decks only)
    foreach a $args {
        if {$a eq {plot}} { set plot $dir } elseif {[regexp {^qt=(.+)$} $a - q]} { set ::rx_qt $q } else { error "park: unknown argument $a" }
    }
    # 1. the frequency trim and the admittance bracketing, with the DAC's headroom
    set tu [tune $dir $h $n $root $vdd 1]
    set g [dict get $tu g]
    set thr [dict get $tu thr]
    set ft [dict get $tu ft]
    if {$thr == 0 || $thr == 64} { error "park: threshold code $thr leaves no park in the DAC's range" }
    set park [expr {$thr - 1}]
    set up $thr
    set f0 [dict get $tu f0]
    puts "thr_ac_code = $thr"
    puts "ftune = $ft"
    puts "f0_ghz = [format %.4f [expr {$f0 / 1e9}]]"
    puts "f0_err_mhz = [format %.3f [expr {abs($f0 - $f_target) / 1e6}]]"
    puts "f_step_mhz = [format %.3f [expr {[dict get $tu fstep] / 1e6}]]"
    # the distance from the channel in steps of this run's own trim (row f0_on_channel: at most 0.5)
    puts "f0_err_steps = [format %.4f [expr {abs($f0 - $f_target) / [dict get $tu fstep]}]]"
    puts "headroom = [format %.4f [dict get $tu headroom]]"
    puts "tune_rounds = [dict get $tu rounds]"
    # 2. the two envelope transients; where the transient disagrees with the admittance (the code
    # above the park does not grow, or the park grows), the threshold on transistors is the
    # transient's: the park moves one code and the code beyond is run, at most twice
    set ratio [dict create]
    set text [run_ngspice $dir park_tran [static_deck $h $n $root [envelope_control $f0 $ft [list $park $up] $tmax $plot]]]
    dict set ratio $park [env_ratio $text $park]
    dict set ratio $up [env_ratio $text $up]
    set ac_park $park
    for {set move 0} {$move < 2} {incr move} {
        if {[dict get $ratio $up] < 1.0 && $up < 63} {
            incr park; incr up
        } elseif {[dict get $ratio $park] > 1.0 && $park > 0} {
            incr park -1; incr up -1
        } else break
        foreach c [list $park $up] {
            if {[dict exists $ratio $c]} continue
            set text [run_ngspice $dir park_tran_$c [static_deck $h $n $root [envelope_control $f0 $ft [list $c] $tmax]]]
            dict set ratio $c [env_ratio $text $c]
        }
    }
    puts "thr_code = $up"
    puts "park_code = $park"
    puts "park_moved = [expr {$park - $ac_park}]"
    puts "decay_ratio = [format %.4g [dict get $ratio $park]]"
    puts "grow_ratio = [format %.4g [dict get $ratio $up]]"
    # the bracketing evaluated the codes next to its threshold; one further out has no admittance
    foreach {name c} [list g_park_us $park g_up_us $up] {
        if {[dict exists $g $c]} { puts "$name = [format %.2f [expr {[lindex [dict get $g $c] 1] * 1e6}]]" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main {*}$argv} err]} { puts stderr $err; exit 1 }
}
