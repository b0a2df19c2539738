# d_cosim smoke test: the logic part of benches/cal.sp on a stand-in oscillator whose period follows the code.
set root [file normalize [file join [file dirname [info script]] .. ..]]
set folder [file join $root build logic cosim]
set library [file join $root build logic helka_cal_cosim.so]
set failures 0

proc fail {message} {
    puts stderr "FAIL: $message"
    incr ::failures
}

if {![file exists $library]} {
    puts stderr "no $library: run make logic first"
    exit 1
}
if {[auto_execok ngspice] eq ""} {
    puts stderr "ngspice is not installed"
    exit 1
}

# the lines between the two markers of the bench
set channel [open [file join $root benches cal.sp]]
set bench [read $channel]
close $channel
if {![regexp {\n\* logic in d_cosim\n(.*?)\n\* end of logic\n} $bench -> harness]} {
    puts stderr "benches/cal.sp has no logic part between '* logic in d_cosim' and '* end of logic'"
    exit 1
}
set harness [string map [list {$ROOT} $root] $harness]

# The stand-in integrates its frequency on a 1 F node, so the node's voltage is the phase in cycles.
# At the best code 4 periods last 545 clocks, and each code step moves the period by 0.9 %.
proc deck {harness best} {
    set code {(u(v(T0)-0.6) + 2*u(v(T1)-0.6) + 4*u(v(T2)-0.6) + 8*u(v(T3)-0.6) + 16*u(v(T4)-0.6) + 32*u(v(T5)-0.6))}
    set final {((v(T0)[last] gt 0.6) + 2*(v(T1)[last] gt 0.6) + 4*(v(T2)[last] gt 0.6) + 8*(v(T3)[last] gt 0.6) + 16*(v(T4)[last] gt 0.6) + 32*(v(T5)[last] gt 0.6))}
    return [join [list \
        "d_cosim smoke test of helka_cal, best code $best" \
        ".param vdd=3.3 vddl=1.2" \
        "* the logic supply, which scales the bench's code lines" \
        "Vddl VDDL 0 {vddl}" \
        $harness \
        "* stand-in oscillator, twice as slow once the sensor is selected" \
        "Bphase 0 phase I = 1 / (2.12890625u * (1 + 0.009 * ($code - $best)) * (1 + u(v(SELS)-0.6)))" \
        "Cphase phase 0 1" \
        ".ic v(phase)=0" \
        "Bsquare square 0 V = 0.6 * (1 + tanh(200 * sin(6.283185307 * v(phase))))" \
        "Rsquare square SQ 1k" \
        "Csq SQ 0 20f" \
        ".control" \
        "tran 1n 130u 0 5n" \
        "meas tran done_time when v(done_level)=0.6 rise=1" \
        "meas tran err_peak max v(err_level)" \
        "let last = length(time) - 1" \
        "let trim_code = $final" \
        "let cal_err = v(err_level)\[last\] gt 0.6" \
        "let sensor = v(select_drive)\[last\] gt 0.6" \
        "print trim_code cal_err sensor" \
        "rusage time totiter" \
        ".endc" \
        ".end"] \n]
}

# ngspice runs in the build folder, where any file that it writes belongs
file mkdir $folder
cd $folder
foreach best {37 22} {
    set path [file join $folder smoke_$best.sp]
    set channel [open $path w]
    puts $channel [deck $harness $best]
    close $channel

    set log [file join $folder smoke_$best.log]
    if {[catch {exec ngspice -b $path > $log 2>@1} message]} {
        fail "ngspice stopped on $path: $message (log in $log)"
        continue
    }
    set channel [open $log]
    set output [read $channel]
    close $channel

    if {[regexp -nocase -line {^.*(error|mismatched|impossible delay|in the past).*$} $output line]} {
        fail "best code $best: ngspice said '$line' (log in $log)"
    }
    set values {}
    foreach name {done_time err_peak trim_code cal_err sensor} {
        if {[regexp -line "^$name\\s*=\\s*(\\S+)" $output -> value] && [string is double -strict $value]} {
            dict set values $name $value
        } else {
            fail "best code $best: no $name in $log"
        }
    }
    if {[dict size $values] < 5} {
        continue
    }

    set done_us [expr {[dict get $values done_time] * 1e6}]
    set code [expr {round([dict get $values trim_code])}]
    puts [format "best code %2d: done at %.1f us, code %d, err %d, sensor %d" $best $done_us $code \
        [expr {round([dict get $values cal_err])}] [expr {round([dict get $values sensor])}]]
    # reset release at 12 us, 42 periods of about 2.1 us
    if {$done_us < 90.0 || $done_us > 120.0} {
        fail "best code $best: done at $done_us us"
    }
    if {$code != $best} {
        fail "best code $best: the logic set code $code"
    }
    if {[dict get $values cal_err] != 0 || [dict get $values sensor] != 1} {
        fail "best code $best: err [dict get $values cal_err], sensor [dict get $values sensor]"
    }
    # the sensor monitor judges the stand-in's periods from about 15 us after done
    if {[dict get $values err_peak] > 0.6} {
        fail "best code $best: err rose to [dict get $values err_peak] V during the run"
    }
}

if {$failures} {
    puts stderr "d_cosim smoke test: $failures failures"
    exit 1
}
puts "d_cosim smoke test passed"
