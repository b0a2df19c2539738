#!/usr/bin/env tclsh
# Stock OpenROAD flow of the calibration logic in a folder, and the figures of its final design

source [file join [file dirname [info script]] measure.tcl]

namespace eval flow {
    variable root [file normalize [file join [file dirname [info script]] ..]]
    variable design helka_cal
    variable platform ihp-sg13g2
    variable corners {slow fast}
    variable cores 2
    # time limits in seconds
    variable flow_limit 1200
    variable measure_limit 300
}

proc flow::fail {message} {
    return -code error -errorcode FLOW "flow: $message"
}

proc flow::read_text {path} {
    if {![file isfile $path] || ![file readable $path]} {
        fail "cannot read $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Figures file of the measurement session: a name = number line for each figure and nothing else
proc flow::read_figures {path} {
    set figures {}
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^(\w+) = (\S+)$} $line -> name value]} {
            fail "$path line $number is not a figure: $line"
        }
        if {![measure::finite $value]} {
            fail "$path line $number: $name is not a number: $value"
        }
        if {[dict exists $figures $name]} {
            fail "$path line $number: $name is given twice"
        }
        dict set figures $name $value
    }
    if {[dict size $figures] == 0} {
        fail "$path holds no figures"
    }
    return $figures
}

proc flow::figure {figures name path} {
    if {![dict exists $figures $name]} {
        fail "$path gives no $name"
    }
    return [dict get $figures $name]
}

# DRC report of OpenROAD's detailed router: three lines for each violation (type, sources, box)
proc flow::count_violations {path} {
    set violations 0
    set expected type
    set number 0
    foreach line [split [read_text $path] \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} {
            continue
        }
        switch -- $expected {
            type {
                set pattern {^violation type: \S}
                set next srcs
            }
            srcs {
                set pattern {^srcs:}
                set next bbox
            }
            bbox {
                set pattern {^bbox = \([-0-9., ]+\) - \([-0-9., ]+\) on Layer \S+$}
                set next type
            }
        }
        if {![regexp $pattern $line]} {
            fail "$path line $number is not a $expected line of a violation: $line"
        }
        if {$expected eq "type"} {
            incr violations
        }
        set expected $next
    }
    if {$expected ne "type"} {
        fail "$path ends inside a violation"
    }
    return $violations
}

# Least slack of the corners; OpenSTA gives about 1e30 where nothing is constrained.
proc flow::worst_slack {slacks} {
    if {[llength $slacks] == 0} {
        fail "no slack to compare"
    }
    foreach slack $slacks {
        if {![measure::finite $slack]} {
            fail "slack is not a number: $slack"
        }
        if {abs($slack) >= 1e6} {
            fail "a corner has no constrained path (slack $slack ns)"
        }
    }
    return [tcl::mathfunc::min {*}$slacks]
}

# Least derate in percent, from the ratios of derated to underated arrivals. OpenSTA keeps delays in
# single precision, so a ratio is good to about 1e-7 and the percentage is given to 0.001 %.
proc flow::derate_pct {late_ratios early_ratios} {
    if {[llength $late_ratios] == 0 || [llength $early_ratios] == 0} {
        fail "the derate needs late and early ratios"
    }
    set margins {}
    foreach ratio [concat $late_ratios $early_ratios] {
        if {![measure::finite $ratio] || $ratio <= 0} {
            fail "arrival ratio is not a positive number: $ratio"
        }
    }
    foreach ratio $late_ratios {
        lappend margins [expr {($ratio - 1.0) * 100.0}]
    }
    foreach ratio $early_ratios {
        lappend margins [expr {(1.0 - $ratio) * 100.0}]
    }
    return [format %.3f [tcl::mathfunc::min {*}$margins]]
}

# The bench's four figures from the session's figures file and its DRC report
proc flow::evaluate {figures_path drc_path} {
    variable corners
    set figures [read_figures $figures_path]

    set violations [count_violations $drc_path]
    set markers [figure $figures drc_markers $figures_path]
    if {$violations != $markers} {
        fail "$drc_path lists $violations violations, but check_drc marked $markers"
    }

    set setup {}
    set hold {}
    set late {}
    set early {}
    foreach corner $corners {
        lappend setup [figure $figures setup_slack_${corner}_ns $figures_path]
        lappend hold [figure $figures hold_slack_${corner}_ns $figures_path]
        lappend late [figure $figures late_${corner}_ratio $figures_path]
        lappend early [figure $figures early_${corner}_ratio $figures_path]
    }

    return [dict create \
        route_violations $violations \
        setup_slack_ns [format %.4f [worst_slack $setup]] \
        hold_slack_ns [format %.4f [worst_slack $hold]] \
        derate_pct [derate_pct $late $early]]
}

# Runs command in folder with its output in log, and stops on a failure or a time-out
proc flow::step {folder log limit name command} {
    set path [file join $folder $log]
    set status [catch {
        exec -ignorestderr timeout -k 30 $limit {*}$command >& $path
    } message options]
    if {$status == 0} {
        return
    }
    set tail [lrange [split [string trimright [read_text $path]] \n] end-20 end]
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS" && [lindex $code 2] in {124 137}} {
        fail "$name did not end within $limit s (log in $path)"
    }
    fail "$name failed (log in $path):\n[join $tail \n]"
}

proc flow::run {folder} {
    global env
    variable root
    variable design
    variable platform
    variable cores
    variable flow_limit
    variable measure_limit

    if {![info exists env(FLOW_HOME)] || ![file isfile [file join $env(FLOW_HOME) Makefile]]} {
        fail "FLOW_HOME must name the flow folder of OpenROAD-flow-scripts"
    }
    foreach tool {make yosys openroad klayout timeout} {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on PATH"
        }
    }

    file mkdir $folder
    set folder [file normalize $folder]
    foreach part {logs objects reports results} {
        file delete -force [file join $folder $part]
    }
    set results [file join $folder results $platform $design base]
    set reports [file join $folder reports $platform $design base]

    # Yosys's abc can hang when TMPDIR is long.
    set env(TMPDIR) /tmp
    set make [list make -f [file join $env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$folder NUM_CORES=$cores]
    cd $folder

    puts stderr "flow: $design to 6_final in $folder (log in flow.log)"
    step $folder flow.log $flow_limit "the flow" [concat $make finish]
    foreach file {6_final.odb 6_final.sdc 6_final.spef} {
        if {![file isfile [file join $results $file]]} {
            fail "the flow finished without $file"
        }
    }

    puts stderr "flow: timing and DRC of the final design (log in measure.log)"
    set figures [file join $reports final_figures.txt]
    step $folder measure.log $measure_limit "the measurement session" \
        [concat $make run RUN_SCRIPT=[file join $root flow measure.tcl] RUN_LOG_NAME_STEM=7_measure]
    if {![file isfile $figures]} {
        fail "the measurement session wrote no figures (log in [file join $folder measure.log])"
    }
    set result [evaluate $figures [file join $reports final_drc.rpt]]

    set sizes [read_figures $figures]
    puts stderr [format "flow: %d cells, die %.1f by %.1f um" [figure $sizes cells $figures] \
        [figure $sizes die_width_um $figures] [figure $sizes die_height_um $figures]]

    # the logic's power, printed beside the held figures
    variable corners
    foreach corner $corners {
        dict set result power_${corner}_uw [format %.1f [figure $sizes power_${corner}_uw $figures]]
    }
    return $result
}

proc flow::main {arguments} {
    if {[llength $arguments] != 1} {
        puts stderr "usage: tclsh scripts/flow.tcl FOLDER"
        exit 2
    }
    if {[catch {run [lindex $arguments 0]} result options]} {
        if {[dict get $options -errorcode] eq "FLOW"} {
            puts stderr $result
        } else {
            puts stderr "flow: internal error: [dict get $options -errorinfo]"
        }
        exit 1
    }
    dict for {name value} $result {
        puts "$name = $value"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    flow::main $argv
}
