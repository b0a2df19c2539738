# Compile and run an Icarus testbench of the logic, and print only its figures.

namespace eval icarus {}

proc icarus::fail {message} {
    puts stderr $message
    exit 1
}

# Compiles and runs the testbench top of sources (paths from the project root) in folder, with
# plusargs given to vvp. Returns vvp's output and the log that keeps it, and raises an error when
# anything keeps the run from finishing.
proc icarus::simulate {root folder top sources {plusargs {}}} {
    foreach tool {iverilog vvp} {
        if {[auto_execok $tool] eq ""} {
            error "$tool is not installed, so the testbench $top cannot run"
        }
    }

    file mkdir $folder
    set image [file join $folder $top.vvp]
    set paths {}
    foreach source $sources {
        lappend paths [file join $root $source]
    }

    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $image {*}$paths 2>@1} output]} {
        error "iverilog failed on $top:\n$output"
    }
    if {$output ne ""} {
        puts stderr $output
    }

    set status [catch {exec vvp -n $image {*}$plusargs 2>@1} output]
    set log [file join $folder $top.log]
    set channel [open $log w]
    puts $channel $output
    close $channel
    if {$status} {
        error "vvp stopped on $top (log in $log):\n$output"
    }
    if {![regexp {\$finish called} $output]} {
        error "the testbench $top did not reach its end (log in $log)"
    }
    return [list $output $log]
}

# Runs the testbench as simulate does, and prints each of figures from its output. Exits non-zero,
# printing no figure, when anything keeps the run from finishing.
proc icarus::run {root folder top sources figures {plusargs {}}} {
    if {[catch {simulate $root $folder $top $sources $plusargs} result]} {
        fail $result
    }
    lassign $result output log

    # figures on stdout, every other line on stderr, so that no message passes for a figure
    set found {}
    set printed {}
    foreach line [split $output \n] {
        if {[regexp {^(\w+) = (\d+)$} $line -> name value] && $name in $figures} {
            if {[dict exists $found $name]} {
                fail "the testbench $top printed $name twice (log in $log)"
            }
            dict set found $name $value
            lappend printed $line
        } elseif {$line ne ""} {
            puts stderr $line
        }
    }
    foreach name $figures {
        if {![dict exists $found $name]} {
            fail "the testbench $top printed no $name (log in $log)"
        }
    }
    puts [join $printed \n]
}
