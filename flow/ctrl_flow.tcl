#!/usr/bin/env tclsh
# ctrl_flow: wurx_ctrl through OpenROAD-flow-scripts (sky130hd) to a routed, filled 6_final.odb, then
# sign-off timing at the slow and the fast corner, each alone, with the SDC's 5 % derate.
# Works in $SIGNOFF_DIR, or build/flow_c; prints slack_slow_ns, slack_fast_ns and violations.
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here reports.tcl]

proc fail {msg} { puts "ctrl_flow: $msg"; exit 1 }

set dir [expr {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""
               ? $env(SIGNOFF_DIR) : [file join $root build flow_c]}]
set dir [file normalize $dir]
if {![info exists env(PDK_ROOT)]} { set env(PDK_ROOT) /opt/pdk }
if {![info exists env(FLOW_HOME)]} { set env(FLOW_HOME) /opt/orfs/flow }
foreach tool {make yosys openroad klayout} {
    if {[auto_execok $tool] eq ""} { fail "$tool is not installed" }
}
set timer /usr/bin/time
if {![file executable $timer]} { fail "$timer is not installed" }
set lib_dir [file join $env(PDK_ROOT) sky130A libs.ref sky130_fd_sc_hd lib]
set rcx_dir [file join $env(PDK_ROOT) sky130A libs.tech openlane]
# Each sign-off corner: its Liberty (as in config.mk) and its RC rules.
set corners [dict create \
    slow [list [file join $lib_dir sky130_fd_sc_hd__ss_n40C_1v60.lib] \
               [file join $rcx_dir rules.openrcx.sky130A.max.calibre]] \
    fast [list [file join $lib_dir sky130_fd_sc_hd__ff_n40C_1v95.lib] \
               [file join $rcx_dir rules.openrcx.sky130A.min.calibre]]]
foreach path [list [file join $env(FLOW_HOME) Makefile] {*}[concat {*}[dict values $corners]]] {
    if {![file isfile $path]} { fail "missing $path" }
}

# A fresh run: the flow's own folders go, so that make rebuilds every step.
file mkdir $dir
foreach sub {logs objects reports results sta} { file delete -force [file join $dir $sub] }
set env(TMPDIR) /tmp
set env(NUM_CORES) 2
set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=[file join $here config.mk] WORK_HOME=$dir NUM_CORES=2]
set flow_log [file join $dir flow.log]
set flow_time [file join $dir flow_time.txt]
if {[catch {exec $timer -f "wall %e user %U sys %S" -o $flow_time {*}$make >& $flow_log}]} {
    catch {puts [exec tail -n 25 $flow_log]}
    fail "the flow failed (see $flow_log)"
}
set base wurx_ctrl/base
set results [file join $dir results sky130hd $base]
set reports [file join $dir reports sky130hd $base]
set logs [file join $dir logs sky130hd $base]
foreach f {6_final.odb 6_final.gds} {
    if {![file isfile [file join $results $f]]} { fail "the flow left no $f" }
}

# Sign-off timing, one corner loaded at a time.
file mkdir [file join $dir sta]
set time_files [list $flow_time]
foreach {corner files} $corners {
    lassign $files lib rcx
    set env(WURX_ODB) [file join $results 6_final.odb]
    set env(WURX_LIB) $lib
    set env(WURX_RCX) $rcx
    set env(WURX_SDC) [file join $here constraint.sdc]
    set env(WURX_OUT) [file join $dir sta $corner]
    set sta_time [file join $dir sta $corner.time]
    if {[catch {exec $timer -f "wall %e user %U sys %S" -o $sta_time \
                    openroad -exit -no_init -threads 2 [file join $here sta.tcl] >& $env(WURX_OUT).log}]} {
        catch {puts [exec tail -n 15 $env(WURX_OUT).log]}
        fail "sign-off timing at the $corner corner failed (see $env(WURX_OUT).log)"
    }
    if {[catch {log_warnings $env(WURX_OUT).log} warned] || [llength $warned]} {
        fail "sign-off timing at the $corner corner: [join $warned {; }]"
    }
    lappend time_files $sta_time
}

if {[catch {
    set slow_rpt [file join $dir sta slow.rpt]
    set fast_rpt [file join $dir sta fast.rpt]
    set slack_slow [worst_slack $slow_rpt]
    set slack_fast [worst_slack $fast_rpt]
    set drc [count_route_drc [file join $reports 5_route_drc.rpt] [file join $logs 5_2_route.log]]
    set antennas [count_antennas [file join $reports drt_antennas.log] [file join $logs 5_2_route.log]]
    set slow_text [read_text $slow_rpt]
    set cells [expr {int([report_value $slow_text cells])}]
    set area [report_value $slow_text core_area_um2]
    set wall 0.0; set cpu 0.0
    foreach path $time_files {
        lassign [read_run_time $path] w c
        set wall [expr {$wall + $w}]; set cpu [expr {$cpu + $c}]
    }
    set notes {}
    foreach corner {slow fast} {
        set text [read_text [file join $dir sta $corner.rpt]]
        lassign [read_slacks [file join $dir sta $corner.rpt]] setup hold
        lappend notes [format \
            "%s corner: setup %.3f ns, hold %.3f ns; %d slew and %d capacitance limits broken" \
            $corner $setup $hold [expr {int([report_value $text slew_violations])}] \
            [expr {int([report_value $text capacitance_violations])}]]
    }
} msg]} {
    fail $msg
}

puts [format "slack_slow_ns = %.3f" $slack_slow]
puts [format "slack_fast_ns = %.3f" $slack_fast]
puts "violations = [expr {$drc + $antennas}]"
puts "cells = $cells"
puts [format "core_area_um2 = %.1f" $area]
puts [format "flow_cpu_s = %.1f" $cpu]
puts [format "flow_wall_s = %.1f" $wall]
foreach note $notes { puts "note: $note" }
puts "note: violations are $drc of the detailed router's final DRC report and $antennas nets\
 of the final antenna check"
puts "note: cells exclude fill and tap cells; CPU and wall seconds are the flow's and the two\
 timing runs'"
