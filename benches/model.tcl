# Command bench model: block runs at the corner, the model's parameters fitted to them, the model run
# with the calibration logic, and its 20 pF period against a transistor run left out of the fit

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts oscsim.tcl]
source [file join $root benches trim.tcl]
source [file join $root benches lin.tcl]
source [file join $root tests logic icarus.tcl]

namespace eval model {
    variable target [expr {1.0 / 470e3}]
    variable reference_codes {0 16 32 63}
    variable sensors {5 10 50}
    variable checked_pf 20
    variable temperatures {-40 125}
    variable supplies {3.0 3.6}
    # as the trim bench holds its line: a fit that misses a run by more has not found the model's form
    variable fit_limit_pct 0.15
    # converter run: clock at full scale, three windows 40 us apart, each 20 periods
    variable fv_frequency 940e3
    variable fv_start_v 0.3
    variable fv_windows {10e-6 50e-6 90e-6}
    variable fv_window_s 21.2766e-6
}

# Period of the generator by the model's equation. The reference is a line in R1 || R3 through
# t_fixed, and CX's capacitance scales its slope. The flip regenerates from a CX slope that falls
# with the capacitance, which adds 2 tau ln(C / cref). The balanced point is stable when R C is
# below tau.
proc model::period {parameters r3 capacitance} {
    lassign $parameters k_line cref r1 tau t_fixed
    set rc [expr {[trim::parallel $r1 $r3] * $capacitance}]
    if {$rc <= $tau} {
        return 0.0
    }
    return [expr {$k_line * $rc + 2.0 * $tau * log($capacitance / $cref) + $t_fixed}]
}

# Solves a x = b by Gaussian elimination with partial pivoting
proc model::solve {a b} {
    set size [llength $b]
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $a $row $column]) > abs([lindex $a $pivot $column])} {
                set pivot $row
            }
        }
        if {abs([lindex $a $pivot $column]) < 1e-300} {
            error "model: singular system in the fit"
        }
        if {$pivot != $column} {
            set swap [lindex $a $column]
            lset a $column [lindex $a $pivot]
            lset a $pivot $swap
            set swap [lindex $b $column]
            lset b $column [lindex $b $pivot]
            lset b $pivot $swap
        }
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $a $row $column] / [lindex $a $column $column]}]
            for {set index $column} {$index < $size} {incr index} {
                lset a $row $index [expr {[lindex $a $row $index] - $factor * [lindex $a $column $index]}]
            }
            lset b $row [expr {[lindex $b $row] - $factor * [lindex $b $column]}]
        }
    }
    set x [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $b $row]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $a $row $index] * [lindex $x $index]}]
        }
        lset x $row [expr {$sum / [lindex $a $row $row]}]
    }
    return $x
}

proc model::worst {values} {
    set result 0.0
    foreach value $values {
        set result [expr {max($result, abs($value))}]
    }
    return $result
}

# Levenberg-Marquardt: misses is a command prefix that takes a parameter list and returns the
# relative misses on the runs, or {} where the parameters are not allowed. Returns the parameters
# and the worst miss.
proc model::least_squares {misses start} {
    set p $start
    set current [{*}$misses $p]
    if {$current eq {}} {
        error "model: the fit's start is not allowed"
    }
    set cost [worst $current]
    set size [llength $p]
    set damping 1e-3
    for {set iteration 0} {$iteration < 300 && $cost > 1e-10} {incr iteration} {
        # Jacobian by forward differences
        set jacobian [lrepeat [llength $current] {}]
        for {set index 0} {$index < $size} {incr index} {
            set nudge [expr {1e-6 * abs([lindex $p $index])}]
            set moved $p
            lset moved $index [expr {[lindex $p $index] + $nudge}]
            set row 0
            foreach new [{*}$misses $moved] old $current {
                lset jacobian $row end+1 [expr {($new - $old) / $nudge}]
                incr row
            }
        }

        # normal equations
        set normal {}
        set gradient {}
        for {set i 0} {$i < $size} {incr i} {
            set normal_row {}
            for {set j 0} {$j < $size} {incr j} {
                set sum 0.0
                foreach row $jacobian {
                    set sum [expr {$sum + [lindex $row $i] * [lindex $row $j]}]
                }
                lappend normal_row $sum
            }
            lappend normal $normal_row
            set sum 0.0
            foreach row $jacobian miss $current {
                set sum [expr {$sum - [lindex $row $i] * $miss}]
            }
            lappend gradient $sum
        }

        # damped steps until one lowers the worst miss
        set improved 0
        while {$damping < 1e12} {
            set damped $normal
            for {set i 0} {$i < $size} {incr i} {
                lset damped $i $i [expr {[lindex $normal $i $i] * (1.0 + $damping)}]
            }
            set trial [lmap value $p change [solve $damped $gradient] {expr {$value + $change}}]
            set trial_misses [{*}$misses $trial]
            if {$trial_misses ne {} && [worst $trial_misses] < $cost} {
                set p $trial
                set current $trial_misses
                set cost [worst $current]
                set damping [expr {max($damping / 3.0, 1e-9)}]
                set improved 1
                break
            }
            set damping [expr {$damping * 4.0}]
        }
        if {!$improved} {
            break
        }
    }
    return [dict create parameters $p worst $cost]
}

# Misses of the sensor runs for cref, cpar and tau, with the reference line held
proc model::sensor_misses {line sensor_r3 runs trial} {
    lassign $trial cref cpar tau
    if {$cref <= 0 || $cpar < 0 || $tau <= 0} {
        return {}
    }
    set parameters [list [expr {[dict get $line slope] / $cref}] $cref [dict get $line r1] $tau \
        [dict get $line intercept]]
    set result {}
    foreach {picofarads measured} $runs {
        set period [period $parameters $sensor_r3 [expr {1e-12 * $picofarads + $cpar}]]
        if {$period <= 0} {
            return {}
        }
        lappend result [expr {$period / $measured - 1.0}]
    }
    return $result
}

# cref, cpar and tau from the sensor runs at one code, with the reference line held. Returns the
# model's parameters by name and the worst miss in %. The three sensor runs fix their three
# parameters exactly, so only the line can miss, and the 20 pF run is what checks the sensor's part.
proc model::fit {line sensor_r3 sensor_runs} {
    set sensor [least_squares [list model::sensor_misses $line $sensor_r3 $sensor_runs] {10.5e-12 1e-12 50e-9}]
    lassign [dict get $sensor parameters] cref cpar tau
    return [dict create k_line [expr {[dict get $line slope] / $cref}] cref_f $cref cpar_f $cpar \
        tau_flip_s $tau t_fixed_s [dict get $line intercept] r1_ohm [dict get $line r1] \
        residual_pct [expr {max([dict get $line residual_pct], 100.0 * [dict get $sensor worst])}]]
}

# The reference line alone, as the model's parameters: its period needs no split of the slope
proc model::reference_only {line} {
    return [dict create k_line [expr {[dict get $line slope] / 10e-12}] cref_f 10e-12 cpar_f 0 \
        tau_flip_s 1e-12 t_fixed_s [dict get $line intercept] r1_ohm [dict get $line r1] \
        residual_pct [dict get $line residual_pct]]
}

# Largest change in % of the reference period from its value at the fit point
proc model::period_drift_pct {nominal periods} {
    if {[llength $periods] == 0} {
        error "model: no temperature points"
    }
    set worst 0.0
    foreach period $periods {
        set worst [expr {max($worst, abs(100.0 * ($period / $nominal - 1.0)))}]
    }
    return $worst
}

# First- and second-order terms of a quadratic in d through (0, 0) and two points, as {first second}
proc model::quadratic {d1 y1 d2 y2} {
    set second [expr {($y1 / $d1 - $y2 / $d2) / ($d1 - $d2)}]
    set first [expr {$y1 / $d1 - $second * $d1}]
    return [list $first $second]
}

# Final value and time constant of an exponential from three window means equally spaced
proc model::settling {means spacing} {
    lassign $means y1 y2 y3
    set d1 [expr {$y2 - $y1}]
    set d2 [expr {$y3 - $y2}]
    if {$d1 == 0 || $d2 / $d1 <= 0 || $d2 / $d1 >= 1} {
        error [format "model: the converter output does not settle as one pole (means %.6g %.6g %.6g V)" $y1 $y2 $y3]
    }
    set ratio [expr {$d2 / $d1}]
    return [dict create final [expr {$y1 + $d1 / (1.0 - $ratio)}] tau [expr {-$spacing / log($ratio)}]]
}

# The converter from a low start at full-scale clock: its gain and its RB CB time constant
proc model::converter {} {
    global env root
    variable fv_frequency
    variable fv_start_v
    variable fv_windows
    variable fv_window_s
    set deck [file join $env(SIGNOFF_DIR) converter.sp]
    set out [open $deck w]
    puts $out "Helka converter for the model"
    puts $out ".include $env(SIGNOFF_HEADER)"
    puts $out ".include $env(SIGNOFF_NETLIST)"
    puts $out ".include $root/spice/fvc.spice"
    puts $out ".param f=$fv_frequency start=$fv_start_v siemens=2.551e-7"
    puts $out ".include $root/benches/fv_fixture.spice"
    puts $out ".control"
    puts $out "save v(outp) v(outn)"
    puts $out "tran 10n [expr {[lindex $fv_windows end] + $fv_window_s}] 0 100n"
    puts $out "let vd = v(outp) - v(outn)"
    set index 0
    foreach start $fv_windows {
        incr index
        puts $out "meas tran window$index avg vd from=$start to=[expr {$start + $fv_window_s}]"
    }
    puts $out "print window1 window2 window3"
    puts $out ".endc"
    puts $out ".end"
    close $out
    set log [file join $env(SIGNOFF_DIR) converter.log]
    if {[catch {exec ngspice -b $deck > $log 2>@1} message]} {
        error "model: the converter run failed: $message"
    }
    set figures [measure::read_figures $log]
    foreach name {window1 window2 window3} {
        if {![dict exists $figures $name]} {
            error "model: the converter run printed no $name (log in $log)"
        }
    }
    set means [list [dict get $figures window1] [dict get $figures window2] [dict get $figures window3]]
    return [settling $means [expr {[lindex $fv_windows 1] - [lindex $fv_windows 0]}]]
}

# The model with the logic in Icarus; returns its figures
proc model::run_model {params drift} {
    global env root
    set plusargs [list +params=$params]
    if {$drift} {
        lappend plusargs +drift=[file join $env(SIGNOFF_DIR) drift.txt]
    }
    set log [lindex [icarus::simulate $root $env(SIGNOFF_DIR) channel_tb \
        {model/channel_tb.sv model/helka_model.sv rtl/helka_cal.sv} $plusargs] 1]
    set figures [measure::read_figures $log]
    foreach name {trim_code cal_err ref_freq_khz p20_ns sq_20pf_ns lin_err_pct intercept_ns lin_fine_pct
            intercept_fine_ns lin_fine_all_pct step_max_pct step_min_pct down_pct up_pct fs_v vd_50pf_v ripple_mv} {
        if {![dict exists $figures $name]} {
            error "model: the model run printed no $name (log in $log)"
        }
    }
    if {$drift && ![dict exists $figures drift_pct]} {
        error "model: the model run printed no drift_pct (log in $log)"
    }
    return $figures
}

proc model::write_params {file corner fitted r3_values converter terms sources} {
    variable fv_frequency
    set out [open $file w]
    puts $out "# Helka model parameters at $corner, written by benches/model.tcl from the block runs of one model bench"
    foreach line $sources {
        puts $out "# $line"
    }
    puts $out [format "fit_temp_c %.6g" $::env(SIGNOFF_TEMP)]
    puts $out [format "fit_vdd_v %.6g" $::env(SIGNOFF_VDD)]
    foreach name {r1_ohm k_line cref_f cpar_f tau_flip_s t_fixed_s} {
        puts $out [format "%s %.8g" $name [dict get $fitted $name]]
    }
    foreach name {temp_1_per_k temp_2_per_k2 vdd_1_per_v vdd_2_per_v2} {
        puts $out [format "%s %.8g" $name [dict get $terms $name]]
    }
    puts $out [format "fv_gain_v_per_hz %.8g" [expr {[dict get $converter final] / $fv_frequency}]]
    puts $out [format "fv_tau_s %.8g" [dict get $converter tau]]
    set code 0
    foreach r3 $r3_values {
        puts $out [format "r3_ohm %d %.8g" $code $r3]
        incr code
    }
    close $out
}

# Reference period at a code in a session of its own at another temperature
proc model::period_at_temperature {code temperature} {
    variable target
    oscsim::start model_[string map {- m} $temperature]c "code=$code sels=0 csens=10p" \
        [list ".temp $temperature" ".option trtol=1" ".option pivtol=1e-20"]
    set period [oscsim::period [list code $code sels 0] $target 2 1]
    oscsim::stop
    return $period
}

proc model::main {} {
    global env
    variable target
    variable reference_codes
    variable sensors
    variable checked_pf
    variable temperatures
    variable supplies
    variable fit_limit_pct
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![info exists env($variable)]} {
            error "model: $variable is not set"
        }
    }
    set corner $env(SIGNOFF_CORNER)

    # trim table: the tap string's DC resistance at every code
    set r3_values [trim::string_table]

    # converter gain and pole
    set converter [converter]
    measure::figure fv_final_v [dict get $converter final]
    measure::figure fv_tau_us [expr {1e6 * [dict get $converter tau]}]

    # generator: the reference at four codes, one transient from code to code (trtol and pivtol as
    # in the lin bench, whose runs these are)
    oscsim::start model "code=32 sels=0 csens=10p" [list ".option trtol=1" ".option pivtol=1e-20"]
    set reference_periods [trim::periods_of $reference_codes $r3_values]
    oscsim::release
    set line [trim::fit [lmap code $reference_codes {lindex $r3_values $code}] $reference_periods]
    measure::figure fit_r1_kohm [expr {1e-3 * [dict get $line r1]}]
    measure::figure fit_t_fixed_ns [expr {1e9 * [dict get $line intercept]}]
    measure::figure fit_line_residual_pct [dict get $line residual_pct]
    if {[dict get $line residual_pct] > $fit_limit_pct} {
        error [format "model: the reference line misses a code by %.4f %%, more than %.2f %%" \
            [dict get $line residual_pct] $fit_limit_pct]
    }

    # The model calibrates on its reference line. The sensor's part is fitted at the code that
    # this gives, because away from it the sensor does not follow the reference line's scaling
    # (see the design failures). Temperature and supply terms stay zero until measured.
    set params [file join $env(SIGNOFF_DIR) params.txt]
    set terms [dict create temp_1_per_k 0 temp_2_per_k2 0 vdd_1_per_v 0 vdd_2_per_v2 0]
    write_params $params $corner [reference_only $line] $r3_values $converter $terms {"reference line only"}
    set code [dict get [run_model $params 0] trim_code]

    set sensor_runs {}
    foreach picofarads $sensors {
        set period [oscsim::period [list code $code sels 1 csens ${picofarads}p] [lin::expected $picofarads] 2 1]
        measure::figure sensor_${picofarads}pf_ns [expr {1e9 * $period}]
        lappend sensor_runs $picofarads $period
    }
    set fitted [fit $line [lindex $r3_values $code] $sensor_runs]
    measure::figure fit_k_line [dict get $fitted k_line]
    measure::figure fit_cref_pf [expr {1e12 * [dict get $fitted cref_f]}]
    measure::figure fit_cpar_pf [expr {1e12 * [dict get $fitted cpar_f]}]
    measure::figure fit_tau_flip_ns [expr {1e9 * [dict get $fitted tau_flip_s]}]
    measure::figure fit_residual_pct [dict get $fitted residual_pct]
    if {[dict get $fitted residual_pct] > $fit_limit_pct} {
        error [format "model: the fit misses a run by %.4f %%, more than %.2f %%" \
            [dict get $fitted residual_pct] $fit_limit_pct]
    }
    set sources [list "reference at codes $reference_codes, sensor at $sensors pF at code $code, converter at 940 kHz"]
    write_params $params $corner $fitted $r3_values $converter $terms \
        [concat $sources [list "temperature and supply terms: none, set to 0"]]

    # the transistors at 20 pF and the model's code: not a run of the fit
    set checked [oscsim::period [list code $code sels 1 csens ${checked_pf}p] [lin::expected $checked_pf] 2 1]

    # At tt the reference at the model's code over supply and temperature gives the terms,
    # relative to the corner's own point. The other corners sit at a range end already.
    set drift [expr {$corner eq "tt"}]
    if {$drift} {
        set index [lsearch -exact $reference_codes $code]
        if {$index >= 0} {
            set nominal [lindex $reference_periods $index]
        } else {
            set nominal [oscsim::period [list code $code sels 0] $target 2 1]
        }
        set changes {}
        foreach supply $supplies {
            set period [oscsim::period [list code $code sels 0 vdd $supply] $target 2 1]
            measure::figure ref_[string map {. v} $supply]_ns [expr {1e9 * $period}]
            lappend changes [expr {$supply - $env(SIGNOFF_VDD)}] [expr {$period / $nominal - 1.0}]
        }
        lassign [quadratic {*}$changes] first second
        dict set terms vdd_1_per_v $first
        dict set terms vdd_2_per_v2 $second
        oscsim::stop

        set changes {}
        set periods {}
        foreach temperature $temperatures {
            set period [period_at_temperature $code $temperature]
            measure::figure ref_[string map {- m} $temperature]c_ns [expr {1e9 * $period}]
            lappend changes [expr {$temperature - $env(SIGNOFF_TEMP)}] [expr {$period / $nominal - 1.0}]
            lappend periods $period
        }
        measure::figure ref_drift_pct [period_drift_pct $nominal $periods]
        lassign [quadratic {*}$changes] first second
        dict set terms temp_1_per_k $first
        dict set terms temp_2_per_k2 $second
        lappend sources "temperature terms from the reference at code $code at $temperatures and $env(SIGNOFF_TEMP) C"
        lappend sources "supply terms from the reference at code $code at $supplies and $env(SIGNOFF_VDD) V"
        write_params $params $corner $fitted $r3_values $converter $terms $sources
    } else {
        oscsim::stop
    }

    set figures [run_model $params $drift]
    dict for {name value} $figures {
        measure::figure $name $value
    }
    measure::figure p20_transistor_ns [expr {1e9 * $checked}]
    set transistor [lin::figures {5 10 20 50} [list [dict get $sensor_runs 5] [dict get $sensor_runs 10] $checked \
        [dict get $sensor_runs 50]]]
    measure::figure lin_transistor_pct [dict get $transistor lin_err_pct]
    measure::figure intercept_transistor_ns [dict get $transistor intercept_ns]
    measure::figure p20_err_pct [expr {100.0 * abs(1e-9 * [dict get $figures p20_ns] / $checked - 1.0)}]
}

oscsim::main [info script] model::main
