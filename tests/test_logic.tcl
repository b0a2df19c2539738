# Calibration logic: no latch in helka_cal, and every state and phase reached by its testbench

set logic_rtl [file join $root rtl helka_cal.sv]

# Yosys elaborates a file and fails on any latch; the flip-flop count shows that something was read
proc logic_latches {path top} {
    set script "read_slang $path; hierarchy -check -top $top; proc; opt;\
        select -assert-none t:\$dlatch t:\$adlatch t:\$dlatchsr t:\$sr t:\$_DLATCH_* t:\$_DLATCHSR_* t:\$_SR_*;\
        select -assert-min 1 t:\$adff t:\$adffe t:\$dff t:\$dffe t:\$aldff; stat"
    return [exec env TMPDIR=/tmp yosys -q -p $script 2>@1]
}

check "yosys is installed" {[auto_execok yosys] ne ""}
if {[auto_execok yosys] ne ""} {
    check "no latch in helka_cal" {![catch {logic_latches $logic_rtl helka_cal}]}

    # the same script on a module with a latch
    set latch_folder [file join $root build logic latch]
    file mkdir $latch_folder
    set latch_file [file join $latch_folder helka_latch.sv]
    set channel [open $latch_file w]
    puts $channel "module helka_latch (input logic enable, input logic d, output logic q);"
    puts $channel "    always_latch if (enable) q = d;"
    puts $channel "endmodule"
    close $channel
    check_error "a latch is found" {logic_latches $latch_file helka_latch} "*Assertion failed*"
}

# Names of an enumeration in the RTL, which must take the default encoding from 0
proc logic_enum_names {path type} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    if {![regexp "typedef enum logic \\\[\\d+:0\\\] \\{(\[^\}\]*)\\} $type;" $text -> body]} {
        error "no enumeration $type in $path"
    }
    set names {}
    foreach item [split $body ,] {
        set item [string trim $item]
        if {![regexp {^[A-Z_][A-Z0-9_]*$} $item]} {
            error "enumeration $type: '$item' is not a bare name"
        }
        lappend names $item
    }
    return $names
}

# The whole testbench runs in a folder of its own, and its report of the values reached from reset
# is compared with the RTL's enumerations. Its failures and checks are the bench's figures, not read here.
set coverage_folder [file join $root build logic tb_coverage]
file delete -force $coverage_folder
set bench_status [catch {
    exec env SIGNOFF_DIR=$coverage_folder tclsh [file join $root benches logic_tb.tcl] 2>@1
} bench_output]
check "logic_tb runs to its end" {$bench_status == 0}
if {$bench_status == 0} {
    set channel [open [file join $coverage_folder helka_cal_tb.log]]
    set log [read $channel]
    close $channel
    foreach {kind type} {state state_t phase phase_t} {
        set reached {}
        foreach {line name} [regexp -all -inline -line "^$kind reached: (\\S+)$" $log] {
            lappend reached $name
        }
        set reached [lsort $reached]
        set expected [lsort [logic_enum_names $logic_rtl $type]]
        check "every $kind value reached from reset" {$reached eq $expected}
        if {$reached ne $expected} {
            puts "    $kind values reached: $reached, in the RTL: $expected"
        }
    }
} else {
    puts "    $bench_output"
}
