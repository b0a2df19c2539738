# Post script of bench flip: growth time constant of Z at each flip, and the delay to O at VREF

source [file join [file dirname [info script]] .. scripts measure.tcl]
source [file join [file dirname [info script]] duty_post.tcl]

namespace eval flip_post {
    # R1 / R2 of the generator, for the ideal threshold O - CX = VZ R1 / R2
    variable r1_over_r2 [expr {100.0 / 470.0}]
}

# Flips of Z through VREF: a crossing counts when Z then stays on its new side for hold_s, so the
# ringing of a catch does not read as a flip. Returns {time direction} pairs.
proc flip_post::flips {times z vref hold_s} {
    set crossings {}
    foreach direction {rise fall} {
        foreach time [measure::crossings $times $z $vref $direction] {
            lappend crossings [list $time $direction]
        }
    }
    set crossings [lsort -real -index 0 $crossings]
    set kept {}
    foreach this $crossings next [lrange $crossings 1 end] {
        if {$next eq "" || [lindex $next 0] - [lindex $this 0] >= $hold_s} {
            lappend kept $this
        }
    }
    return $kept
}

# First crossing of level at or after start, rising for sign 1 and falling for -1
proc flip_post::first_past {times values start level sign} {
    foreach time [measure::crossings $times $values $level [expr {$sign > 0 ? "rise" : "fall"}]] {
        if {$time >= $start} {
            return $time
        }
    }
    error "flip_post: the record ends before crossing $level V"
}

# Per flip after settle_s: tau in s, Z moving from 20 to 200 mV past its held level (read half a
# half period before the flip), and the delay from the ideal threshold to O crossing VREF.
proc flip_post::measure {times output z cx vref settle_s} {
    variable r1_over_r2
    set flips [flips $times $z $vref 50e-9]
    set results {}
    set previous ""
    foreach flip $flips {
        lassign $flip time direction
        if {$previous eq "" || $time < $settle_s} {
            set previous $time
            continue
        }
        set sign [expr {$direction eq "rise" ? 1 : -1}]
        set knee_time [expr {$time - ($time - $previous) / 4.0}]
        set knee [duty_post::value_at $times $z $knee_time]
        set held_output [duty_post::value_at $times $output $knee_time]
        set t20 [first_past $times $z $knee_time [expr {$knee + $sign * 0.02}] $sign]
        set t200 [first_past $times $z $knee_time [expr {$knee + $sign * 0.2}] $sign]
        set tau [expr {($t200 - $t20) / log(10.0)}]

        # The ideal threshold is where CX crosses it after the last flip and before O reaches VREF.
        # Where the flip comes first (the clamps' bias currents move the real threshold), CX's ramp
        # is carried on as a line from the moment Z leaves its level, and the delay is negative.
        set threshold [expr {$held_output - ($knee - $vref) * $r1_over_r2}]
        set crossed [first_past $times $output $knee_time $vref $sign]
        if {[catch {first_past $times $cx $previous $threshold [expr {-$sign}]} ideal] || $ideal > $crossed} {
            set ramp_start [expr {$t20 - 50e-9}]
            set cx_start [duty_post::value_at $times $cx $t20]
            set slope [expr {($cx_start - [duty_post::value_at $times $cx $ramp_start]) / 50e-9}]
            if {$slope * $sign >= 0} {
                error "flip_post: CX does not ramp towards the threshold before the $direction flip at $time s"
            }
            set ideal [expr {$t20 + ($threshold - $cx_start) / $slope}]
        }
        lappend results [dict create direction $direction tau $tau delay [expr {$crossed - $ideal}]]
        set previous $time
    }
    foreach direction {rise fall} {
        set count 0
        foreach result $results {
            if {[dict get $result direction] eq $direction} {
                incr count
            }
        }
        if {$count < 2} {
            error "flip_post: $count $direction flips after [expr {$settle_s * 1e6}] us, need 2"
        }
    }
    return $results
}

# Largest value of key over the flips, in ns
proc flip_post::worst_ns {results key} {
    set worst ""
    foreach result $results {
        set value [dict get $result $key]
        if {$worst eq "" || $value > $worst} {
            set worst $value
        }
    }
    return [expr {1e9 * $worst}]
}

proc flip_post::main {} {
    global env
    foreach {picofarads settle_s} {5 3e-6 50 12e-6} {
        set file [file join $env(SIGNOFF_DIR) flip_${picofarads}pf.txt]
        lassign [measure::read_columns $file] times output vref z cx
        set level [expr {[tcl::mathop::+ {*}$vref] / [llength $vref]}]
        set results [measure $times $output $z $cx $level $settle_s]
        measure::figure tau_${picofarads}pf_ns [worst_ns $results tau]
        measure::figure delay_${picofarads}pf_ns [worst_ns $results delay]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch flip_post::main message]} {
        puts stderr $message
        exit 1
    }
}
