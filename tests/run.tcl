#!/usr/bin/env tclsh
# Runs every tests/test_*.tcl and counts the checks

set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0

proc check {name condition} {
    global passed failed
    if {[uplevel 1 [list expr $condition]]} {
        incr passed
    } else {
        incr failed
        puts "FAIL $name: $condition"
    }
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance}]
}

# The script must raise an error whose message matches pattern
proc check_error {name script pattern} {
    global passed failed
    if {[catch {uplevel 1 $script} message]} {
        if {[string match $pattern $message]} {
            incr passed
            return
        }
        puts "FAIL $name: wrong error: $message"
    } else {
        puts "FAIL $name: no error"
    }
    incr failed
}

# Runs a bench's post script as signoff does, in folder with VDDL at 1.2 V; returns its exit
# status and what it printed
proc run_post {script folder} {
    global root
    set saved [array get ::env SIGNOFF_*]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_VDDL) 1.2
    set status [catch {exec tclsh [file join $root benches $script] 2>@1} output]
    array unset ::env SIGNOFF_*
    array set ::env $saved
    return [list $status $output]
}

foreach file [lsort [glob -nocomplain -directory [file join $root tests] test_*.tcl]] {
    if {[catch {uplevel #0 [list source $file]} message]} {
        incr failed
        puts "FAIL [file tail $file] stopped: $message"
    }
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0 || $passed == 0}]
