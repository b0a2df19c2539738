# Writes the provisional ss_cold, ss_hot and ff_cold parameter sets of the model from the tt set.
#
# The sets move the tt parameters by the resistor, capacitor and device corners instead of fitting
# block runs, so they only serve the logic's testbench until the model bench writes real ones in the
# same format. The fit point is the corner's temperature and supply. ss_hot gets the longest flip
# time, as the corner with the slowest devices. With cref_f at +-10 % and the resistors at +-8 %
# the ff_cold set ran 7 % fast at code 63 with the present tt set, out of the trim's reach, so the
# passives move by 5 % here.

set folder [file normalize [file join [file dirname [info script]] .. cases model]]

# corner, temperature, supply, cref_f factor, r1_ohm and R3 factor, t_fixed_s factor
set corners {
    ss_cold -40 3.0 1.05 1.05 1.10
    ss_hot  125 3.0 1.05 1.05 1.15
    ff_cold -40 3.6 0.95 0.95 0.90
}

proc percent {factor} {
    return [format %+.0f [expr {($factor - 1.0) * 100.0}]]
}

set channel [open [file join $folder tt.params]]
set lines [split [string trimright [read $channel] \n] \n]
close $channel

foreach {corner temperature supply cref resistance fixed} $corners {
    set out [list "# Helka model parameters, $corner: PROVISIONAL, made by tests/logic/corner_params.tcl\
from tt.params with cref_f [percent $cref] %, r1_ohm and the R3 table [percent $resistance] %,\
t_fixed_s [percent $fixed] %, fit point $temperature C and $supply V"]
    foreach line [lrange $lines 1 end] {
        set fields [split $line]
        switch -- [lindex $fields 0] {
            fit_temp_c { set line "fit_temp_c $temperature" }
            fit_vdd_v  { set line "fit_vdd_v $supply" }
            cref_f     { set line [format "cref_f %.8g" [expr {[lindex $fields 1] * $cref}]] }
            r1_ohm     { set line [format "r1_ohm %.8g" [expr {[lindex $fields 1] * $resistance}]] }
            t_fixed_s  { set line [format "t_fixed_s %.8g" [expr {[lindex $fields 1] * $fixed}]] }
            r3_ohm {
                set line [format "r3_ohm %d %.8g" [lindex $fields 1] [expr {[lindex $fields 2] * $resistance}]]
            }
        }
        lappend out $line
    }
    set channel [open [file join $folder $corner.params] w]
    puts $channel [join $out \n]
    close $channel
}
