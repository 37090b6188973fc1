# Readers of the flow's reports for ctrl_flow.tcl: slack, routing DRC, antennas, run time
# Each returns a number read from its report or raises an error; none returns a default.

proc read_text {path} {
    if {![file isfile $path]} { error "no report $path" }
    set f [open $path r]
    set text [read $f]
    close $f
    return $text
}

# A finite decimal number, or an error naming what it was read for.
proc number_of {word what} {
    if {![string is double -strict $word] || [string match -nocase *inf* $word]
        || [string match -nocase *nan* $word]} {
        error "$what: '$word' is not a number"
    }
    return [expr {double($word)}]
}

# The value on the one line "KEY VALUE" of a report (KEY may hold spaces); an error if there is
# no such line or more than one.
proc report_value {text key} {
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string first "$key " $line] == 0} {
            lappend found [string trim [string range $line [string length $key] end]]
        }
    }
    if {[llength $found] != 1} { error "[llength $found] lines '$key' where one was expected" }
    return [number_of [lindex $found 0] $key]
}

# OpenSTA's report_worst_slack -max and -min in one file: {setup hold}, in the report's unit (ns).
proc read_slacks {path} {
    set text [read_text $path]
    return [list [report_value $text "worst slack max"] [report_value $text "worst slack min"]]
}

# The worse of the setup and hold slacks.
proc worst_slack {path} {
    lassign [read_slacks $path] setup hold
    return [expr {min($setup, $hold)}]
}

# The detailed router's last "Number of violations = N" in its log.
proc router_final_count {log} {
    set counts [regexp -all -inline {Number of violations = ([^\s.]+)\.} [read_text $log]]
    if {![llength $counts]} { error "$log: no violation count from the detailed router" }
    return [number_of [lindex $counts end] "router's violation count"]
}

# Violations in the detailed router's final DRC report (-output_drc): one "violation type:" line
# each; an empty report is a clean route. It must agree with the router's own last count.
proc count_route_drc {rpt log} {
    set n [regexp -all -line {^\s*violation type:} [read_text $rpt]]
    set said [router_final_count $log]
    if {$n != $said} { error "$rpt lists $n violations, the router's log says [expr {int($said)}]" }
    return $n
}

# Nets that break an antenna rule at the flow's final check_antennas: the last "Found N net
# violations" in the log (its "pin violations" are the same nets, gate by gate). The check's report
# file must exist, and holds something exactly when N is not 0.
proc count_antennas {rpt log} {
    set counts [regexp -all -inline {Found ([^\s.]+) net violations\.} [read_text $log]]
    if {![llength $counts]} { error "$log: no antenna check" }
    set n [number_of [lindex $counts end] "net antenna violations"]
    set listed [string length [string trim [read_text $rpt]]]
    if {($n == 0) != ($listed == 0)} { error "$rpt does not agree with the count $n in $log" }
    return [expr {int($n)}]
}

# The warning and error lines of an OpenROAD log (the sign-off timing's must have none: a constraint
# that names nothing is only a warning there).
proc log_warnings {path} {
    set found {}
    foreach line [split [read_text $path] \n] {
        if {[regexp {^(\[(WARNING|ERROR) |Warning: |Error: )} $line]} { lappend found $line }
    }
    return $found
}

# /usr/bin/time -f "wall %e user %U sys %S": {wall cpu} in seconds, cpu = user + sys.
proc read_run_time {path} {
    set text [read_text $path]
    if {![regexp {wall (\S+) user (\S+) sys (\S+)} $text -> wall user sys]} {
        error "$path: no 'wall .. user .. sys ..' line"
    }
    set wall [number_of $wall "wall seconds"]
    return [list $wall [expr {[number_of $user "user seconds"] + [number_of $sys "system seconds"]}]]
}
