#!/usr/bin/env tclsh
# model: the real-number model's parameters on transistors at one corner, and the model's figures.
#
# One corner per call (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD).
# Every parameter is simulated in this run and written to $SIGNOFF_DIR/model_params.txt; then the
# model's run harness (benches/model_run.sv around model/wurx_model.sv and rtl/wurx_ctrl.sv) is
# compiled and run in Icarus on that file, and its figures are printed. Nothing is read from another
# run. Where the tank is concerned the circuit is the whole receiver (wurx_top, the extracted core)
# with one netlist; the sampler and the bit path's comparator are simulated alone where said. The
# receiver's transients take rx_lib.tcl's tran_options (KLU, abstol 100 pA); its AC and .noise runs
# keep ngspice's defaults, and so do model_park, which holds a .noise run (KLU has no .noise), and
# model_ramp (a 1 ns step on the ramp's current: with the LNA's cascode fault, ngspice took 6 min of
# CPU on it with tran_options against 64 s without, clean-clone CI of 1494685).
#  0. AC, logic lines held (rx_lib.tcl: tune, as in the park bench): the frequency trim ftune, the
#     trim code whose resonance at the park lies nearest 2.44 GHz, and its step there (f_step_hz:
#     the larger gap to the neighbouring trim codes' resonances). Every later run is at that ftune,
#     and model_params.txt gives it as ftune.
#  1. AC, logic lines held as in the Q-enhanced slots: G_net a node at each code's own resonance
#     (susceptance zero, interpolated on the trim search's 1 MHz grid), codes 0..63, with the coils' current at
#     each code's operating point; C a node from the susceptance's slope at the park's resonance.
#     T, the admittance threshold, is the lowest code with G < 0; the park P = T - 1.
#  2. At P: the LNA's current into tp per volt of EMF at f0 (two AC runs: the tank's differential
#     impedance, then the RF pin's drive; i = 2 v_d / Z_d), .noise at f0 (input-referred EMF, the
#     50 ohm source included), and one step on kick: the envelope's exponential fit gives the
#     amplitude at the kick's edge (kick_v) and the transient's decay rate beside the AC's G / 2C.
#  3. A1: one step on kick at the lowest code at least 0.3 LSB past the threshold whose growth time
#     2C/|G| is under 100 ns; run for 9 growth times; A1 = A / sqrt(-G / LSB).
#  4. The ramp at P, rh 0..31: the coils' current after ramp_en rises, less its value before, at
#     0..400 ns every 10 ns, times dG/dI between T - 1 and T (operating-point currents and their
#     AC G's). A bench capacitor across the tank holds its differential mode still (it carries no
#     DC and no common-mode current), so the tank does not oscillate and the step can be 1 ns
#     (Gear's rule, which damps the common mode's ringing that such a step does not resolve).
#  5. The bit path's trip: the receiver at code 0 with tp and tn driven in antiphase at f0 through
#     1 nF and 2 ohm, held amplitudes in one transient, vpk - vref read at each; the comparator's
#     trip at its input from wurx_comp alone (cal low) with DC inputs about vref's quiet level, by
#     bisection; trip_v is the amplitude at which the detector's rise meets that trip. Left out: the
#     ramp's lag in the detector (the detect bench's envelope rises over 300 ns; here it is held)
#     and the strobe's kick on vpk and vref, which DC inputs absorb; the strobed decisions at the
#     held amplitudes are printed beside it as a check (trip_strobe_0_mv, trip_strobe_1_mv).
#  6. The sampler, wurx_comp alone with cal high on a stand-in tank (2 nH Q 10 coils from their
#     supply ends, a 32x32 um MIM a node), as benches/sampler.sp but short: the flip code c0 (32
#     strobes, trim = strobe index, both inputs at VDD), the DC thresholds at trim c0 + 5 and c0 - 6
#     (bisection on the coils' supply ends, 12 steps), and with a 2.44 GHz tone at two phases and
#     none, four strobes through ph 0..3: the tap delays (clk rising to the hold opening) and the
#     track's gain (held difference over the differential amplitude, mean over the taps).
# Runs 0 then 1 beside 6 (0 beside its scan), 2-3 and 4, 5 and the comparator side by side: two
# ngspice processes at most, one thread each. char_cpu_s is the sum of the ngspice processes' CPU time (user + system, from the
# kernel's rusage of each process, read with bash's `times`).
# Logic lines that a transient drives come through 1 kohm with 200 ps edges.
# Figures (besides the harness's): ftune, f0_ghz (AC, at P with ftune), f0_err_mhz (|f0 - 2.44 GHz|),
# f_step_mhz, c_pf, gm_eff_ms, noise_nv, a1_mv, kick_mv, trip_mv, d_mv
# (samp_thr_p_v / 2 / samp_gain, a node), lsb_us, g_park_us, ramp_top_us (rh 31 at 300 ns),
# char_thr_code (T), tank_decay_ac_per_us (G_park / 2C) beside tank_decay_tran_per_us (the kick's
# envelope), a1_code and a1_dg_lsb (where A1 was taken), trip_in_mv (the comparator's trip at its
# input), trip_strobe_0_mv and trip_strobe_1_mv, samp_gain, char_cpu_s.
# Arguments: +NAME=VALUE plusargs are passed to the harness (design runs; CI uses its defaults);
# `ber` has the harness write its BER points to $SIGNOFF_DIR/ber.txt (Makefile: doc/ber.png).

source [file join [file dirname [info script]] rx_lib.tcl]

set tmax 37e-12
set K 5
set names {f0_hz ftune f_step_hz c_f g_code_s gm_eff_s en_v a1_v kick_v ramp_s park_code trip_v samp_c0
    samp_thr_p_v samp_thr_m_v samp_gain tap_s}
set counts {f0_hz 1 ftune 1 f_step_hz 1 c_f 1 g_code_s 64 gm_eff_s 1 en_v 1 a1_v 1 kick_v 1 ramp_s {32 41}
    park_code 1 trip_v 1 samp_c0 1 samp_thr_p_v 1 samp_thr_m_v 1 samp_gain 1 tap_s 4}
set harness_figures {search_cycles thr_err_lsb park_off_share zero_err zero_bits sens_dbm sens_bits
    sens_244_dbm offch_db model_thr_code adm_thr_code}

# ---- ngspice runs with their CPU time ----

set char_cpu 0.0

# bash's `times`: the shell's own user and system time, then its children's (here one ngspice).
proc child_cpu {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2} { error "model: unreadable CPU times: $text" }
    set fields [regexp -all -inline {\S+} [lindex $lines 1]]
    if {[llength $fields] != 2} { error "model: unreadable CPU times: $text" }
    set s 0.0
    foreach f $fields {
        if {![regexp {^(\d+)m(\d+(?:\.\d+)?)s$} $f - m sec]} { error "model: unreadable CPU time $f" }
        set s [expr {$s + 60.0 * $m + $sec}]
    }
    return $s
}

proc run_start {dir name text} {
    set sp [file join $dir $name.sp]; set log [file join $dir $name.log]; set cpu [file join $dir $name.cpu]
    set f [open $sp w]; puts $f $text; close $f
    file delete $cpu
    set chan [open [list | bash -c {ngspice -b "$1" >"$2" 2>&1; rc=$?; times >"$3"; exit $rc} model $sp $log $cpu] w]
    return [list $chan $name $log $cpu]
}

proc run_finish {handle} {
    global char_cpu
    lassign $handle chan name log cpu
    set out [run_ngspice_finish [list $chan $name $log]]
    if {![file exists $cpu]} { error "model: no CPU time for $name" }
    set f [open $cpu]; set t [read $f]; close $f
    set char_cpu [expr {$char_cpu + [child_cpu $t]}]
    return $out
}

proc run_deck {dir name text} { return [run_finish [run_start $dir $name $text]] }

# Finish a run started beside one that failed, then fail with the first error.
proc fail_after {handle err} {
    catch {run_finish $handle}
    error $err
}

# ---- reading the logs ----

# The lines "TAG v1 v2 ..." of a log, each with n numbers, in order. A garbled line fails.
proc tagged {text tag n} {
    set out {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*$tag\\s" $line]} continue
        set vals [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $vals] != $n} { error "model: want $n values on the $tag line: $line" }
        foreach v $vals {
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                error "model: unreadable $tag line: $line"
            }
        }
        lappend out $vals
    }
    return $out
}

# The one "TAG v1 .. vn" line of a log; missing or repeated fails.
proc tagged1 {text tag n} {
    set l [tagged $text $tag $n]
    if {[llength $l] != 1} { error "model: want one $tag line, found [llength $l]" }
    return [lindex $l 0]
}

# The conductance table from "gtab CODE F0 G B- B+ ICOIL" lines (B at F0 -+ 2 MHz): a dict
# code -> {f0 g c icoil}, with c = half of dB/domega. Every code 0..63 exactly once, or it fails.
proc parse_gtable {text} {
    set t [dict create]
    foreach l [tagged $text gtab 6] {
        lassign $l code f0 g bm bp ic
        if {![string is integer -strict $code] || $code < 0 || $code > 63} { error "model: bad code $code" }
        if {[dict exists $t $code]} { error "model: code $code twice in the AC table" }
        if {$f0 <= 0} { error "model: no resonance at code $code" }
        dict set t $code [list $f0 $g [cap_from_slope $bm $bp [expr {$f0 - 2e6}] [expr {$f0 + 2e6}]] $ic]
    }
    for {set c 0} {$c < 64} {incr c} {
        if {![dict exists $t $c]} { error "model: code $c is missing from the AC table" }
    }
    return $t
}

# Capacitance a node from the node susceptance B (= 2 Im(1/Z_diff)) at two frequencies about the
# resonance: C = (dB/domega) / 2 (for a parallel LC, dB/domega = C + 1/(omega^2 L) = 2C there).
proc cap_from_slope {b1 b2 f1 f2} {
    if {$f2 <= $f1} { error "model: frequencies out of order ($f1, $f2)" }
    set c [expr {0.5 * ($b2 - $b1) / (2 * 3.14159265358979 * ($f2 - $f1))}]
    if {$c <= 0} { error "model: susceptance falls with frequency ($b1, $b2)" }
    return $c
}

# G of a code in the table.
proc gval {tab c} { return [lindex [dict get $tab $c] 1] }

# One LSB of G_net at the threshold T: G(T - 1) - G(T), positive or it fails.
proc lsb_at {tab thr} {
    set d [expr {[gval $tab [expr {$thr - 1}]] - [gval $tab $thr]}]
    if {$d <= 0} { error "model: G does not fall from code [expr {$thr - 1}] to $thr" }
    return $d
}

# dG/dI_tail between T - 1 and T, from the coils' currents (the tail's change) and the G's, S/A.
proc ramp_slope {tab thr} {
    set lo [expr {$thr - 1}]
    set di [expr {[lindex [dict get $tab $thr] 3] - [lindex [dict get $tab $lo] 3]}]
    if {$di <= 0} { error "model: the coils' current does not rise from code $lo to $thr" }
    return [expr {[lsb_at $tab $thr] / $di}]
}

# The ramp from "rampi RH I_BEFORE I0 .. I40" lines: a dict rh -> 41 conductances (S, >= 0 means
# more negative G_net) = slope x (I_k - I_before). Every height 0..31 exactly once, or it fails.
proc ramp_table {text slope} {
    set t [dict create]
    foreach l [tagged $text rampi 43] {
        set rh [lindex $l 0]
        if {![string is integer -strict $rh] || $rh < 0 || $rh > 31} { error "model: bad ramp height $rh" }
        if {[dict exists $t $rh]} { error "model: ramp height $rh twice" }
        set i0 [lindex $l 1]
        dict set t $rh [lmap i [lrange $l 2 end] { expr {$slope * ($i - $i0)} }]
    }
    for {set rh 0} {$rh < 32} {incr rh} {
        if {![dict exists $t $rh]} { error "model: ramp height $rh is missing" }
    }
    return $t
}

# Least-squares fit of ln A = a + b t to envelope points {t A}: returns {b A(t_ref)}. Fewer than
# three points, a non-positive amplitude or all points at one time fails.
proc fit_envelope {points tref} {
    set n [llength $points]
    if {$n < 3} { error "model: $n envelope points are too few for a fit" }
    set st 0.0; set sy 0.0; set stt 0.0; set sty 0.0
    foreach p $points {
        lassign $p t a
        if {$a <= 0} { error "model: envelope amplitude $a at $t" }
        set y [expr {log($a)}]
        set st [expr {$st + $t}]; set sy [expr {$sy + $y}]
        set stt [expr {$stt + $t * $t}]; set sty [expr {$sty + $t * $y}]
    }
    set den [expr {$n * $stt - $st * $st}]
    if {$den <= 0} { error "model: envelope points all at one time" }
    set b [expr {($n * $sty - $st * $sy) / $den}]
    set a [expr {($sy - $b * $st) / $n}]
    return [list $b [expr {exp($a + $b * $tref)}]]
}

# The code for A1: the lowest code from T up with -G >= 0.3 LSB and a growth time 2C/|G| at most
# taumax (a longer one needs a longer run than the budget allows). Returns {code tau}.
proc a1_code {tab thr lsb c taumax} {
    for {set k $thr} {$k < 64} {incr k} {
        set g [gval $tab $k]
        if {$g < 0 && -$g >= 0.3 * $lsb && 2 * $c / -$g <= $taumax} { return [list $k [expr {2 * $c / -$g}]] }
    }
    error "model: no code from $thr up lies 0.3 LSB past the threshold with a growth time under $taumax s"
}

# A1 from the settled amplitude: the last window's and one growth time earlier's amplitudes (V a
# node) must agree within 1% (settled); A1 = A / sqrt(dG / LSB).
proc a1_from {alast aprev dg} {
    if {$alast <= 0 || $aprev <= 0} { error "model: no limit cycle ($alast, $aprev)" }
    if {$dg <= 0} { error "model: code not past the threshold (dG $dg LSB)" }
    if {abs($alast / $aprev - 1) > 0.01} { error "model: the limit cycle has not settled ($aprev then $alast V)" }
    return [expr {$alast / sqrt($dg)}]
}

# The amplitude at which y first rises through level, along xs (held amplitudes, rising),
# interpolated linearly. Not bracketed fails.
proc first_rise {xs ys level} {
    if {[llength $xs] != [llength $ys] || [llength $xs] < 2} { error "model: unequal or short lists" }
    for {set i 1} {$i < [llength $xs]} {incr i} {
        set x0 [lindex $xs [expr {$i - 1}]]; set x1 [lindex $xs $i]
        if {$x1 <= $x0} { error "model: amplitudes not rising ($x0, $x1)" }
        set y0 [lindex $ys [expr {$i - 1}]]; set y1 [lindex $ys $i]
        if {$y0 < $level && $y1 >= $level} { return [expr {$x0 + ($x1 - $x0) * ($level - $y0) / ($y1 - $y0)}] }
    }
    error "model: the detector's output does not cross the comparator's trip ($level V) over the held amplitudes"
}

# The held amplitudes that the strobes read: {highest read 0, lowest read 1} (-1 where none).
proc strobe_bracket {xs outs vhalf} {
    set hi0 -1; set lo1 -1
    foreach x $xs o $outs {
        if {$o > $vhalf} { if {$lo1 < 0 || $x < $lo1} { set lo1 $x } } else { if {$x > $hi0} { set hi0 $x } }
    }
    return [list $hi0 $lo1]
}

# The flip code: the lowest trim (strobe index) whose out reads 0. None reading 0 fails.
proc flip_code {outs vhalf} {
    set k 0
    foreach o $outs {
        if {$o < $vhalf} { return $k }
        incr k
    }
    error "model: no trim code reads 0 with both inputs at VDD"
}

# The track's gain: held differences at two tone phases 90 degrees apart (less the untoned run),
# h0 = 2 A g sin(psi), h1 = 2 A g cos(psi) for each tap; the mean of g over the taps.
proc track_gain {h0 h1 amp} {
    if {$amp <= 0} { error "model: no tone amplitude ($amp)" }
    if {[llength $h0] != [llength $h1] || [llength $h0] == 0} { error "model: unequal held lists" }
    set s 0.0
    foreach a $h0 b $h1 { set s [expr {$s + sqrt($a * $a + $b * $b) / (2 * $amp)}] }
    return [expr {$s / [llength $h0]}]
}

# A bisection's result, which must lie inside its range: one at an end found no flip there.
proc inside {v lim what} {
    if {abs($v) >= 0.99 * $lim} { error "model: $what ($v V) is not bracketed by +-$lim V" }
    return $v
}

# |2 v_d / Z_d| from complex numbers {re im}: the single-ended current into tp per volt of EMF.
proc gm_eff {vd zd} {
    lassign $vd vr vi; lassign $zd zr zi
    set z2 [expr {$zr * $zr + $zi * $zi}]
    if {$z2 <= 0} { error "model: zero tank impedance" }
    return [expr {2 * sqrt(($vr * $vr + $vi * $vi) / $z2)}]
}

# ---- model_params.txt ----

# Checks the parameters (a dict name -> values; ramp_s -> 32 lists of 41) against the contract's
# names and counts, and returns the file's text. A missing or unknown name, a wrong count or a
# non-number fails.
proc params_text {p} {
    global names counts
    dict for {k v} $p { if {$k ni $names} { error "model: unknown parameter $k" } }
    set out "# wurx model parameters, simulated on transistors by benches/model.tcl\n"
    foreach k $names {
        if {![dict exists $p $k]} { error "model: parameter $k is missing" }
        set v [dict get $p $k]
        if {$k eq "ramp_s"} {
            if {[llength $v] != 32} { error "model: ramp_s has [llength $v] heights, not 32" }
            set rh 0
            foreach row $v {
                if {[llength $row] != 41} { error "model: ramp_s at rh $rh has [llength $row] values, not 41" }
                append out "ramp_s = $rh [join [lmap x $row { num $k $x }]]\n"
                incr rh
            }
            continue
        }
        set n [dict get $counts $k]
        if {[llength $v] != $n} { error "model: $k has [llength $v] values, not $n" }
        append out "$k = [join [lmap x $v { num $k $x }]]\n"
    }
    return $out
}

proc num {k x} {
    if {![string is double -strict $x] || $x != $x || abs($x) > 1e300} { error "model: $k value $x is not a number" }
    return [format %.7g $x]
}

# ---- the harness ----

# The "name = number" lines of the harness's log, as a dict (a name printed twice keeps the last).
# Every expected name must be there with a number.
proc harness_read {text expected} {
    set out [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line - k v]} {
            if {$k in $expected && ![string is double -strict $v]} { error "model: the harness printed $k = $v" }
            if {[string is double -strict $v]} { dict set out $k $v }
        }
    }
    foreach k $expected {
        if {![dict exists $out $k]} { error "model: the harness printed no $k" }
    }
    return $out
}

# ---- decks ----

# A logic line driven through 1 kohm from a PWL source of 200 ps edges: level init (0/1) from 0,
# then levels at times (rising order; a repeated level adds no edge).
proc logic_src {name node init times levels vdd} {
    if {[llength $times] != [llength $levels]} { error "model: times and levels differ in length" }
    set pw [list 0 [expr {$init ? $vdd : 0}]]
    set prev $init
    foreach t $times l $levels {
        if {$l == $prev} continue
        lappend pw [format %.9g $t] [expr {$prev ? $vdd : 0}] [format %.9g [expr {$t + 200e-12}]] [expr {$l ? $vdd : 0}]
        set prev $l
    }
    return "v$name ${node}_s 0 pwl($pw)\nr$name ${node}_s $node 1k"
}

# The whole receiver with its logic pins bound to nodes (pins: dict of wurx_top's logic pins to
# nodes; the ftune pins on the trim lines from ftv, the others held low); codes from cval; a quiet
# 50 ohm source on the RF pin (vrf, the input of .noise and of the gain's AC) and a differential
# test current into the tank (iac, AC only).
proc rx_deck {h n root params pins lines control} {
    set order {rh4 rh3 rh2 rh1 rh0 ftune7 ftune6 ftune5 ftune4 ftune3 ftune2 ftune1 ftune0 q_off ramp_en
        kick pk_rst cmp_clk cal ph1 ph0 trim4 trim3 trim2 trim1 trim0}
    set held [dict create ftune7 f7 ftune6 f6 ftune5 f5 ftune4 f4 ftune3 f3 ftune2 f2 ftune1 f1 ftune0 f0]
    dict for {p -} $pins { if {$p ni $order} { error "model: wurx_top has no logic pin $p" } }
    set nodes [lmap p $order {
        expr {[dict exists $pins $p] ? [dict get $pins $p] : [dict exists $held $p] ? [dict get $held $p] : "lo"}
    }]
    return "* wurx receiver, model characterisation
[static_head $h $n $root $params]
vlo lo 0 0
vrf rfa 0 dc 0 ac 0
rrf rfa rf 50
xtop rf c5 c4 c3 c2 c1 c0 [join $nodes] cmp iref vdd 0 wurx_top
* next-stage load: the controller's input, est.
ccmp cmp 0 5f
iac xtop.tn xtop.tp dc 0 ac 1
$lines
$control
.end
"
}

# 1. G_net, resonance, C and the coils' current at every code; the detector's quiet levels.
# window: the sweep {fa fb} (the trim search's, so that each code's G is the one the search saw);
# empty, 160 MHz about the resonance at code 0.
proc gtable_control {vdd {window {}}} {
    set out ".control
save v(xtop.tp) v(xtop.tn) v(xtop.vref) v(xtop.vpk) l.xtop.xlt1.l1#branch l.xtop.xlt2.l1#branch
op
let vrq = v(xtop.vref)
let vpq = v(xtop.vpk)
echo quiet \$&vrq \$&vpq
"
    if {[llength $window] == 2} {
        append out "set fa = [lindex $window 0]\nset fb = [lindex $window 1]\n"
    } else {
        append out "ac lin 401 2.0g 3.0g
let zm = abs(v(xtop.tp) - v(xtop.tn))
meas ac fwide max_at zm
let fa = fwide - 80e6
let fb = fwide + 80e6
set fa = \"\$&fa\"
set fb = \"\$&fb\"
destroy all
"
    }
    for {set c 0} {$c < 64} {incr c} {
        foreach k {5 4 3 2 1 0} { append out "alter vc$k dc = [expr {($c >> $k) & 1 ? $vdd : 0}]\n" }
        append out "op
let ic = l.xtop.xlt1.l1#branch + l.xtop.xlt2.l1#branch
set ic = \"\$&ic\"
ac lin 161 \$fa \$fb
let y = 1/(v(xtop.tp) - v(xtop.tn))
let gse = 2*real(y)
let bse = 2*imag(y)
meas ac f_$c when bse=0 cross=1
meas ac g_$c find gse at=f_$c
let fm = f_$c - 2e6
let fp = f_$c + 2e6
meas ac bm_$c find bse at=fm
meas ac bp_$c find bse at=fp
echo gtab $c \$&f_$c \$&g_$c \$&bm_$c \$&bp_$c \$ic
destroy all
"
    }
    return "$out.endc"
}

# 2. At the park: .noise at f0 first, with nothing saved (a save list leaves .noise no data; its
# first plot, noise1, holds the spectrum); then the RF pin's drive and the tank's differential
# impedance at f0; then one step on kick at tk.
proc park_control {f0 tk tmax} {
    set fa [expr {$f0 - 1e6}]; set fb [expr {$f0 + 1e6}]
    return ".control
alter @iac\[acmag\] = 0
alter @vrf\[acmag\] = 1
noise v(xtop.tp,xtop.tn) vrf lin 3 $fa $fb
setplot noise1
let en = inoise_spectrum\[1\]
echo innoise \$&en
ac lin 1 $f0 $f0
let vd = v(xtop.tp) - v(xtop.tn)
let vr = real(vd)
let vi = imag(vd)
echo vdrf \$&vr \$&vi
alter @iac\[acmag\] = 1
alter @vrf\[acmag\] = 0
ac lin 1 $f0 $f0
let zd = v(xtop.tp) - v(xtop.tn)
let zr = real(zd)
let zi = imag(zd)
echo zdiff \$&zr \$&zi
[kick_env_control $tk $tmax].endc"
}

# The envelope a node after a step on kick at tk: rms x sqrt 2 of (tp - tn)/2 less its DC before
# the kick, over 5 ns windows from tk + 10 ns to tk + 110 ns, each printed at its middle ("kenv T A").
proc kick_env_control {tk tmax} {
    set out "save v(xtop.tp) v(xtop.tn)
tran 20p [expr {$tk + 112e-9}] 0 $tmax
let vh = (v(xtop.tp) - v(xtop.tn))/2
meas tran vdc avg vh from=1n to=[expr {$tk - 0.5e-9}]
let va = vh - vdc
"
    for {set i 0} {$i < 20} {incr i} {
        set t0 [expr {$tk + 10e-9 + $i * 5e-9}]
        append out "meas tran ke_$i rms va from=$t0 to=[expr {$t0 + 5e-9}]\nlet ka_$i = ke_$i*sqrt(2)\necho kenv [expr {$t0 + 2.5e-9}] \$&ka_$i\n"
    }
    return $out
}

# 3. A1: one step on kick, the amplitude a node ((max - min)/4 of tp - tn) over the last 20 ns and
# over 20 ns one growth time earlier.
proc a1_control {tend tau tmax} {
    set p1 [expr {$tend - $tau}]
    return ".control
save v(xtop.tp) v(xtop.tn)
tran 20p $tend 0 $tmax
let vd = v(xtop.tp) - v(xtop.tn)
meas tran aml max vd from=[expr {$tend - 20e-9}] to=$tend
meas tran anl min vd from=[expr {$tend - 20e-9}] to=$tend
meas tran amp max vd from=[expr {$p1 - 20e-9}] to=$p1
meas tran anp min vd from=[expr {$p1 - 20e-9}] to=$p1
echo a1amp \$&aml \$&anl \$&amp \$&anp
.endc"
}

# 4. The ramp at each height: the coils' current 10 ns before ramp_en's edge (tr, its 50% point)
# and at tr + 0, 10, ..., 400 ns.
# Gear's rule: at a 1 ns step the trapezoidal rule left the tank's common mode, struck by ramp_en's
# edge, ringing undamped in the coils' current (+-7 uA, aliased); Gear damps what the step does not
# resolve, and matched a 50 ps trapezoidal run within 0.1 uA.
proc ramp_control {vdd tr} {
    set out ".control
save l.xtop.xlt1.l1#branch l.xtop.xlt2.l1#branch
option method=gear
"
    for {set rh 0} {$rh < 32} {incr rh} {
        foreach k {4 3 2 1 0} { append out "alter vh$k dc = [expr {($rh >> $k) & 1 ? $vdd : 0}]\n" }
        append out "tran 1n [expr {$tr + 401e-9}] 0 1n
let it = l.xtop.xlt1.l1#branch + l.xtop.xlt2.l1#branch
meas tran r${rh}_p find it at=[expr {$tr - 10e-9}]
"
        set e "echo rampi $rh \$&r${rh}_p"
        for {set k 0} {$k <= 40} {incr k} {
            append out "meas tran r${rh}_$k find it at=[expr {$tr + $k * 10e-9}]\n"
            append e " \$&r${rh}_$k"
        }
        append out "$e\ndestroy all\n"
    }
    return "$out.endc"
}

# 5. The detector at held amplitudes (per node, at f0, 20 ns each): vpk - vref over 12..17 ns,
# the node amplitude ((max - min)/4 of tp - tn) there, and a strobe of cmp_clk from 17.5 ns, read at
# 19.8 ns.
set trip_levels {0 0.020 0.026 0.030 0.034 0.038 0.042 0.046 0.050 0.056 0.064 0.080}
proc trip_parts {f0 levels vdd} {
    set pw "0 0"; set ctl ""; set ct {}; set cl {}
    set L 20e-9
    set i 0
    foreach a $levels {
        set ts [expr {$i * $L}]
        if {$i > 0} { append pw " $ts [lindex $levels [expr {$i - 1}]] [expr {$ts + 0.2e-9}] $a" }
        append ctl "meas tran dv_$i avg dv from=[expr {$ts + 12e-9}] to=[expr {$ts + 17e-9}]
meas tran mx_$i max vd from=[expr {$ts + 12e-9}] to=[expr {$ts + 17e-9}]
meas tran mn_$i min vd from=[expr {$ts + 12e-9}] to=[expr {$ts + 17e-9}]
meas tran o_$i find v(cmp) at=[expr {$ts + 19.8e-9}]
echo level $a \$&dv_$i \$&mx_$i \$&mn_$i \$&o_$i
"
        lappend ct [expr {$ts + 17.5e-9}] [expr {$ts + 19.2e-9}]
        lappend cl 1 0
        incr i
    }
    set tend [expr {$i * $L}]
    set lines "venv env 0 pwl($pw)
* tp and tn driven in antiphase about their own DC level (through 1 nF) and 2 ohm
bsp sp 0 v = v(env)*sin(2*3.14159265*$f0*time)
bsn sn 0 v = -v(env)*sin(2*3.14159265*$f0*time)
csp sp spc 1n
csn sn snc 1n
rsp spc xtop.tp 2
rsn snc xtop.tn 2
[logic_src clk cc 0 $ct $cl $vdd]"
    set control ".control
save v(xtop.tp) v(xtop.tn) v(xtop.vpk) v(xtop.vref) v(cmp)
tran 20p $tend 0 20p
let dv = v(xtop.vpk) - v(xtop.vref)
let vd = v(xtop.tp) - v(xtop.tn)
$ctl.endc"
    return [list $lines $control]
}

# The bit path's comparator alone (wurx_comp, cal low), inputs from DC sources about vref's quiet
# level vq, sampler inputs at VDD: one strobe a run, the trip (inp - inn) by bisection over +-20 mV.
proc comp_deck {h n vq vdd} {
    return "* wurx_comp alone: the bit path's trip at its input (cal low, DC inputs)
.include $h
.include $n
vdd vdd 0 {vdd}
vlo lo 0 0
vinn inn 0 dc $vq
vinp inp 0 dc $vq
vclks clks 0 pwl(0 0 2n 0 2.2n {vdd} 5n {vdd} 5.2n 0)
rclk clks clk 1k
xc inp inn clk out vdd vdd lo lo lo lo lo lo lo lo vdd 0 wurx_comp
* next-stage load: the controller's input, est.
cout out 0 5f
.control
let b_lo = -0.02
let b_hi = 0.02
let b_mid = 0
let b_vp = 0
let b_it = 0
let b_vth = [expr {$vdd / 2}]
while b_it < 14
  let b_mid = 0.5*(b_lo + b_hi)
  let b_vp = $vq + b_mid
  alter vinp dc = \$&b_vp
  tran 10p 6n 0 20p
  meas tran m_o find v(out) at=4.8n
  if m_o > b_vth
    let b_hi = b_mid
  else
    let b_lo = b_mid
  end
  destroy all
  let b_it = b_it + 1
end
let b_tr = 0.5*(b_lo + b_hi)
echo cmptrip \$&b_tr
.endc
.end
"
}

# 6. The sampler alone on its stand-in tank (benches/sampler.sp's circuit): coils from supply ends
# cp, cn (VDD +- a DC difference), a MIM a node, a tone as antiphase currents into the nodes.
proc samp_head {h n root trim vdd extra} {
    set lines ""
    foreach k {4 3 2 1 0} {
        if {$trim eq "scan"} continue
        append lines "vt$k t${k}_s 0 dc [expr {($trim >> $k) & 1 ? $vdd : 0}]\nrt$k t${k}_s trim$k 1k\n"
    }
    return "* wurx_comp alone: the sampler (cal high) on a stand-in tank
.include $h
.include $n
.include $root/spice/wurx_coil.spice
.param IA=0 TH=0 F=2.44e9
vdd vdd 0 {vdd}
vcp cp 0 dc $vdd
vcn cn 0 dc $vdd
xl1 cp tp wurx_coil L=2n Q=10
xl2 cn tn wurx_coil L=2n Q=10
xct1 tp 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
xct2 tn 0 sky130_fd_pr__cap_mim_m3_1 W=32 L=32 MF=1 m=1
bip 0 tp i = {IA}*sin(2*3.14159265*{F}*time + {TH})
bin 0 tn i = -{IA}*sin(2*3.14159265*{F}*time + {TH})
vcals cal_s 0 dc $vdd
rcal cal_s cal 1k
* the bit path's inputs, quiet (vpk and vref as the detector idles)
vinp inp 0 1.0
vinn inn 0 1.0
$lines$extra
xc inp inn clk out tp tn cal ph1 ph0 trim4 trim3 trim2 trim1 trim0 vdd 0 wurx_comp
* next-stage load: the controller's input, est.
cout out 0 5f
"
}

# The flip code: 32 strobes 10 ns apart (clk high 5 ns from 3 ns), trim = strobe index, changing
# halfway between strobes; out read just before the next strobe. Prints "flip K OUT".
proc samp_scan_deck {h n root vdd} {
    set lines ""
    # code s from the middle of the clock's low phase before strobe s
    set times {}
    for {set s 1} {$s < 32} {incr s} { lappend times [expr {3e-9 + ($s - 1) * 10e-9 + 7.5e-9}] }
    foreach k {4 3 2 1 0} {
        set lv {}
        for {set s 1} {$s < 32} {incr s} { lappend lv [expr {($s >> $k) & 1}] }
        append lines "[logic_src t$k trim$k 0 $times $lv $vdd]\n"
    }
    set ct {}; set cl {}
    for {set s 0} {$s < 32} {incr s} { lappend ct [expr {3e-9 + $s * 10e-9}] [expr {8e-9 + $s * 10e-9}]; lappend cl 1 0 }
    append lines "[logic_src clk clk 0 $ct $cl $vdd]\nvph1 ph1 0 0\nvph0 ph0 0 0\n"
    set ctl ".control
tran 5p 323n 0 20p
"
    for {set s 0} {$s < 32} {incr s} {
        append ctl "meas tran fo_$s find v(out) at=[expr {3e-9 + $s * 10e-9 + 9.5e-9}]\necho flip $s \$&fo_$s\n"
    }
    return "[samp_head $h $n $root scan $vdd $lines]$ctl.endc\n.end\n"
}

# Thresholds at trim c0 + K (then c0 - 1 - K, by alter): bisection over +-60 mV of DC difference at
# the coils' supply ends, one strobe (ph 0) a run. Then the tone at trim c0 + K: no tone, and 100 uA
# at phases 0 and 90 degrees, four strobes 24 RF periods apart through ph 0..3: the held difference
# as the comparator fires, the tap delays (untoned run) and the amplitude a node.
proc samp_deck {h n root c0 vdd} {
    global K
    set cp [expr {$c0 + $K}]; set cm [expr {$c0 - 1 - $K}]
    set ts [expr {24 / 2.44e9}]
    set t0 6e-9
    # clk high 4 ns a strobe; ph for strobe s from the middle of the clock's low phase before it
    set ct {}; set cl {}; set pt {}; set p1 {}; set p0 {}
    for {set s 0} {$s < 4} {incr s} {
        lappend ct [expr {$t0 + $s * $ts}] [expr {$t0 + $s * $ts + 4e-9}]; lappend cl 1 0
        if {$s > 0} {
            lappend pt [expr {$t0 + ($s - 1) * $ts + 4e-9 + ($ts - 4e-9) / 2}]; lappend p1 [expr {$s >> 1}]; lappend p0 [expr {$s & 1}]
        }
    }
    set lines "[logic_src clk clk 0 $ct $cl $vdd]\n[logic_src p1 ph1 0 $pt $p1 $vdd]\n[logic_src p0 ph0 0 $pt $p0 $vdd]\n"
    set vth [expr {$vdd / 2}]
    set ctl ".control
let b_lo = 0
let b_hi = 0
let b_mid = 0
let b_vp = 0
let b_vm = 0
let b_it = 0
let b_vth = $vth
"
    foreach j {p m} code [list $cp $cm] {
        foreach k {4 3 2 1 0} { append ctl "alter vt$k dc = [expr {($code >> $k) & 1 ? $vdd : 0}]\n" }
        append ctl "let b_lo = -0.06
let b_hi = 0.06
let b_it = 0
while b_it < 12
  let b_mid = 0.5*(b_lo + b_hi)
  let b_vp = $vdd + b_mid/2
  let b_vm = $vdd - b_mid/2
  alter vcp dc = \$&b_vp
  alter vcn dc = \$&b_vm
  tran 5p 12n 0 20p
  meas tran m_b find v(out) at=11.5n
  if m_b > b_vth
    let b_hi = b_mid
  else
    let b_lo = b_mid
  end
  destroy all
  let b_it = b_it + 1
end
let th_$j = 0.5*(b_lo + b_hi)
echo sthr$j \$&th_$j
"
    }
    set tend [expr {$t0 + 3 * $ts + 7e-9}]
    foreach q {0 1 2} ia {0 100e-6 100e-6} th {0 0 1.5707963} {
        append ctl "alterparam IA = $ia
alterparam TH = $th
reset
tran 5p $tend 0 10p
let hd = v(xc.hp) - v(xc.hn)
"
        for {set s 0} {$s < 4} {incr s} {
            set r [expr {$s + 1}]
            append ctl "meas tran tf_${q}_$s when v(xc.fs)=$vth rise=$r
let tb = tf_${q}_$s - 10p
meas tran hv_${q}_$s find hd at=tb
echo hold $q $s \$&hv_${q}_$s
"
            if {$q == 0} {
                append ctl "meas tran tc_$s when v(clk)=$vth rise=$r
meas tran th_$s when v(xc.hs)=$vth rise=$r
echo tap $s \$&tc_$s \$&th_$s
"
            }
        }
        if {$q == 1} {
            set w0 [expr {$t0 + 2 * $ts + 6.5e-9}]; set w1 [expr {$t0 + 3 * $ts - 0.3e-9}]
            append ctl "meas tran a_hi max v(tp) from=$w0 to=$w1
meas tran a_lo min v(tp) from=$w0 to=$w1
echo amp0 \$&a_hi \$&a_lo
"
        }
        append ctl "destroy all\n"
    }
    return "[samp_head $h $n $root $cp $vdd $lines]$ctl.endc\n.end\n"
}

# ---- main ----

proc main {args} {
    global env tmax K names harness_figures trip_levels char_cpu tune_code f_target
    need_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
    set dir $env(SIGNOFF_DIR); set root [pwd]; set vdd $env(SIGNOFF_VDD)
    set plus {}
    foreach a $args {
        # `ber`: the BER curve's points into the run's folder (ber.txt), for the datasheet
        if {$a eq "ber"} { lappend plus +ber_out=[file join $dir ber.txt]; continue }
        if {![regexp {^\+[A-Za-z_]+=\S+$} $a]} { error "model: unknown argument $a" }
        lappend plus $a
    }
    set h $env(SIGNOFF_HEADER); set n $env(SIGNOFF_NETLIST)
    set vhalf [expr {$vdd / 2.0}]
    set tk 5.1e-9

    # 0 and 1: the frequency trim, then the AC table at it, beside 6: the sampler (scan, then
    # thresholds and tone)
    set hu [run_start $dir model_tune [rx_deck $h $n $root "cval=0" {} "" [tune_control "v(xtop.tp) - v(xtop.tn)" $vdd $tune_code 0]]]
    if {[catch {
        set outs [lmap l [tagged [run_deck $dir model_samp_scan [samp_scan_deck $h $n $root $vdd]] flip 2] { lindex $l 1 }]
        if {[llength $outs] != 32} { error "model: want 32 flip lines, found [llength $outs]" }
        set c0 [flip_code $outs $vhalf]
        if {$c0 < $K + 1 || $c0 + $K > 31} { error "model: flip code $c0 leaves trim c0 - [expr {$K + 1}] or c0 + $K out of range" }
    } err]} { fail_after $hu $err }
    set tu [tune_read [run_finish $hu]]
    set ft [dict get $tu ft]
    set ha [run_start $dir model_gtable [rx_deck $h $n $root "cval=0 ftv=$ft" {} "" [gtable_control $vdd [dict get $tu window]]]]
    if {[catch {
        set stext [run_deck $dir model_samp [samp_deck $h $n $root $c0 $vdd]]
    } err]} { fail_after $ha $err }
    set gtext [run_finish $ha]
    set gt [parse_gtable $gtext]
    lassign [tagged1 $gtext quiet 2] vrefq vpkq
    set thr [lowest_below $gt 0.0]
    if {$thr == 0 || $thr == 64} { error "model: threshold code $thr leaves no park in the DAC's range" }
    set park [expr {$thr - 1}]
    lassign [dict get $gt $park] f0 gpark cf
    set lsb [lsb_at $gt $thr]
    set slope [ramp_slope $gt $thr]

    # the sampler's figures
    set thp [inside [lindex [tagged1 $stext sthrp 1] 0] 0.06 "the sampler's threshold at c0 + $K"]
    set thm [inside [lindex [tagged1 $stext sthrm 1] 0] 0.06 "the sampler's threshold at c0 - [expr {$K + 1}]"]
    set hold [dict create]
    foreach l [tagged $stext hold 3] { dict set hold [lindex $l 0],[lindex $l 1] [lindex $l 2] }
    set taps {}
    set taplines [tagged $stext tap 3]
    if {[llength $taplines] != 4} { error "model: want 4 tap lines, found [llength $taplines]" }
    foreach l $taplines {
        set d [expr {[lindex $l 2] - [lindex $l 1]}]
        if {$d <= 0} { error "model: tap [lindex $l 0] samples before its strobe" }
        lappend taps $d
    }
    set h0 {}; set h1 {}
    for {set s 0} {$s < 4} {incr s} {
        foreach q {0 1 2} { if {![dict exists $hold $q,$s]} { error "model: no held difference $q,$s" } }
        lappend h0 [expr {[dict get $hold 1,$s] - [dict get $hold 0,$s]}]
        lappend h1 [expr {[dict get $hold 2,$s] - [dict get $hold 0,$s]}]
    }
    lassign [tagged1 $stext amp0 2] ahi alo
    set sgain [track_gain $h0 $h1 [expr {($ahi - $alo) / 2}]]
    if {$thp <= 0 || $thm >= 0} { error "model: sampler thresholds out of sign ($thp, $thm)" }

    # 2 and 3 (park, then A1) beside 4 (the ramp)
    set tr 30e-9
    set ramp_lines "vh4 h4 0 dc 0\nvh3 h3 0 dc 0\nvh2 h2 0 dc 0\nvh1 h1 0 dc 0\nvh0 h0 0 dc 0
[logic_src re re 0 [list [expr {$tr - 0.1e-9}]] {1} $vdd]
* bench capacitor across the tank: holds its differential mode still (no DC, no common-mode current)
cdm xtop.tp xtop.tn 1u"
    set rpins [dict create rh4 h4 rh3 h3 rh2 h2 rh1 h1 rh0 h0 ramp_en re]
    set hr [run_start $dir model_ramp [rx_deck $h $n $root "cval=$park ftv=$ft" $rpins $ramp_lines [ramp_control $vdd $tr]]]
    if {[catch {
        set kick [logic_src ki ki 0 [list [expr {$tk - 0.1e-9}]] {1} $vdd]
        set ptext [run_deck $dir model_park [rx_deck $h $n $root "cval=$park ftv=$ft" {kick ki} $kick [park_control $f0 $tk $tmax]]]
        set zd [tagged1 $ptext zdiff 2]
        set gm [gm_eff [tagged1 $ptext vdrf 2] $zd]
        set en [lindex [tagged1 $ptext innoise 1] 0]
        if {$en <= 0} { error "model: input-referred noise $en is not positive" }
        set kenv [tagged $ptext kenv 2]
        if {[llength $kenv] != 20} { error "model: want 20 envelope windows, found [llength $kenv]" }
        lassign [fit_envelope $kenv $tk] rate kick_v
        lassign [a1_code $gt $thr $lsb $cf 100e-9] ca tau
        set tend [expr {$tk + 9 * $tau}]
        set atext [run_deck $dir model_a1 [rx_deck $h $n $root "cval=$ca ftv=$ft" {kick ki} "$kick\n[tran_options]" [a1_control $tend $tau $tmax]]]
        lassign [tagged1 $atext a1amp 4] mxl mnl mxp mnp
        set dga [expr {-[gval $gt $ca] / $lsb}]
        set a1 [a1_from [expr {($mxl - $mnl) / 4}] [expr {($mxp - $mnp) / 4}] $dga]
    } err]} { fail_after $hr $err }
    set ramp [ramp_table [run_finish $hr] $slope]

    # 5: the detector at held amplitudes beside the comparator's DC trip
    lassign [trip_parts $f0 $trip_levels $vdd] tlines tctl
    set ht [run_start $dir model_trip [rx_deck $h $n $root "cval=0 ftv=$ft" {cmp_clk cc} "$tlines\n[tran_options]" $tctl]]
    if {[catch {
        set ctrip [inside [lindex [tagged1 [run_deck $dir model_comp [comp_deck $h $n $vrefq $vdd]] cmptrip 1] 0] 0.02 "the comparator's trip"]
    } err]} { fail_after $ht $err }
    set tl [tagged [run_finish $ht] level 5]
    if {[llength $tl] != [llength $trip_levels]} { error "model: want [llength $trip_levels] level lines, found [llength $tl]" }
    set amps [lmap l $tl { expr {([lindex $l 2] - [lindex $l 3]) / 4} }]
    set dvs [lmap l $tl { lindex $l 1 }]
    set trip [first_rise $amps $dvs $ctrip]
    lassign [strobe_bracket $amps [lmap l $tl { lindex $l 4 }] $vhalf] s0 s1

    # the parameters
    set p [dict create f0_hz $f0 ftune $ft f_step_hz [dict get $tu fstep] c_f $cf gm_eff_s $gm en_v $en a1_v $a1 kick_v $kick_v park_code $park \
        trip_v $trip samp_c0 $c0 samp_thr_p_v $thp samp_thr_m_v $thm samp_gain $sgain tap_s $taps]
    dict set p g_code_s [lmap c [lsort -integer [dict keys $gt]] { gval $gt $c }]
    dict set p ramp_s [lmap rh [lsort -integer [dict keys $ramp]] { dict get $ramp $rh }]
    set file [file join $dir model_params.txt]
    set f [open $file w]; puts -nonewline $f [params_text $p]; close $f

    puts "ftune = $ft"
    puts "f0_ghz = [format %.4f [expr {$f0 / 1e9}]]"
    puts "f0_err_mhz = [format %.3f [expr {abs($f0 - $f_target) / 1e6}]]"
    puts "f_step_mhz = [format %.3f [expr {[dict get $tu fstep] / 1e6}]]"
    puts "c_pf = [format %.4f [expr {$cf * 1e12}]]"
    puts "gm_eff_ms = [format %.3f [expr {$gm * 1e3}]]"
    puts "noise_nv = [format %.3f [expr {$en * 1e9}]]"
    puts "a1_mv = [format %.2f [expr {$a1 * 1e3}]]"
    puts "kick_mv = [format %.4f [expr {$kick_v * 1e3}]]"
    puts "trip_mv = [format %.2f [expr {$trip * 1e3}]]"
    puts "d_mv = [format %.3f [expr {$thp / 2 / $sgain * 1e3}]]"
    puts "lsb_us = [format %.2f [expr {$lsb * 1e6}]]"
    puts "g_park_us = [format %.2f [expr {$gpark * 1e6}]]"
    puts "ramp_top_us = [format %.2f [expr {[lindex [dict get $ramp 31] 30] * 1e6}]]"
    puts "char_thr_code = $thr"
    puts "tank_decay_ac_per_us = [format %.3f [expr {$gpark / (2 * $cf) / 1e6}]]"
    puts "tank_decay_tran_per_us = [format %.3f [expr {-$rate / 1e6}]]"
    puts "a1_code = $ca"
    puts "a1_dg_lsb = [format %.3f $dga]"
    puts "trip_in_mv = [format %.3f [expr {$ctrip * 1e3}]]"
    puts "trip_strobe_0_mv = [format %.1f [expr {$s0 * 1e3}]]"
    puts "trip_strobe_1_mv = [format %.1f [expr {$s1 * 1e3}]]"
    puts "samp_gain = [format %.4f $sgain]"
    puts "char_cpu_s = [format %.1f $char_cpu]"

    # the model's run harness, on this file
    foreach src {rtl/wurx_ctrl.sv model/wurx_model.sv benches/model_run.sv} {
        if {![file exists [file join $root $src]]} { error "model: $src is missing: the model cannot run" }
    }
    set vvp [file join $dir model_run.vvp]
    set clog [file join $dir model_compile.log]
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -o $vvp [file join $root rtl wurx_ctrl.sv] \
            [file join $root model wurx_model.sv] [file join $root benches model_run.sv] >& $clog} err]} {
        error "model: the harness did not compile: $err (see $clog)"
    }
    set rlog [file join $dir model_run.log]
    set elog [file join $dir model_run.err]
    if {[catch {exec vvp -n $vvp +params=$file {*}$plus > $rlog 2> $elog} err]} {
        error "model: the harness failed: $err (see $rlog)"
    }
    set f [open $rlog]; set rtext [read $f]; close $f
    set figs [harness_read $rtext $harness_figures]
    dict for {k v} $figs { puts "$k = $v" }
    if {[dict get $figs adm_thr_code] != $thr} {
        error "model: the harness read threshold [dict get $figs adm_thr_code], the transistors' is $thr"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main {*}$argv} err]} { puts stderr $err; exit 1 }
}
