# Searches for the R3 trim code nearest a target period

namespace eval search {}

# period_of is a command prefix called with one more argument, the code, that returns the
# period in seconds. The period must rise with the code. We keep the nearer of the last code
# and its upper neighbour, as the calibration logic does. Returns a dict with code, period
# and measured (code to period of every run).
proc search::trim {period_of target {bits 6}} {
    if {$target <= 0} {
        error "search: target period must be positive, got $target"
    }
    set top [expr {(1 << $bits) - 1}]
    set measured [dict create]
    set code 0
    for {set bit [expr {$bits - 1}]} {$bit >= 0} {incr bit -1} {
        set trial [expr {$code | (1 << $bit)}]
        dict set measured $trial [measured_period $period_of $trial]
        if {[dict get $measured $trial] <= $target} {
            set code $trial
        }
    }

    return [nearer $period_of $measured $code $top $target]
}

# The code or the one above it, whichever runs nearer the target, measuring what is missing
proc search::nearer {period_of measured code top target} {
    set candidates [list $code]
    if {$code < $top} {
        lappend candidates [expr {$code + 1}]
    }
    set best ""
    foreach candidate $candidates {
        if {![dict exists $measured $candidate]} {
            dict set measured $candidate [measured_period $period_of $candidate]
        }
        set distance [expr {abs([dict get $measured $candidate] - $target)}]
        if {$best eq "" || $distance < $bestDistance} {
            set best $candidate
            set bestDistance $distance
        }
    }
    return [dict create code $best period [dict get $measured $best] measured $measured]
}

proc search::measured_period {period_of code} {
    set period [{*}$period_of $code]
    if {![string is double -strict $period] || $period <= 0} {
        error "search: code $code gave no period ($period)"
    }
    return $period
}

# The same code as trim, for a period that rises with the code, in fewer runs. We start at
# start, guess the next code from the periods so far (ln period is close to a line in the code)
# and close in on the two neighbours that bracket the target, then keep the nearer as trim does.
# step_pct is the guessed period step a code until two codes are measured.
proc search::nearest {period_of target {bits 6} {start 32} {step_pct 0.92}} {
    if {$target <= 0} {
        error "search: target period must be positive, got $target"
    }
    set top [expr {(1 << $bits) - 1}]
    if {$start < 0 || $start > $top} {
        error "search: start code $start is outside 0 to $top"
    }
    set measured [dict create]
    set trial $start
    while {1} {
        dict set measured $trial [measured_period $period_of $trial]

        # measured codes nearest the target from below and from above
        set below ""
        set above ""
        foreach code [lsort -integer [dict keys $measured]] {
            if {[dict get $measured $code] <= $target} {
                set below $code
            } elseif {$above eq ""} {
                set above $code
            }
        }
        if {$below ne "" && $above ne "" && $above < $below} {
            error "search: the period falls from code $above to code $below"
        }
        if {$above eq "" && $below == $top} {
            set code $top
            break
        }
        if {$below eq "" && $above == 0} {
            set code 0
            break
        }
        if {$below ne "" && $above ne "" && $above == $below + 1} {
            set code $below
            break
        }
        set trial [next_guess $measured $target $below $above $top $step_pct]
    }

    return [nearer $period_of $measured $code $top $target]
}

# Next trial code: the target's place on ln period between the two codes nearest it, kept
# strictly inside the bracket, or one code past the measured side when the bracket is open
proc search::next_guess {measured target below above top step_pct} {
    set codes [lsort -integer [dict keys $measured]]
    if {[llength $codes] >= 2} {
        # the two measured codes nearest the target, or the bracket when it is closed
        if {$below ne "" && $above ne ""} {
            set low $below
            set high $above
        } elseif {$below ne ""} {
            set low [lindex $codes end-1]
            set high [lindex $codes end]
        } else {
            set low [lindex $codes 0]
            set high [lindex $codes 1]
        }
        set rise [expr {log([dict get $measured $high] / [dict get $measured $low]) / ($high - $low)}]
        if {$rise <= 0} {
            error "search: the period falls from code $low to code $high"
        }
        set from $low
    } else {
        set rise [expr {log(1.0 + $step_pct / 100.0)}]
        set from [lindex $codes 0]
    }
    set guess [expr {round($from + log($target / [dict get $measured $from]) / $rise)}]

    if {$below ne "" && $above ne ""} {
        return [expr {min(max($guess, $below + 1), $above - 1)}]
    }
    if {$below ne ""} {
        return [expr {min(max($guess, $below + 1), $top)}]
    }
    return [expr {max(min($guess, $above - 1), 0)}]
}
