# One ngspice session on the generator testbench, driven over a pipe, for the command benches
# The kit loads once. Each run alters the code, select, supply and sensor in place, because
# alterparam with reset would parse the kit's libraries again for every run.

source [file join [file dirname [info script]] measure.tcl]

namespace eval oscsim {
    variable channel ""
    variable count 0
    variable held 0
    variable held_step 0.0
    variable reached 0.0
    variable last_rise 0.0
    variable last_period 0.0
    variable levels [dict create]
    variable ramped [dict create]
    variable root [file normalize [file join [file dirname [info script]] ..]]
}

# Mean period of the last count whole periods of a square wave, after settle_s
proc oscsim::mean_period {times values level settle_s count} {
    set rises {}
    foreach rise [measure::crossings $times $values $level rise] {
        if {$rise >= $settle_s} {
            lappend rises $rise
        }
    }
    if {[llength $rises] < $count + 1} {
        error "oscsim: [llength $rises] rises after [format %.3g $settle_s] s, need [expr {$count + 1}]"
    }
    set last [lrange $rises end-$count end]
    return [expr {([lindex $last end] - [lindex $last 0]) / double($count)}]
}

# Writes the deck in SIGNOFF_DIR and starts ngspice on it
proc oscsim::start {name parameters {lines {}}} {
    global env
    variable channel
    variable root
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_VDDL} {
        if {![info exists env($variable)]} {
            error "oscsim: $variable is not set"
        }
    }
    set deck [file join $env(SIGNOFF_DIR) $name.sp]
    set out [open $deck w]
    puts $out "Helka generator, $name"
    puts $out ".include $env(SIGNOFF_HEADER)"
    foreach line $lines {
        puts $out $line
    }
    puts $out ".include $env(SIGNOFF_NETLIST)"
    puts $out ".include $root/spice/osc.spice"
    puts $out ".include $root/spice/sensor.spice"
    puts $out ".param $parameters"
    puts $out ".include $root/benches/osc_fixture.spice"
    puts $out ".end"
    close $out
    set channel [open "|ngspice -p [list $deck] 2>@1" r+]
    fconfigure $channel -buffering line
    command "set wr_singlescale"
    command "save sq"
}

# Sends one line and returns what ngspice printed for it; an error line stops the bench.
# With paused set, the notice of a transient stopped by a breakpoint is expected.
proc oscsim::command {line {paused 0}} {
    variable channel
    variable count
    incr count
    set marker "oscsim_done_$count"
    puts $channel $line
    puts $channel "echo $marker"
    set output {}
    while {1} {
        if {[gets $channel text] < 0} {
            error "oscsim: ngspice ended during: $line\n[join $output \n]"
        }
        if {[string match "*$marker*" $text] && ![string match "*echo $marker*" $text]} {
            break
        }
        if {[regexp {(?i)^\s*(error|fatal)|timestep too small} $text]
                || (!$paused && [regexp {(?i)simulation interrupted} $text])} {
            error "oscsim: ngspice: $text (during: $line)"
        }
        lappend output $text
    }
    return $output
}

# Alters the fixture: code (0 to 63), sels (0 or 1), vdd (volts), csens (farads)
proc oscsim::apply {settings} {
    global env
    set logic $env(SIGNOFF_VDDL)
    foreach {name value} $settings {
        switch -- $name {
            code {
                if {![string is integer -strict $value] || $value < 0 || $value > 63} {
                    error "oscsim: code $value is not 0 to 63"
                }
                for {set bit 0} {$bit < 6} {incr bit} {
                    drive vt$bit [expr {$logic * (($value >> $bit) & 1)}]
                }
            }
            sels { drive vsels [expr {$logic * $value}] }
            vdd { command "alter vdd dc=$value" }
            csens { command "alter c.xsensor.csens capacitance=$value" }
            default { error "oscsim: no setting $name" }
        }
    }
}

# Sets a code or select line. In a held transient the new level comes as a 10 ns ramp, because a
# step altered into a paused transient has no breakpoint and the solver stopped on it at the
# sensor pad's diode. A line that has ramped stays a PWL source, and later levels go in as flat PWL.
proc oscsim::drive {source level} {
    variable held
    variable reached
    variable levels
    variable ramped
    if {$held} {
        if {![dict exists $levels $source]} {
            error "oscsim: no level of $source to ramp from"
        }
        set old [dict get $levels $source]
        if {$old != $level} {
            set begin [format %.9g [expr {$reached + 10e-9}]]
            set end [format %.9g [expr {$reached + 20e-9}]]
            command "alter @$source\[pwl\] = \[ 0 $old $begin $old $end $level \]"
            dict set ramped $source 1
        }
    } elseif {[dict exists $ramped $source]} {
        command "alter @$source\[pwl\] = \[ 0 $level 1 $level \]"
    } else {
        command "alter $source dc=$level"
    }
    dict set levels $source $level
}

# Period of SQ after apply: settle periods, then the mean of count measured ones
proc oscsim::period {settings expected_s {settle 3} {count 3}} {
    release
    apply $settings
    # A search's trial codes and the slow corners can run up to 1.6 times the expected period,
    # so a run short of rises is made once more, twice as long. The last rises are measured.
    if {[catch {run_period $expected_s $settle $count 1.0} period]} {
        if {![string match "*rises after*" $period]} {
            error $period
        }
        set period [run_period $expected_s $settle $count 2.0]
    }
    return $period
}

proc oscsim::run_period {expected_s settle count length} {
    global env
    set stop [expr {$length * ($settle + $count + 1.5) * $expected_s}]
    set step [expr {$expected_s / 400.0}]
    # from rest with the supplies on: the generator's operating point does not converge at -40 C
    command "tran $step $stop 0 $step uic"
    set file [file join $env(SIGNOFF_DIR) period.txt]
    file delete $file
    command "wrdata $file v(sq)"
    command "destroy all"
    lassign [measure::read_columns $file] times square
    return [mean_period $times $square [expr {$env(SIGNOFF_VDDL) / 2.0}] [expr {$settle * $expected_s}] $count]
}

# Period of SQ in one long transient that goes on from the state the last run left. The
# transient is stopped at the end of each run, the settings are altered, and it is resumed.
# The first run starts from rest and waits rest_settle periods, as period does. After a
# change the period in progress is a mix of both settings and the next one is still up to
# 0.06 % off, so we skip change_settle rises before measuring. Every run of a held transient
# has the maximum step of the first, and a run at another step_s starts again from rest.
proc oscsim::carried_period {settings expected_s step_s rest_settle count {change_settle 2}} {
    variable held
    variable held_step
    variable reached
    if {$held && $step_s != $held_step} {
        release
    }
    apply $settings
    set level [expr {$::env(SIGNOFF_VDDL) / 2.0}]
    set start $reached
    if {$held} {
        # the period in progress ends about a period after the last rise, then come the rest
        variable last_rise
        variable last_period
        set first [expr {$last_rise + max($last_period, $expected_s)}]
        set until [expr {$first + ($change_settle + $count - 0.8) * $expected_s}]
        set length [expr {($change_settle + $count + 0.5) * $expected_s}]
    } else {
        set length [expr {($rest_settle + $count + 1.5) * $expected_s}]
        set until $length
    }
    set changed $held
    lassign [advance $until $step_s $expected_s] times square

    # a run short of rises goes on, a quarter period at a time, to twice its length
    while {1} {
        if {$changed} {
            set failed [catch {
                set settled [rise_after $times $square $level $start $change_settle]
                mean_period $times $square $level $settled $count
            } period]
        } else {
            set failed [catch {
                mean_period $times $square $level [expr {$rest_settle * $expected_s}] $count
            } period]
        }
        if {!$failed} {
            variable last_rise
            variable last_period
            set last_rise [lindex [measure::crossings $times $square $level rise] end]
            set last_period $period
            return $period
        }
        if {![string match "*rises after*" $period] || $reached >= $start + 2.0 * $length} {
            error $period
        }
        set until [expr {min($reached + 0.25 * $expected_s, $start + 2.0 * $length)}]
        lassign [advance $until $step_s $expected_s] times square
    }
}

# Time of the number'th rise after start
proc oscsim::rise_after {times values level start number} {
    set rises {}
    foreach rise [measure::crossings $times $values $level rise] {
        if {$rise > $start} {
            lappend rises $rise
        }
    }
    if {$number < 1 || [llength $rises] < $number} {
        error "oscsim: [llength $rises] rises after [format %.3g $start] s, need $number"
    }
    return [lindex $rises [expr {$number - 1}]]
}

# Runs the held transient on to until, starting it from rest if none is held; returns the wave
proc oscsim::advance {until step_s expected_s} {
    variable held
    variable held_step
    variable reached
    command "stop when time > $until"
    if {$held} {
        command resume 1
    } else {
        # from rest with the supplies on, as in run_period; the stop time is only a bound
        command "tran $step_s [expr {2000 * $expected_s}] 0 $step_s uic" 1
        set held 1
        set held_step $step_s
    }
    # delete all drops the save list too, and a later run from rest would keep every node
    command "delete all"
    command "save sq"
    set file [file join $::env(SIGNOFF_DIR) period.txt]
    file delete $file
    command "wrdata $file v(sq)"
    set wave [measure::read_columns $file]
    set reached [lindex $wave 0 end]
    if {$reached < $until} {
        error "oscsim: the held transient ended at $reached s, short of $until s"
    }
    return $wave
}

# Ends a held transient, so that the next run starts from rest
proc oscsim::release {} {
    variable held
    variable reached
    if {$held} {
        command "destroy all"
        set held 0
        set reached 0.0
    }
}

proc oscsim::stop {} {
    variable channel
    variable held
    variable reached
    variable levels
    variable ramped
    set held 0
    set reached 0.0
    set levels [dict create]
    set ramped [dict create]
    if {$channel ne ""} {
        puts $channel "quit"
        catch {close $channel}
        set channel ""
    }
}

# Runs a command bench's main when the script is run, not sourced; a failure ends ngspice and exits 1
proc oscsim::main {script main} {
    global argv0
    if {[info exists argv0] && [file normalize $argv0] eq [file normalize $script]} {
        if {[catch $main message]} {
            stop
            puts stderr $message
            exit 1
        }
    }
}
