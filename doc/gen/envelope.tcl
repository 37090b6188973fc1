#!/usr/bin/env tclsh
# Envelope curves for doc/envelope.png: from the park bench's plot run (envelope_CODE, columns
# time and |v(tp,tn) - DC|), the peak over each 1 ns, for the park (the lower code) and one code up.
# Writes "t_ns park_mv up_mv" lines. Usage: envelope.tcl RUNDIR OUT
lassign $argv dir out
set files [lsort -dictionary [glob -nocomplain -directory $dir envelope_*]]
if {[llength $files] != 2} { puts stderr "envelope.tcl: want two envelope files in $dir, found [llength $files]"; exit 1 }
set codes {}
foreach f $files { if {![regexp {envelope_(\d+)$} $f - c]} { puts stderr "envelope.tcl: unexpected file $f"; exit 1 }; lappend codes $c }
# the park is the lower code
if {[lindex $codes 0] > [lindex $codes 1]} { set files [lreverse $files]; set codes [lreverse $codes] }
foreach f $files k {0 1} {
    set peaks($k) [dict create]
    set fh [open $f]
    while {[gets $fh line] >= 0} {
        if {[llength $line] != 2 || ![string is double -strict [lindex $line 0]] || ![string is double -strict [lindex $line 1]]} {
            puts stderr "envelope.tcl: unreadable line in $f: $line"; exit 1
        }
        set bin [expr {int(floor([lindex $line 0] / 1e-9))}]
        set v [expr {[lindex $line 1] * 1e3}]
        if {![dict exists $peaks($k) $bin] || [dict get $peaks($k) $bin] < $v} { dict set peaks($k) $bin $v }
    }
    close $fh
}
set o [open $out w]
# one header line of column titles (gnuplot's columnhead); peak of |v(tp,tn) - DC| each ns, mV
puts $o "t_ns \"park, code [lindex $codes 0] (decays)\" \"code [lindex $codes 1] (grows)\""
set bins [lsort -integer [dict keys $peaks(0)]]
# the last bin is a part of a nanosecond
foreach bin [lrange $bins 0 end-1] {
    if {![dict exists $peaks(1) $bin]} continue
    puts $o "$bin [dict get $peaks(0) $bin] [dict get $peaks(1) $bin]"
}
close $o
puts "park [lindex $codes 0], up [lindex $codes 1]"
