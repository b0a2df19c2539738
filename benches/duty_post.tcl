# Post script of bench duty: duty cycle of SQ after the start-up periods

source [file join [file dirname [info script]] .. scripts measure.tcl]

namespace eval duty_post {}

# Duty in % over the whole periods after settle_s. The settled generator repeats its period to
# 0.1 ns, so one whole period is enough and the bench's record holds one or two.
proc duty_post::duty_pct {times square level settle_s} {
    set rises {}
    foreach rise [measure::crossings $times $square $level rise] {
        if {$rise >= $settle_s} {
            lappend rises $rise
        }
    }
    set falls [measure::crossings $times $square $level fall]
    if {[llength $rises] < 2} {
        error "duty_post: [llength $rises] rises after settling, need 2"
    }
    return [expr {100.0 * [measure::duty $rises $falls]}]
}

# Value at time t, by linear interpolation between samples
proc duty_post::value_at {times values t} {
    set low 0
    set high [expr {[llength $times] - 1}]
    if {$t < [lindex $times $low] || $t > [lindex $times $high]} {
        error "duty_post: $t s is outside the record"
    }
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $times $middle] <= $t} {
            set low $middle
        } else {
            set high $middle
        }
    }
    set t0 [lindex $times $low]
    set t1 [lindex $times $high]
    set v0 [lindex $values $low]
    if {$t1 == $t0} {
        return $v0
    }
    return [expr {$v0 + ([lindex $values $high] - $v0) * ($t - $t0) / ($t1 - $t0)}]
}

# Mean 10 to 90 % transition time in ns of the edges after settle_s. The two levels are read
# halfway between the 50 % crossings, so an overshoot after a flip does not widen the swing.
proc duty_post::edge_ns {times values settle_s edge} {
    set settled {}
    foreach time $times value $values {
        if {$time >= $settle_s} {
            lappend settled $value
        }
    }
    if {[llength $settled] < 2} {
        error "duty_post: no samples after [expr {$settle_s * 1e6}] us"
    }
    set middle [expr {([tcl::mathfunc::min {*}$settled] + [tcl::mathfunc::max {*}$settled]) / 2.0}]
    set crossings {}
    foreach direction {rise fall} {
        foreach time [measure::crossings $times $values $middle $direction] {
            if {$time >= $settle_s} {
                lappend crossings [list $time $direction]
            }
        }
    }
    set crossings [lsort -real -index 0 $crossings]
    set levels {rise {} fall {}}
    foreach this [lrange $crossings 0 end-1] next [lrange $crossings 1 end] {
        set halfway [expr {([lindex $this 0] + [lindex $next 0]) / 2.0}]
        dict lappend levels [lindex $this 1] [value_at $times $values $halfway]
    }
    foreach direction {rise fall} {
        if {[llength [dict get $levels $direction]] < 2} {
            error "duty_post: too few half periods after settling to read the levels"
        }
    }
    set high [expr {[tcl::mathop::+ {*}[dict get $levels rise]] / [llength [dict get $levels rise]]}]
    set low [expr {[tcl::mathop::+ {*}[dict get $levels fall]] / [llength [dict get $levels fall]]}]

    set near [expr {$low + 0.1 * ($high - $low)}]
    set far [expr {$low + 0.9 * ($high - $low)}]
    if {$edge eq "fall"} {
        lassign [list $far $near] near far
    }
    set starts [measure::crossings $times $values $near $edge]
    set durations {}
    foreach end [measure::crossings $times $values $far $edge] {
        if {$end < $settle_s} {
            continue
        }
        set start ""
        foreach candidate $starts {
            if {$candidate < $end} {
                set start $candidate
            }
        }
        if {$start ne ""} {
            lappend durations [expr {$end - $start}]
        }
    }
    if {[llength $durations] < 2} {
        error "duty_post: [llength $durations] $edge edges after settling, need 2"
    }
    return [expr {1e9 * [tcl::mathop::+ {*}$durations] / [llength $durations]}]
}

proc duty_post::main {} {
    global env
    if {![info exists env(SIGNOFF_VDDL)]} {
        error "duty_post: SIGNOFF_VDDL is not set"
    }
    set file [file join $env(SIGNOFF_DIR) duty_wave.txt]
    lassign [measure::read_columns $file] times square output
    measure::figure duty_pct [duty_pct $times $square [expr {$env(SIGNOFF_VDDL) / 2.0}] 3e-6]
    measure::figure edge_rise_ns [edge_ns $times $output 3e-6 rise]
    measure::figure edge_fall_ns [edge_ns $times $output 3e-6 fall]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch duty_post::main message]} {
        puts stderr $message
        exit 1
    }
}
