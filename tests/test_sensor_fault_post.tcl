# Open and shorted sensor bench figures: edges, period and supply current in the last 10 us

source [file join $root benches sensor_fault_post.tcl]

# SQ of 1.2 V with 2 ns edges at the given rises and falls, on a 10 ns grid that holds every
# corner of the edges, so each crossing of 0.6 V falls exactly 1 ns into its edge. Times are
# rounded to 1 fs, so that a corner on the grid is not taken twice. The VDD source
# current is 1.1 mA up to 10 us and then ramps from 80 to 120 uA, so only the last 10 us give a
# mean of exactly 100 uA, times scale. ngspice gives a delivered current as negative.
proc sensor_fault_wave {rises falls {end_s 20e-6} {scale 1.0}} {
    set edges {}
    foreach time $rises {
        lappend edges [list $time 1.2]
    }
    foreach time $falls {
        lappend edges [list $time 0.0]
    }
    set edges [lsort -real -index 0 $edges]

    set grid {}
    foreach edge $edges {
        foreach corner [list [lindex $edge 0] [expr {[lindex $edge 0] + 2e-9}]] {
            if {$corner <= $end_s} {
                lappend grid [expr {round($corner * 1e15) * 1e-15}]
            }
        }
    }
    for {set step 0} {$step * 10e-9 <= $end_s * (1 + 1e-12)} {incr step} {
        lappend grid [expr {$step * 10000000 * 1e-15}]
    }

    set times {}
    set square {}
    set current {}
    set index -1
    set level 0.0
    set before 0.0
    foreach time [lsort -real -unique $grid] {
        while {$index + 1 < [llength $edges] && [lindex $edges $index+1 0] <= $time} {
            incr index
            set before $level
            set level [lindex $edges $index 1]
        }
        set value $level
        if {$index >= 0} {
            set since [expr {$time - [lindex $edges $index 0]}]
            if {$since < 2e-9} {
                set value [expr {$before + ($level - $before) * $since / 2e-9}]
            }
        }
        lappend times $time
        lappend square $value
        if {$time < 10e-6} {
            lappend current [expr {-1.1e-3 * $scale}]
        } else {
            lappend current [expr {-$scale * (100e-6 + 20e-6 * ($time - 15e-6) / 5e-6)}]
        }
    }
    return [list $times $square $current]
}

# A generator at 600 ns with 30 % duty, from 0.1 us to stop_s
proc sensor_fault_running {{stop_s 20e-6}} {
    set rises {}
    set falls {}
    for {set k 0} {0.1e-6 + $k * 0.6e-6 < $stop_s} {incr k} {
        lappend rises [expr {0.1e-6 + $k * 0.6e-6}]
        lappend falls [expr {0.28e-6 + $k * 0.6e-6}]
    }
    return [sensor_fault_wave $rises $falls]
}

# Rises in the window at 10.301 + 0.6 k us, k = 0 to 16, and falls at 10.481 + 0.6 k us, k = 0 to 15
set running [sensor_fault_running]
lassign $running times square current
set rises [sensor_fault_post::edges $times $square 0.6 10e-6 rise]
check "open: 17 rises in the window" {[llength $rises] == 17}
check "open: first rise mid-edge" {[near [lindex $rises 0] 10.301e-6 1e-15]}
check "open: 16 falls in the window" {[llength [sensor_fault_post::edges $times $square 0.6 10e-6 fall]] == 16}
check "open: both edges in time order" {[sensor_fault_post::edges $times $square 0.6 10e-6 both] eq [lsort -real [sensor_fault_post::edges $times $square 0.6 10e-6 both]]}
check "open: 600 ns mean period" {[near [sensor_fault_post::mean_period_ns $rises] 600.0 1e-6]}
check "mean period of unequal periods" {[near [sensor_fault_post::mean_period_ns {0 500e-9 1200e-9 1800e-9}] 600.0 1e-6]}
check "current in uA, delivered positive" {[near [sensor_fault_post::supply_ua $times $current 10e-6 20e-6] 100.0 1e-9]}
check "current over a part of the ramp" {[near [sensor_fault_post::supply_ua $times $current 15e-6 20e-6] 110.0 1e-9]}
check_error "one rise gives no period" {sensor_fault_post::mean_period_ns {12e-6}} "*1 SQ rises*needs 2*"
check_error "current window outside the record" {sensor_fault_post::supply_ua $times $current 10e-6 21e-6} "*outside the data*"

# Shorted, drawing 200 uA: SQ falls and rises once at start-up, then stays high. A short that
# fails in the window first with a single fall, then with a fall and a rise.
set stopped [sensor_fault_wave {0.1e-6 0.4e-6} {0.15e-6} 20e-6 2.0]
set one_fall [sensor_fault_wave {0.1e-6 0.4e-6} {0.15e-6 12e-6} 20e-6 2.0]
set fall_rise [sensor_fault_wave {0.1e-6 0.4e-6 14e-6} {0.15e-6 12e-6} 20e-6 2.0]

set result [lindex [sensor_fault_post::figures $running $stopped 0.6] 0]
check "figures: open rises" {[dict get $result open_rises] == 17}
check "figures: open period" {[near [dict get $result open_period_ns] 600.0 1e-6]}
check "figures: open current" {[near [dict get $result open_idd_ua] 100.0 1e-9]}
check "figures: no short edge" {[dict get $result short_edges] == 0}
check "figures: short current" {[near [dict get $result short_idd_ua] 200.0 1e-9]}
check "figures: no note" {[lindex [sensor_fault_post::figures $running $stopped 0.6] 1] eq ""}
check "figures: a lone fall counts" {[dict get [lindex [sensor_fault_post::figures $running $one_fall 0.6] 0] short_edges] == 1}
check "figures: a fall and a rise count" {[dict get [lindex [sensor_fault_post::figures $running $fall_rise 0.6] 0] short_edges] == 2}
set result [lindex [sensor_fault_post::figures $stopped $running 0.6] 0]
check "runs swapped: short edges" {[dict get $result short_edges] == 33}
check "runs swapped: currents" {[near [dict get $result open_idd_ua] 200.0 1e-9] && [near [dict get $result short_idd_ua] 100.0 1e-9]}

# The open generator stopping at 15 us: rises up to 14.501 us, and the same period
set result [lindex [sensor_fault_post::figures [sensor_fault_running 15e-6] $stopped 0.6] 0]
check "stops at 15 us: 8 rises" {[dict get $result open_rises] == 8}
check "stops at 15 us: 600 ns" {[near [dict get $result open_period_ns] 600.0 1e-6]}

# The open generator resting from 3.5 us gives no period, only a note
lassign [sensor_fault_post::figures [sensor_fault_running 3.5e-6] $stopped 0.6] result note
check "rests: no rise" {[dict get $result open_rises] == 0}
check "rests: no period" {![dict exists $result open_period_ns]}
check "rests: the note says so" {[string match "*0 SQ rises from 10 to 20 us*" $note]}
lassign [sensor_fault_post::figures [sensor_fault_wave {0.1e-6 12e-6} {0.28e-6}] $stopped 0.6] result note
check "one rise: no period" {![dict exists $result open_period_ns] && [string match "*1 SQ rises*" $note]}

# Record checks
close [file tempfile scratch]
set folder [file join [file dirname $scratch] helka_sensor_fault_post_[pid]]
file delete $scratch
file mkdir $folder
set open_file [file join $folder sensor_open.txt]
set short_file [file join $folder sensor_short.txt]

proc sensor_fault_write {path wave} {
    set channel [open $path w]
    foreach time [lindex $wave 0] level [lindex $wave 1] current [lindex $wave 2] {
        puts $channel [format "%.10e %.10e %.10e" $time $level $current]
    }
    close $channel
}

proc sensor_fault_text {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

check_error "record: missing" {sensor_fault_post::read_record $open_file 20e-6} "*cannot read*"
sensor_fault_text $open_file ""
check_error "record: empty" {sensor_fault_post::read_record $open_file 20e-6} "*no data*"
sensor_fault_text $open_file "0 0 -1e-4\n1e-8 garbled -1e-4\n"
check_error "record: garbled" {sensor_fault_post::read_record $open_file 20e-6} "*line 2*not a number*"
sensor_fault_text $open_file "0 0\n20e-6 1.2\n"
check_error "record: a column missing" {sensor_fault_post::read_record $open_file 20e-6} "*2 columns*"
sensor_fault_text $open_file "20e-6 0 -1e-4\n"
check_error "record: one sample" {sensor_fault_post::read_record $open_file 20e-6} "*1 sample*"
sensor_fault_text $open_file "0 0 -1e-4\n2e-6 1.2 -1e-4\n1e-6 0 -1e-4\n20e-6 0 -1e-4\n"
check_error "record: time falls" {sensor_fault_post::read_record $open_file 20e-6} "*time falls*"
sensor_fault_write $open_file [sensor_fault_wave {0.1e-6} {0.3e-6} 15e-6]
check_error "record: ends at 15 us" {sensor_fault_post::read_record $open_file 20e-6} "*ends at 15 us, short of 20 us*"
sensor_fault_write $open_file $running
check "record: whole" {[llength [lindex [sensor_fault_post::read_record $open_file 20e-6] 0]] == [llength $times]}

# The whole script on files, as signoff runs it
sensor_fault_write $open_file $running
sensor_fault_write $short_file $stopped
lassign [run_post sensor_fault_post.tcl $folder] status output
check "script exits 0" {$status == 0}
check "script prints the rises" {[regexp -line {^open_rises = (\S+)$} $output -> value] && $value == 17}
check "script prints the period" {[regexp -line {^open_period_ns = (\S+)$} $output -> value] && [near $value 600.0 1e-6]}
check "script prints the open current" {[regexp -line {^open_idd_ua = (\S+)$} $output -> value] && [near $value 100.0 1e-6]}
check "script prints the short edges" {[regexp -line {^short_edges = (\S+)$} $output -> value] && $value == 0}
check "script prints the short current" {[regexp -line {^short_idd_ua = (\S+)$} $output -> value] && [near $value 200.0 1e-6]}

sensor_fault_write $open_file [sensor_fault_running 3.5e-6]
lassign [run_post sensor_fault_post.tcl $folder] status output
check "resting: exits 0 with the note" {$status == 0 && [string match "*no period printed*" $output]}
check "resting: prints no period" {![regexp -line {^open_period_ns} $output] && [regexp -line {^open_rises = 0$} $output]}

sensor_fault_write $open_file $running
sensor_fault_text $short_file "0 0 -1e-4\n1e-8 1.2 nan\n"
lassign [run_post sensor_fault_post.tcl $folder] status output
check "garbled short record fails" {$status != 0 && ![string match "*=*" $output]}

sensor_fault_write $short_file [sensor_fault_wave {0.1e-6} {0.3e-6} 19e-6]
lassign [run_post sensor_fault_post.tcl $folder] status output
check "short record fails" {$status != 0 && [string match "*short of 20 us*" $output] && ![string match "*=*" $output]}

file delete $short_file
lassign [run_post sensor_fault_post.tcl $folder] status output
check "missing short record fails" {$status != 0 && [string match "*cannot read*sensor_short.txt*" $output]}
file delete -force $folder
