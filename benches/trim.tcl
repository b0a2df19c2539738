# Command bench trim: the period of every trim code at 10 pF
#
# A transient of the generator costs about half a minute a code, so 64 of them do not fit a
# sign-off run. We take the tap string's resistance at all 64 codes from a DC sweep of a second
# r3trim with the same code lines, and the generator's periods at eight codes by transient: both
# ends, the mid code, and both sides of three group boundaries, where the selector changes group
# and fine tap together. Inside the generator R3 only sets the time constant with R1, so the period
# is a line in R1 || R3; its three parameters are fitted to the eight periods, and the fit must
# hold to 0.15 % there. A simulated code keeps its simulated period and the fit fills in the rest,
# so the steps across the three boundaries are simulated ones. With TRIM_FULL=1 in the
# environment every code is simulated by transient instead (make trim-full).

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts oscsim.tcl]

namespace eval trim {
    variable fitted_codes {0 15 16 31 32 47 48 63}
    variable fit_limit_pct 0.15
}

# DC sweep of the probe string: A and B held at the voltages that O and CX take near each flip
proc trim::probe_deck {file} {
    global env
    set out [open $file w]
    puts $out "Helka tap string probe"
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    puts $out "vsupply vdd 0 {vdd}"
    puts $out "vlogic vddl 0 {vddl}"
    puts $out "vcode code 0 0"
    for {set bit 0} {$bit < 6} {incr bit} {
        set weight [expr {1 << $bit}]
        puts $out "bt$bit t$bit 0 v = {vddl} * (floor(v(code) / $weight) - 2 * floor(v(code) / [expr {2 * $weight}]))"
    }
    puts $out "xprobe a b t0 t1 t2 t3 t4 t5 vdd vddl 0 r3trim"
    puts $out "va a 0 1.65"
    puts $out "vb b 0 1.35"
    puts $out ".control"
    puts $out "set wr_singlescale"
    puts $out "dc vcode 0.25 63.25 1"
    puts $out "let ohms = (v(a) - v(b)) / i(vb)"
    puts $out "wrdata [file join $env(SIGNOFF_DIR) probe_high.txt] ohms"
    puts $out "alter va dc=0.95"
    puts $out "alter vb dc=1.25"
    puts $out "dc vcode 0.25 63.25 1"
    puts $out "let ohms = (v(a) - v(b)) / i(vb)"
    puts $out "wrdata [file join $env(SIGNOFF_DIR) probe_low.txt] ohms"
    puts $out ".endc"
    puts $out ".end"
    close $out
}

# R3 of each code: the mean of the high and low halves of the swing
proc trim::string_ohms {high low} {
    if {[llength $high] != 64 || [llength $low] != 64} {
        error "trim: the probe gave [llength $high] and [llength $low] points, need 64 each"
    }
    set result {}
    foreach upper $high lower $low {
        if {$upper <= 0 || $lower <= 0} {
            error "trim: the probe read a resistance of $upper and $lower ohms"
        }
        lappend result [expr {($upper + $lower) / 2.0}]
    }
    return $result
}

proc trim::parallel {a b} {
    return [expr {$a * $b / ($a + $b)}]
}

# R3 of every code from a probe run in SIGNOFF_DIR
proc trim::string_table {} {
    global env
    set deck [file join $env(SIGNOFF_DIR) probe.sp]
    probe_deck $deck
    if {[catch {exec ngspice -b $deck > [file join $env(SIGNOFF_DIR) probe.log] 2>@1} message]} {
        error "trim: the probe run failed: $message"
    }
    set high [lindex [measure::read_columns [file join $env(SIGNOFF_DIR) probe_high.txt]] 1]
    set low [lindex [measure::read_columns [file join $env(SIGNOFF_DIR) probe_low.txt]] 1]
    return [string_ohms $high $low]
}

# Fits period = slope * (R1 || R3) + intercept, with R1 scanned from 50 k to 200 k in 0.2 % steps.
# Returns R1, slope, intercept and the worst residual in % of the period.
proc trim::fit {r3_values periods} {
    if {[llength $r3_values] != [llength $periods] || [llength $periods] < 4} {
        error "trim: the fit needs four or more periods with their resistances"
    }
    set best ""
    for {set r1 50e3} {$r1 <= 200e3} {set r1 [expr {$r1 * 1.002}]} {
        set xs {}
        foreach r3 $r3_values {
            lappend xs [parallel $r1 $r3]
        }
        set line [measure::fit_line $xs $periods]
        set worst 0.0
        foreach deviation [dict get $line deviations] period $periods {
            set worst [expr {max($worst, abs($deviation) / $period)}]
        }
        if {$best eq "" || $worst < [dict get $best residual_pct] / 100.0} {
            set best [dict create r1 $r1 slope [dict get $line slope] \
                intercept [dict get $line intercept] residual_pct [expr {100.0 * $worst}]]
        }
    }
    return $best
}

proc trim::predict {fit r3_values} {
    set periods {}
    foreach r3 $r3_values {
        lappend periods [expr {[dict get $fit slope] * [parallel [dict get $fit r1] $r3] + [dict get $fit intercept]}]
    }
    return $periods
}

# The fitted table with each simulated code's own period put back
proc trim::with_simulated {periods codes measured} {
    if {[llength $codes] != [llength $measured]} {
        error "trim: [llength $codes] simulated codes with [llength $measured] periods"
    }
    foreach code $codes period $measured {
        if {![string is integer -strict $code] || $code < 0 || $code >= [llength $periods]} {
            error "trim: no code $code in a table of [llength $periods]"
        }
        lset periods $code $period
    }
    return $periods
}

# Steps in % of the lower code's period; range from the mid code 100000 to both ends
proc trim::figures {periods} {
    if {[llength $periods] != 64} {
        error "trim: [llength $periods] periods, need 64"
    }
    set steps {}
    foreach lower [lrange $periods 0 end-1] upper [lrange $periods 1 end] {
        lappend steps [expr {100.0 * ($upper - $lower) / $lower}]
    }
    set mid [lindex $periods 32]
    return [dict create \
        step_max_pct [tcl::mathfunc::max {*}$steps] \
        step_min_pct [tcl::mathfunc::min {*}$steps] \
        down_pct [expr {100.0 * ($mid - [lindex $periods 0]) / $mid}] \
        up_pct [expr {100.0 * ([lindex $periods 63] - $mid) / $mid}]]
}

# All codes run in one transient, each from the last one's state, at the maximum step of
# the 470 kHz target that the searches use. The first run, at the mid code, starts from rest
# and sets the scale. A settled period repeats to 1e-5, so one period a code is measured.
proc trim::periods_of {codes r3_values} {
    set target [expr {1.0 / 470e3}]
    set step [expr {$target / 400.0}]
    set first [oscsim::carried_period [list code 32 sels 0] $target $step 2 1]
    set mid [parallel 100e3 [lindex $r3_values 32]]
    set periods {}
    foreach code $codes {
        if {$code == 32} {
            set period $first
        } else {
            set expected [expr {$first * [parallel 100e3 [lindex $r3_values $code]] / $mid}]
            set period [oscsim::carried_period [list code $code] $expected $step 2 1]
        }
        puts [format "period_%02d_ns = %.6g" $code [expr {1e9 * $period}]]
        lappend periods $period
    }
    return $periods
}

proc trim::main {} {
    global env
    variable fitted_codes
    variable fit_limit_pct
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($variable)]} {
            error "trim: $variable is not set"
        }
    }
    set r3_values [string_table]
    measure::figure r3_code0_kohm [expr {[lindex $r3_values 0] / 1e3}]
    measure::figure r3_code32_kohm [expr {[lindex $r3_values 32] / 1e3}]
    measure::figure r3_code63_kohm [expr {[lindex $r3_values 63] / 1e3}]

    # trtol=1: at ff_cold a code change ramped into the held transient switches r3trim's level
    # shifters and selector within one step, and Newton ran away there (see the design failures)
    oscsim::start trim "code=32 sels=0 csens=10p" [list ".option trtol=1"]
    if {[info exists env(TRIM_FULL)] && $env(TRIM_FULL)} {
        set codes {}
        for {set code 0} {$code < 64} {incr code} {
            lappend codes $code
        }
        set periods [periods_of $codes $r3_values]
    } else {
        set measured [periods_of $fitted_codes $r3_values]
        set fit [fit [lmap code $fitted_codes {lindex $r3_values $code}] $measured]
        measure::figure fit_r1_kohm [expr {[dict get $fit r1] / 1e3}]
        measure::figure fit_intercept_ns [expr {1e9 * [dict get $fit intercept]}]
        measure::figure fit_residual_pct [dict get $fit residual_pct]
        if {[dict get $fit residual_pct] > $fit_limit_pct} {
            error [format "trim: the period line misses a simulated code by %.3f %%, more than %.2f %%" \
                [dict get $fit residual_pct] $fit_limit_pct]
        }
        set periods [with_simulated [predict $fit $r3_values] $fitted_codes $measured]
    }
    oscsim::stop
    dict for {name value} [figures $periods] {
        measure::figure $name $value
    }
}

oscsim::main [info script] trim::main
