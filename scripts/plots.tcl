# Datasheet plots from a sign-off run's folders at tt, drawn by gnuplot
#   tclsh scripts/plots.tcl RUN_SPEC_FOLDER OUTPUT_FOLDER

set root [file normalize [file join [file dirname [info script]] ..]]
source [file join $root scripts measure.tcl]
source [file join $root benches trim.tcl]

proc fail {message} {
    puts stderr "plots: $message"
    exit 1
}

# name = value lines that a command bench printed
proc read_figures {file} {
    if {[catch {measure::read_figures $file} figures]} {
        fail $figures
    }
    return $figures
}

proc write_data {file rows} {
    set channel [open $file w]
    foreach row $rows {
        puts $channel [join $row " "]
    }
    close $channel
}

proc gnuplot {script} {
    if {[auto_execok gnuplot] eq ""} {
        fail "gnuplot is not installed"
    }
    set channel [open "|gnuplot 2>@1" w]
    puts $channel $script
    close $channel
}

# Simulated points with their best-fit line, fitted by gnuplot
proc points_and_line {style output title xlabel ylabel xrange data points} {
    gnuplot "$style
set output '$output'
set title '$title'
set xlabel '$xlabel'
set ylabel '$ylabel'
set xrange \[$xrange\]
set yrange \[0:*\]
f(x) = a * x + b
fit f(x) '$data' via a, b
plot '$data' with points pt 7 ps 1.2 title '$points', \\
     f(x) with lines title 'best-fit line'"
}

if {[llength $argv] != 2} {
    fail "usage: tclsh scripts/plots.tcl RUN_SPEC_FOLDER OUTPUT_FOLDER"
}
lassign $argv runs out
file mkdir $out
set work [file join $root build plots]
file mkdir $work
set style "set terminal pngcairo size 640,420 font 'sans,10'\nset grid\nset key top left\nset fit quiet\nset fit logfile '[file join $work fit.log]'"

# Trim: period of every code, and the five simulated codes
set folder [file join $runs trim tt]
set figures [read_figures [file join $folder command.log]]
set high [lindex [measure::read_columns [file join $folder probe_high.txt]] 1]
set low [lindex [measure::read_columns [file join $folder probe_low.txt]] 1]
set r3_values [trim::string_ohms $high $low]
set fit [dict create r1 [expr {1e3 * [dict get $figures fit_r1_kohm]}] \
    intercept [expr {1e-9 * [dict get $figures fit_intercept_ns]}]]
set codes {0 16 32 48 63}
set measured [lmap code $codes {expr {1e-9 * [dict get $figures [format period_%02d_ns $code]]}}]
set line [measure::fit_line [lmap code $codes {trim::parallel [dict get $fit r1] [lindex $r3_values $code]}] $measured]
dict set fit slope [dict get $line slope]
dict set fit intercept [dict get $line intercept]
set rows {}
set code 0
foreach period [trim::predict $fit $r3_values] {
    lappend rows [list $code [expr {1e9 * $period}]]
    incr code
}
write_data [file join $work trim_line.txt] $rows
write_data [file join $work trim_points.txt] [lmap code $codes period $measured {list $code [expr {1e9 * $period}]}]
gnuplot "$style
set output '[file join $out trim.png]'
set title 'Reference period against trim code, 10 pF, tt (extracted CFOA core)'
set xlabel 'trim code'
set ylabel 'period (ns)'
set xrange \[0:63\]
plot '[file join $work trim_line.txt]' with lines title 'string table and period line', \\
     '[file join $work trim_points.txt]' with points pt 7 ps 1.2 title 'generator transient', \\
     2127.66 with lines dt 2 title '470 kHz'"

# Period against capacitance
set figures [read_figures [file join $runs lin tt command.log]]
set rows {}
foreach picofarads {5 10 20 50} {
    lappend rows [list $picofarads [dict get $figures period_${picofarads}pf_ns]]
}
write_data [file join $work lin.txt] $rows
points_and_line $style [file join $out period.png] "Sensor period at the calibrated code, tt (extracted CFOA core)" \
    "sensor capacitance (pF)" "period (ns)" 0:55 [file join $work lin.txt] "generator transient"

# Converter output against frequency
set columns [measure::read_columns [file join $runs fv tt fv_points.txt]]
set rows {}
foreach frequency [lindex $columns 1] settled [lindex $columns 2] {
    lappend rows [list [expr {$frequency / 1e3}] $settled]
}
write_data [file join $work fv.txt] $rows
points_and_line $style [file join $out fv.png] "Settled differential output against frequency, tt (schematic)" \
    "frequency (kHz)" "VOUTP - VOUTN (V)" 0:1000 [file join $work fv.txt] "converter transient"

# Reference frequency over temperature after one calibration at 27 C
set columns [measure::read_columns [file join $runs model tt drift.txt]]
write_data [file join $work drift.txt] [lmap temperature [lindex $columns 0] drift [lindex $columns 1] {list $temperature $drift}]
gnuplot "$style
set output '[file join $out drift.png]'
set title 'Reference frequency against temperature, calibrated at 27 C, tt (model)'
set xlabel 'temperature (C)'
set ylabel 'change from 27 C (%)'
set xrange \[-40:125\]
set yrange \[-3.5:3.5\]
plot '[file join $work drift.txt]' with linespoints pt 7 ps 0.8 title 'model', \\
     3 with lines dt 2 lc rgb 'gray' title 'stretch limit', -3 with lines dt 2 lc rgb 'gray' notitle"
