#!/usr/bin/env tclsh
# wake: the whole receiver from reset, with the controller acting, receives 1011 at -65 dBm, 1 Mb/s.
#
# One corner per call (signoff sets SIGNOFF_DIR, SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_VDD).
# Four ngspice starts with the same receiver netlist:
#  1. AC with the receiver held static: the tank's resonance and its conductance by code, bracketed
#     as in the park bench; the search rule's park gives the code at which the resonance is taken.
#  2. .noise at that code: the input-referred noise density at the resonance, as an EMF at the RF
#     pin (the 50 ohm source's own noise included).
#  3. A 250 ns transient of the static receiver at that code, with the same time-step limit (20 ps):
#     the tank's ringing after a five-cycle burst gives its
#     resonance as the transient sees it. The trapezoidal rule at 20 ps (20 points a cycle) puts an
#     LC resonance about 0.8% low, far more than the parked tank's bandwidth (a few MHz), so the
#     tone goes where the transient's tank rings, and f0_tran_ghz is printed beside f0_ghz.
#  4. The transient: wurx_top on transistors from reset, with wurx_ctrl (RTL, build/rtl/wurx_ctrl.vvp)
#     co-simulated in Icarus through d_cosim and bridges with 200 ps edges; CLK5 and QCLK rising
#     together with 200 ps edges; the 20 uA bias from a source with 1 Meg. The RF pin sees a 50 ohm
#     source carrying the input-referred noise of step 2 from time 0 (search included), then the
#     pattern 1011 at -65 dBm (356 uV EMF peak), 1 Mb/s, OOK at the resonance. The bench's pattern
#     generator (XSPICE flip-flops, a shift register of cal_done clocked by QCLK) starts the
#     pattern on the first bit edge after cal_done and stops the run one bit after its end, so the
#     run is as long as the calibration needs (at most 36 us).
# The noise is an estimate from .noise: devices are silent in transient, so seeded trrandom sources
# at the RF pin carry all of it, as narrow-band noise about the tone: two Gaussian sequences held for
# tn = 10 ns (I and Q) on a carrier at the tone's frequency, n = x cos(w t) + y sin(w t), whose
# one-sided density at the carrier is sigma^2 tn, within 0.6 dB over +-20 MHz (the parked tank's
# bandwidth is a few MHz). Held samples at the RF rate (200 ps) cut ngspice's step at every sample
# and doubled the run.
# ngspice lowers trtol to 1 wherever XSPICE devices sit; xtrtol = 7 keeps its default, since every
# bridge edge is a breakpoint already.
# A bit is read from data 100 ns after the bit's end (valid high in slot 0 of the next bit).
# A calibration that never ends leaves no pattern to read: the bench then fails (ngspice measure errors).
# Figures: bit_errors, rx_bits, power_mw (mean supply power over the four bits, controller logic not
# counted: it is RTL), park_code, rh_code, cal_err, search_cycles (CLK5 cycles from reset release to
# cal_done), f0_ghz, noise_nv (nV/sqrt(Hz)).

source [file join [file dirname [info script]] rx_lib.tcl]

set pattern {1 0 1 1}
set tcap 36e-6
set trelease 1.05e-6
set arf 356e-6
set tn 10e-9
set tmax 20e-12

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
proc ring_control {code f0 tmax} {
    set te [expr {100e-9 + 5.0 / $f0}]
    return ".control
alterparam cval = $code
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

proc tran_deck {header netlist root f0 sigma} {
    global tcap arf tn tmax trelease pattern
    set vvp [file join $root build rtl wurx_ctrl.vvp]
    if {![file exists $vvp]} { error "wake: $vvp is missing (make rtl)" }
    if {$pattern ne {1 0 1 1}} { error "wake: the pattern generator is wired for 1011" }
    set vdd $::env(SIGNOFF_VDD)
    set lines {}
    foreach k {0 1 2 3} {
        append lines "let t = tb + [expr {($k + 1) * 1e-6 + 100e-9}]\nmeas tran d$k find v(da) at=\$&t\nmeas tran v$k find v(va) at=\$&t\necho bit $k \$&d$k \$&v$k\n"
    }
    foreach n {c5 c4 c3 c2 c1 c0 h2 h1 h0 ce} {
        append lines "meas tran s_$n find v($n) at=\$&tb\necho line $n \$&s_$n\n"
    }
    return "* wurx receiving from reset
.include $header
.include $netlist
.include $root/spice/wurx_coil.spice
.include $root/spice/wurx_core.spice
.include $root/spice/wurx_top.spice
vdd vdd 0 {vdd}
iref vdd iref 20u
rref vdd iref 1meg
* CLK5 and QCLK rise together at each bit edge (QCLK 1 ps later: where the two sources' edge times
* differed in the last bits of a double, at 15 us, ngspice stopped with a time step too small);
* reset released at [expr {$trelease * 1e6}] us, between clock edges
vclk clk 0 pulse(0 {vdd} 0 200p 200p 99.8n 200n)
vqclk qclk 0 pulse(0 {vdd} 1p 200p 200p 499.8n 1u)
vrst rst 0 pwl(0 0 $trelease 0 [expr {$trelease + 200e-12}] {vdd})
ain \[clk rst qclk cmp\] \[clkd rstd qclkd cmpd\] adcb
actl \[clkd rstd qclkd cmpd\] \[c5d c4d c3d c2d c1d c0d h2d h1d h0d qod red kid prd ccd dad vad cdd ced\] ctl
aout \[c5d c4d c3d c2d c1d c0d h2d h1d h0d qod red kid prd ccd dad vad cdd ced\] \[c5 c4 c3 c2 c1 c0 h2 h1 h0 qo re ki pr cc da va cd ce\] dacb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ctl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.option xtrtol=7
* the bench's pattern generator: cal_done shifted by QCLK; 1011 is s1.!s2 + s3.!s5; done is s6
ap1 cdd qclkd null null s1 n1 pdff
ap2 s1 qclkd null null s2 n2 pdff
ap3 s2 qclkd null null s3 n3 pdff
ap4 s3 qclkd null null s4 n4 pdff
ap5 s4 qclkd null null s5 n5 pdff
ap6 s5 qclkd null null s6 n6 pdff
apa \[s1 n2\] g1 pand
apb \[s3 n5\] g2 pand
apo \[g1 g2\] gd por
apg \[gd s6\] \[gate done\] pdac
.model pdff d_dff(clk_delay=1n)
.model pand d_and
.model por d_or
.model pdac dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
rgate gate 0 1meg
rdone done 0 1meg
* the RF pin: 50 ohm source with the input-referred noise, then the pattern
vni ni 0 dc 0 trrandom(2 $tn 3.7n $sigma 0)
vnq nq 0 dc 0 trrandom(2 $tn 3.7n $sigma 0)
bnoise rfa 0 v = v(ni)*cos(2*3.14159265*$f0*time) + v(nq)*sin(2*3.14159265*$f0*time)
vcar car 0 sin(0 1 $f0)
brf rfs rfa v = $arf * v(car) * v(gate)
rrf rfs rf 50
xtop rf c5 c4 c3 c2 c1 c0 h2 h1 h0 qo re ki pr cc cmp iref vdd 0 wurx_top
* next-stage loads: the controller's input and the IP's outputs, est.
ccmp cmp 0 5f
.control
save v(cmp) v(da) v(va) v(cd) v(ce) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(h2) v(h1) v(h0) v(qo) v(re) v(cc) v(pr) v(gate) v(done) i(vdd) v(xtop.tp) v(xtop.tn) v(xtop.vpk) v(xtop.vref)
stop when v(done) > 0.5
tran 100p $tcap 0 $tmax
meas tran tcal when v(cd)=[expr {$vdd / 2.0}] rise=1
echo calibrated \$&tcal
meas tran tgate when v(gate)=0.5 rise=1
let tb = floor(tgate*1e6 + 0.5)*1e-6
echo pattern_start \$&tb
let p = -$vdd*i(vdd)
let tb4 = tb + 4e-6
meas tran pavg avg p from=\$&tb to=\$&tb4
echo power \$&pavg
$lines
.endc
.end
"
}

proc main {} {
    global env trelease tn tmax pattern
    need_env {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDD}
    set dir $env(SIGNOFF_DIR); set root [pwd]; set vdd $env(SIGNOFF_VDD)
    set h $env(SIGNOFF_HEADER); set n $env(SIGNOFF_NETLIST)
    # 1. resonance and threshold bracketing
    set g [bracket $dir $h $n $root]
    set park [rule_park $g]
    set f0 [lindex [dict get $g $park] 0]
    # 2. input-referred noise at the resonance, at that code
    set fa [expr {$f0 - 1e6}]; set fb [expr {$f0 + 1e6}]
    set nc ".control
alterparam cval = $park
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
    set text [run_ngspice $dir wake_ring [static_deck $h $n $root [ring_control $park $f0 $tmax]]]
    set ft [ring_frequency $text]
    # 4. the receiver from reset, the tone at the transient's resonance
    set text [run_ngspice $dir wake_tran [tran_deck $h $n $root $ft $sigma]]
    lassign [read_bits $text $vdd $pattern] errors bits
    set volts {}
    foreach l {c5 c4 c3 c2 c1 c0} { lappend volts [read_value $text "line $l"] }
    set code [code_of $volts $vdd]
    set volts {}
    foreach l {h2 h1 h0} { lappend volts [read_value $text "line $l"] }
    set rh [code_of $volts $vdd]
    set err [code_of [list [read_value $text "line ce"]] $vdd]
    set tcal [read_value $text calibrated]
    set tb [read_value $text pattern_start]
    puts "rx_bits = $bits"
    puts "bit_errors = $errors"
    puts "power_mw = [format %.3f [expr {[read_value $text power] * 1e3}]]"
    puts "park_code = $code"
    puts "rh_code = $rh"
    puts "cal_err = $err"
    puts "search_cycles = [expr {round(($tcal - $trelease) / 200e-9)}]"
    puts "cal_done_us = [format %.3f [expr {$tcal * 1e6}]]"
    puts "pattern_us = [format %.3f [expr {$tb * 1e6}]]"
    puts "f0_ghz = [format %.4f [expr {$f0 / 1e9}]]"
    puts "f0_tran_ghz = [format %.4f [expr {$ft / 1e9}]]"
    puts "noise_nv = [format %.3f [expr {$en * 1e9}]]"
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch main err]} { puts stderr $err; exit 1 }
}
