# rx_lib.tcl: what the park, wake and model benches share.
# The receiver held static (small-signal runs), the frequency trim found and the threshold bracketed
# by the tank's admittance, the receiver with the controller co-simulated, the reading of its logic
# lines, and running ngspice so that any failure stops the bench. Tested by
# tests/benches/test_benches.tcl.

# The channel: the trim code whose resonance at the park lies nearest f_target.
set f_target 2.44e9

# The lines "TAG v1 .. vn" of an ngspice log, in order, each a list of n numbers. A line with the
# tag and another count, or a value that is no number (nan and inf included), fails.
proc rx_tagged {text tag n} {
    set out {}
    foreach line [split $text \n] {
        if {![regexp "^\\s*$tag\\s" $line]} continue
        set vals [lrange [regexp -all -inline {\S+} $line] 1 end]
        if {[llength $vals] != $n} { error "rx_lib: want $n values on the $tag line: $line" }
        foreach v $vals {
            if {![string is double -strict $v] || [string match -nocase *nan* $v] || [string match -nocase *inf* $v]} {
                error "rx_lib: unreadable $tag line: $line"
            }
        }
        lappend out $vals
    }
    return $out
}

# The conductance table at ftune ft from "gcode FT CODE DF G" lines (DF: the resonance less
# f_target): a dict code -> {f0 g}. Lines at another ftune (an earlier round of the search) are
# left out; a garbled line fails, and so does a table with no line at ft.
proc parse_gcodes {text ft} {
    global f_target
    set found [dict create]
    foreach l [rx_tagged $text gcode 4] {
        lassign $l f c df g
        if {![string is integer -strict $f] || ![string is integer -strict $c]} { error "rx_lib: unreadable conductance line: $l" }
        if {$f == $ft} { dict set found $c [list [expr {$f_target + $df}] $g] }
    }
    if {[dict size $found] == 0} { error "rx_lib: no conductance lines at ftune $ft in the AC log" }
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

# Write a deck, run ngspice on it in dir, and return its log. Any ngspice error fails.
proc run_ngspice {dir name text} {
    return [run_ngspice_finish [run_ngspice_start $dir $name $text]]
}

# The same in two halves, so that a bench can run two independent decks side by side (one
# ngspice, one thread each): start returns a handle, finish waits for that run and returns its log.
proc run_ngspice_start {dir name text} {
    set sp [file join $dir $name.sp]; set log [file join $dir $name.log]
    set f [open $sp w]; puts $f $text; close $f
    # opened for writing, since all its output goes to the log; closing waits for it
    return [list [open [list | ngspice -b $sp >& $log] w] $name $log]
}

proc run_ngspice_finish {handle} {
    lassign $handle chan name log
    if {[catch {close $chan} err]} {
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

# The detector's operating-point guess on the extracted core. The schematic of wurx_pkdet holds
# `.nodeset v(vcm)=1.8` (the poly resistors' voltage coefficient gives vcm a false root far below
# ground); the extraction drops it, so the decks give it by the extracted net's name. On the
# schematic core the node does not exist and ngspice ignores the line.
proc vcm_nodeset {} {
    return ".nodeset v(xtop.xcore.xpk_vcm)=1.8"
}

# The decks' common head: the netlists, the parameters params (cval among them; ftv, the frequency
# trim, is 0 unless params gives it), the supply, the bench's bias, the code lines c5..c0 from cval
# and the trim lines f7..f0 from ftv.
proc static_head {header netlist root params} {
    if {![regexp {(^|\s)ftv=} $params]} { append params " ftv=0" }
    return ".include $header
.include $netlist
.include $root/spice/wurx_coil.spice
.include $root/spice/wurx_top.spice
[vcm_nodeset]
.param $params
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
vf7 f7 0 {vdd*bit(ftv,7)}
vf6 f6 0 {vdd*bit(ftv,6)}
vf5 f5 0 {vdd*bit(ftv,5)}
vf4 f4 0 {vdd*bit(ftv,4)}
vf3 f3 0 {vdd*bit(ftv,3)}
vf2 f2 0 {vdd*bit(ftv,2)}
vf1 f1 0 {vdd*bit(ftv,1)}
vf0 f0 0 {vdd*bit(ftv,0)}"
}

# The tank coils' Q for a crossing run outside CI (wurx_top's qt, 10 unless a bench sets rx_qt).
set rx_qt ""
proc coil_q {} {
    if {$::rx_qt eq ""} { return "" }
    if {![string is double -strict $::rx_qt] || $::rx_qt <= 0} { error "rx_lib: coil Q $::rx_qt is not a positive number" }
    return " qt=$::rx_qt"
}

# The whole receiver with its logic lines held by bench levels: code from cval, ftune from ftv, the
# rest low; the comparator's clock (cmp_clk) and cal have level sources of their own, vcs and vcl
# (0 V), which a control block may alter to hold the sampler in either state of a trial's strobe.
# RF: a 50 ohm source at the RF pin, arf (EMF peak) for five cycles of frf from t0; vrf is the
# input of .noise (and may carry a source of its own, rfsrc). iac is a differential test current into the tank for the admittance (AC only).
proc static_deck {header netlist root control {rfsrc "dc 0"}} {
    return "* wurx receiver held static
[static_head $header $netlist $root "cval=0 arf=0 frf=2.44e9 t0=100n"]
vlo lo 0 0
vcs cs 0 0
vcl cl 0 0
vrf rfa 0 $rfsrc
brf rfs rfa v = (time > t0 && time < t0 + 5/frf) ? arf*sin(2*3.14159265*frf*(time - t0)) : 0
rrf rfs rf 50
xtop rf c5 c4 c3 c2 c1 c0 lo lo lo lo lo f7 f6 f5 f4 f3 f2 f1 f0 lo lo lo lo cs cl lo lo lo lo lo lo lo cmp iref vdd 0 wurx_top[coil_q]
ccmp cmp 0 5f
iac xtop.tn xtop.tp dc 0 ac 1
$control
.end
"
}

# ---- The frequency trim and the threshold, by the tank's admittance (one ngspice start) ----

# ngspice lines that run one AC analysis at trim code ft and DAC code code (control-language text:
# a number or a $variable) and leave the resonance in fpk (where the node susceptance 2 Im(1/Z_diff)
# crosses zero, interpolated between grid points) and, narrow, the node conductance 2 Re(1/Z_diff)
# there in gpk. The codes go to the level sources vf7..vf0 and vc5..vc0 by alter, at vdd (a number or
# a $variable of the control block): an operating point and an AC run then take 0.14 s on the
# receiver, against 0.37 s with alterparam and reset (which re-reads the netlist). vd is the
# differential tank voltage for a unit differential test current.
# wide: 2.0-3.0 GHz on a 5 MHz grid, the crossing taken within 40 MHz of the |Z| peak (a lossy
# tank's |Z| peak lies more than 10 MHz from its susceptance's zero: coil Q 8 at ss_hot; the bank
# moves the resonance by ~400 MHz over its codes); otherwise $fa to $fb on a 1 MHz grid.
proc tune_ac {vd vdd ft code wide} {
    set out ""
    foreach {src v n} [list vf $ft 7 vc $code 5] {
        for {set k $n} {$k >= 0} {incr k -1} {
            append out "let tv = $vdd*(floor($v/[expr {1 << $k}]) - 2*floor($v/[expr {2 << $k}]))\nalter $src$k dc = \$&tv\n"
        }
    }
    if {$wide} {
        append out "ac lin 201 2.0g 3.0g
let y = 1/($vd)
let bse = 2*imag(y)
let zm = abs($vd)
meas ac fw max_at zm
let wl = fw - 40e6
let wh = fw + 40e6
set wl = \"\$&wl\"
set wh = \"\$&wh\"
meas ac fpk when bse=0 cross=1 from=\$wl to=\$wh
"
    } else {
        append out "ac lin 161 \$fa \$fb
let y = 1/($vd)
let gse = 2*real(y)
let bse = 2*imag(y)
meas ac fpk when bse=0 cross=1
meas ac gpk find gse at=fpk
"
    }
    return $out
}

# ngspice control: the frequency trim (ftune, 0..255, the resonance falling as it rises) and the
# threshold, each judged where the other leaves it. Loop state lives in shell variables.
#  A. At DAC code cg (a code near the threshold, which is not known yet; the resonance moves about
#     10 MHz over the DAC's 64 codes): a binary search for the first trim code whose resonance lies
#     below f_target, then the window of trim codes from 4 below to 3 above it (the bank is slightly
#     less than binary at its upper bits at the cap-high corners, so neighbouring codes can overlap
#     by up to ~3 steps at a big bit's transition): the nearest is the pick. 16 AC runs. Prints
#     "fscan FT CG DF".
#  B. At the pick: the DAC code's binary search for the lowest code with G < 0 (each G at that
#     code's own resonance), then the park P (one code below; 0 at the bottom) and the code above
#     it. Prints "gcode FT CODE DF G", then "round R FT P DF" with the resonance at (FT, P).
#  C. At P: the trim codes from 2 below to 2 above the pick, widened one code at a time (up to 8)
#     while the nearest lies at the window's edge; the nearest is the new pick. Prints
#     "fcode FT P DF". A pick that moved runs B and C again. B and C sweep the pick's resonance at
#     code cg +- 80 MHz (printed: "window FA FB").
# The search settles when C keeps the pick. A pick that returns to the round before's (the park and
# the pick move each other: a trim code that raises the threshold by one code parks the tank where
# the other trim code is nearer), or three rounds without settling, keep the round whose resonance
# at its own park lies nearest f_target, each round being consistent in its threshold. Then
# "tune FT P ROUNDS SETTLED" (SETTLED 1: kept by C; 2: the round kept), leaving the shell variables
# ft, park and thr (the kept round's threshold code) to the lines that follow, and, with headroom,
# G at DAC codes 0 and 63 with the kept pick ("ghead FT CODE DF G"). DF is the resonance less
# f_target in Hz: echo gives six digits, which hold 1 Hz of an offset but only 10 kHz of a resonance.
# A takes 16 AC runs, each round about 14 (0.14 s each on the receiver).
proc tune_control {vd vdd cg headroom} {
    global f_target
    set T $f_target
    set out ".control
set lo = 0
set hi = 256
while \$lo < \$hi
  let tm = floor((\$lo + \$hi) / 2)
  set k = \"\$&tm\"
[tune_ac $vd $vdd {$k} $cg 1]  let fo = fpk - $T
  echo fscan \$k $cg \$&fo
  if fpk < $T
    set hi = \$k
  else
    let tl = \$k + 1
    set lo = \"\$&tl\"
  end
end
let ta = \$lo - 4
if ta < 0
  let ta = 0
end
let tb = \$lo + 3
if tb > 255
  let tb = 255
end
set k = \"\$&ta\"
set kend = \"\$&tb\"
set ft = \$k
set ferr = 1e99
set fbest = 0
while \$k <= \$kend
[tune_ac $vd $vdd {$k} $cg 1]  let fo = fpk - $T
  echo fscan \$k $cg \$&fo
  let te = abs(fpk - $T)
  if te < \$ferr
    set ferr = \"\$&te\"
    set ft = \$k
    set fbest = \"\$&fpk\"
  end
  let tl = \$k + 1
  set k = \"\$&tl\"
end
let fa = \$fbest - 80e6
let fb = \$fbest + 80e6
set fa = \"\$&fa\"
set fb = \"\$&fb\"
echo window \$fa \$fb
set round = 0
set settled = 0
set park = 0
set prevft = -1
set rerr = 1e99
set rft = 0
set rpark = 0
set rthr = 0
set thr = 0
while \$settled = 0
  let tr = \$round + 1
  set round = \"\$&tr\"
  set lo = 0
  set hi = 64
  while \$lo < \$hi
    let tm = floor((\$lo + \$hi) / 2)
    set c = \"\$&tm\"
[tune_ac $vd $vdd {$ft} {$c} 0]    let fo = fpk - $T
    echo gcode \$ft \$c \$&fo \$&gpk
    if gpk < 0
      set hi = \$c
    else
      let tl = \$c + 1
      set lo = \"\$&tl\"
    end
  end
  set thr = \$lo
  let ta = \$lo - 1
  if ta < 0
    let ta = 0
  end
  let tb = ta + 1
  if tb > 63
    let tb = 63
  end
  set park = \"\$&ta\"
  set c = \"\$&ta\"
  set cend = \"\$&tb\"
  set fpark = 0
  while \$c <= \$cend
[tune_ac $vd $vdd {$ft} {$c} 0]    let fo = fpk - $T
    echo gcode \$ft \$c \$&fo \$&gpk
    if \$c = \$park
      set fpark = \"\$&fo\"
    end
    let tl = \$c + 1
    set c = \"\$&tl\"
  end
  let te = abs(\$fpark)
  echo round \$round \$ft \$park \$fpark
  if te < \$rerr
    set rerr = \"\$&te\"
    set rft = \$ft
    set rpark = \$park
    set rthr = \$thr
  end
  let ta = \$ft - 2
  if ta < 0
    let ta = 0
  end
  let tb = \$ft + 2
  if tb > 255
    let tb = 255
  end
  set wa = \"\$&ta\"
  set wb = \"\$&tb\"
  set k = \$wa
  set nb = \$ft
  set nerr = 1e99
  set ext = 0
  set swept = 0
  set scanning = 1
  while \$scanning = 1
[tune_ac $vd $vdd {$k} {$park} 0]    let fo = fpk - $T
    echo fcode \$k \$park \$&fo
    let te = abs(fpk - $T)
    if te < \$nerr
      set nerr = \"\$&te\"
      set nb = \$k
    end
    set stepon = 0
    if \$swept = 0
      if \$k < \$wb
        set stepon = 1
      end
    end
    if \$stepon = 1
      let tl = \$k + 1
      set k = \"\$&tl\"
    else
      set swept = 1
      set scanning = 0
      if \$ext < 8
        if \$nb = \$wa
          if \$wa > 0
            let tl = \$wa - 1
            set wa = \"\$&tl\"
            set k = \$wa
            set scanning = 1
          end
        end
        if \$nb = \$wb
          if \$wb < 255
            let tl = \$wb + 1
            set wb = \"\$&tl\"
            set k = \$wb
            set scanning = 1
          end
        end
        let tl = \$ext + 1
        set ext = \"\$&tl\"
      end
    end
  end
  if \$nb = \$ft
    set settled = 1
  else
    if \$nb = \$prevft
      set settled = 2
    end
    if \$round >= 3
      set settled = 2
    end
    set prevft = \$ft
    set ft = \$nb
  end
end
if \$settled = 2
  set ft = \$rft
  set park = \$rpark
  set thr = \$rthr
end
echo tune \$ft \$park \$round \$settled
"
    if {$headroom} {
        foreach c {0 63} {
            append out "[tune_ac $vd $vdd {$ft} $c 0]let fo = fpk - $T\necho ghead \$ft $c \$&fo \$&gpk\n"
        }
    }
    return "$out.endc"
}

# The trim code nearest the target among fdict (trim code -> resonance); the lower code on a tie.
# An empty dict fails.
proc nearest_code {fdict target} {
    if {[dict size $fdict] == 0} { error "rx_lib: no resonance to pick from" }
    set best -1
    foreach k [lsort -integer [dict keys $fdict]] {
        set e [expr {abs([dict get $fdict $k] - $target)}]
        if {$best < 0 || $e < $be} { set best $k; set be $e }
    }
    return $best
}

# The trim's step at code ft: the larger of the gaps between its resonance and its neighbours'
# (one neighbour at the ends of 0..255). A neighbour inside the range that was not run fails.
proc trim_step {fdict ft} {
    if {![dict exists $fdict $ft]} { error "rx_lib: trim code $ft was not run" }
    set f [dict get $fdict $ft]
    set gaps {}
    foreach k [list [expr {$ft - 1}] [expr {$ft + 1}]] {
        if {$k < 0 || $k > 255} continue
        if {![dict exists $fdict $k]} { error "rx_lib: trim code $k, next to $ft, was not run" }
        lappend gaps [expr {abs([dict get $fdict $k] - $f)}]
    }
    return [tcl::mathfunc::max {*}$gaps]
}

# The search's outcome from its log (tune_control), checked against its own lines: a dict with ft
# (the trim code), park, thr (the lowest code with G < 0 at ft; the park is one below, or 0), g (the
# conductance table at ft, code -> {f0 g}), f0 (the resonance at the park with ft), fstep (trim_step
# there), rounds, settled, window (B and C's sweep, {fa fb}), and with ghead lines also headroom =
# -G(63)/G(0). Fails when the park
# does not follow from the conductance lines, or the pick from the trim lines: settled 1, the trim
# code nearest f_target at the park; settled 2, the round whose resonance at its park lies nearest.
proc tune_read {text} {
    global f_target
    set t [rx_tagged $text tune 4]
    if {[llength $t] != 1} { error "rx_lib: want one tune line, found [llength $t]" }
    lassign [lindex $t 0] ft park rounds settled
    foreach v [list $ft $park $rounds $settled] {
        if {![string is integer -strict $v]} { error "rx_lib: unreadable tune line: [lindex $t 0]" }
    }
    if {$settled ni {1 2}} { error "rx_lib: unreadable tune line: [lindex $t 0]" }
    set g [parse_gcodes $text $ft]
    set thr [lowest_below $g 0.0]
    set want [expr {$thr == 0 ? 0 : $thr - 1}]
    if {$park != $want} { error "rx_lib: the search parked at $park, its conductance lines at $want" }
    set fc [dict create]
    foreach l [rx_tagged $text fcode 3] {
        lassign $l k c df
        if {![string is integer -strict $k] || ![string is integer -strict $c]} { error "rx_lib: unreadable trim line: $l" }
        if {$c == $park} { dict set fc $k [expr {$f_target + $df}] }
    }
    if {$settled == 1} {
        set pick [nearest_code $fc $f_target]
    } else {
        # the rounds' own (trim, park) pairs, by their resonance at the park
        set rf [dict create]
        foreach l [rx_tagged $text round 4] {
            lassign $l r k c df
            dict set rf $k [list $c [expr {$f_target + $df}]]
        }
        set pick [nearest_code [dict map {k v} $rf { lindex $v 1 }] $f_target]
        if {[lindex [dict get $rf $pick] 0] != $park} { error "rx_lib: the kept round parked at [lindex [dict get $rf $pick] 0], not $park" }
    }
    if {$pick != $ft} {
        error "rx_lib: the search kept trim code $ft, but its lines give $pick"
    }
    set w [rx_tagged $text window 2]
    if {[llength $w] != 1} { error "rx_lib: want one window line, found [llength $w]" }
    set out [dict create ft $ft park $park thr $thr g $g f0 [dict get $fc $ft] fstep [trim_step $fc $ft] \
        rounds $rounds settled $settled window [lindex $w 0]]
    set gh [dict create]
    foreach l [rx_tagged $text ghead 4] {
        lassign $l k c df gv
        if {$k == $ft} { dict set gh $c $gv }
    }
    if {[dict size $gh] > 0} {
        if {![dict exists $gh 0] || ![dict exists $gh 63]} { error "rx_lib: want G at codes 0 and 63 for the headroom" }
        if {[dict get $gh 0] <= 0} { error "rx_lib: code 0 leaves no tank loss (G = [dict get $gh 0])" }
        dict set out headroom [expr {-[dict get $gh 63] / [dict get $gh 0]}]
    }
    return $out
}

# The DAC code at which the trim is searched first: the middle of the thresholds met over the
# corners (6 at ff_cold to 53 at ss_hot); step C corrects the pick at the park.
set tune_code 30

# Run the search on the receiver at supply vdd; returns tune_read's dict. headroom 1 adds G at codes
# 0 and 63.
proc tune {dir header netlist root vdd {headroom 0}} {
    global tune_code
    set ctl [tune_control "v(xtop.tp) - v(xtop.tn)" $vdd $tune_code $headroom]
    return [tune_read [run_ngspice $dir tune_ac [static_deck $header $netlist $root $ctl]]]
}

# The transient decks' solver options. KLU: the same waveforms as the default solver to four
# digits, about 20 % less CPU a transient. abstol 100 pA (default 1 pA), far below the tank's
# currents at the detection level (~100 nA): a received bit's amplitude the same to five digits
# and 12 % fewer Newton iterations (tt, one bit at code 18, design run). AC and .noise keep the
# defaults: there abstol moved the operating point and G at the threshold by 0.5 uS a node.
proc tran_options {} {
    return ".options klu abstol=1e-10"
}

# The receiver with its logic lines driven by bench sources for one received bit from t = 0, as the
# controller's per-bit sequence drives them: slot 0 (0-200 ns) quench and pk_rst, slots 1-2
# Q-enhanced at the code, ramp_en from 600 ns, the strobe at 900 ns, next quench at 1 us. The
# code is cval, the ramp height rhv (parameters, so that alterparam can step them); cal, kick,
# ph and trim are low (bit path). The RF pin sees narrow-band input noise about f0 (sigma per
# 10 ns sample, as cosim_deck) and no tone.
proc bits_deck {header netlist root f0 sigma control} {
    set V "{vdd}"
    set e 200e-12
    return "* wurx receiver, one received bit driven by bench sources
[static_head $header $netlist $root "cval=0 rhv=0"]
vh4 h4 0 {vdd*bit(rhv,4)}
vh3 h3 0 {vdd*bit(rhv,3)}
vh2 h2 0 {vdd*bit(rhv,2)}
vh1 h1 0 {vdd*bit(rhv,1)}
vh0 h0 0 {vdd*bit(rhv,0)}
vlo lo 0 0
vqo qo 0 pwl(0 $V 200n $V [expr {200e-9 + $e}] 0 1u 0 [expr {1e-6 + $e}] $V)
vpr pr 0 pwl(0 $V 200n $V [expr {200e-9 + $e}] 0 1u 0 [expr {1e-6 + $e}] $V)
vre re 0 pwl(0 0 600n 0 [expr {600e-9 + $e}] $V 1u $V [expr {1e-6 + $e}] 0)
vcc cc 0 pwl(0 0 900n 0 [expr {900e-9 + $e}] $V 999.6n $V 999.8n 0)
vni ni 0 dc 0 trrandom(2 10n 3.7n $sigma 0)
vnq nq 0 dc 0 trrandom(2 10n 3.7n $sigma 0)
brfa rfa 0 v = v(ni)*cos(2*3.14159265*$f0*time) + v(nq)*sin(2*3.14159265*$f0*time)
rrf rfa rf 50
xtop rf c5 c4 c3 c2 c1 c0 h4 h3 h2 h1 h0 f7 f6 f5 f4 f3 f2 f1 f0 qo re lo pr cc lo lo lo lo lo lo lo lo cmp iref vdd 0 wurx_top
* next-stage load: the controller's input, est.
ccmp cmp 0 5f
[tran_options]
$control
.end
"
}

# The receiver with wurx_ctrl (RTL, build/rtl/wurx_ctrl.vvp) co-simulated in Icarus through d_cosim
# and bridges with 200 ps edges. CLK5 and QCLK rise together at each bit edge (QCLK 1 ps later:
# where the two sources' edge times differed in the last bits of a double, ngspice stopped with a
# time step too small); the reset is released at trel, between clock edges. load and code_in are
# bench levels. The RF pin sees a 50 ohm source: narrow-band input noise about f0 (sigma per 10 ns
# sample, 0 for none) plus a tone of EMF peak arf at f0, gated by the digital net `gate` that the
# caller's extra lines drive (or tie low). trim_in and rh_in (default 0) are the stored trim and ramp
# height that the load port restores with code; ftune_in (default 0) the stored frequency trim, which
# the controller takes at reset release with load high or low and drives onto the tank's ftune pins. Optional: iref (the bench's bias, default 20 uA) and rst2
# (a second reset, 300 ns long, from that time; 0 for none). ngspice lowers trtol to 1 wherever XSPICE devices sit;
# xtrtol = 7 keeps its default, since every bridge edge is a breakpoint already.
proc cosim_deck {header netlist root opts extra control} {
    set vvp [file join $root build rtl wurx_ctrl.vvp]
    if {![file exists $vvp]} { error "rx_lib: $vvp is missing (make rtl)" }
    foreach k {trel load code f0 sigma arf} {
        if {![dict exists $opts $k]} { error "rx_lib: cosim_deck needs $k" }
    }
    set iref 20e-6; set rst2 0; set trim_in 0; set rh_in 0; set ftune_in 0
    dict with opts {}
    if {$code < 0 || $code > 63} { error "rx_lib: stored code $code is out of range" }
    if {$trim_in < 0 || $trim_in > 31} { error "rx_lib: stored trim $trim_in is out of range" }
    if {$rh_in < 0 || $rh_in > 31} { error "rx_lib: stored ramp height $rh_in is out of range" }
    if {![string is integer -strict $ftune_in] || $ftune_in < 0 || $ftune_in > 255} { error "rx_lib: stored ftune $ftune_in is out of range" }
    set ci ""
    for {set k 5} {$k >= 0} {incr k -1} {
        append ci "vci$k ci$k 0 [expr {($code >> $k) & 1 ? "{vdd}" : 0}]\n"
    }
    for {set k 4} {$k >= 0} {incr k -1} {
        append ci "vti$k ti$k 0 [expr {($trim_in >> $k) & 1 ? "{vdd}" : 0}]\n"
    }
    for {set k 4} {$k >= 0} {incr k -1} {
        append ci "vhi$k hi$k 0 [expr {($rh_in >> $k) & 1 ? "{vdd}" : 0}]\n"
    }
    for {set k 7} {$k >= 0} {incr k -1} {
        append ci "vfi$k fi$k 0 [expr {($ftune_in >> $k) & 1 ? "{vdd}" : 0}]\n"
    }
    set noise ""
    if {$sigma > 0} {
        # two Gaussian sequences held for 10 ns (I and Q) on a carrier at f0: one-sided density
        # sigma^2 x 10 ns at the carrier, within 0.6 dB over +-20 MHz; samples 3.7 ns off the clock grid
        set noise "vni ni 0 dc 0 trrandom(2 10n 3.7n $sigma 0)
vnq nq 0 dc 0 trrandom(2 10n 3.7n $sigma 0)
bnoise rfa 0 v = v(ni)*cos(2*3.14159265*$f0*time) + v(nq)*sin(2*3.14159265*$f0*time)"
    } else {
        set noise "vnoise rfa 0 0"
    }
    set ins  {clk rst qclk cmp ld ci5 ci4 ci3 ci2 ci1 ci0 ti4 ti3 ti2 ti1 ti0 hi4 hi3 hi2 hi1 hi0 fi7 fi6 fi5 fi4 fi3 fi2 fi1 fi0}
    set outs {c5 c4 c3 c2 c1 c0 h4 h3 h2 h1 h0 t4 t3 t2 t1 t0 f7 f6 f5 f4 f3 f2 f1 f0 p1 p0 cal qo re ki pr cc da va cd ce}
    set insd {}; foreach n $ins { lappend insd ${n}d }
    set outsd {}; foreach n $outs { lappend outsd ${n}d }
    return "* wurx receiver with its controller
.include $header
.include $netlist
.include $root/spice/wurx_coil.spice
.include $root/spice/wurx_top.spice
[vcm_nodeset]
vdd vdd 0 {vdd}
* the bench's bias: 20 uA with 1 Meg of output resistance
iref vdd iref $iref
rref vdd iref 1meg
vclk clk 0 pulse(0 {vdd} 0 200p 200p 99.8n 200n)
vqclk qclk 0 pulse(0 {vdd} 1p 200p 200p 499.8n 1u)
vrst rst 0 pwl(0 0 $trel 0 [expr {$trel + 200e-12}] {vdd}[expr {$rst2 > 0 ? " $rst2 {vdd} [expr {$rst2 + 200e-12}] 0 [expr {$rst2 + 300e-9}] 0 [expr {$rst2 + 300.2e-9}] {vdd}" : ""}])
vld ld 0 [expr {$load ? "{vdd}" : 0}]
$ci
ain \[[join $ins]\] \[[join $insd]\] adcb
actl \[[join $insd]\] \[[join $outsd]\] ctl
aout \[[join $outsd]\] \[[join $outs]\] dacb
.model adcb adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p)
.model ctl d_cosim simulation=\"ivlng\" sim_args=\[\"$vvp\"\]
.model dacb dac_bridge(out_low=0 out_high={vdd} t_rise=200p t_fall=200p)
.option xtrtol=7
[tran_options]
$noise
vcar car 0 sin(0 1 $f0)
agb \[gate\] \[gatea\] gbridge
.model gbridge dac_bridge(out_low=0 out_high=1 t_rise=1n t_fall=1n)
brf rfs rfa v = $arf * v(car) * v(gatea)
rrf rfs rf 50
xtop rf c5 c4 c3 c2 c1 c0 h4 h3 h2 h1 h0 f7 f6 f5 f4 f3 f2 f1 f0 qo re ki pr cc cal p1 p0 t4 t3 t2 t1 t0 cmp iref vdd 0 wurx_top
* next-stage load: the controller's input, est.
ccmp cmp 0 5f
$extra
$control
.end
"
}

# Read a table that ngspice's wrdata wrote with wr_singlescale and wr_vecnames: a header of names,
# then rows of numbers. Returns a dict name -> list of values (the first column is the scale).
# A missing file, a short or garbled row, or no rows fails.
proc read_table {file} {
    if {![file exists $file]} { error "rx_lib: no table $file" }
    set f [open $file]; set lines [split [string trim [read $f]] \n]; close $f
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    if {[llength $names] < 2} { error "rx_lib: no header in $file" }
    set cols [lrepeat [llength $names] {}]
    set n 0
    foreach line [lrange $lines 1 end] {
        set vals [regexp -all -inline {\S+} $line]
        if {[llength $vals] != [llength $names]} { error "rx_lib: short row in $file: $line" }
        set i 0
        foreach v $vals {
            if {![string is double -strict $v]} { error "rx_lib: garbled value in $file: $v" }
            lset cols $i [concat [lindex $cols $i] $v]
            incr i
        }
        incr n
    }
    if {$n == 0} { error "rx_lib: no rows in $file" }
    set out [dict create]
    foreach name $names col $cols { dict set out $name $col }
    return $out
}

# The rows of a table up to time tend: linearize fills a run that a `stop` ended early up to the
# analysis's own stop time with rows that were never simulated. No row left fails.
proc table_until {table tend} {
    set times [dict get $table time]
    set n 0
    foreach t $times { if {$t > $tend} break; incr n }
    if {$n == 0} { error "rx_lib: no row of the table at or before $tend" }
    set out [dict create]
    dict for {k v} $table { dict set out $k [lrange $v 0 [expr {$n - 1}]] }
    return $out
}

# Times at which a line rises through level (interpolated between samples).
proc rising_edges {times values level} {
    set out {}
    for {set i 1} {$i < [llength $values]} {incr i} {
        set a [lindex $values [expr {$i - 1}]]; set b [lindex $values $i]
        if {$a < $level && $b >= $level} {
            set ta [lindex $times [expr {$i - 1}]]; set tb [lindex $times $i]
            lappend out [expr {$ta + ($tb - $ta) * ($level - $a) / ($b - $a)}]
        }
    }
    return $out
}

# A logic line's value (0 or 1) at time t: the last sample at or before t. t outside the table fails.
proc bit_at {times values t level} {
    if {$t < [lindex $times 0] || $t > [lindex $times end]} { error "rx_lib: time $t is outside the run" }
    set i [expr {[llength $times] - 1}]
    while {$i > 0 && [lindex $times $i] > $t} { incr i -1 }
    return [expr {[lindex $values $i] > $level ? 1 : 0}]
}

# A vector of logic lines (names MSB first) as a number at time t.
proc code_at {table names t level} {
    set times [dict get $table time]
    set c 0
    foreach n $names {
        if {![dict exists $table $n]} { error "rx_lib: no line $n in the table" }
        set c [expr {2 * $c + [bit_at $times [dict get $table $n] $t $level]}]
    }
    return $c
}

# ---- The search's decisions, from a co-simulation's logic lines (wrdata of v(ki) v(cal) v(c5..c0)
# v(t4..t0) v(ce), linearized) ----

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
    if {[llength $kicks] == 0} { error "rx_lib: no kick in the trial run" }
    set cl {v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)}
    set c1 [code_at $table $cl [expr {[lindex $kicks 0] - 50e-9}] [expr {$vdd / 2}]]
    if {$c1 != $loaded} { error "rx_lib: the retest ran at code $c1, not the loaded $loaded" }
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
