#!/usr/bin/env tclsh
# Tests of the flow's report readers (flow/reports.tcl): typed-in report snippets with known
# answers, the worse of two slacks in both orders, and missing or garbled reports, which must fail.
# Writes its inputs into tests/cases/flow/. Ends with "N passed, M failed".
set here [file dirname [file normalize [info script]]]
set root [file dirname [file dirname $here]]
source [file join $root flow reports.tcl]

set passed 0; set failed 0
proc check {name cond} {
    global passed failed
    if {[uplevel 1 [list expr $cond]]} { incr passed } else { incr failed; puts "FAIL $name" }
}
proc fails {name script} {
    global passed failed
    if {[catch {uplevel 1 $script}]} { incr passed } else { incr failed; puts "FAIL $name: no error" }
}
set cases [file join $root tests cases flow]
file mkdir $cases
proc case {name text} {
    set path [file join $::cases $name]
    set f [open $path w]; puts -nonewline $f $text; close $f
    return $path
}

# --- worst_slack: OpenSTA's report_worst_slack lines, either order, either one worse ---
set hold_worse [case slack_hold_worse.rpt "worst slack max 97.1234\nworst slack min 0.1580\ncells 1098\n"]
set setup_worse [case slack_setup_worse.rpt "worst slack min 0.6286\nworst slack max -0.2500\n"]
check "hold the worse, setup line first" {[worst_slack $hold_worse] == 0.158}
check "setup the worse, hold line first" {[worst_slack $setup_worse] == -0.25}
check "both read, in order setup hold" {[read_slacks $setup_worse] eq {-0.25 0.6286}}
check "a negative hold is the worst" {[worst_slack [case slack_neg_hold.rpt "worst slack max 3.5\nworst slack min -0.0400\n"]] == -0.04}
fails "garbled number" { worst_slack [case slack_garbled.rpt "worst slack max 1.2.3\nworst slack min 0.1\n"] }
fails "infinite slack (nothing timed)" { worst_slack [case slack_inf.rpt "worst slack max INF\nworst slack min 0.1\n"] }
fails "no hold line" { worst_slack [case slack_no_hold.rpt "worst slack max 97.1\n"] }
fails "two setup lines" { worst_slack [case slack_twice.rpt "worst slack max 1\nworst slack max 2\nworst slack min 0.1\n"] }
fails "empty value" { worst_slack [case slack_empty.rpt "worst slack max\nworst slack min 0.1\n"] }
fails "no report" { worst_slack [file join $cases nosuch.rpt] }

# --- report_value: one "key value" line ---
check "cells" {[report_value "cells 1098\ncore_area_um2 16818.6\n" cells] == 1098}
check "core area" {[report_value "cells 1098\ncore_area_um2 16818.6\n" core_area_um2] == 16818.6}
fails "key missing" { report_value "cells 1098\n" core_area_um2 }

# --- count_route_drc: the router's final report against its log's last count ---
set two_drc "violation type: Metal Spacing\n\tsrcs: net:_0743_\n\tbbox = (5.1450, 85.3000) - (5.4350, 85.3950) on Layer met1\nviolation type: Short\n\tsrcs: net:_0410_ net:tacc\\\[2\\\]\n\tbbox = (19.4050, 88.3600) - (19.6950, 88.4550) on Layer met2\n"
set log_two [case route_two.log "\[INFO DRT-0199\]   Number of violations = 473.\n\[INFO DRT-0199\]   Number of violations = 2.\n"]
set log_zero [case route_zero.log "\[INFO DRT-0199\]   Number of violations = 6.\n\[INFO DRT-0199\]   Number of violations = 0.\n"]
check "two violations listed" {[count_route_drc [case drc_two.rpt $two_drc] $log_two] == 2}
check "empty report, clean route" {[count_route_drc [case drc_empty.rpt ""] $log_zero] == 0}
fails "report and log disagree" { count_route_drc [case drc_two.rpt $two_drc] $log_zero }
fails "log without a count" { count_route_drc [case drc_empty.rpt ""] [case route_none.log "routing...\n"] }
fails "garbled count" { count_route_drc [case drc_empty.rpt ""] [case route_bad.log "Number of violations = many.\n"] }
fails "no report" { count_route_drc [file join $cases nosuch.rpt] $log_zero }

# --- count_antennas: the last check in the log, with its report file ---
set ant_log_clean [case ant_clean.log "\[INFO ANT-0002\] Found 3 net violations.\n\[INFO ANT-0001\] Found 5 pin violations.\nrepair_antennas\n\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0001\] Found 0 pin violations.\n"]
set ant_log_two [case ant_two.log "\[INFO ANT-0002\] Found 0 net violations.\n\[INFO ANT-0002\] Found 2 net violations.\n\[INFO ANT-0001\] Found 4 pin violations.\n"]
set ant_listed [case ant_listed.rpt "Net: _0123_\n  Pin: _456_/A\n  Layer: met2 PAR: 410.2 Ratio: 400.0 (Area)\n"]
check "clean after repair (last check)" {[count_antennas [case ant_empty.rpt ""] $ant_log_clean] == 0}
check "two nets at the last check" {[count_antennas $ant_listed $ant_log_two] == 2}
fails "zero but the report lists nets" { count_antennas $ant_listed $ant_log_clean }
fails "nets counted but none listed" { count_antennas [case ant_empty.rpt ""] $ant_log_two }
fails "no antenna check in the log" { count_antennas [case ant_empty.rpt ""] [case ant_none.log "routing\n"] }
fails "no antenna report" { count_antennas [file join $cases nosuch.rpt] $ant_log_clean }

# --- read_run_time ---
lassign [read_run_time [case time_ok.txt "wall 169.65 user 222.02 sys 13.39\n"]] wall cpu
check "wall seconds" {$wall == 169.65}
check "cpu is user plus system" {abs($cpu - 235.41) < 1e-9}
fails "garbled time" { read_run_time [case time_bad.txt "wall 1:02.3 user 2 sys 1\n"] }
fails "no time line" { read_run_time [case time_none.txt "Command terminated by signal 9\n"] }

# --- log_warnings: the sign-off timing's log must be clean ---
set clean_log [case sta_clean.log "OpenROAD 26Q2\n\[INFO ORD-0030\] Using 2 thread(s).\n\[INFO RCX-0443\] 1147 nets finished\n"]
check "clean log" {[llength [log_warnings $clean_log]] == 0}
set warned [log_warnings [case sta_warned.log "\[INFO ORD-0030\] Using 2 thread(s).\n\[WARNING STA-0138\] clock arg 'nosuchclock' clock not found.\nWarning: There is 1 input port missing set_input_delay.\n\[ERROR ORD-0007\] x.odb does not exist.\n"]]
check "a warning, a plain warning and an error found" {[llength $warned] == 3}
check "the unknown clock named" {[string match *nosuchclock* [lindex $warned 0]]}
fails "no log" { log_warnings [file join $cases nosuch.log] }

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
