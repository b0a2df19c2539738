# Results table from a sign-off run, in Markdown or with --rst as a list-table: one line a row,
# one column a corner, and the netlist that each row's bench simulates
#   tclsh scripts/results.tcl [--rst] RUN_SPEC_FOLDER
# Mismatch rows take their bounds from the run's values.csv, the others the figure that each
# corner's run printed. A run that printed nothing shows as "no value".

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
set corners {tt ss_cold ss_hot ff_cold}

# what each bench simulates; every bench that holds the CFOA takes its extracted core
set sources [dict create \
    model "model" model_fv "model" logic_tb "RTL" logic_reset "RTL" logic_flow "routed netlist" \
    fv "schematic" loop "schematic" \
    window "extracted CFOA" clamp "extracted CFOA" cal "extracted CFOA" duty "extracted CFOA" \
    lin "extracted CFOA" vsup "extracted CFOA" trim "extracted CFOA" start "extracted CFOA" \
    flip "extracted CFOA" sensor_fault "extracted CFOA" cx_load "schematic"]

proc fail {message} {
    puts stderr "results: $message"
    exit 1
}

# [[spec]] blocks of a TOML file, as dicts of their plain keys
proc read_rows {file} {
    set channel [open $file]
    set rows {}
    set inside 0
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*\[\[(\w+)\]\]} $line -> table]} {
            if {$inside} {
                lappend rows $row
            }
            set inside [expr {$table eq "spec"}]
            set row [dict create]
        } elseif {$inside && [regexp {^\s*(\w+)\s*=\s*(.*?)\s*$} $line -> key value]} {
            dict set row $key [string trim $value {"}]
        } elseif {[regexp {^\s*\[\w+\]} $line]} {
            if {$inside} {
                lappend rows $row
            }
            set inside 0
        }
    }
    if {$inside} {
        lappend rows $row
    }
    close $channel
    return $rows
}

# name = value lines of every log in a run's folder; none where ngspice gave up on the run
proc run_figures {folder} {
    set figures [dict create]
    set log [file join $folder run.log]
    if {[file readable $log]} {
        set channel [open $log]
        set text [read $channel]
        close $channel
        if {[regexp {simulation\(s\) aborted|Timestep too small} $text]} {
            return $figures
        }
    }
    foreach log {run.log command.log post.log} {
        set file [file join $folder $log]
        if {[file readable $file]} {
            set figures [dict merge $figures [measure::read_figures $file]]
        }
    }
    return $figures
}

proc limit_text {row} {
    set parts {}
    if {[dict exists $row min]} {
        lappend parts "≥ [dict get $row min]"
    }
    if {[dict exists $row max]} {
        lappend parts "≤ [dict get $row max]"
    }
    set text [join $parts ", "]
    if {$text eq ""} {
        set text reported
    } elseif {[dict exists $row stretch]} {
        append text " (stretch)"
    }
    if {[dict exists $row unit]} {
        append text " [dict get $row unit]"
    }
    return $text
}

proc number {value} {
    return [format %.4g $value]
}

set rst 0
if {[lindex $argv 0] eq "--rst"} {
    set rst 1
    set argv [lrange $argv 1 end]
}
if {[llength $argv] != 1} {
    fail "usage: tclsh scripts/results.tcl \[--rst\] RUN_SPEC_FOLDER"
}
set runs [lindex $argv 0]
set csv [file join $runs values.csv]
if {![file readable $csv]} {
    fail "cannot read $csv"
}
set channel [open $csv]
set bounds [dict create]
foreach line [lrange [split [read $channel] \n] 1 end] {
    if {[regexp {^(\w+),"(\w+), (\w+) of (\d+) samples",([^,]+),} $line -> name corner statistic count value]} {
        dict lappend bounds $name/$corner $value
    }
}
close $channel

set rows [concat [read_rows [file join $root signoff helka.limits.toml]] [read_rows [file join $root signoff helka.toml]]]
proc print_line {cells} {
    global rst
    if {!$rst} {
        puts "| [join $cells { | }] |"
        return
    }
    set first 1
    foreach cell $cells {
        puts [expr {$first ? "   * - $cell" : "     - $cell"}]
        set first 0
    }
}

if {$rst} {
    puts ".. list-table::\n   :header-rows: 1\n   :widths: 22 20 12 12 12 12 14\n"
}
print_line [concat Row Limit $corners From]
if {!$rst} {
    puts "|---|---|[string repeat ---| [expr {[llength $corners] + 1}]]"
}
foreach row $rows {
    lassign [split [dict get $row figure] .] bench name
    if {![dict exists $sources $bench]} {
        fail "no source given for bench $bench"
    }
    set row_corners $corners
    if {[dict exists $row corners]} {
        set row_corners [regexp -all -inline {\w+} [dict get $row corners]]
    } elseif {[dict exists $row samples]} {
        set row_corners tt
    }
    set cells {}
    foreach corner $corners {
        if {$corner ni $row_corners} {
            lappend cells ""
            continue
        }
        if {[dict exists $row samples] && [dict exists $bounds [dict get $row name]/$corner]} {
            set pair [lsort -real [dict get $bounds [dict get $row name]/$corner]]
            lappend cells "[number [lindex $pair 0]] to [number [lindex $pair end]]"
            continue
        }
        if {[dict exists $row samples]} {
            set folders [glob -nocomplain -type d [file join $runs $bench ${corner}_sample_*]]
        } else {
            set folders [glob -nocomplain -type d [file join $runs $bench $corner]]
        }
        set values {}
        foreach folder $folders {
            set figures [run_figures $folder]
            if {[dict exists $figures $name]} {
                lappend values [dict get $figures $name]
            }
        }
        if {[llength $values] == 0} {
            lappend cells "no value"
        } elseif {[llength $values] == 1} {
            lappend cells [number [lindex $values 0]]
        } else {
            set values [lsort -real $values]
            lappend cells "[number [lindex $values 0]] to [number [lindex $values end]]"
        }
    }
    print_line [concat [list [dict get $row name] [limit_text $row]] $cells [list [dict get $sources $bench]]]
}
