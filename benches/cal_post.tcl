# Post script of bench cal: reference frequency over the verify window and supply current on the sensor

namespace eval cal_post {
    variable root [file normalize [file join [file dirname [info script]] ..]]
}
source [file join $cal_post::root scripts measure.tcl]

# The logic raises done a few clocks after the SQ rise that ends its verify count, so the last rise
# before done closes the window and the four periods before it are the ones it counted.
proc cal_post::reference_khz {times square done level} {
    set rises [measure::crossings $times $square $level rise]
    set ready [measure::crossings $times $done $level rise]
    if {[llength $ready] == 0} {
        error "cal_post: done never rises"
    }
    set ready [lindex $ready 0]

    set before {}
    foreach rise $rises {
        if {$rise < $ready} {
            lappend before $rise
        }
    }
    if {[llength $before] < 5} {
        error "cal_post: [llength $before] SQ rises before done, a verify window needs 5"
    }
    set last [lindex $before end]
    set start [lindex $before end-4]
    set period [expr {$last - [lindex $before end-1]}]
    if {$ready - $last > 0.25 * $period} {
        error "cal_post: done rises [expr {($ready - $last) * 1e9}] ns after the last SQ rise, not within a quarter period"
    }
    return [expr {4.0 / ($last - $start) / 1e3}]
}

# Mean of values from start to end, trapezoidal, with the ends interpolated
proc cal_post::mean {times values start end} {
    if {$end <= $start} {
        error "cal_post: empty window from $start to $end"
    }
    if {$start < [lindex $times 0] || $end > [lindex $times end]} {
        error "cal_post: window from $start to $end runs outside the data"
    }
    set area 0.0
    set previous_time {}
    set previous_value {}
    foreach time $times value $values {
        if {$previous_time ne "" && $time > $start && $previous_time < $end} {
            set slope [expr {($value - $previous_value) / ($time - $previous_time)}]
            set from [expr {max($previous_time, $start)}]
            set to [expr {min($time, $end)}]
            set low [expr {$previous_value + $slope * ($from - $previous_time)}]
            set high [expr {$previous_value + $slope * ($to - $previous_time)}]
            set area [expr {$area + 0.5 * ($low + $high) * ($to - $from)}]
        }
        set previous_time $time
        set previous_value $value
    }
    return [expr {$area / ($end - $start)}]
}

# Mean supply current on the sensor, in uA, over whole SQ periods. The first two periods after done
# are left out while CX moves from the reference to the sensor, and the rest (two or more) must
# agree within 0.5 %.
proc cal_post::sensor_current_ua {times square done vdd_current vddl_current level} {
    set ready [measure::crossings $times $done $level rise]
    if {[llength $ready] == 0} {
        error "cal_post: done never rises"
    }
    set after {}
    foreach rise [measure::crossings $times $square $level rise] {
        if {$rise > [lindex $ready 0]} {
            lappend after $rise
        }
    }
    set window [lrange $after 2 end]
    if {[llength $window] < 3} {
        error "cal_post: [llength $window] SQ rises after the handover settled, the current needs 3"
    }
    set periods [measure::periods $window]
    set shortest [tcl::mathfunc::min {*}$periods]
    set longest [tcl::mathfunc::max {*}$periods]
    if {$longest > 1.005 * $shortest} {
        error "cal_post: sensor periods from [expr {$shortest * 1e6}] to [expr {$longest * 1e6}] us, not settled"
    }

    # sources deliver current out of their positive node, which ngspice gives as negative
    set total {}
    foreach vdd $vdd_current vddl $vddl_current {
        lappend total [expr {-($vdd + $vddl)}]
    }
    return [expr {[mean $times $total [lindex $window 0] [lindex $window end]] * 1e6}]
}

proc cal_post::main {} {
    global env
    foreach name {SIGNOFF_DIR SIGNOFF_VDDL} {
        if {![info exists env($name)]} {
            error "cal_post: $name is not set"
        }
    }
    set level [expr {$env(SIGNOFF_VDDL) / 2.0}]
    set columns [measure::read_columns [file join $env(SIGNOFF_DIR) cal_wave.txt]]
    if {[llength $columns] != 5} {
        error "cal_post: cal_wave.txt has [llength $columns] columns, expected time, SQ, done and two currents"
    }
    lassign $columns times square done vdd_current vddl_current

    set frequency [reference_khz $times $square $done $level]
    set current [sensor_current_ua $times $square $done $vdd_current $vddl_current $level]
    measure::figure ref_freq_khz $frequency
    measure::figure idd_ua $current
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch cal_post::main message]} {
        puts stderr $message
        exit 1
    }
}
