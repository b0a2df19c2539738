# Model bench: the period equation, the fits, the converter's settling and the drift terms

source [file join $root benches model.tcl]

# equation at a hand-worked point: R1 || R3 = 50 k, 10 pF on a 10 pF reference, so the ln term is 0
set parameters {4.0 10e-12 100e3 50e-9 500e-9}
check "period of the reference" {[near [model::period $parameters 100e3 10e-12] [expr {4.0 * 50e3 * 10e-12 + 500e-9}] 1e-15]}
check "flip term at twice the reference" {[near [model::period $parameters 100e3 20e-12] \
    [expr {4.0 * 50e3 * 20e-12 + 2.0 * 50e-9 * log(2.0) + 500e-9}] 1e-15]}
check "a resting generator where R C is below tau" {[model::period $parameters 100e3 0.9e-12] == 0.0}
check "running just above tau" {[model::period $parameters 100e3 1.1e-12] > 0.0}

# the fit gives back the parameters that made its runs; the reference codes come in either order
set table {}
for {set code 0} {$code < 64} {incr code} {
    lappend table [expr {40e3 * pow(1.0125, $code)}]
}
set truth [dict create k_line 3.3 cref_f 10.4e-12 cpar_f 0.7e-12 tau_flip_s 55e-9 t_fixed_s 560e-9 r1_ohm 140e3]
set truth_list [list [dict get $truth k_line] [dict get $truth cref_f] [dict get $truth r1_ohm] \
    [dict get $truth tau_flip_s] [dict get $truth t_fixed_s]]
set codes {0 16 32 63}
set reference_r3 [lmap code $codes {lindex $table $code}]
set reference_periods [lmap r3 $reference_r3 {model::period $truth_list $r3 [dict get $truth cref_f]}]
set sensor_runs {}
foreach picofarads {5 10 50} {
    lappend sensor_runs $picofarads [model::period $truth_list [lindex $table 32] [expr {1e-12 * $picofarads + 0.7e-12}]]
}
set line [trim::fit $reference_r3 $reference_periods]
set fitted [model::fit $line [lindex $table 32] $sensor_runs]
check "fit residual" {[dict get $fitted residual_pct] < 0.01}
check "fit R1 within its scan step" {[near [dict get $fitted r1_ohm] 140e3 300]}
check "fit cref" {[near [dict get $fitted cref_f] 10.4e-12 0.05e-12]}
check "fit cpar" {[near [dict get $fitted cpar_f] 0.7e-12 0.05e-12]}
check "fit tau" {[near [dict get $fitted tau_flip_s] 55e-9 2e-9]}
check "fit t_fixed" {[near [dict get $fitted t_fixed_s] 560e-9 2e-9]}
set reversed [model::fit [trim::fit [lreverse $reference_r3] [lreverse $reference_periods]] [lindex $table 32] \
    [list 50 [lindex $sensor_runs 5] 10 [lindex $sensor_runs 3] 5 [lindex $sensor_runs 1]]]
check "fit with the runs in reverse order" {[near [dict get $reversed cref_f] 10.4e-12 0.05e-12]}

# a prediction at another code and 20 pF from the fitted parameters, where the runs follow the equation
set fitted_list [list [dict get $fitted k_line] [dict get $fitted cref_f] [dict get $fitted r1_ohm] \
    [dict get $fitted tau_flip_s] [dict get $fitted t_fixed_s]]
set predicted [model::period $fitted_list [lindex $table 14] [expr {20e-12 + [dict get $fitted cpar_f]}]]
set actual [model::period $truth_list [lindex $table 14] 20.7e-12]
check "20 pF at code 14 within 0.05 %" {[near [expr {$predicted / $actual}] 1.0 5e-4]}

# four reference codes over-determine the line, so a bent one shows in the residual; the three
# sensor runs determine cref, cpar and tau exactly and only the 20 pF run checks them
set bent [lreplace $reference_periods 1 1 [expr {1.01 * [lindex $reference_periods 1]}]]
set missed [model::fit [trim::fit $reference_r3 $bent] [lindex $table 32] $sensor_runs]
check "a bent reference run shows in the residual" {[dict get $missed residual_pct] > 0.15}
check_error "three reference codes are too few for the line" \
    {trim::fit [lrange $reference_r3 0 2] [lrange $reference_periods 0 2]} "*four or more*"

# the reference line alone gives the reference period, whatever split of the slope it takes
set alone [model::reference_only $line]
set alone_list [list [dict get $alone k_line] [dict get $alone cref_f] [dict get $alone r1_ohm] \
    [dict get $alone tau_flip_s] [dict get $alone t_fixed_s]]
check "reference period from the line alone, within the line's residual" {[near [expr {[model::period $alone_list \
    [lindex $table 40] [dict get $alone cref_f]] / [model::period $truth_list [lindex $table 40] [dict get $truth cref_f]]}] 1.0 1e-4]}

# one-pole settling from three window means 40 us apart
set tau 60e-6
set means [lmap time {10e-6 50e-6 90e-6} {expr {1.1 - 0.8 * exp(-$time / $tau)}}]
set settled [model::settling $means 40e-6]
check "settled value of a rising exponential" {[near [dict get $settled final] 1.1 1e-9]}
check "time constant of a rising exponential" {[near [dict get $settled tau] 60e-6 1e-12]}
set means [lmap time {10e-6 50e-6 90e-6} {expr {0.55 + 0.45 * exp(-$time / 30e-6)}}]
set settled [model::settling $means 40e-6]
check "settled value of a falling exponential" {[near [dict get $settled final] 0.55 1e-9]}
check "time constant of a falling exponential" {[near [dict get $settled tau] 30e-6 1e-12]}
check_error "an output that does not move" {model::settling {1.0 1.0 1.0} 40e-6} "*does not settle*"
check_error "an output that turns back" {model::settling {0.5 1.0 0.8} 40e-6} "*does not settle*"
check_error "an output that grows" {model::settling {0.5 0.6 0.8} 40e-6} "*does not settle*"

# quadratic terms through the fit point and two others, either order
lassign [model::quadratic -67 [expr {-67 * 1e-4 + 4489 * 2e-7}] 98 [expr {98 * 1e-4 + 9604 * 2e-7}]] first second
check "first-order term" {[near $first 1e-4 1e-12]}
check "second-order term" {[near $second 2e-7 1e-14]}
lassign [model::quadratic 98 [expr {98 * 1e-4 + 9604 * 2e-7}] -67 [expr {-67 * 1e-4 + 4489 * 2e-7}]] first second
check "first-order term, points swapped" {[near $first 1e-4 1e-12]}

# the model's parameter file: a good set loads, and each kind of damage stops the run
proc model_load_case {name text pattern} {
    global root
    set folder [file join $root build tests model_load]
    file mkdir $folder
    set params [file join $folder $name.params]
    set channel [open $params w]
    puts -nonewline $channel $text
    close $channel
    set stopped [catch {icarus::simulate $root $folder channel_tb \
        {model/channel_tb.sv model/helka_model.sv rtl/helka_cal.sv} [list +params=$params]} output]
    check "model file, $name" {[string match $pattern $output] && $stopped == ($pattern ne "*trim_code = *")}
}

set channel [open [file join $root tests cases model tt.params]]
set good [read $channel]
close $channel
model_load_case good $good "*trim_code = *"
model_load_case repeated_parameter [string map {"temp_1_per_k " "vdd_1_per_v "} $good] "*vdd_1_per_v given twice*"
model_load_case repeated_code [regsub -line {^r3_ohm 40 } $good "r3_ohm 41 "] "*code 41 given twice*"
model_load_case missing_code [regsub -line {^r3_ohm 40 .*$} $good ""] "*no R3 at code 40*"
model_load_case unknown_name [string map {"fv_tau_s " "fv_tau_sec "} $good] "*bad line: fv_tau_sec*"
model_load_case missing_parameter [regsub -line {^cpar_f .*$} $good ""] "*lacks parameter 4 of 14*"
model_load_case garbled_value [regsub -line {^k_line .*$} $good "k_line three"] "*bad line: k_line three*"
model_load_case negative_resistor [regsub -line {^r3_ohm 7 .*$} $good "r3_ohm 7 -5"] "*R3 of -5 ohm at code 7*"
set stopped [catch {icarus::simulate $root [file join $root build tests model_load] channel_tb \
    {model/channel_tb.sv model/helka_model.sv rtl/helka_cal.sv} {+params=/nonexistent/helka.params}} output]
check "model file missing" {$stopped && [string match "*cannot open*" $output]}

# drift of the transistors' reference: the largest change either way
check "drift picks the larger, cold first" {[near [model::period_drift_pct 2e-6 {1.98e-6 2.05e-6}] 2.5 1e-9]}
check "drift picks the larger, hot first" {[near [model::period_drift_pct 2e-6 {2.05e-6 1.98e-6}] 2.5 1e-9]}
check "a shorter period counts as drift" {[near [model::period_drift_pct 2e-6 {1.9e-6 2.01e-6}] 5.0 1e-9]}
check_error "drift with no points" {model::period_drift_pct 2e-6 {}} "*no temperature*"
