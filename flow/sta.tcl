# wurx_ctrl sign-off timing at one corner: the routed layout, that corner's Liberty alone, its RC
# Run by ctrl_flow.tcl as `openroad -exit -no_init sta.tcl`, with WURX_ODB, WURX_LIB, WURX_RCX,
# WURX_SDC and WURX_OUT (the report's path without extension) in the environment.
foreach var {WURX_ODB WURX_LIB WURX_RCX WURX_SDC WURX_OUT} {
    if {![info exists ::env($var)]} { puts stderr "sta.tcl: $var is not set"; exit 1 }
}
set out $::env(WURX_OUT)

read_db $::env(WURX_ODB)
read_liberty $::env(WURX_LIB)

# OpenRCX with the kit's rules for this corner (max RC at the slow one, min at the fast one).
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(WURX_RCX)
write_spef $out.spef

# The SDC as after the clock tree (budgets from the tree's mean arrival, clocks propagated), then
# the parasitics again, since its loads came after the first reading.
set ::clock_tree_built 1
read_sdc $::env(WURX_SDC)
read_spef $out.spef

# The figures: worst setup (with recovery) and hold (with removal) slack, and the design's size.
set block [ord::get_db_block]
set cells 0
foreach inst [$block getInsts] {
    if {[[$inst getMaster] getType] ni {CORE_SPACER CORE_WELLTAP}} { incr cells }
}
set core [$block getCoreArea]
set um [$block getDbUnitsPerMicron]
sta::redirect_file_begin $out.rpt
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "cells $cells"
puts "core_area_um2 [format %.1f [expr {double([$core dx]) * [$core dy] / $um / $um}]]"
puts "slew_violations [sta::max_slew_violation_count]"
puts "capacitance_violations [sta::max_capacitance_violation_count]"
sta::redirect_file_end

# For the record: the worst paths of each kind, unconstrained points and limits.
sta::redirect_file_begin $out.paths
report_checks -path_delay max -group_path_count 3 -digits 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -digits 3 -fields {slew cap}
check_setup -verbose
report_check_types -max_slew -max_capacitance -violators
sta::redirect_file_end
