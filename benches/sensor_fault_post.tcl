# Post script of bench sensor_fault: SQ and the VDD current with the sensor open and shorted

namespace eval sensor_fault_post {
    variable root [file normalize [file join [file dirname [info script]] ..]]

    # Both runs last 20 us from rest and every figure comes from their last 10 us. In the runs at
    # tt, ff_cold and ss_hot on commit c3e3064 the last SQ edge came by 3.6 us with the pad open
    # and by 0.4 us with it shorted.
    variable record_s 20e-6
    variable window_s 10e-6
}
source [file join $sensor_fault_post::root scripts measure.tcl]
source [file join $sensor_fault_post::root benches cal_post.tcl]

# Time, SQ and the VDD source current of one run, which must reach end_s
proc sensor_fault_post::read_record {file end_s} {
    set columns [measure::read_columns $file]
    if {[llength $columns] != 3} {
        error "sensor_fault_post: [file tail $file] has [llength $columns] columns, expected time, SQ and the VDD current"
    }
    set times [lindex $columns 0]
    if {[llength $times] < 2} {
        error "sensor_fault_post: [file tail $file] holds [llength $times] sample"
    }
    foreach earlier [lrange $times 0 end-1] later [lrange $times 1 end] {
        if {$later <= $earlier} {
            error "sensor_fault_post: [file tail $file]: time falls from $earlier to $later s"
        }
    }
    if {[lindex $times end] < $end_s} {
        error "sensor_fault_post: [file tail $file] ends at [format %.4g [expr {[lindex $times end] * 1e6}]] us, short of [format %.4g [expr {$end_s * 1e6}]] us"
    }
    return $columns
}

# Crossings of level from start_s on, rising, falling or both
proc sensor_fault_post::edges {times square level start_s edge} {
    set directions [expr {$edge eq "both" ? {rise fall} : [list $edge]}]
    set result {}
    foreach direction $directions {
        foreach time [measure::crossings $times $square $level $direction] {
            if {$time >= $start_s} {
                lappend result $time
            }
        }
    }
    return [lsort -real $result]
}

proc sensor_fault_post::mean_period_ns {rises} {
    if {[llength $rises] < 2} {
        error "sensor_fault_post: [llength $rises] SQ rises in the window, a period needs 2"
    }
    return [expr {1e9 * ([lindex $rises end] - [lindex $rises 0]) / ([llength $rises] - 1)}]
}

# Mean current in uA that the source delivers, which ngspice gives as negative
proc sensor_fault_post::supply_ua {times current start_s end_s} {
    set delivered [lmap value $current {expr {-$value}}]
    return [expr {1e6 * [cal_post::mean $times $delivered $start_s $end_s]}]
}

# Figures as name value pairs, and a note when the open run gives no period. A resting generator
# leaves its period out rather than failing the script, because signoff drops every figure of a
# post script that exits non-zero, and the other rows still hold figures then.
proc sensor_fault_post::figures {open short level} {
    variable record_s
    variable window_s
    set start [expr {$record_s - $window_s}]

    lassign $open times square current
    set rises [edges $times $square $level $start rise]
    set open_rises [llength $rises]
    set open_idd [supply_ua $times $current $start $record_s]

    lassign $short times square current
    set short_edges [llength [edges $times $square $level $start both]]
    set short_idd [supply_ua $times $current $start $record_s]

    set result [list open_rises $open_rises open_idd_ua $open_idd short_edges $short_edges short_idd_ua $short_idd]
    if {$open_rises < 2} {
        return [list $result "open sensor: $open_rises SQ rises from [format %g [expr {$start * 1e6}]] to [format %g [expr {$record_s * 1e6}]] us, no period printed"]
    }
    lappend result open_period_ns [mean_period_ns $rises]
    return [list $result ""]
}

proc sensor_fault_post::main {} {
    global env
    variable record_s
    foreach name {SIGNOFF_DIR SIGNOFF_VDDL} {
        if {![info exists env($name)]} {
            error "sensor_fault_post: $name is not set"
        }
    }
    set open [read_record [file join $env(SIGNOFF_DIR) sensor_open.txt] $record_s]
    set short [read_record [file join $env(SIGNOFF_DIR) sensor_short.txt] $record_s]
    lassign [figures $open $short [expr {$env(SIGNOFF_VDDL) / 2.0}]] result note
    foreach {name value} $result {
        measure::figure $name $value
    }
    if {$note ne ""} {
        puts stderr "sensor_fault_post: $note"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch sensor_fault_post::main message]} {
        puts stderr $message
        exit 1
    }
}
