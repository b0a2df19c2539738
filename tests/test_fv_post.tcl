# Converter bench figures: linearity, full scale, ripple and the settling guard

source [file join $root benches fv_post.tcl]

set frequencies {94e3 470e3 940e3}
set ripples {9e-3 7e-3 5e-3}

# exact line through zero, 1.1 V at 940 kHz
set line [lmap f $frequencies {expr {1.1 * $f / 940e3}}]
set result [fv_post::figures $frequencies $line $line $ripples]
check "line: no linearity error" {[dict get $result lin_err_pct] < 1e-9}
check "line: full scale is the 940 kHz output" {[near [dict get $result fs_v] 1.1 1e-12]}
check "line: ripple of the 94 kHz point in mV" {[near [dict get $result ripple_mv] 9.0 1e-9]}
set result [fv_post::figures $frequencies $line $line [lreverse $ripples]]
check "line: ripple is not the largest" {[near [dict get $result ripple_mv] 5.0 1e-9]}

# A bump d on one point leaves the residual (e.n / n.n) n, with n = (-470, 846, -376) normal
# to the ones and the frequencies: 0.66394 d at 470 kHz for a bump there, and -0.36886 d at
# 470 kHz, the largest in size, for a bump at 94 kHz.
set bumped [lreplace $line 1 1 [expr {[lindex $line 1] + 0.011}]]
set result [fv_post::figures $frequencies $bumped $bumped $ripples]
check "bump at 470 kHz: 0.664 % FS" {[near [dict get $result lin_err_pct] 0.66394 1e-4]}
set bumped [lreplace $line 1 1 [expr {[lindex $line 1] - 0.011}]]
set result [fv_post::figures $frequencies $bumped $bumped $ripples]
check "dip at 470 kHz: same size" {[near [dict get $result lin_err_pct] 0.66394 1e-4]}
set bumped [lreplace $line 0 0 [expr {[lindex $line 0] + 0.011}]]
set result [fv_post::figures $frequencies $bumped $bumped $ripples]
check "bump at 94 kHz: negative residual counted" {[near [dict get $result lin_err_pct] 0.36886 1e-4]}

# full scale doubled halves the error
set doubled [lmap v $line {expr {2 * $v}}]
set bumped [lreplace $doubled 1 1 [expr {[lindex $doubled 1] + 0.011}]]
set result [fv_post::figures $frequencies $bumped $bumped $ripples]
check "bump on 2.2 V: 0.332 % FS" {[near [dict get $result lin_err_pct] 0.33197 1e-4]}
check "bump on 2.2 V: full scale" {[near [dict get $result fs_v] 2.2 1e-12]}

# settling guard at 0.1 % of full scale (1.1 mV), either direction
set earlier [lreplace $line 1 1 [expr {[lindex $line 1] - 0.9e-3}]]
set result [fv_post::figures $frequencies $line $earlier $ripples]
check "moved 0.9 mV: settled" {[near [dict get $result fs_v] 1.1 1e-12]}
set earlier [lreplace $line 1 1 [expr {[lindex $line 1] - 1.3e-3}]]
check_error "moved 1.3 mV down: not settled" {fv_post::figures $frequencies $line $earlier $ripples} "*470 kHz*not settled*"
set earlier [lreplace $line 2 2 [expr {[lindex $line 2] + 1.3e-3}]]
check_error "moved 1.3 mV up: not settled" {fv_post::figures $frequencies $line $earlier $ripples} "*940 kHz*not settled*"

# malformed input
check_error "two frequencies" {fv_post::figures {94e3 940e3} {0.11 1.1} {0.11 1.1} {9e-3 5e-3}} "*three frequencies*"
check_error "short settled list" {fv_post::figures $frequencies [lrange $line 0 1] $line $ripples} "*against 2 settled*"
check_error "short ripple list" {fv_post::figures $frequencies $line $line [lrange $ripples 0 1]} "*against 2 ripples*"
check_error "frequencies out of order" {fv_post::figures {470e3 94e3 940e3} $line $line $ripples} "*frequencies must rise*"
set falling [lmap v $line {expr {-$v}}]
check_error "falling output" {fv_post::figures $frequencies $falling $falling $ripples} "*full scale*must rise*"

# main on fv_points.txt in SIGNOFF_DIR, as signoff runs it
close [file tempfile scratch]
set folder [file join [file dirname $scratch] helka_fv_post_[pid]]
file delete $scratch
file mkdir $folder
set points [file join $folder fv_points.txt]
set saved [array get env SIGNOFF_DIR]
set env(SIGNOFF_DIR) $folder

proc write_points {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

check_error "main: no fv_points.txt" {fv_post::main} "*cannot read*fv_points.txt*"
write_points $points " 9.4e+04 9.4e+04 1.1e-01 1.1e-01 9.0e-03\n 4.7e+05 4.7e+05 5.5e-01 garbled 7.0e-03\n"
check_error "main: garbled value" {fv_post::main} "*line 2*not a number*"
write_points $points " 9.4e+04 9.4e+04 1.1e-01 1.1e-01\n 4.7e+05 4.7e+05 5.5e-01 5.5e-01\n 9.4e+05 9.4e+05 1.1e+00 1.1e+00\n"
check_error "main: a column missing" {fv_post::main} "*4 columns*"
write_points $points " 9.4e+04 9.5e+04 1.1e-01 1.1e-01 9.0e-03\n 4.7e+05 4.7e+05 5.5e-01 5.5e-01 7.0e-03\n 9.4e+05 9.4e+05 1.1e+00 1.1e+00 5.0e-03\n"
check_error "main: scale is not the frequency" {fv_post::main} "*scale column*"

write_points $points " 9.4e+04 9.4e+04 1.1e-01 1.1e-01 9.0e-03\n 4.7e+05 4.7e+05 5.5e-01 5.5e-01 7.0e-03\n 9.4e+05 9.4e+05 1.1e+00 1.1e+00 5.0e-03\n"
set status [catch {exec tclsh [file join $root benches fv_post.tcl] 2>@1} output]
check "script exits 0" {$status == 0}
check "script prints linearity" {[regexp -line {^lin_err_pct = (\S+)$} $output -> value] && $value < 1e-9}
check "script prints full scale" {[regexp -line {^fs_v = (\S+)$} $output -> value] && [near $value 1.1 1e-9]}
check "script prints ripple" {[regexp -line {^ripple_mv = (\S+)$} $output -> value] && [near $value 9.0 1e-9]}
write_points $points " 9.4e+04 9.4e+04 1.1e-01 1.1e-01 9.0e-03\n nan\n"
set status [catch {exec tclsh [file join $root benches fv_post.tcl] 2>@1} output]
check "script fails on garbled data" {$status != 0 && ![string match "*=*" $output]}

unset env(SIGNOFF_DIR)
array set env $saved
file delete -force $folder
