#!/usr/bin/env tclsh
# Curves for doc/bits.png from a run of the wake bench (make sim: wake.txt, its table of logic lines
# at 1 ns, and command.log with pattern_us): the DAC code, cal, cal_done, data and valid against time,
# and the pattern sent (1011 from pattern_us on, one bit a microsecond), to 100 ns after its end. Logic levels are read at half
# the supply (vdd, from the run's corner: 1.8 V at tt). Usage: bits.tcl RUNDIR OUT [VDD]
lassign $argv dir out vdd
if {$vdd eq ""} { set vdd 1.8 }
set f [open [file join $dir command.log]]; set log [read $f]; close $f
if {![regexp -line {^pattern_us = (\S+)$} $log - tbus] || ![string is double -strict $tbus]} {
    puts stderr "bits.tcl: no pattern_us in $dir/command.log"; exit 1
}
set tb [expr {$tbus * 1e-6}]
set f [open [file join $dir wake.txt]]
set head [gets $f]
set names [lrange $head 0 end]
set want {v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) v(cal) v(cd) v(da) v(va)}
foreach w $want {
    set i [lsearch -exact $names $w]
    if {$i < 0} { puts stderr "bits.tcl: no column $w in wake.txt"; exit 1 }
    set col($w) $i
}
set o [open $out w]
puts $o "# t_us code cal cal_done data valid sent  (from $dir; sent: 1011 from [format %.3f $tbus] us)"
set pattern {1 0 1 1}
set n 0
while {[gets $f line] >= 0} {
    if {[llength $line] != [llength $names]} { puts stderr "bits.tcl: short row in wake.txt"; exit 1 }
    incr n
    if {$n % 10} continue
    set t [lindex $line 0]
    if {$t > $tb + 4.1e-6} break
    set code 0
    foreach w {v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)} { set code [expr {2 * $code + ([lindex $line $col($w)] > $vdd / 2)}] }
    set lv {}
    foreach w {v(cal) v(cd) v(da) v(va)} { lappend lv [expr {[lindex $line $col($w)] > $vdd / 2 ? 1 : 0}] }
    set k [expr {int(floor(($t - $tb) / 1e-6))}]
    set sent [expr {$k >= 0 && $k < 4 ? [lindex $pattern $k] : 0}]
    puts $o "[format %.4f [expr {$t * 1e6}]] $code [join $lv " "] $sent"
}
close $f; close $o
if {$n == 0} { puts stderr "bits.tcl: empty wake.txt"; exit 1 }
