# Command bench vsup: trim search at the corner's supply, then the same code at 3.0 and 3.6 V

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts oscsim.tcl]
source [file join $root scripts search.tcl]

namespace eval vsup {
    variable target [expr {1.0 / 470e3}]
    variable supplies {3.0 3.6}
}

# Every run starts from rest and measures one period after two, as the lin bench's runs from rest
# do, because the settled generator repeats its period to 0.1 ns.
proc vsup::period {settings} {
    variable target
    return [oscsim::period $settings $target 2 1]
}

# The reference selected at a trim code, for search::trim
proc vsup::reference_period {code} {
    return [period [list code $code sels 0]]
}

# Largest frequency shift in % from the calibrated period, over the supply points
proc vsup::shift_pct {calibrated periods} {
    if {[llength $periods] == 0} {
        error "vsup: no supply points"
    }
    set worst 0.0
    foreach period $periods {
        set shift [expr {100.0 * abs($calibrated / $period - 1.0)}]
        set worst [expr {max($worst, $shift)}]
    }
    return $worst
}

proc vsup::main {} {
    global env
    variable target
    variable supplies
    oscsim::start vsup "code=32 sels=0 csens=10p"
    set found [search::trim vsup::reference_period $target]
    set code [dict get $found code]
    measure::figure trim_code $code

    # the calibrated period again, then the supply points, in one sequence of runs
    set calibrated [period [list code $code sels 0 vdd $env(SIGNOFF_VDD)]]
    set periods {}
    foreach supply $supplies {
        set period [period [list vdd $supply]]
        measure::figure period_[string map {. v} $supply]_ns [expr {1e9 * $period}]
        lappend periods $period
    }
    oscsim::stop
    measure::figure shift_pct [shift_pct $calibrated $periods]
}

oscsim::main [info script] vsup::main
