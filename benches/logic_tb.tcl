# Command bench logic_tb: the self-checking testbench of helka_cal in Icarus, around the model at
# each corner's parameter set.
set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root tests logic icarus.tcl]

if {[info exists env(SIGNOFF_DIR)]} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [file join $root build logic tb]
}

set model_dir [file join $root tests cases model]
set corners {tt ss_cold ss_hot ff_cold}
foreach corner $corners {
    if {![file readable [file join $model_dir $corner.params]]} {
        icarus::fail "no model parameters for $corner in $model_dir"
    }
}

icarus::run $root $folder helka_cal_tb {rtl/helka_cal.sv model/helka_model.sv tests/logic/helka_cal_tb.sv} \
    {failures checks late_start_failures error_flag_failures} \
    [list +model_dir=$model_dir +corners=[join $corners ,]]
