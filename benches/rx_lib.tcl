# rx_lib.tcl: what the park and wake benches share -- the receiver held static for small-signal
# runs, the threshold bracketing by the tank's admittance, the controller's search rule applied to
# those admittances, and running ngspice so that any failure stops the bench.
# Tested by tests/benches/test_rx_lib.tcl (known answers, both orders, garbled input).

# Search-rule growth limits, per node: G < -2 C ln(A_trip / A_kick) / T trips within T.
# A_kick ~2.3 mV (2.6 fF MIM kick, 1.8 V step, ~2.1 pF a node), A_trip ~100 mV (detector chain
# target); T is the 2 us search trial and the 8 us park retest of wurx_ctrl.
set rule(c_node)   2.13e-12
set rule(np_trip)  [expr {log(100e-3 / 2.3e-3)}]
set rule(t_trial)  2.0e-6
set rule(t_retest) 8.0e-6

# Parse "gcode CODE F0 G" lines of an ngspice log into a dict code -> {f0 g}. A garbled line fails.
proc parse_gcodes {text} {
    set found [dict create]
    foreach line [split $text \n] {
        if {![regexp {^\s*gcode\s} $line]} continue
        if {[llength $line] != 4 || ![string is integer -strict [lindex $line 1]]
            || ![string is double -strict [lindex $line 2]] || ![string is double -strict [lindex $line 3]]} {
            error "rx_lib: unreadable conductance line: $line"
        }
        dict set found [lindex $line 1] [list [lindex $line 2] [lindex $line 3]]
    }
    if {[dict size $found] == 0} { error "rx_lib: no conductance lines in the AC log" }
    return $found
}

# The lowest code whose G is below limit, from a table that holds the bracket around it:
# 64 when code 63 is above the limit. Fails when the code below the answer was not evaluated.
proc lowest_below {gtable limit} {
    set best 64
    foreach c [lsort -integer [dict keys $gtable]] {
        if {[lindex [dict get $gtable $c] 1] < $limit} { set best $c; break }
    }
    if {$best < 64 && $best > 0 && ![dict exists $gtable [expr {$best - 1}]]} {
        error "rx_lib: code [expr {$best - 1}] was not evaluated, so code $best is not bracketed"
    }
    if {$best == 64 && ![dict exists $gtable 63]} { error "rx_lib: code 63 was not evaluated" }
    return $best
}

# The controller's rule on these admittances: the trial threshold, the park one below it, stepped
# down once if the 8 us retest would trip there. Code 0 or no code tripping parks at 0.
proc rule_park {gtable} {
    global rule
    set g2  [expr {-2.0 * $rule(c_node) * $rule(np_trip) / $rule(t_trial)}]
    set g40 [expr {-2.0 * $rule(c_node) * $rule(np_trip) / $rule(t_retest)}]
    set t [lowest_below $gtable $g2]
    if {$t == 0 || $t == 64} { return 0 }
    set p [expr {$t - 1}]
    if {![dict exists $gtable $p]} { error "rx_lib: park code $p was not evaluated" }
    if {[lindex [dict get $gtable $p] 1] < $g40 && $p > 0} { incr p -1 }
    return $p
}

# Write a deck, run ngspice on it in dir, and return its log. Any ngspice error fails.
proc run_ngspice {dir name text} {
    set f [open [file join $dir $name.sp] w]; puts $f $text; close $f
    set log [file join $dir $name.log]
    if {[catch {exec ngspice -b [file join $dir $name.sp] > $log 2>@1} err]} {
        error "rx_lib: ngspice failed on $name: $err (see $log)"
    }
    set f [open $log]; set out [read $f]; close $f
    foreach line [split $out \n] {
        if {[regexp -nocase {^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|singular matrix|no such (variable|vector)} $line]} {
            error "rx_lib: ngspice reported on $name: $line (see $log)"
        }
    }
    return $out
}

proc need_env {names} {
    global env
    foreach v $names {
        if {![info exists env($v)]} { error "rx_lib: $v is not set (run under signoff)" }
    }
}

# The whole receiver with its logic lines held by bench levels: code from cval, the rest low.
# RF: a 50 ohm source at the RF pin, arf (EMF peak) for five cycles of frf from t0; vrf is the
# input of .noise (and may carry a source of its own, rfsrc). iac is a differential test current into the tank for the admittance (AC only).
proc static_deck {header netlist root control {rfsrc "dc 0"}} {
    return "* wurx receiver held static
.include $header
.include $netlist
.include $root/spice/wurx_coil.spice
.include $root/spice/wurx_core.spice
.include $root/spice/wurx_top.spice
.param cval=0 arf=0 frf=2.44e9 t0=100n
.func bit(v,k) {floor(v/2**k) - 2*floor(v/2**(k+1))}
vdd vdd 0 {vdd}
* the bench's bias: 20 uA with 1 Meg of output resistance
iref vdd iref 20u
rref vdd iref 1meg
vc5 c5 0 {vdd*bit(cval,5)}
vc4 c4 0 {vdd*bit(cval,4)}
vc3 c3 0 {vdd*bit(cval,3)}
vc2 c2 0 {vdd*bit(cval,2)}
vc1 c1 0 {vdd*bit(cval,1)}
vc0 c0 0 {vdd*bit(cval,0)}
vlo lo 0 0
vrf rfa 0 $rfsrc
brf rfs rfa v = (time > t0 && time < t0 + 5/frf) ? arf*sin(2*3.14159265*frf*(time - t0)) : 0
rrf rfs rf 50
xtop rf c5 c4 c3 c2 c1 c0 lo lo lo lo lo lo lo lo cmp iref vdd 0 wurx_top
ccmp cmp 0 5f
iac xtop.tn xtop.tp dc 0 ac 1
$control
.end
"
}

# ngspice control: the resonance on a wide sweep at code 0, then a binary search over the codes for
# the lowest with G < 0, each code's G taken at its own resonance, where the susceptance crosses
# zero (interpolated: Re(Y) moves by ~4 uS a MHz there, so G read at the nearest grid point of the
# |Z| peak was off by up to 2 uS); then the codes from one below to one above that threshold. Prints "gcode CODE F0 G" for each code run. Loop state lives in shell
# variables, since reset clears every vector.
proc bracket_control {} {
    return {.control
set lo = 0
set hi = 64
set pass = 0
set want = 0
set last = 0
alterparam cval = 0
reset
ac lin 401 2.0g 3.0g
let zm = abs(v(xtop.tp) - v(xtop.tn))
meas ac fwide max_at zm
let fa = fwide - 80e6
let fb = fwide + 80e6
set fa = "$&fa"
set fb = "$&fb"
while $pass < 2
  if $pass = 0
    let m = floor(($lo + $hi) / 2)
  else
    let m = $want
    let w = $want + 1
    set want = "$&w"
  end
  set mid = "$&m"
  alterparam cval = $mid
  reset
  ac lin 161 $fa $fb
  let y = 1/(v(xtop.tp) - v(xtop.tn))
  let gse = 2*real(y)
  let bse = 2*imag(y)
  meas ac fpk when bse=0 cross=1
  meas ac gpk find gse at=fpk
  echo gcode $mid $&fpk $&gpk
  if $pass = 0
    if gpk < 0
      set hi = $mid
    else
      let l = $mid + 1
      set lo = "$&l"
    end
    if $lo >= $hi
      set pass = 1
      let w = $lo - 1
      if w < 0
        let w = 0
      end
      set want = "$&w"
      let l = $lo + 1
      if l > 63
        let l = 63
      end
      set last = "$&l"
    end
  else
    if $want > $last
      set pass = 2
    end
  end
end
.endc}
}

# Run the bracketing; returns the dict code -> {f0 g}.
proc bracket {dir header netlist root} {
    return [parse_gcodes [run_ngspice $dir bracket_ac [static_deck $header $netlist $root [bracket_control]]]]
}
