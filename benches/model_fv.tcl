# Command bench model_fv: the model's converter, G = 4 CA VREF RB and the RB CB pole fitted to a
# converter run at the corner, and the model's full scale G f at 940 kHz

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root benches model.tcl]

namespace eval model_fv {}

proc model_fv::main {} {
    global env
    foreach variable {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists env($variable)]} {
            error "model_fv: $variable is not set"
        }
    }
    set converter [model::converter]
    set gain [expr {[dict get $converter final] / $model::fv_frequency}]
    measure::figure gain_uv_per_khz [expr {1e9 * $gain}]
    measure::figure tau_us [expr {1e6 * [dict get $converter tau]}]
    measure::figure packet_mv [expr {1e3 * $gain / (2.0 * [dict get $converter tau])}]
    measure::figure fs_v [expr {$gain * 940e3}]
}

oscsim::main [info script] model_fv::main
