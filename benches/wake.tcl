#!/usr/bin/env tclsh
# wake: the whole receiver, the controller acting, wakes from a stored calibration and receives 1011
# at -65 dBm and 1 Mb/s.
#
# One corner per call (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD).
# Every ngspice start holds the same receiver netlist. What the controller loads (code, trim, ramp
# height, ftune) comes from this bench's own runs at this corner, steps 1, 4 and 5:
#  1. AC with the receiver held static (rx_lib.tcl: tune, as in the park bench): the frequency trim
#     ftune and the tank's conductance by code at it; the park P is one code below the lowest code
#     with G < 0, and ftune the trim code whose resonance at P lies nearest 2.44 GHz. Every later
#     step runs at that ftune.
#  1b. A figure, with no step depending on it: the threshold over a trial's strobe period
#     (strobe_park). A trial strobes the sampler at 5 MHz, half of each period with cmp_clk high;
#     with cal high the sampler's track-and-hold opens while cmp_clk is high and its load twin
#     (wurx_comp: MXP/MXN, switched in antiphase) closes, so the tank should see one load in both
#     states. AC at the three codes below the threshold and at it, in both states: the lowest code
#     whose mean G is negative is printed as thr_strobed_code, which should equal thr_code.
#  2. .noise at P: the input-referred noise density at the resonance, as an EMF at the RF pin
#     (the 50 ohm source's own noise included).
#  3. A 250 ns transient at P with the same time-step limit (37 ps, 11 points an RF period; one that
#     divides a clock period lands on its edges and stops ngspice): the ringing after a five-cycle
#     burst gives the resonance as the transient sees it. The trapezoidal rule at 37 ps puts an LC
#     resonance about 2.5% low, far more than the parked tank's bandwidth, so the tone and the
#     noise go where the transient's tank rings; f0_tran_ghz is printed beside f0_ghz.
#  4. The trim: wurx_ctrl co-simulated from reset (load low), the RF pin quiet, stopped at the first
#     kick: the trim search (tank quenched) has then set trim to the flip code c0 plus K (K = 5).
#  5. The ramp height: received '0' bits at P with the input noise of step 2 and the logic lines
#     driven by bench sources as the controller drives them (rx_lib.tcl: bits_deck), one ngspice
#     start each, a binary search over rh[4:1] for the highest height whose quiet bit reads 0,
#     less the controller's back-off (RH_BACKOFF codes, read from rtl/wurx_ctrl.sv); its four
#     decisions taken in two rounds of three starts side by side (the two heights that the next
#     step may try are run beside the one it tries: ramp_run). The controller's own search judges
#     up to eleven bits (three quiet bits a height); this shorter one, a bit a height, stands in
#     for it here (the receiver from reset, `make sim`, runs the real one).
#  6. wurx_top on transistors with wurx_ctrl co-simulated (rx_lib.tcl: cosim_deck), load high with
#     code P + 1, trim c0, the ramp height of step 5 and ftune: a stored calibration one code stale. The
#     retest of P + 1 must trip within a search trial's 8 strobes (trip_one_up = 1) and step to P,
#     whose retest must stay quiet (trip_at_park = 0; a trip there steps down again, up to three
#     codes below the loaded one, before the controller falls back to the whole calibration); then
#     cal_done, and the RF pin gets 1011 at -65 dBm (356 uV EMF peak), OOK at the transient's
#     resonance, from the first bit edge after cal_done (the bench's pattern generator: XSPICE
#     flip-flops, a shift register of cal_done clocked by QCLK). The input-referred noise of step 2
#     is on the RF pin throughout, the retests included. The run stops 150 ns after the pattern's
#     end. With the argument `reset` the controller calibrates from reset instead (load low: trim,
#     threshold search, retest, ramp-height search), and steps 4 and 5 are skipped; ftune_in is
#     step 1's code on both paths (the controller takes it at reset release, load high or low).
#     Step 4 runs beside step 5's rounds (up to four ngspice starts, one thread each).
# Arguments for the recorded runs outside CI (Makefile): arf=V (the tone's EMF peak), iref=A (the
# bench's bias), dload=K (the stored code is P + K, -3 to 3, in place of P + 1: trip_one_up and
# trip_at_park are then not printed, held_code is), rst2=S (a second reset, 300 ns, from S: the run then goes on to the calibration
# after it, and the bits are read from the pattern after the last cal_done).
# The noise is an estimate from .noise: devices are silent in transient, so seeded trrandom sources
# at the RF pin carry all of it, as narrow-band noise about the tone.
# A bit is read from data 100 ns after the bit's end (valid high in slot 0 of the next bit).
# A calibration that does not end inside the run leaves no pattern to read: the bench then fails.
# Figures: bit_errors, rx_bits, power_mw (mean supply power over the four bits, controller logic not
# counted: it is RTL), park_code, thr_code, thr_strobed_code (step 1b), rh_code, trim_code, cal_err, cal_cycles (CLK5 cycles
# from reset release to cal_done; search_cycles from reset), trip_one_up, trip_at_park, retests (kicks
# of the load's retests), held_code (the code at the run's end), rh_kept, rh_loaded, ramp_trial_N (mV),
# ftune (step 1's), ftune_code (the controller's ftune lines at the pattern's start), f0_ghz (AC, at
# P with ftune), f0_err_mhz (|f0 - 2.44 GHz|), f_step_mhz (the larger gap to the neighbouring trim
# codes' resonances at P), f0_tran_ghz, noise_nv (nV/sqrt(Hz)), unknown_lines (controller lines left
# unknown for 1 ns or more), cal_done_edges.

source [file join [file dirname [info script]] rx_lib.tcl]
set wake_rtl [file normalize [file join [file dirname [info script]] .. rtl wurx_ctrl.sv]]

set pattern {1 0 1 1}
set trelease 0.45e-6
set arf 356e-6
set tn 10e-9
set tmax 37e-12
set K 5

# The bits from "bit K DATA VALID" lines (volts), against the pattern. A bit with valid low is an
# error; a missing or garbled line fails. Returns {errors bits}.
proc read_bits {text vdd pattern} {
    set errors 0; set bits ""
    for {set k 0} {$k < [llength $pattern]} {incr k} {
        set hits [regexp -all -inline -line "^\\s*bit\\s+$k\\s+(\\S+)\\s+(\\S+)\\s*$" $text]
        if {[llength $hits] != 3} { error "wake: want one line for bit $k, found [expr {[llength $hits] / 3}]" }
        lassign $hits - d v
        if {![string is double -strict $d] || ![string is double -strict $v]} { error "wake: unreadable bit $k" }
        set bit [expr {$d > $vdd / 2 ? 1 : 0}]
        append bits $bit
        if {$v < $vdd / 2 || $bit != [lindex $pattern $k]} { incr errors }
    }
    return [list $errors $bits]
}

# The ringing frequency from a "ring T1 T41" line: 40 cycles between the two rising crossings.
proc ring_frequency {text} {
    set hits [regexp -all -inline -line {^\s*ring\s+(\S+)\s+(\S+)\s*$} $text]
    if {[llength $hits] != 3} { error "wake: want one ring line, found [expr {[llength $hits] / 3}]" }
    lassign $hits - t1 t41
    if {![string is double -strict $t1] || ![string is double -strict $t41] || $t41 <= $t1} { error "wake: unreadable ringing ($t1 $t41)" }
    return [expr {40.0 / ($t41 - $t1)}]
}

# One "NAME VALUE" line of the log as a number; missing or garbled fails.
proc read_value {text name} {
    set hits [regexp -all -inline -line "^\\s*$name\\s+(\\S+)\\s*$" $text]
    if {[llength $hits] != 2 || ![string is double -strict [lindex $hits 1]]} { error "wake: no single value for $name" }
    return [lindex $hits 1]
}

# A logic vector from its lines' voltages, MSB first.
proc code_of {volts vdd} {
    set c 0
    foreach v $volts { set c [expr {2 * $c + ($v > $vdd / 2 ? 1 : 0)}] }
    return $c
}

# The resonance as the transient sees it, at the given code: zero crossings of v(tp,tn), less its DC, over 40 cycles
# of the ringing that follows a five-cycle burst. Prints "ring T1 T41".
proc ring_control {code ft f0 tmax} {
    set te [expr {100e-9 + 5.0 / $f0}]
    return "[tran_options]
.control
alterparam cval = $code
alterparam ftv = $ft
alterparam frf = $f0
alterparam arf = 1e-3
reset
save v(xtop.tp) v(xtop.tn)
tran 100p 250.1n 0 $tmax
let vd = v(xtop.tp) - v(xtop.tn)
meas tran vdc avg vd from=60n to=100n
let vz = vd - vdc
meas tran t1 when vz=0 rise=1 td=[expr {$te + 10e-9}]
meas tran t41 when vz=0 rise=41 td=[expr {$te + 10e-9}]
echo ring \$&t1 \$&t41
.endc"
}

# Step 1b: AC at trim code ft and the DAC codes codes (rx_lib.tcl: tune_ac, narrow, on a 1 MHz grid
# within 80 MHz of f0), with cal high (the sampler judges, as in a trial) and cmp_clk low (state 0;
# with cal low as well, the static benches' levels) and high (state 1); prints "gstrobe STATE CODE F
# G" with G (2 Re 1/Z a node) at the resonance F.
proc strobe_control {ft codes f0 vdd} {
    set out ".control\nalter vcl dc = $vdd\nset fa = [expr {$f0 - 80e6}]\nset fb = [expr {$f0 + 80e6}]\n"
    foreach st {0 1} {
        append out "alter vcs dc = [expr {$st ? $vdd : 0}]\n"
        foreach c $codes {
            append out "[tune_ac "v(xtop.tp) - v(xtop.tn)" $vdd $ft $c 0]echo gstrobe $st $c \$&fpk \$&gpk\n"
        }
    }
    return "$out.endc"
}

# The trial threshold from gstrobe lines: the lowest of codes whose mean conductance over the two
# strobe states is negative; returns {park thr}, park = thr - 1. Every code must have one line in
# each state; none negative, or the lowest code of codes already negative (the strobed threshold
# may lie further down), fails.
proc strobe_park {text codes} {
    set g [dict create]
    foreach l [rx_tagged $text gstrobe 4] {
        lassign $l st c f gv
        if {$st ni {0 1} || ![string is integer -strict $c] || $c ni $codes} { error "wake: unreadable strobe line: $l" }
        if {[dict exists $g $c $st]} { error "wake: code $c state $st twice" }
        dict set g $c $st $gv
    }
    set codes [lsort -integer $codes]
    foreach c $codes {
        if {![dict exists $g $c 0] || ![dict exists $g $c 1]} { error "wake: code $c lacks a strobe state" }
        if {([dict get $g $c 0] + [dict get $g $c 1]) / 2.0 < 0} {
            if {$c == [lindex $codes 0] && $c > 0} { error "wake: code $c, the lowest run, already regenerates over a strobe period" }
            return [list [expr {$c > 0 ? $c - 1 : 0}] $c]
        }
    }
    error "wake: no code of $codes regenerates over a strobe period"
}

# The pattern generator: cal_done shifted by QCLK; 1011 is s1.!s2 + s3.!s5. The run stops 150 ns
# after the fourth bit's end (s5 through a 300 ns edge), the last bit read: done is s5 and arm; arm
# is high from tarm (0, or after a second reset the first pattern's s5 has passed).
proc pattern_extra {tarm} {
    set arm [expr {$tarm > 0 ? "pwl(0 0 $tarm 0 [expr {$tarm + 1e-9}] {vdd})" : "{vdd}"}]
    return "ap1 cdd qclkd null null s1 n1 pdff
ap2 s1 qclkd null null s2 n2 pdff
ap3 s2 qclkd null null s3 n3 pdff
ap4 s3 qclkd null null s4 n4 pdff
ap5 s4 qclkd null null s5 n5 pdff
apa \[s1 n2\] g1 pand
apb \[s3 n5\] g2 pand
apo \[g1 g2\] gate por
varm armv 0 $arm
aarm \[armv\] \[arm\] adcb
apn \[s5 arm\] dn pand
apd \[dn\] \[donea\] gstop
.model pdff d_dff(clk_delay=1n)
.model pand d_and
.model por d_or
.model gstop dac_bridge(out_low=0 out_high=1 t_rise=300n t_fall=1n)"
}

# The trim run's extra lines: the RF gate held low; done at the first kick, or at cal_done (a trim
# search with no usable flip raises cal_err and cal_done without a kick), through a 5 ns edge so
# that the run stops 2.5 ns later, the trim lines settled.
set trim_extra {vone one 0 {vdd}
vzero zero 0 0
alog [one zero] [oned gate] adcb
adn [kid cdd] done por
adb [done] [donea] gslow
.model por d_or
.model gslow dac_bridge(out_low=0 out_high=1 t_rise=5n t_fall=5n)}

# The control lines that end a run: its last time point (tend), and the vectors in names on the
# tran step's grid, written to file as a table (read_table).
proc table_lines {file names} {
    return "let tend = time\[length(time) - 1\]
echo tend \$&tend
linearize $names
set wr_singlescale
set wr_vecnames
wrdata $file $names"
}

proc trim_control {dir tstop tmax} {
    set lines {v(ki) v(cal) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(t4) v(t3) v(t2) v(t1) v(t0) v(ce)}
    return ".control
save $lines v(donea)
stop when v(donea) > 0.5
tran 1n $tstop 0 $tmax
[table_lines [file join $dir trim.txt] $lines]
.endc"
}

# Step 4: the flip code c0 of the sampler's trim, from the controller's trim search on transistors.
# trim_start starts the run (it needs nothing from step 5, so the two run side by side); trim_finish
# waits for it and returns {c0 err}: err 1 when the search raised cal_err (no usable flip).
proc trim_start {dir h n root ftune} {
    global trelease tmax trim_extra
    set sub [file join $dir trim]; file mkdir $sub
    set opts [dict create trel $trelease load 0 code 0 f0 2.44e9 sigma 0 arf 0 ftune_in $ftune]
    return [run_ngspice_start $sub trim [cosim_deck $h $n $root $opts $trim_extra [trim_control $sub [expr {$trelease + 3e-6}] $tmax]]]
}

proc trim_finish {handle dir vdd} {
    global K
    set sub [file join $dir trim]
    set text [run_ngspice_finish $handle]
    set tab [table_until [read_table [file join $sub trim.txt]] [read_value $text tend]]
    set t [dict get $tab time]
    set kicks [rising_edges $t [dict get $tab v(ki)] [expr {$vdd / 2}]]
    set err [expr {[lindex [dict get $tab v(ce)] end] > $vdd / 2 ? 1 : 0}]
    if {$err} { return [list -1 1] }
    if {[llength $kicks] == 0} { error "wake: the trim run ended with neither a kick nor cal_err" }
    # at the first kick the controller has set trim to c0 + K (the + level of the first trial)
    set tk [code_at $tab {v(t4) v(t3) v(t2) v(t1) v(t0)} [expr {[lindex $kicks 0] + 2e-9}] [expr {$vdd / 2}]]
    return [list [expr {$tk - $K}] 0]
}

# Step 5: the ramp height, a binary search over rh[4:1] on received '0' bits (bits_deck), each one
# ngspice start: a height is kept when the strobe reads 0. The search runs two steps a round: for
# kept K and steps b1 = 2 b2 the binary search tries K + b1, then K + b1 + b2 if that was kept, else
# K + b2; a round runs all three side by side (one thread each) and ramp_step takes the same
# decisions from them. Two rounds of three starts in place of four starts one after another: the
# same noise (trrandom's fixed seed) reaches each height in either order, so the kept height is the
# binary search's. Returns {kept loaded}; loaded = kept less the controller's back-off (at least 0).
proc ramp_control {code ft rh tmax} {
    return ".control
alterparam cval = $code
alterparam ftv = $ft
alterparam rhv = $rh
reset
save v(cmp) v(xtop.tp) v(xtop.tn)
tran 100p 1.0u 0 $tmax
meas tran dec find v(cmp) at=990n
let vd = abs(v(xtop.tp) - v(xtop.tn))/2
meas tran amp max vd from=880n to=900n
echo rampbit $rh \$&dec \$&amp
.endc"
}

# A ramp trial's outcome from its "rampbit RH DEC AMP" line: {quiet amp}, quiet 1 when the strobe
# read 0 (DEC below vdd / 2). A missing, repeated or garbled line fails.
proc ramp_bit {text rh vdd} {
    set hits [regexp -all -inline -line "^\\s*rampbit\\s+$rh\\s+(\\S+)\\s+(\\S+)\\s*$" $text]
    if {[llength $hits] != 3 || ![string is double -strict [lindex $hits 1]] || ![string is double -strict [lindex $hits 2]]} {
        error "wake: no decision at ramp height $rh"
    }
    return [list [expr {[lindex $hits 1] < $vdd / 2 ? 1 : 0}] [lindex $hits 2]]
}

# Two steps of the binary search from kept, with steps b1 then b2: quiet is a dict height -> 1 (the
# strobe read 0) or 0. A height that the path needs and that was not run fails.
proc ramp_step {kept b1 b2 quiet} {
    foreach b [list $b1 $b2] {
        set try [expr {$kept + $b}]
        if {![dict exists $quiet $try]} { error "wake: ramp height $try was not run" }
        if {[dict get $quiet $try]} { set kept $try }
    }
    return $kept
}

proc ramp_run {dir h n root code ftune f0 sigma vdd} {
    global tmax
    set kept 0
    foreach {b1 b2} {16 8 4 2} {
        set tries [list [expr {$kept + $b2}] [expr {$kept + $b1}] [expr {$kept + $b1 + $b2}]]
        set handles {}
        foreach try $tries {
            lappend handles [run_ngspice_start $dir ramp_$try [bits_deck $h $n $root $f0 $sigma [ramp_control $code $ftune $try $tmax]]]
        }
        # every start is waited for, the first failure then raised
        set quiet [dict create]; set err ""
        foreach try $tries hd $handles {
            if {[catch {ramp_bit [run_ngspice_finish $hd] $try $vdd} r]} {
                if {$err eq ""} { set err $r }
                continue
            }
            lassign $r q amp
            dict set quiet $try $q
            puts "ramp_trial_$try = [format %.1f [expr {$amp * 1e3}]]"
        }
        if {$err ne ""} { error $err }
        set kept [ramp_step $kept $b1 $b2 $quiet]
    }
    set back [rh_backoff]
    return [list $kept [expr {$kept >= $back ? $kept - $back : 0}]]
}

# The controller's ramp-height back-off in codes: RH_BACKOFF's default in rtl/wurx_ctrl.sv (the
# file the co-simulation compiles); missing or garbled fails.
proc rh_backoff {} {
    global wake_rtl
    set f [open $wake_rtl]; set text [read $f]; close $f
    if {![regexp {parameter\s+int\s+RH_BACKOFF\s*=\s*(\d+)} $text - b]} { error "wake: no RH_BACKOFF in rtl/wurx_ctrl.sv" }
    return $b
}

proc wake_control {dir tcap tmax vdd} {
    set tab {v(ki) v(cal) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(t4) v(t3) v(t2) v(t1) v(t0) v(ce) v(cd) v(da) v(va) v(h4) v(h3) v(h2) v(h1) v(h0)}
    set lines ""
    foreach k {0 1 2 3} {
        append lines "let t = tb + [expr {($k + 1) * 1e-6 + 100e-9}]\nmeas tran d$k find v(da) at=\$&t\nmeas tran v$k find v(va) at=\$&t\necho bit $k \$&d$k \$&v$k\n"
    }
    foreach n {c5 c4 c3 c2 c1 c0 h4 h3 h2 h1 h0 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0 ce} {
        append lines "meas tran s_$n find v($n) at=\$&tb\necho line $n \$&s_$n\n"
    }
    return ".control
save v(cmp) v(da) v(va) v(cd) v(ce) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(h4) v(h3) v(h2) v(h1) v(h0) v(t4) v(t3) v(t2) v(t1) v(t0) v(f7) v(f6) v(f5) v(f4) v(f3) v(f2) v(f1) v(f0) v(cal) v(qo) v(re) v(cc) v(pr) v(ki) v(gatea) v(donea) i(vdd) v(xtop.tp) v(xtop.tn) v(xtop.vpk) v(xtop.vref)
stop when v(donea) > 0.5
tran 1n $tcap 0 $tmax
meas tran tcal when v(cd)=[expr {$vdd / 2.0}] rise=last
echo calibrated \$&tcal
meas tran tgate when v(gatea)=0.5 rise=1 td=\$&tcal
let tb = floor(tgate*1e6 + 0.5)*1e-6
echo pattern_start \$&tb
let p = -$vdd*i(vdd)
let tb4 = tb + 4e-6
meas tran pavg avg p from=\$&tb to=\$&tb4
echo power \$&pavg
$lines
[table_lines [file join $dir wake.txt] $tab]
.endc"
}

# How many of the table's logic lines sit at the dac_bridge's unknown level (out_undef, 0.5 V) at
# two table points in a row (1 ns apart): an edge (200 ps) crosses it at one point at most.
proc unknown_lines {tab} {
    set n 0
    dict for {name values} $tab {
        if {$name eq "time"} { continue }
        set prev 0
        foreach v $values {
            set x [expr {abs($v - 0.5) < 0.05}]
            if {$x && $prev} { incr n; break }
            set prev $x
        }
    }
    return $n
}

proc main {args} {
    global env trelease tn tmax pattern arf f_target
    set mode load; set more [dict create]
    foreach a $args {
        if {$a in {load reset}} { set mode $a; continue }
        if {![regexp {^(arf|iref|rst2|dload)=(\S+)$} $a - k v] || ![string is double -strict $v]} { error "wake: unknown argument $a" }
        dict set more $k $v
    }
    if {[dict exists $more arf]} { set arf [dict get $more arf] }
    # dload: the stored code's distance from P (1 unless given: a calibration one code stale)
    set dload 1
    if {[dict exists $more dload]} {
        set dload [dict get $more dload]
        if {![string is integer -strict $dload] || $dload < -3 || $dload > 3} { error "wake: dload $dload is not an integer from -3 to 3" }
    }
    need_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
    set dir $env(SIGNOFF_DIR); set root [pwd]; set vdd $env(SIGNOFF_VDD)
    set h $env(SIGNOFF_HEADER); set n $env(SIGNOFF_NETLIST)
    # 1. the frequency trim and the threshold bracketing
    set tu [tune $dir $h $n $root $vdd]
    set thr [dict get $tu thr]
    set ftune [dict get $tu ft]
    if {$thr == 0 || $thr == 64} { error "wake: threshold code $thr leaves no park in the DAC's range" }
    set f0 [dict get $tu f0]
    set park [expr {$thr - 1}]
    # 1b. the threshold over a trial's strobe period (a figure)
    set scodes {}
    for {set c [expr {max(0, $thr - 3)}]} {$c <= $thr} {incr c} { lappend scodes $c }
    lassign [strobe_park [run_ngspice $dir wake_strobe [static_deck $h $n $root [strobe_control $ftune $scodes $f0 $vdd]]] $scodes] - sthr
    # 2. input-referred noise at the resonance, at that code
    set fa [expr {$f0 - 1e6}]; set fb [expr {$f0 + 1e6}]
    set nc ".control
alterparam cval = $park
alterparam ftv = $ftune
reset
noise v(xtop.tp,xtop.tn) vrf lin 3 $fa $fb
setplot noise1
let en = inoise_spectrum\[1\]
echo innoise \$&en
.endc"
    set en [read_value [run_ngspice $dir wake_noise [static_deck $h $n $root $nc "dc 0 ac 1"]] innoise]
    if {$en <= 0} { error "wake: input-referred noise $en is not positive" }
    set sigma [expr {$en / sqrt($tn)}]
    # 3. the resonance as the transient sees it
    set ft [ring_frequency [run_ngspice $dir wake_ring [static_deck $h $n $root [ring_control $park $ftune $f0 $tmax]]]]
    puts "thr_code = $thr"
    puts "thr_strobed_code = $sthr"
    puts "ftune = $ftune"
    puts "f0_ghz = [format %.4f [expr {$f0 / 1e9}]]"
    puts "f0_err_mhz = [format %.3f [expr {abs($f0 - $f_target) / 1e6}]]"
    puts "f_step_mhz = [format %.3f [expr {[dict get $tu fstep] / 1e6}]]"
    puts "f0_tran_ghz = [format %.4f [expr {$ft / 1e9}]]"
    puts "noise_nv = [format %.3f [expr {$en * 1e9}]]"
    set load [expr {$mode eq "reset" ? 0 : 1}]
    set opts [dict merge [dict create trel $trelease load $load code $park f0 $ft sigma $sigma arf $arf ftune_in $ftune] [dict remove $more arf dload]]
    if {$load} {
        # 4. the trim, 5. the ramp height: what the stored calibration holds
        set trim [trim_start $dir $h $n $root $ftune]
        if {[catch {ramp_run $dir $h $n $root $park $ftune $ft $sigma $vdd} ramp]} {
            catch {run_ngspice_finish $trim}
            error $ramp
        }
        lassign $ramp kept rh_in
        lassign [trim_finish $trim $dir $vdd] c0 terr
        puts "trim_err = $terr"
        if {$terr} { error "wake: the trim search found no usable flip (cal_err): nothing to load" }
        puts "rh_kept = $kept"
        puts "rh_loaded = $rh_in"
        dict set opts code [expr {$park + $dload}]
        dict set opts trim_in $c0
        dict set opts rh_in $rh_in
        # release, quench, the retests (17 cycles each: up to 71 cycles stepping down, 88 stepping
        # up, 231 through a fallback to the whole calibration), the bit edge and four bits; the
        # run stops after the pattern, so the window costs nothing where the reload holds early
        set tcap [expr {$trelease + ($dload == 1 ? 96 : 240) * 200e-9 + 5.2e-6}]
    } else {
        set tcap 45e-6
    }
    # a second reset (rst2): the run goes on to a whole calibration after it, and the bits are read
    # from the pattern that follows the last cal_done
    set tarm 0
    if {[dict exists $more rst2]} {
        set r2 [dict get $more rst2]
        set tarm [expr {$r2 + 4.6e-6}]
        set tcap [expr {$r2 + 300e-9 + $tcap - $trelease}]
    }
    # 6. the receiver, the controller acting; the search's decisions are read from its logic lines
    # even where the run fails to reach the pattern
    set failed [catch {run_ngspice $dir wake_tran [cosim_deck $h $n $root $opts [pattern_extra $tarm] [wake_control $dir $tcap $tmax $vdd]]} text]
    # a run that stopped before writing its table fails with ngspice's own message
    if {[catch {
        set f [open [file join $dir wake_tran.log]]; set logtext [read $f]; close $f
        set tab [table_until [read_table [file join $dir wake.txt]] [read_value $logtext tend]]
    } why]} { error [expr {$failed ? $text : $why}] }
    # the controller's lines at the bridges' unknown level (0.5 V) for two table points or more
    puts "unknown_lines = [unknown_lines $tab]"
    puts "cal_done_edges = [llength [rising_edges [dict get $tab time] [dict get $tab v(cd)] [expr {$vdd / 2}]]]"
    if {$load && $dload == 1} {
        set dec [trial_decisions $tab [expr {$park + 1}] $vdd]
        set one_up [trip_one_up $dec $park 200e-9]
        # trip_at_park is judged only where the retest at P ran (P + 1 tripped and stepped down)
        set at_park [expr {[lindex $dec 2] == $park ? [trip_at_park $dec $park 2] : 1}]
        puts "trip_one_up = $one_up"
        puts "trip_at_park = $at_park"
        puts "retests = [llength [lindex $dec 0]]"
        puts "held_code = [lindex $dec 3]"
    } elseif {$load} {
        set dec [trial_decisions $tab [expr {$park + $dload}] $vdd]
        puts "retests = [llength [lindex $dec 0]]"
        puts "held_code = [lindex $dec 3]"
    }
    if {$failed} { error $text }
    if {![regexp -line {^\s*pattern_start\s+\S+\s*$} $text]} { error "wake: calibration did not end within the run (no pattern)" }
    lassign [read_bits $text $vdd $pattern] errors bits
    set lines {}
    foreach l {c5 c4 c3 c2 c1 c0 h4 h3 h2 h1 h0 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0 ce} { dict set lines $l [read_value $text "line $l"] }
    set code [code_of [lmap l {c5 c4 c3 c2 c1 c0} {dict get $lines $l}] $vdd]
    set rh   [code_of [lmap l {h4 h3 h2 h1 h0} {dict get $lines $l}] $vdd]
    set trim [code_of [lmap l {t4 t3 t2 t1 t0} {dict get $lines $l}] $vdd]
    set ftc  [code_of [lmap l {f7 f6 f5 f4 f3 f2 f1 f0} {dict get $lines $l}] $vdd]
    set err  [code_of [list [dict get $lines ce]] $vdd]
    set tcal [read_value $text calibrated]
    set tb [read_value $text pattern_start]
    puts "rx_bits = $bits"
    puts "bit_errors = $errors"
    puts "power_mw = [format %.3f [expr {[read_value $text power] * 1e3}]]"
    puts "park_code = $code"
    puts "rh_code = $rh"
    puts "trim_code = $trim"
    puts "ftune_code = $ftc"
    puts "cal_err = $err"
    puts "[expr {$load ? "cal_cycles" : "search_cycles"}] = [expr {round(($tcal - $trelease) / 200e-9)}]"
    puts "cal_done_us = [format %.3f [expr {$tcal * 1e6}]]"
    puts "pattern_us = [format %.3f [expr {$tb * 1e6}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {main {*}$argv} err]} { puts stderr $err; exit 1 }
}
