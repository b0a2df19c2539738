# Flip bench figures: growth time constant of Z and the delay from the ideal threshold

source [file join $root benches flip_post.tcl]

# A generator in miniature on a 1 ns grid, flipping every half_s. Between flips Z holds 0.35 V
# above or below VREF (1.3 V) and leaves its level as 1 mV e^(t / tau), so it takes exactly
# tau ln 10 from 20 to 200 mV and crosses VREF at the end of the half period; the clamp then
# catches it at once on the other side. O follows Z. CX ramps at 1 mV/ns towards the coming
# threshold, which it meets at the ideal one (O - CX = 0.35 V x 100 / 470) delay_s before the flip.
proc flip_wave {rise_tau fall_tau delay_s {half_s 1e-6} {halves 8}} {
    set times {}
    set z {}
    set cx {}
    for {set flip 1} {$flip <= $halves} {incr flip} {
        set crossing [expr {$flip * $half_s}]
        set level [expr {$flip % 2 ? 1.65 : 0.95}]
        set sign [expr {$flip % 2 ? -1 : 1}]
        set tau [expr {$sign > 0 ? $rise_tau : $fall_tau}]
        set departure [expr {$crossing - $tau * log(350.0)}]
        set threshold [expr {$level - ($level - 1.3) * 100.0 / 470.0}]
        set ideal [expr {$crossing - $delay_s}]
        for {set step 0} {$step < round($half_s / 1e-9)} {incr step} {
            set time [expr {$crossing - $half_s + $step * 1e-9}]
            lappend times $time
            lappend z [expr {$level + $sign * 1e-3 * exp(($time - $departure) / $tau)}]
            lappend cx [expr {$threshold - $sign * 1e6 * ($time - $ideal)}]
        }
    }
    return [list $times $z $cx]
}

lassign [flip_wave 20e-9 30e-9 100e-9] times z cx
set results [flip_post::measure $times $z $z $cx 1.3 1.5e-6]
check "flips after settling" {[llength $results] == 6}
set rises [lmap r $results {expr {[dict get $r direction] eq "rise" ? [dict get $r tau] : [continue]}}]
set falls [lmap r $results {expr {[dict get $r direction] eq "fall" ? [dict get $r tau] : [continue]}}]
check "rise tau 20 ns" {[near [tcl::mathfunc::max {*}$rises] 20e-9 0.2e-9]}
check "fall tau 30 ns" {[near [tcl::mathfunc::max {*}$falls] 30e-9 0.3e-9]}
check "worst tau is the slower edge" {[near [flip_post::worst_ns $results tau] 30.0 0.3]}
check "delay 100 ns" {[near [flip_post::worst_ns $results delay] 100.0 1.0]}

# the slower edge the other way round, on a longer half period so that the held level is read
# as far from the flip in time constants as before
lassign [flip_wave 40e-9 20e-9 60e-9 2e-6] times z cx
set results [flip_post::measure $times $z $z $cx 1.3 3e-6]
check "worst tau, rise slower" {[near [flip_post::worst_ns $results tau] 40.0 0.4]}
check "delay 60 ns" {[near [flip_post::worst_ns $results delay] 60.0 1.0]}

# CX crosses the ideal threshold 400 ns before the flip, before the held level is read
lassign [flip_wave 20e-9 20e-9 400e-9] times z cx
set results [flip_post::measure $times $z $z $cx 1.3 1.5e-6]
check "late flip: delay 400 ns" {[near [flip_post::worst_ns $results delay] 400.0 1.0]}

# a flip that comes 50 ns before CX reaches the ideal threshold
lassign [flip_wave 20e-9 20e-9 -50e-9] times z cx
set results [flip_post::measure $times $z $z $cx 1.3 1.5e-6]
check "early flip: delay -50 ns" {[near [flip_post::worst_ns $results delay] -50.0 1.0]}

# a catch that rings back through VREF for 20 ns is not a flip
lassign [flip_wave 20e-9 20e-9 100e-9] times z cx
set ringing $z
for {set index 0} {$index < [llength $times]} {incr index} {
    set since [expr {fmod([lindex $times $index], 1e-6)}]
    if {$since > 5e-9 && $since < 25e-9} {
        lset ringing $index [expr {2.6 - [lindex $z $index]}]
    }
}
set results [flip_post::measure $times $ringing $ringing $cx 1.3 1.5e-6]
check "ringing: still six flips" {[llength $results] == 6}
check "ringing: tau unchanged" {[near [flip_post::worst_ns $results tau] 20.0 0.2]}

# too few flips, and a CX that runs away from the threshold
check_error "too short" {flip_post::measure $times $z $z $cx 1.3 6.5e-6} "*flips after*need 2"
set wrong [lmap value $cx {expr {2.6 - $value}}]
check_error "CX the wrong way" {flip_post::measure $times $z $z $wrong 1.3 1.5e-6} "*does not ramp*"
set flat [lrepeat [llength $z] 1.65]
check_error "Z never flips" {flip_post::measure $times $flat $flat $cx 1.3 1.5e-6} "*0 rise flips*"

# the script on its two records in SIGNOFF_DIR, as signoff runs it
close [file tempfile scratch]
set folder [file join [file dirname $scratch] helka_flip_post_[pid]]
file delete $scratch
file mkdir $folder
proc write_flip {file times z cx} {
    set channel [open $file w]
    foreach time $times value $z ramp $cx {
        puts $channel "$time $value 1.3 $value $ramp"
    }
    close $channel
}
proc run_flip_post {folder} {
    lassign [run_post flip_post.tcl $folder] status output
    if {$status} {
        error $output
    }
    return $output
}
lassign [flip_wave 20e-9 30e-9 100e-9] times z cx
write_flip [file join $folder flip_5pf.txt] $times $z $cx
check_error "no 50 pF record" {run_flip_post $folder} "*cannot read*flip_50pf.txt*"
lassign [flip_wave 25e-9 35e-9 150e-9 4e-6 8] times z cx
write_flip [file join $folder flip_50pf.txt] $times $z $cx
set figures [dict create]
foreach line [split [run_flip_post $folder] \n] {
    if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
        dict set figures $name $value
    }
}
check "script: four figures" {[dict size $figures] == 4}
check "script: tau at 5 pF" {[near [dict get $figures tau_5pf_ns] 30.0 0.3]}
check "script: tau at 50 pF" {[near [dict get $figures tau_50pf_ns] 35.0 0.35]}
check "script: delay at 50 pF" {[near [dict get $figures delay_50pf_ns] 150.0 1.5]}
set channel [open [file join $folder flip_50pf.txt] a]
puts $channel "1e-5 1.3 oops 1.3 1.5"
close $channel
check_error "garbled record" {run_flip_post $folder} "*not a number*"
file delete -force $folder
