# Generator bench measurements: duty, mean period, trim search, linearity and supply shift

source [file join $root benches duty_post.tcl]
source [file join $root scripts oscsim.tcl]
source [file join $root scripts search.tcl]
source [file join $root benches lin.tcl]
source [file join $root benches vsup.tcl]

# square wave of period 2 us, high for 0.7 us, 0 to 1.2 V with 10 ns edges, sampled every 5 ns
proc test_square {period high cycles} {
    set times {}
    set values {}
    set step 5e-9
    set edge 10e-9
    for {set t 0.0} {$t < $cycles * $period} {set t [expr {$t + $step}]} {
        set phase [expr {fmod($t, $period)}]
        if {$phase < $edge} {
            set v [expr {1.2 * $phase / $edge}]
        } elseif {$phase < $high} {
            set v 1.2
        } elseif {$phase < $high + $edge} {
            set v [expr {1.2 * (1 - ($phase - $high) / $edge)}]
        } else {
            set v 0.0
        }
        lappend times $t
        lappend values $v
    }
    return [list $times $values]
}

lassign [test_square 2e-6 0.7e-6 8] times values
check "duty of a 35 % square" {[near [duty_post::duty_pct $times $values 0.6 2e-6] 35.0 0.05]}
lassign [test_square 2e-6 1.3e-6 8] times values
check "duty of a 65 % square" {[near [duty_post::duty_pct $times $values 0.6 2e-6] 65.0 0.05]}
check_error "duty with too few periods" {duty_post::duty_pct $times $values 0.6 14e-6} "*need 2*"
check "duty over one whole period" {[near [duty_post::duty_pct $times $values 0.6 12e-6] 65.0 0.05]}

# O-like square, 0.9 to 1.7 V, 100 ns rising and 50 ns falling ramps
set times {}
set values {}
for {set step 0} {$step < 4000} {incr step} {
    set t [expr {$step * 2e-9}]
    set phase [expr {fmod($t, 1e-6)}]
    if {$phase < 100e-9} {
        set v [expr {0.9 + 0.8 * $phase / 100e-9}]
    } elseif {$phase < 500e-9} {
        set v 1.7
    } elseif {$phase < 550e-9} {
        set v [expr {1.7 - 0.8 * ($phase - 500e-9) / 50e-9}]
    } else {
        set v 0.9
    }
    lappend times $t
    lappend values $v
}
check "rise time of a 100 ns ramp" {[near [duty_post::edge_ns $times $values 1e-6 rise] 80.0 0.5]}
check "fall time of a 50 ns ramp" {[near [duty_post::edge_ns $times $values 1e-6 fall] 40.0 0.5]}
check_error "edges past the record" {duty_post::edge_ns $times $values 6.5e-6 rise} "*too few half periods*"
# a 20 ns spike to 2.0 V after each rise must not change the swing
set spiked {}
foreach t $times v $values {
    set phase [expr {fmod($t, 1e-6)}]
    if {$phase >= 100e-9 && $phase < 120e-9} {
        set v 2.0
    }
    lappend spiked $v
}
check "rise time beside an overshoot" {[near [duty_post::edge_ns $times $spiked 1e-6 rise] 80.0 0.5]}
check "fall time beside an overshoot" {[near [duty_post::edge_ns $times $spiked 1e-6 fall] 40.0 0.5]}
check_error "edges after the record" {duty_post::edge_ns $times $values 9e-6 rise} "*no samples*"

lassign [test_square 2e-6 0.7e-6 8] times values
check "mean period of a 2 us square" {[near [oscsim::mean_period $times $values 0.6 3e-6 3] 2e-6 1e-10]}
check_error "mean period past the record" {oscsim::mean_period $times $values 0.6 12e-6 3} "*need 4*"

# trim search on a monotonic model: period 1.6 us at code 0, 1.03 % a code
proc model_period {offset code} {
    return [expr {1.6e-6 * pow(1.0103, $code) * $offset}]
}
foreach offset {0.85 1.0 1.2} {
    set target 2.1277e-6
    set found [search::trim [list model_period $offset] $target]
    set best 0
    for {set code 0} {$code < 64} {incr code} {
        if {abs([model_period $offset $code] - $target) < abs([model_period $offset $best] - $target)} {
            set best $code
        }
    }
    check "search finds the nearest code at offset $offset" {[dict get $found code] == $best}
}
check "search stops at the top code" {[dict get [search::trim [list model_period 0.5] 2.1277e-6] code] == 63}
check "search stops at code 0" {[dict get [search::trim [list model_period 2.0] 2.1277e-6] code] == 0}
check_error "search on a dead generator" {search::trim [list apply {{code} {return ""}}] 2e-6} "*gave no period*"

# nearest-code search: the same code as the successive approximation, from either side
proc counted_period {offset code} {
    global search_runs
    incr search_runs
    return [model_period $offset $code]
}
foreach offset {0.5 0.85 0.95 1.0 1.05 1.2 1.3 2.0} {
    set target 2.1277e-6
    set search_runs 0
    set found [search::nearest [list counted_period $offset] $target]
    set runs $search_runs
    check "nearest search agrees with the approximation at offset $offset" \
        {[dict get $found code] == [dict get [search::trim [list model_period $offset] $target] code]}
    check "nearest search within five runs at offset $offset" {$runs <= 5}
}
foreach start {0 63} {
    check "nearest search from code $start" \
        {[dict get [search::nearest [list model_period 1.0] 2.1277e-6 6 $start] code] == 28}
}
# period exactly halfway between codes 27 and 28: the lower code is kept, as in trim
set halfway [expr {([model_period 1.0 27] + [model_period 1.0 28]) / 2.0}]
check "nearest search keeps the lower code on a tie" {[dict get [search::nearest [list model_period 1.0] $halfway] code] == 27}
check_error "nearest search on a dead generator" {search::nearest [list apply {{code} {return ""}}] 2e-6} "*gave no period*"
check_error "nearest search on a garbled period" {search::nearest [list apply {{code} {return "1.2e-6 us"}}] 2e-6} "*gave no period*"
check_error "nearest search without a target" {search::nearest [list model_period 1.0] 0} "*must be positive*"
check_error "nearest search from outside the codes" {search::nearest [list model_period 1.0] 2e-6 6 64} "*outside 0 to 63*"
check_error "nearest search on a falling period" {search::nearest [list apply {{code} {expr {3e-6 - 1e-8 * $code}}}] 2.5e-6} "*fall*"

# rises after a change in a held transient
lassign [test_square 2e-6 0.7e-6 8] times values
check "second rise after 3 us" {[near [oscsim::rise_after $times $values 0.6 3e-6 2] 6.006e-6 1e-9]}
check "a rise at the start time is not after it" {[near [oscsim::rise_after $times $values 0.6 4.006e-6 1] 6.006e-6 1e-9]}
check_error "rises past the record" {oscsim::rise_after $times $values 0.6 13e-6 2} "*rises after*"
check_error "no rise asked for" {oscsim::rise_after $times $values 0.6 0 0} "*need 0*"

# linearity: periods on a line with one point 1 ns off
set pf {5 10 20 50}
set line {}
foreach c $pf {
    lappend line [expr {100e-9 + $c * 210e-9}]
}
set figures [lin::figures $pf $line]
check "straight line has no linearity error" {[near [dict get $figures lin_err_pct] 0.0 1e-9]}
check "intercept of 100 ns" {[near [dict get $figures intercept_ns] 100.0 1e-6]}
set bent [lreplace $line 1 1 [expr {[lindex $line 1] + 10e-9}]]
set figures [lin::figures $pf $bent]
check "bent line error in % of the 50 pF period" {[dict get $figures lin_err_pct] > 0.05 && [dict get $figures lin_err_pct] < 0.1}
check_error "linearity without 50 pF" {lin::figures {5 10 20} [lrange $line 0 2]} "*no 50 pF*"
check "guessed period of 10 pF, the reference's" {[near [lin::expected 10] [expr {1.0 / 470e3}] 1e-15]}
check "guessed period of 50 pF" {[near [lin::expected 50] [expr {51.5 / 11.5 / 470e3}] 1e-15]}

# supply shift: the worst of both points, in either order
check "shift picks the larger, low first" {[near [vsup::shift_pct 2e-6 {2.002e-6 1.99e-6}] 0.5025 1e-3]}
check "shift picks the larger, high first" {[near [vsup::shift_pct 2e-6 {1.99e-6 2.002e-6}] 0.5025 1e-3]}
check_error "shift with no points" {vsup::shift_pct 2e-6 {}} "*no supply*"

# trim: a graded table, 1 % a code below the mid code and 0.8 % above, with one bad step
source [file join $root benches trim.tcl]
set periods {}
for {set code 0} {$code < 64} {incr code} {
    if {$code <= 32} {
        lappend periods [expr {2.0e-6 * pow(1.01, $code - 32)}]
    } else {
        lappend periods [expr {2.0e-6 * pow(1.008, $code - 32)}]
    }
}
set figures [trim::figures $periods]
check "largest step 1 %" {[near [dict get $figures step_max_pct] 1.0 1e-6]}
check "smallest step 0.8 %" {[near [dict get $figures step_min_pct] 0.8 1e-6]}
check "down from the mid code" {[near [dict get $figures down_pct] [expr {100 * (1 - pow(1.01, -32))}] 1e-6]}
check "up from the mid code" {[near [dict get $figures up_pct] [expr {100 * (pow(1.008, 31) - 1)}] 1e-6]}
set dip [lreplace $periods 10 10 [expr {[lindex $periods 9] * 0.999}]]
set figures [trim::figures $dip]
check "a step back is negative" {[dict get $figures step_min_pct] < 0}
check "the step after the dip is the largest" {[dict get $figures step_max_pct] > 1.5}
check_error "a table with a missing code" {trim::figures [lrange $periods 0 62]} "*need 64*"

# trim: the probe's two halves and the period line
set high {}
set low {}
for {set code 0} {$code < 64} {incr code} {
    lappend high [expr {40e3 + 1e3 * $code}]
    lappend low [expr {40e3 + 1e3 * $code + 200}]
}
set ohms [trim::string_ohms $high $low]
check "string resistance is the mean of both halves" {[near [lindex $ohms 5] 45100.0 1e-6]}
check_error "a probe short of codes" {trim::string_ohms [lrange $high 0 62] $low} "*need 64*"
check_error "a probe with a negative reading" {trim::string_ohms [lreplace $high 3 3 -5.0] $low} "*resistance*"

# periods of a generator with R1 = 120 k, 45 ns/kohm and 150 ns of delay, at five codes
set r3_values {36e3 50e3 64e3 85e3 108e3}
set periods {}
foreach r3 $r3_values {
    lappend periods [expr {45e-9 * [trim::parallel 120e3 $r3] / 1e3 + 150e-9}]
}
set fit [trim::fit $r3_values $periods]
check "fit finds R1" {[near [dict get $fit r1] 120e3 300]}
check "fit finds the delay" {[near [dict get $fit intercept] 150e-9 2e-9]}
check "fit holds on a true line" {[dict get $fit residual_pct] < 0.01}
set predicted [trim::predict $fit {64e3}]
check "prediction at a fitted code" {[near [lindex $predicted 0] [lindex $periods 2] 1e-10]}
set bent [lreplace $periods 2 2 [expr {[lindex $periods 2] * 1.01}]]
check "fit shows a bent line" {[dict get [trim::fit $r3_values $bent] residual_pct] > 0.3}
check_error "fit with too few codes" {trim::fit {36e3 50e3 64e3} [lrange $periods 0 2]} "*four or more*"

set table {1.0 2.0 3.0 4.0}
check "simulated periods replace fitted ones" {[trim::with_simulated $table {3 1} {4.5 1.5}] eq {1.0 1.5 3.0 4.5}}
check_error "simulated codes without periods" {trim::with_simulated $table {1 3} {1.5}} "*simulated codes*"
check_error "a simulated code outside the table" {trim::with_simulated $table {4} {9.0}} "*no code 4*"

# code lines: plain DC from rest, a 10 ns ramp in a held transient, flat PWL after a ramp
rename oscsim::command oscsim::command_of_ngspice
proc oscsim::command {line {paused 0}} {
    lappend ::sent $line
    return {}
}
set env(SIGNOFF_VDDL) 1.2
set sent {}
oscsim::apply {code 1 sels 0}
check "code from rest as DC" {[lindex $sent 0] eq "alter vt0 dc=1.2" && [lindex $sent 6] eq "alter vsels dc=0.0"}
set oscsim::held 1
set oscsim::reached 1e-6
set sent {}
oscsim::apply {code 2}
check "held code change ramps only the lines that move" {[llength $sent] == 2}
check "ramp after the pause" {[lindex $sent 0] eq "alter @vt0\[pwl\] = \[ 0 1.2 1.01e-06 1.2 1.02e-06 0.0 \]"}
oscsim::release
set sent {}
oscsim::apply {code 2}
check "a ramped line stays PWL" {[lindex $sent 0] eq "alter @vt0\[pwl\] = \[ 0 0.0 1 0.0 \]" && [lindex $sent 2] eq "alter vt2 dc=0.0"}
set sent {}
set oscsim::held 1
check_error "ramp without a known level" {oscsim::drive vt9 1.2} "*no level*"
# a run from rest ends the held transient before it sets the lines
set oscsim::held 1
set oscsim::reached 1e-6
dict set oscsim::levels vsels 0.0
set sent {}
rename oscsim::run_period oscsim::run_period_of_ngspice
proc oscsim::run_period {args} {
    return 2e-6
}
oscsim::period {sels 1} 2e-6
check "a run from rest releases first" {[lindex $sent 0] eq "destroy all" && [lindex $sent 1] eq "alter vsels dc=1.2"}
rename oscsim::run_period {}
rename oscsim::run_period_of_ngspice oscsim::run_period
oscsim::stop
rename oscsim::command {}
rename oscsim::command_of_ngspice oscsim::command
