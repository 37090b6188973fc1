#!/usr/bin/env tclsh
# park: the oscillation threshold on transistors, the two park rows, and the search's two trials.
#
# One corner and one mismatch sample per call (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER,
# SIGNOFF_NETLIST and SIGNOFF_VDD). Every run holds the whole receiver (wurx_top) with the same
# netlist, so all see the same mismatch draw (the pair's offsets included, drawn before any search).
# Without an argument it runs steps 1 and 2; with `trial`, steps 1 and 3 (the bench "trial"):
#  1. AC, logic lines held: the tank's resonance, then its per-node conductance G(code) =
#     2 Re(i/v(tp,tn)) at the resonance of each code, bracketed for the lowest code with G < 0
#     (thr_code). The sampler of the comparator is on the tank, as in every mode. The park P is one
#     code below.
#  2. Two transients, at P and P + 1, each with a five-RF-cycle burst of -80 dBm (63 uV EMF peak)
#     at the resonance: about 3 mV in the tank, linear (a long burst drives the tank into limiting).
#     decay_ratio and grow_ratio are the envelope of v(tp,tn), less its DC, 1 us after the burst's
#     end over the envelope at its end.
#  3. The search's decisions on transistors: wurx_ctrl co-simulated, started with load high and the
#     stored code P + 1. It searches the trim with the tank quenched, then retests the loaded code
#     with the kick and the strobes of a search trial; a trip steps it down to P and retests there.
#     trip_one_up = 1 when the retest at P + 1 trips within a search trial's 8 strobes;
#     trip_at_park = 1 when the retest at P (16 strobes) trips. Should P + 1 never trip, a second
#     run loads P itself.
# Figures: thr_code, park_code, decay_ratio, grow_ratio, trip_at_park, trip_one_up, trim_code (the
# flip code of the sampler's trim), trim_err (1: the trim search raised cal_err, no trial ran), f0_ghz, g_park_us, g_up_us (per node).
# Transients at a 37 ps step limit (11 points an RF period: the trapezoidal rule then rings an LC
# about 2.5% low, which moves no decay or growth rate; at 40 ps, 2500 steps landed on a clock edge
# and ngspice stopped with a time step too small). Left out: device noise (ngspice devices are silent in transient), so the RF pin is quiet in the
# trials and the decisions are the noiseless ones.

source [file join [file dirname [info script]] rx_lib.tcl]

set tclk 200e-9
set trel 0.45e-6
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
proc envelope_control {f0 codes tmax} {
    set te [expr {100e-9 + 5.0 / $f0}]
    return ".control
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
  echo envelope \$c \$&a0 \$&a1
  destroy all
end
.endc"
}

# The stop logic of a trial run: armed by the first kick, done when cal falls after it (the end of
# the retests); the RF gate held low.
set trial_extra {vone one 0 {vdd}
vzero zero 0 0
alog [one zero] [oned gate] adcb
ak1 oned kid null null armed narmed pdff
adn [armed ~cald] done pand
adb [done] [donea] gbridge
.model pdff d_dff(clk_delay=1n)
.model pand d_and}

proc trial_control {dir tstop tmax} {
    set lines {v(ki) v(cal) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(t4) v(t3) v(t2) v(t1) v(t0) v(ce)}
    return ".control
save $lines v(donea)
stop when v(donea) > 0.5
tran 1n $tstop 0 $tmax
linearize $lines
set wr_singlescale
set wr_vecnames
wrdata [file join $dir trial.txt] $lines
.endc"
}

# The decisions of a trial run with the stored code `loaded`: {kicks code_at_first_kick
# code_at_second_kick code_at_end cal_fell trim cal_err}. Fails when there is no kick without
# cal_err, or when the load did not take.
proc trial_decisions {table loaded vdd} {
    set t [dict get $table time]
    set kicks [rising_edges $t [dict get $table v(ki)] [expr {$vdd / 2}]]
    set err [expr {[lindex [dict get $table v(ce)] end] > $vdd / 2 ? 1 : 0}]
    set fell [expr {[lindex [dict get $table v(cal)] end] < $vdd / 2 ? 1 : 0}]
    # cal_err before any trial: the trim search found no usable flip; no trial can be judged
    if {[llength $kicks] == 0 && $err} { return [list {} -1 -1 -1 $fell -1 1] }
    if {[llength $kicks] == 0} { error "park: no kick in the trial run" }
    set cl {v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)}
    set c1 [code_at $table $cl [expr {[lindex $kicks 0] - 50e-9}] [expr {$vdd / 2}]]
    if {$c1 != $loaded} { error "park: the retest ran at code $c1, not the loaded $loaded" }
    set c2 -1
    if {[llength $kicks] > 1} { set c2 [code_at $table $cl [expr {[lindex $kicks 1] - 50e-9}] [expr {$vdd / 2}]] }
    set ce [code_at $table $cl [lindex $t end] [expr {$vdd / 2}]]
    # the flip code: the controller sets trim to it where cal falls (-1: cal did not fall)
    set trim [expr {$fell ? [code_at $table {v(t4) v(t3) v(t2) v(t1) v(t0)} [lindex $t end] [expr {$vdd / 2}]] : -1}]
    return [list $kicks $c1 $c2 $ce $fell $trim $err]
}

# trip_one_up from the run that loaded P + 1: its retest tripped within the 8 strobes of a search
# trial (the next kick follows the tripping strobe's cycle and one quench cycle) and stepped to P.
proc trip_one_up {dec park tclk} {
    lassign $dec kicks - c2
    if {[llength $kicks] < 2} { return 0 }
    set dt [expr {[lindex $kicks 1] - [lindex $kicks 0]}]
    return [expr {$dt <= 9.5 * $tclk && $c2 == $park ? 1 : 0}]
}

# trip_at_park from a run whose retest at P began at the given kick: 0 when cal fell with the code
# still P and no further kick (no trip), 1 otherwise.
proc trip_at_park {dec park nkick} {
    lassign $dec kicks - - ce fell
    return [expr {$fell && $ce == $park && [llength $kicks] == $nkick ? 0 : 1}]
}

proc run_trial {dir h n root f0 code vdd name} {
    global trel tmax tclk trial_extra
    # trim search (~14 cycles), two retests of 17 cycles, margin
    set tstop [expr {$trel + 50 * $tclk}]
    set opts [dict create trel $trel load 1 code $code f0 $f0 sigma 0 arf 0]
    set sub [file join $dir $name]; file mkdir $sub
    run_ngspice $sub $name [cosim_deck $h $n $root $opts $trial_extra [trial_control $sub $tstop $tmax]]
    return [trial_decisions [read_table [file join $sub trial.txt]] $code $vdd]
}

proc main {args} {
    global env tclk tmax
    need_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
    set dir $env(SIGNOFF_DIR); set root [pwd]; set vdd $env(SIGNOFF_VDD)
    set h $env(SIGNOFF_HEADER); set n $env(SIGNOFF_NETLIST)
    if {$args ni {{} trial}} { error "park: unknown argument $args" }
    # 1. resonance and admittance bracketing
    set g [bracket $dir $h $n $root]
    set thr [lowest_below $g 0.0]
    if {$thr == 0 || $thr == 64} { error "park: threshold code $thr leaves no park in the DAC's range" }
    set park [expr {$thr - 1}]
    set up $thr
    set f0 [lindex [dict get $g $park] 0]
    puts "thr_code = $thr"
    puts "park_code = $park"
    puts "f0_ghz = [format %.4f [expr {$f0 / 1e9}]]"
    puts "g_park_us = [format %.2f [expr {[lindex [dict get $g $park] 1] * 1e6}]]"
    puts "g_up_us = [format %.2f [expr {[lindex [dict get $g $up] 1] * 1e6}]]"
    if {$args eq "trial"} {
        # 3. the search's trials, the controller acting
        set dec [run_trial $dir $h $n $root $f0 $up $vdd trial_up]
        set one_up [trip_one_up $dec $park $tclk]
        if {[lindex $dec 2] == $park} {
            set at_park [trip_at_park $dec $park 2]
        } else {
            set at_park [trip_at_park [run_trial $dir $h $n $root $f0 $park $vdd trial_park] $park 1]
        }
        puts "trip_one_up = $one_up"
        puts "trip_at_park = $at_park"
        puts "trim_code = [lindex $dec 5]"
        puts "trim_err = [lindex $dec 6]"
    } else {
        # 2. the two envelope transients
        set text [run_ngspice $dir park_tran [static_deck $h $n $root [envelope_control $f0 [list $park $up] $tmax]]]
        puts "decay_ratio = [format %.4g [env_ratio $text $park]]"
        puts "grow_ratio = [format %.4g [env_ratio $text $up]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main {*}$argv} err]} { puts stderr $err; exit 1 }
}
