# Timing and routing check of the final design, run by scripts/flow.tcl through the flow's make run

source $::env(SCRIPTS_DIR)/load.tcl
load_design 6_final.odb 6_final.sdc

# Both corners see the one SPEF that the flow extracted from the final routing.
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}
set_propagated_clock [all_clocks]

set figures {}

# routing
set report [file join $::env(REPORTS_DIR) final_drc.rpt]
file delete $report
drt::check_drc -output_file $report -marker_name final
set category [[ord::get_db_block] findMarkerCategory final]
if {$category eq "NULL"} {
    error "check_drc left no marker category on the final design"
}
lappend figures drc_markers [$category getMarkerCount]

# worst slacks
set timing [file join $::env(REPORTS_DIR) final_timing.rpt]
foreach corner $::env(CORNERS) {
    lappend figures setup_slack_${corner}_ns [sta::worst_slack -max -corner $corner]
    lappend figures hold_slack_${corner}_ns [sta::worst_slack -min -corner $corner]
    report_checks -path_delay max -corner $corner -format full_clock_expanded >> $timing
    report_checks -path_delay min -corner $corner -format full_clock_expanded >> $timing
}

# derate
# OpenSTA has no command that reports a derate back, so we measure it: the data arrival of the worst
# register path at each corner, late and early, with the final SDC's derates and again with none. A
# path from a register has no input delay, and every delay on it (clock tree included) is derated.
# The second search names each pin and transition of the first path, because the worst path by slack
# can change when the derates go.
proc same_path {end} {
    set points [get_property $end points]
    set arguments [list -from [get_property $end startpoint]]
    foreach point [lrange $points 0 end-1] {
        set through [expr {[$point edge] eq "^" ? "-rise_through" : "-fall_through"}]
        lappend arguments $through [$point pin]
    }
    set last [lindex $points end]
    lappend arguments [expr {[$last edge] eq "^" ? "-rise_to" : "-fall_to"}] [$last pin]
    return $arguments
}

set paths {}
foreach corner $::env(CORNERS) {
    foreach {kind delay} {late max early min} {
        set ends [find_timing_paths -path_delay $delay -corner $corner -from [all_registers]]
        if {[llength $ends] == 0} {
            error "no register path at the $corner corner ($delay)"
        }
        set end [lindex $ends 0]
        lappend paths ${kind}_${corner} $delay $corner [same_path $end] [$end data_arrival_time]
    }
}
unset_timing_derate
foreach {name delay corner arguments derated} $paths {
    set ends [find_timing_paths -path_delay $delay -corner $corner {*}$arguments]
    if {[llength $ends] != 1} {
        error "the $name path was found [llength $ends] times without the derates"
    }
    lappend figures ${name}_ratio [expr {$derated / [[lindex $ends 0] data_arrival_time]}]
}

# power, vectorless: the clock runs on after calibration for the sensor monitor, and the inputs
# switch about once in 64 clocks (SQ at 470 kHz is one edge in 68)
set_power_activity -input -activity 0.015
foreach corner $::env(CORNERS) {
    sta::redirect_string_begin
    report_power -corner $corner
    set text [sta::redirect_string_end]
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $text -> total]} {
        error "no total in the power report at the $corner corner"
    }
    lappend figures power_${corner}_uw [expr {1e6 * $total}]
}

# size
set cells 0
foreach instance [[ord::get_db_block] getInsts] {
    set master [$instance getMaster]
    if {![$master isFiller] && [$master getType] ne "CORE_WELLTAP"} {
        incr cells
    }
}
lappend figures cells $cells
set die [[ord::get_db_block] getDieArea]
lappend figures die_width_um [ord::dbu_to_microns [$die dx]]
lappend figures die_height_um [ord::dbu_to_microns [$die dy]]

# The figures are written only once all of them are measured, so a session that stops leaves no file.
set channel [open [file join $::env(REPORTS_DIR) final_figures.txt] w]
foreach {name value} $figures {
    puts $channel "$name = $value"
}
close $channel
