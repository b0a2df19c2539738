source [file join $root benches cal_post.tcl]

# A calibration run in miniature: SQ at 400 kHz, then the four verify periods at exactly 470 kHz,
# done 60 ns after the last of them, two irregular handover periods and seven sensor periods at 235 kHz.
# SQ has 30 % duty and 2 ns edges, so a window taken on falling edges gives another answer.
# The VDD current is 100 uA with a 30 uA sine locked to the sensor periods, plus 1 mA during the handover,
# and VDDL draws 50 uA, so only whole settled periods give 150 uA.
proc cal_post_waveform {{done_delay 60e-9} {sensor_periods 7}} {
    set periods [concat [lrepeat 6 2.5e-6] [lrepeat 4 [expr {1.0 / 470e3}]] {6e-6 3e-6} \
        [lrepeat $sensor_periods [expr {1.0 / 235e3}]]]
    set rises {1e-6}
    foreach period $periods {
        lappend rises [expr {[lindex $rises end] + $period}]
    }
    set ready [expr {[lindex $rises 10] + $done_delay}]
    set settled [lindex $rises 12]
    set stop [expr {[lindex $rises end] + 1e-6}]

    # a 10 ns grid with every corner of the edges, so that linear interpolation is exact
    set grid [list $ready [expr {$ready + 1e-9}]]
    foreach rise [lrange $rises 0 end-1] period $periods {
        foreach offset [list 0 2e-9 [expr {0.3 * $period}] [expr {0.3 * $period + 2e-9}]] {
            lappend grid [expr {$rise + $offset}]
        }
    }
    for {set step 0} {$step * 10e-9 <= $stop} {incr step} {
        lappend grid [expr {$step * 10e-9}]
    }

    set times {}
    set square {}
    set done {}
    set vdd {}
    set vddl {}
    set index 0
    foreach time [lsort -real -unique $grid] {
        while {$index + 1 < [llength $rises] && [lindex $rises $index+1] <= $time} {
            incr index
        }
        set start [lindex $rises $index]
        set period [expr {$index < [llength $periods] ? [lindex $periods $index] : 2.5e-6}]
        set phase [expr {$time - $start}]
        if {$time < $start} {
            set level 0.0
        } elseif {$phase < 2e-9} {
            set level [expr {1.2 * $phase / 2e-9}]
        } elseif {$phase < 0.3 * $period} {
            set level 1.2
        } elseif {$phase < 0.3 * $period + 2e-9} {
            set level [expr {1.2 * (1.0 - ($phase - 0.3 * $period) / 2e-9)}]
        } else {
            set level 0.0
        }
        lappend times $time
        lappend square $level
        lappend done [expr {$time < $ready ? 0.0 : ($time < $ready + 1e-9 ? 1.2 * ($time - $ready) / 1e-9 : 1.2)}]
        set current [expr {100e-6 + 30e-6 * sin(2 * acos(-1) * ($time - $settled) * 235e3)}]
        if {$time > $ready && $time < $settled} {
            set current [expr {$current + 1e-3}]
        }
        lappend vdd [expr {-$current}]
        lappend vddl -50e-6
    }
    return [list $times $square $done $vdd $vddl]
}

lassign [cal_post_waveform] times square done vdd vddl

check "reference frequency over the verify window" {[near [cal_post::reference_khz $times $square $done 0.6] 470.0 0.01]}
check "sensor current over settled whole periods" {[near [cal_post::sensor_current_ua $times $square $done $vdd $vddl 0.6] 150.0 0.01]}
check "mean with interpolated ends" {[near [cal_post::mean {0 0.3 1.0 2.0} {0 0.3 1.0 2.0} 0.1 1.5] 0.8 1e-12]}
check "mean of unequal steps" {[near [cal_post::mean {0 1 3} {2 4 0} 0 3] [expr {7.0 / 3.0}] 1e-12]}

check_error "done never rises" {cal_post::reference_khz $times $square [lrepeat [llength $times] 0.0] 0.6} "*done never rises*"
lassign [cal_post_waveform 1e-6] times_late square_late done_late
check_error "done far from the last rise" {cal_post::reference_khz $times_late $square_late $done_late 0.6} "*quarter period*"
lassign [cal_post_waveform 60e-9 2] times_short square_short done_short vdd_short vddl_short
check_error "too few sensor periods" {cal_post::sensor_current_ua $times_short $square_short $done_short $vdd_short $vddl_short 0.6} "*needs 3*"
lassign [cal_post_waveform 60e-9 3] times_two square_two done_two vdd_two vddl_two
check "sensor current over two settled periods" {[near [cal_post::sensor_current_ua $times_two $square_two $done_two $vdd_two $vddl_two 0.6] 150.0 0.01]}
check_error "window outside the data" {cal_post::mean {0 1} {0 1} 0.5 2} "*outside the data*"

# the whole script on files, as signoff runs it
close [file tempfile scratch]
set folder [file join [file dirname $scratch] helka_cal_post_[pid]]
file delete $scratch
file mkdir $folder
set wave [file join $folder cal_wave.txt]

set channel [open $wave w]
foreach time $times level $square ready $done current $vdd low $vddl {
    puts $channel [format "%.10e %.10e %.10e %.10e %.10e" $time $level $ready $current $low]
}
close $channel
lassign [run_post cal_post.tcl $folder] status output
check "script exits 0" {$status == 0}
check "script prints the frequency" {[regexp -line {^ref_freq_khz = (\S+)$} $output -> value] && [near $value 470.0 0.01]}
check "script prints the current" {[regexp -line {^idd_ua = (\S+)$} $output -> value] && [near $value 150.0 0.01]}

set channel [open $wave w]
puts $channel "0 0 0 0 0\n1e-8 1.2 garbled 0 0"
close $channel
lassign [run_post cal_post.tcl $folder] status output
check "garbled data fails" {$status != 0 && ![string match "*=*" $output]}

set channel [open $wave w]
puts $channel "0 0 0 0\n1e-8 1.2 0 0"
close $channel
lassign [run_post cal_post.tcl $folder] status output
check "missing column fails" {$status != 0 && ![string match "*=*" $output]}

file delete $wave
lassign [run_post cal_post.tcl $folder] status output
check "missing data fails" {$status != 0 && [string match "*cannot read*" $output]}
file delete -force $folder
