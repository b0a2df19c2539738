# LU.b and wide-metal spacing script on small layouts written as GDS from tests/cases/rules

namespace eval rules_test {
    variable script [file join $root scripts rules.tcl]
    variable folder [file join $root build rules-tests]

    # GDS numbers from the kit's layer map, kept apart from the script's own table
    variable layers {
        Activ {1 0} pSD {14 0} nSD:block {7 21} NWell {31 0} PWell:block {46 21} GatPoly {5 0}
        IND {27 0} Metal1 {8 0} Metal1.pin {8 2} Metal2 {10 0} Metal3 {30 0} Metal4 {50 0}
        Metal5 {67 0} TopMetal2 {134 0}
    }
}

proc rules_test::record {type datatype {body ""}} {
    return [binary format Scc [expr {4 + [string length $body]}] $type $datatype]$body
}

proc rules_test::text {type value} {
    if {[string length $value] % 2} {
        append value \0
    }
    return [record $type 6 $value]
}

proc rules_test::real8 {value} {
    if {$value == 0} {
        return [binary format W 0]
    }
    set sign [expr {$value < 0 ? 0x80 : 0}]
    set value [expr {abs($value)}]
    set exponent 64
    while {$value >= 1.0} {
        set value [expr {$value / 16.0}]
        incr exponent
    }
    while {$value < 1.0 / 16.0} {
        set value [expr {$value * 16.0}]
        incr exponent -1
    }
    set mantissa [expr {entier(round($value * pow(2, 56)))}]
    return [binary format c [expr {$sign | $exponent}]][string range [binary format W $mantissa] 1 end]
}

proc rules_test::units {value} {
    return [expr {entier(round($value * 1000.0))}]
}

proc rules_test::xy {coordinates} {
    return [record 0x10 3 [binary format I* [lmap value $coordinates {units $value}]]]
}

proc rules_test::shape_head {layer} {
    variable layers
    lassign [dict get $layers $layer] number datatype
    return [record 0x0d 2 [binary format S $number]][record 0x0e 2 [binary format S $datatype]]
}

# R0, R90, ... and MX as STRANS and ANGLE records
proc rules_test::orientation {words} {
    set result ""
    set angle 0
    set mirror 0
    foreach word $words {
        if {$word eq "MX"} {
            set mirror 1
        } elseif {[regexp {^R([0-9.]+)$} $word -> angle]} {
        } else {
            error "rules test: orientation $word"
        }
    }
    if {$mirror || $angle != 0} {
        append result [record 0x1a 1 [binary format S [expr {$mirror ? 0x8000 : 0}]]]
    }
    if {$angle != 0} {
        append result [record 0x1c 5 [real8 $angle]]
    }
    return $result
}

proc rules_test::element {words} {
    set words [lassign $words kind]
    switch $kind {
        rect {
            lassign $words layer x0 y0 x1 y1
            return [record 0x08 0][shape_head $layer][xy [list $x0 $y0 $x1 $y0 $x1 $y1 $x0 $y1 $x0 $y0]][record 0x11 0]
        }
        polygon {
            set points [lassign $words layer]
            return [record 0x08 0][shape_head $layer][xy [concat $points [lrange $points 0 1]]][record 0x11 0]
        }
        path {
            set points [lassign $words layer width]
            return [record 0x09 0][shape_head $layer][record 0x0f 3 [binary format I [units $width]]][xy $points][record 0x11 0]
        }
        sref {
            set rest [lassign $words cell x y]
            return [record 0x0a 0][text 0x12 $cell][orientation $rest][xy [list $x $y]][record 0x11 0]
        }
        aref {
            set rest [lassign $words cell columns rows x y column_pitch row_pitch]
            set lattice [list $x $y [expr {$x + $columns * $column_pitch}] $y $x [expr {$y + $rows * $row_pitch}]]
            return [record 0x0b 0][text 0x12 $cell][orientation $rest][record 0x13 2 [binary format SS $columns $rows]][xy $lattice][record 0x11 0]
        }
    }
    error "rules test: unknown element $kind"
}

proc rules_test::gds {cells} {
    set data [record 0x00 2 [binary format S 600]][record 0x01 2 [binary format S12 [lrepeat 12 0]]]
    append data [text 0x02 helka_test] [record 0x03 5 [real8 0.001][real8 1e-9]]
    dict for {name elements} $cells {
        append data [record 0x05 2 [binary format S12 [lrepeat 12 0]]] [text 0x06 $name]
        foreach words $elements {
            append data [element $words]
        }
        append data [record 0x07 0]
    }
    return $data[record 0x04 0]
}

proc rules_test::write {name data} {
    variable folder
    file mkdir $folder
    set path [file join $folder $name.gds]
    set channel [open $path wb]
    puts -nonewline $channel $data
    close $channel
    return $path
}

# Exit status and output of the script
proc rules_test::run {path top} {
    variable script
    if {[catch {exec [info nameofexecutable] $script $path $top 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return [list -1 $output]
        }
        return [list [lindex $code 2] $output]
    }
    return [list 0 $output]
}

proc rules_test::figures {output} {
    set result [dict create]
    foreach line [split $output \n] {
        if {[regexp {^(\S+) = (\S+)} $line -> name value] && ![dict exists $result $name]} {
            dict set result $name $value
        }
    }
    return $result
}

proc rules_test::matches {expected actual} {
    if {[string is double -strict $expected] && [string is double -strict $actual]} {
        return [expr {abs($expected - $actual) <= 0.0005}]
    }
    return [expr {$expected eq $actual}]
}

# Case files: cell, top, one element a line, and expect lines
foreach case_file [lsort [glob -directory [file join $root tests cases rules] *.txt]] {
    set case [file rootname [file tail $case_file]]
    set channel [open $case_file]
    set lines [split [read $channel] \n]
    close $channel

    set cells [dict create]
    set top ""
    set cell ""
    set expectations {}
    foreach line $lines {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        set words [regexp -all -inline {\S+} $line]
        switch [lindex $words 0] {
            top { set top [lindex $words 1] }
            cell {
                set cell [lindex $words 1]
                dict set cells $cell {}
            }
            expect {
                regexp {^expect\s+(\S+)\s+(.*)$} $line -> key value
                lappend expectations $key $value
            }
            default {
                if {$cell eq ""} {
                    error "rules test: $case_file: element before any cell: $line"
                }
                dict lappend cells $cell $words
            }
        }
    }

    lassign [rules_test::run [rules_test::write $case [rules_test::gds $cells]] $top] status output
    set figures [rules_test::figures $output]
    set output_lines [split $output \n]
    foreach {key value} $expectations {
        switch $key {
            status {
                check "rules $case: exit status $value" {$status == $value}
            }
            error {
                check "rules $case: fails with $value" {$status == 2 && [string match $value $output]}
            }
            line {
                check "rules $case: line $value" {[lsearch -glob $output_lines $value] >= 0}
            }
            default {
                check "rules $case: $key = $value" \
                    {[dict exists $figures $key] && [rules_test::matches $value [dict get $figures $key]]}
            }
        }
    }
    if {$status == -1} {
        puts "rules $case: $output"
    }
}

# Files that must fail

lassign [rules_test::run [file join $rules_test::folder absent.gds] cfoa] status output
check "rules: missing file fails" {$status == 2 && [string match "*no such file*" $output]}

set path [rules_test::write garbled "This is a text file and no layout.\n"]
lassign [rules_test::run $path cfoa] status output
check "rules: garbled file fails" {$status == 2 && [string match "rules: *" $output]}

set path [rules_test::write empty ""]
lassign [rules_test::run $path cfoa] status output
check "rules: empty file fails" {$status == 2 && [string match "*empty*" $output]}

set whole [rules_test::gds [dict create core {{rect Metal1 0 0 1 1}}]]
set path [rules_test::write cut [string range $whole 0 [expr {[string length $whole] - 9}]]]
lassign [rules_test::run $path core] status output
check "rules: file cut short fails" {$status == 2 && [string match "*cut short*" $output]}

set path [rules_test::write cut_inside [string range $whole 0 [expr {[string length $whole] / 2 + 1}]]]
lassign [rules_test::run $path core] status output
check "rules: file cut inside a record fails" {$status == 2 && [string match "*past the end*" $output]}

set unknown [string map [list [rules_test::record 0x07 0] [rules_test::record 0x77 0][rules_test::record 0x07 0]] $whole]
set path [rules_test::write unknown $unknown]
lassign [rules_test::run $path core] status output
check "rules: unknown record fails" {$status == 2 && [string match "*unknown record type 0x77*" $output]}

set path [rules_test::write whole $whole]
lassign [rules_test::run $path core] status output
check "rules: the uncut file passes" {$status == 0 && [string match "*violations = 0*" $output]}
