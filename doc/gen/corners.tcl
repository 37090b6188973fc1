#!/usr/bin/env tclsh
# The datasheet's table over corners, from the benches' logs of one `signoff run` of
# signoff/wurx.toml (its folder build/signoff/wurx/spec: BENCH/CORNER[_sample_N]/command.log for
# command benches, the deck's log for s11). Prints markdown rows: figure, the four corners, the
# view, the bench. Usage: corners.tcl SPECDIR
# A figure that a log lacks fails: the table is made whole or not at all.
set corners {tt ss_hot ss_cold ff_cold}
lassign $argv spec
if {$spec eq "" || ![file isdirectory $spec]} { puts stderr "corners.tcl: no folder '$spec'"; exit 1 }

# "name = number" lines of one log (the last value of each name)
proc figures {file} {
    set f [open $file]; set text [read $f]; close $f
    set d [dict create]
    foreach {- k v} [regexp -all -inline -line {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $text] { dict set d $k $v }
    return $d
}
proc log_of {spec bench where} {
    set dir [file join $spec $bench $where]
    foreach name {command.log} { if {[file exists [file join $dir $name]]} { return [file join $dir $name] } }
    # a deck bench: the deck's own log
    set logs [glob -nocomplain -directory $dir *.log]
    if {[llength $logs] != 1} { error "corners.tcl: want one log in $dir, found [llength $logs]" }
    return [lindex $logs 0]
}
proc fig {spec bench where name} {
    set d [figures [log_of $spec $bench $where]]
    if {![dict exists $d $name]} { error "corners.tcl: no $name in $bench/$where" }
    return [dict get $d $name]
}
# worst (max or min) and range over a corner's mismatch samples
proc samples {spec bench corner name} {
    set vals {}
    foreach dir [lsort -dictionary [glob -nocomplain -directory [file join $spec $bench] -tails ${corner}_sample_*]] {
        lappend vals [fig $spec $bench $dir $name]
    }
    if {$vals eq {}} { error "corners.tcl: no samples of $bench at $corner" }
    return [lsort -real $vals]
}

proc row {label fmt view bench script} {
    global spec corners
    set cells {}
    foreach c $corners {
        if {[catch {apply $script $spec $c} v]} { puts stderr $v; exit 1 }
        # a figure printed as is keeps its text (expr would read 0000 as 0)
        lappend cells [if {$fmt eq ""} { set v } else { format $fmt $v }]
    }
    puts "| $label | [join $cells { | }] | $view | $bench |"
}

puts "| figure | tt | ss_hot | ss_cold | ff_cold | view | bench |"
puts "|---|---|---|---|---|---|---|"
row "tank resonance at the park, AC (GHz)" %.3f extracted wake {{spec c} {fig $spec wake $c f0_ghz}}
row "frequency trim ftune, nominal draw / 6 mismatch samples" "" extracted "wake, park" {{spec c} {set v [samples $spec park $c ftune]; return "[fig $spec wake $c ftune] / [expr {[lindex $v 0] == [lindex $v end] ? [lindex $v 0] : "[lindex $v 0] to [lindex $v end]"}]"}}
row "resonance's distance from 2.44 GHz, worst of 6 samples (MHz; limit: half the run's own step)" %.3f extracted park {{spec c} {lindex [samples $spec park $c f0_err_mhz] end}}
row "trim step at 2.44 GHz, widest of 6 samples (MHz)" %.2f extracted park {{spec c} {lindex [samples $spec park $c f_step_mhz] end}}
row "DAC headroom on tank loss, -G(63)/G(0), worst of 6 samples (limit >= 0.2)" %.3f extracted park {{spec c} {lindex [samples $spec park $c headroom] 0}}
row "admittance threshold code, nominal draw" "" extracted wake {{spec c} {fig $spec wake $c thr_code}}
row "threshold code over a trial's strobe period (the controller's), nominal draw" "" extracted wake {{spec c} {fig $spec wake $c thr_strobed_code}}
row "admittance threshold code, 6 mismatch samples" "" extracted park {{spec c} {set v [samples $spec park $c thr_code]; expr {[lindex $v 0] == [lindex $v end] ? [lindex $v 0] : "[lindex $v 0] to [lindex $v end]"}}}
row "envelope ratio at the park, worst of 6 samples (limit <= 0.95)" %.3g extracted park {{spec c} {lindex [samples $spec park $c decay_ratio] end}}
row "envelope ratio one code up, worst of 6 samples (limit >= 1.05)" %.3g extracted park {{spec c} {lindex [samples $spec park $c grow_ratio] 0}}
row "worst S11, 2.40-2.48 GHz (dB; limit <= -8)" %.2f "schematic LNA, extracted core as load" s11 {{spec c} {fig $spec s11 $c s11_max_db}}
row "LNA alone, ib fed by the s11 bench's source, not through wurx_bias (mA)" %.3f schematic s11 {{spec c} {fig $spec s11 $c lna_ma}}
row "input-referred noise at f0 (nV/sqrt(Hz), .noise)" %.2f extracted model {{spec c} {fig $spec model $c noise_nv}}
row "LNA Gm_eff into the tank (mS)" %.1f extracted model {{spec c} {fig $spec model $c gm_eff_ms}}
row "tank capacitance a node (pF)" %.3f extracted model {{spec c} {fig $spec model $c c_pf}}
row "one LSB of G_net at the threshold (uS a node)" %.1f extracted model {{spec c} {fig $spec model $c lsb_us}}
row "A1, limit cycle one LSB past the threshold (mV a node)" %.1f extracted model {{spec c} {fig $spec model $c a1_mv}}
row "search's detection level d (mV a node)" %.2f "extracted (sampler schematic)" model {{spec c} {fig $spec model $c d_mv}}
row "bit path's trip (mV a node)" %.1f "extracted (comparator schematic)" model {{spec c} {fig $spec model $c trip_mv}}
row "search length, worst of 20 noise seeds (CLK5 cycles; limit <= 150)" "" model model {{spec c} {fig $spec model $c search_cycles}}
row "model's threshold against the transistors' (LSB; limit <= 1)" "" model model {{spec c} {fig $spec model $c thr_err_lsb}}
row "share of 200 draws parked one code off" %.3f model model {{spec c} {fig $spec model $c park_off_share}}
row "'0' error at the kept ramp height (10 000 quiet bits)" %.2g model model {{spec c} {fig $spec model $c zero_err}}
# the harness prints the sweep's top (-20 dBm) where no power reaches 1e-3
proc sens {v} { expr {$v >= -20.0 ? "not reached by -20" : [format %.2f $v]} }
row "sensitivity, BER 1e-3 at 1 Mb/s, tone at f0 (dBm; limit <= -72)" "" model model {{spec c} {sens [fig $spec model $c sens_dbm]}}
row "sensitivity to a 2.44 GHz tone (dBm)" "" model model {{spec c} {sens [fig $spec model $c sens_244_dbm]}}
row "quiet bit after a rest / a '0' / a '1' at a fixed height (mV a node)" "" extracted ramp {{spec c} {return "[format %.1f [fig $spec ramp $c quiet_rest_mv]] / [format %.1f [fig $spec ramp $c quiet_after0_mv]] / [format %.1f [fig $spec ramp $c quiet_after1_mv]]"}}
row "their spread, max / min - 1 (limit <= 0.1)" %.3f extracted ramp {{spec c} {fig $spec ramp $c ramp_memory}}
row "regeneration a code of rh (Np)" %.3f extracted ramp {{spec c} {fig $spec ramp $c np_per_code}}
row "1011 at -65 dBm, from a stored calibration: bits read" "" "extracted + RTL" wake {{spec c} {fig $spec wake $c rx_bits}}
row "park code held / ramp height loaded" "" "extracted + RTL" wake {{spec c} {return "[fig $spec wake $c park_code] / [fig $spec wake $c rh_code]"}}
row "mean supply power while receiving (mW; limit <= 12 at tt)" %.2f "extracted + RTL" wake {{spec c} {fig $spec wake $c power_mw}}
