# Command bench lin: trim search on the 10 pF reference, then the sensor at 5, 10, 20 and 50 pF

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts oscsim.tcl]
source [file join $root scripts search.tcl]

namespace eval lin {
    variable target [expr {1.0 / 470e3}]
    variable sensors {5 10 20 50}
}

# Largest distance from the best-fit line in % of the 50 pF period, and the intercept at 0 pF
proc lin::figures {picofarads periods} {
    set fit [measure::fit_line $picofarads $periods]
    set worst 0.0
    foreach deviation [dict get $fit deviations] {
        set worst [expr {max($worst, abs($deviation))}]
    }
    set longest [lindex $periods [lsearch -exact $picofarads 50]]
    if {$longest eq ""} {
        error "lin: no 50 pF period"
    }
    return [dict create lin_err_pct [expr {100.0 * $worst / $longest}] \
        intercept_ns [expr {1e9 * [dict get $fit intercept]}]]
}

# The reference at a trim code. The search's runs share one transient at the step of the
# target period, so each code after the first starts from the last one's state.
proc lin::reference_period {code} {
    variable target
    return [oscsim::carried_period [list code $code sels 0] $target [expr {$target / 400.0}] 2 1]
}

# Guessed sensor period for a run's length: the 470 kHz target scaled by the sensor with 1.5 pF of
# parasitics against the reference's 11.5 pF
proc lin::expected {picofarads} {
    variable target
    return [expr {$target * ($picofarads + 1.5) / 11.5}]
}

proc lin::ten_first {a b} {
    return [expr {($b == 10) - ($a == 10)}]
}

proc lin::main {} {
    variable target
    variable sensors
    # trtol=1, as in the trim bench: at ff_cold a code change of the search ramped into the held
    # transient switches r3trim's level shifters and selector within one step, and Newton ran away
    # there ("timestep too small" at the sensor pad's diode, sign-off run of commit f5a5d60).
    # pivtol=1e-20 as in the start bench: in runs of the bench alone it took 5.3 to 6.7 minutes
    # a corner instead of 6.4 to 8.0, with the same figures to every printed digit
    oscsim::start lin "code=32 sels=0 csens=10p" [list ".option trtol=1" ".option pivtol=1e-20"]
    set found [search::nearest lin::reference_period $target]
    set code [dict get $found code]
    measure::figure trim_code $code
    measure::figure ref_period_ns [expr {1e9 * [dict get $found period]}]

    # 10 pF runs at the reference's period, so it goes on in the search's transient. The
    # others start from rest at their own step.
    set measured [dict create]
    foreach picofarads [lsort -command lin::ten_first $sensors] {
        set expected [expected $picofarads]
        set settings [list code $code sels 1 csens ${picofarads}p]
        if {$picofarads == 10} {
            set period [oscsim::carried_period $settings $expected [expr {$target / 400.0}] 2 1]
        } else {
            set period [oscsim::period $settings $expected 2 1]
        }
        dict set measured $picofarads $period
    }
    oscsim::stop

    set periods {}
    foreach picofarads $sensors {
        set period [dict get $measured $picofarads]
        measure::figure period_${picofarads}pf_ns [expr {1e9 * $period}]
        lappend periods $period
    }
    dict for {name value} [figures $sensors $periods] {
        measure::figure $name $value
    }
}

oscsim::main [info script] lin::main
