#!/usr/bin/env tclsh
# Latch-up tie distance (LU.b) and wide-metal spacing measured on a GDS layout, apart from the kit's DRC
#
# We follow the derivations of the kit's KLayout deck: N+ outside a well is Activ not pSD, nSD:block,
# NWell or PWell:block, and a substrate tie is Activ and pSD outside NWell and PWell:block. The 1 nm
# ring that the deck cuts from PWell at the edge of DigiSub is ignored. Where we simplify:
#
# - LU.b is measured as the largest Euclidean distance from any point of N+ to the nearest tie, found
#   to 1 nm by branch and bound. The deck grows the ties by 20 um in octagonal steps and flags only an
#   N+ area that no grown tie touches, so our figure is the stricter reading of the rule text.
# - Only Manhattan shapes are measured. A wide line is what the deck's shrink and grow keeps, the
#   part of the metal that a square wider than the rule's width can reach. The space is taken from
#   an edge of that wide part to the metal edge facing it across free space, in x and in y only, and
#   the run is the length over which both edges stay where they are. Diagonal spacing does not count,
#   because every one of these rules needs a parallel run.
# - Two wide lines are checked against each other, and a notch in one polygon counts like a space.
#   The kit's deck, run through KLayout, flags neither (it reports no M1.e for two 0.5 um Metal1
#   lines 0.2 um apart over 5 um), so our counts can be higher than its own.
# - Runs and the least space are reported for spaces under twice the rule's value only.

namespace eval rules {
    # name, GDS layer and datatype from the kit's layer map
    variable layers {
        Activ 1 0
        pSD 14 0
        nSD:block 7 21
        NWell 31 0
        PWell:block 46 21
        IND 27 0
        Metal1 8 0
        Metal2 10 0
        Metal3 30 0
        Metal4 50 0
        Metal5 67 0
        TopMetal2 134 0
    }

    # rule, layer, line width, parallel run and least space in um
    variable spacing_rules {
        M1.e Metal1 0.3 1.0 0.22
        M1.f Metal1 10.0 10.0 0.6
        M2.e Metal2 0.39 1.0 0.24
        M2.f Metal2 10.0 10.0 0.6
        M3.e Metal3 0.39 1.0 0.24
        M3.f Metal3 10.0 10.0 0.6
        M4.e Metal4 0.39 1.0 0.24
        M4.f Metal4 10.0 10.0 0.6
        M5.e Metal5 0.39 1.0 0.24
        M5.f Metal5 10.0 10.0 0.6
        TM2.bR TopMetal2 5.0 50.0 5.0
    }

    variable lub_limit_um 20.0
    variable lub_tolerance_um 0.001

    # record type: name and data type (0 none, 1 bits, 2 int16, 3 int32, 5 real8, 6 string)
    variable records {
        0x00 {HEADER 2} 0x01 {BGNLIB 2} 0x02 {LIBNAME 6} 0x03 {UNITS 5} 0x04 {ENDLIB 0}
        0x05 {BGNSTR 2} 0x06 {STRNAME 6} 0x07 {ENDSTR 0} 0x08 {BOUNDARY 0} 0x09 {PATH 0}
        0x0a {SREF 0} 0x0b {AREF 0} 0x0c {TEXT 0} 0x0d {LAYER 2} 0x0e {DATATYPE 2}
        0x0f {WIDTH 3} 0x10 {XY 3} 0x11 {ENDEL 0} 0x12 {SNAME 6} 0x13 {COLROW 2}
        0x14 {TEXTNODE 0} 0x15 {NODE 0} 0x16 {TEXTTYPE 2} 0x17 {PRESENTATION 1} 0x19 {STRING 6}
        0x1a {STRANS 1} 0x1b {MAG 5} 0x1c {ANGLE 5} 0x1f {REFLIBS 6} 0x20 {FONTS 6}
        0x21 {PATHTYPE 2} 0x22 {GENERATIONS 2} 0x23 {ATTRTABLE 6} 0x24 {STYPTABLE 2}
        0x25 {STRTYPE 2} 0x26 {ELFLAGS 1} 0x27 {ELKEY 3} 0x2a {NODETYPE 2} 0x2b {PROPATTR 2}
        0x2c {PROPVALUE 6} 0x2d {BOX 0} 0x2e {BOXTYPE 2} 0x2f {PLEX 3} 0x30 {BGNEXTN 3}
        0x31 {ENDEXTN 3} 0x32 {TAPENUM 2} 0x33 {TAPECODE 2} 0x34 {STRCLASS 1} 0x36 {FORMAT 2}
        0x37 {MASK 6} 0x38 {ENDMASKS 0} 0x39 {LIBDIRSIZE 2} 0x3a {SRFNAME 6} 0x3b {LIBSECUR 2}
    }
}

proc rules::fail {message} {
    return -code error -errorcode RULES "rules: $message"
}

proc rules::real8 {bytes} {
    binary scan $bytes Wu word
    set sign [expr {($word >> 63) & 1}]
    set exponent [expr {(($word >> 56) & 0x7f) - 64}]
    set mantissa [expr {$word & 0xffffffffffffff}]
    set value [expr {$mantissa / double(1 << 56) * pow(16.0, $exponent)}]
    return [expr {$sign ? -$value : $value}]
}

# GDS reader

proc rules::read_gds {path} {
    variable records
    variable layers

    if {![file exists $path]} {
        fail "no such file: $path"
    }
    if {[catch {open $path rb} channel]} {
        fail "cannot read $path: $channel"
    }
    set data [read $channel]
    close $channel
    set size [string length $data]
    if {$size == 0} {
        fail "$path is empty"
    }

    set layer_names [dict create]
    foreach {name layer datatype} $layers {
        dict set layer_names "$layer $datatype" $name
    }

    set cells [dict create]
    set units ""
    set cell ""
    set element ""
    set offset 0
    set ended 0
    while {$offset < $size} {
        if {$offset + 4 > $size} {
            fail "$path: file ends inside a record header at byte $offset"
        }
        binary scan $data @${offset}Sucucu length type datatype
        if {$length < 4 || $length % 2} {
            fail "$path: record of length $length at byte $offset"
        }
        if {$offset + $length > $size} {
            fail "$path: record at byte $offset runs past the end of the file"
        }
        set key [format 0x%02x $type]
        if {![dict exists $records $key]} {
            fail "$path: unknown record type $key at byte $offset"
        }
        lassign [dict get $records $key] name expected
        if {$datatype != $expected} {
            fail "$path: record $name at byte $offset has data type $datatype, expected $expected"
        }
        if {$offset == 0 && $name ne "HEADER"} {
            fail "$path: not a GDS file (first record is $name)"
        }
        set body [string range $data [expr {$offset + 4}] [expr {$offset + $length - 1}]]
        set place "$path: $name at byte $offset"
        incr offset $length

        switch $datatype {
            0 { set value {} }
            1 { binary scan $body Su value }
            2 { binary scan $body S* value }
            3 { binary scan $body I* value }
            5 {
                set value {}
                for {set i 0} {$i + 8 <= [string length $body]} {incr i 8} {
                    lappend value [real8 [string range $body $i [expr {$i + 7}]]]
                }
            }
            6 { set value [string trimright $body \0] }
        }

        switch $name {
            UNITS {
                if {[llength $value] != 2} {
                    fail "$place: needs two numbers"
                }
                set units $value
            }
            ENDLIB {
                set ended 1
                break
            }
            BGNSTR {
                if {$cell ne "" || $element ne ""} {
                    fail "$place: structure opened inside another"
                }
                set cell "\0"
            }
            STRNAME {
                if {$cell ne "\0"} {
                    fail "$place: out of place"
                }
                if {[dict exists $cells $value]} {
                    fail "$place: cell $value defined twice"
                }
                set cell $value
                dict set cells $cell [dict create shapes {} refs {}]
            }
            ENDSTR {
                if {$cell eq "" || $cell eq "\0" || $element ne ""} {
                    fail "$place: out of place"
                }
                set cell ""
            }
            BOUNDARY - PATH - SREF - AREF - TEXT - NODE - BOX {
                if {$cell eq "" || $cell eq "\0" || $element ne ""} {
                    fail "$place: out of place"
                }
                set element [dict create kind $name pathtype 0 strans 0 mag 1.0 angle 0.0 \
                    bgnextn 0 endextn 0 width 0 datatype 0]
            }
            LAYER - DATATYPE - BOXTYPE - WIDTH - PATHTYPE - SNAME - COLROW - STRANS - MAG - ANGLE -
            BGNEXTN - ENDEXTN - XY - TEXTTYPE - PRESENTATION - STRING - NODETYPE - ELFLAGS - PLEX -
            PROPATTR - PROPVALUE {
                if {$element eq ""} {
                    fail "$place: outside an element"
                }
                if {$name eq "BOXTYPE"} {
                    set name DATATYPE
                }
                if {$name in {WIDTH PATHTYPE MAG ANGLE BGNEXTN ENDEXTN DATATYPE LAYER}} {
                    set value [lindex $value 0]
                }
                dict set element [string tolower $name] $value
            }
            ENDEL {
                if {$element eq ""} {
                    fail "$place: no element to end"
                }
                add_element cells $cell $element $layer_names $place
                set element ""
            }
        }
    }
    if {!$ended} {
        fail "$path: no ENDLIB record, the file is cut short"
    }
    if {[string trim [string range $data $offset end] \0] ne ""} {
        fail "$path: data after ENDLIB"
    }
    if {$units eq ""} {
        fail "$path: no UNITS record"
    }
    set um_per_unit [expr {[lindex $units 1] * 1e6}]
    if {!($um_per_unit > 0)} {
        fail "$path: database unit $um_per_unit um"
    }
    return [dict create um_per_unit $um_per_unit cells $cells]
}

proc rules::add_element {cells_name cell element layer_names place} {
    upvar 1 $cells_name cells
    set kind [dict get $element kind]
    if {$kind in {TEXT NODE}} {
        return
    }
    if {![dict exists $element xy]} {
        fail "$place: element without XY"
    }
    set xy [dict get $element xy]

    if {$kind in {SREF AREF}} {
        if {![dict exists $element sname]} {
            fail "$place: reference without SNAME"
        }
        set strans [dict get $element strans]
        if {$strans & 0x0006} {
            fail "$place: absolute magnification or angle is not supported"
        }
        set matrix [orientation [dict get $element angle] [expr {$strans & 0x8000}] \
            [dict get $element mag] $place]
        if {$kind eq "SREF"} {
            lassign $xy x y
            set placements [list [concat $matrix $x $y]]
        } else {
            if {![dict exists $element colrow] || [llength $xy] != 6} {
                fail "$place: AREF needs COLROW and three points"
            }
            lassign [dict get $element colrow] columns rows
            if {$columns < 1 || $rows < 1} {
                fail "$place: AREF with $columns columns and $rows rows"
            }
            lassign $xy x y column_x column_y row_x row_y
            set step_cx [expr {($column_x - $x) / double($columns)}]
            set step_cy [expr {($column_y - $y) / double($columns)}]
            set step_rx [expr {($row_x - $x) / double($rows)}]
            set step_ry [expr {($row_y - $y) / double($rows)}]
            set placements {}
            for {set row 0} {$row < $rows} {incr row} {
                for {set column 0} {$column < $columns} {incr column} {
                    lappend placements [concat $matrix \
                        [expr {$x + $column * $step_cx + $row * $step_rx}] \
                        [expr {$y + $column * $step_cy + $row * $step_ry}]]
                }
            }
        }
        set refs [dict get $cells $cell refs]
        foreach placement $placements {
            lappend refs [list [dict get $element sname] $placement]
        }
        dict set cells $cell refs $refs
        return
    }

    if {![dict exists $element layer]} {
        fail "$place: shape without LAYER"
    }
    set key "[dict get $element layer] [dict get $element datatype]"
    if {![dict exists $layer_names $key]} {
        return
    }
    set layer [dict get $layer_names $key]
    # Shapes are cut into rectangles only when their cell is placed, so that a diagonal in a cell
    # that the top cell does not use cannot stop the run.
    set shapes [dict get $cells $cell shapes]
    lappend shapes [list $layer $kind $xy [dict get $element width] [dict get $element pathtype] \
        [dict get $element bgnextn] [dict get $element endextn] "$place on $layer in $cell"]
    dict set cells $cell shapes $shapes
}

proc rules::cell_rects {cells cell} {
    set result [dict create]
    foreach shape [dict get $cells $cell shapes] {
        lassign $shape layer kind xy width pathtype bgnextn endextn place
        if {$kind eq "PATH"} {
            dict lappend result $layer {*}[path_rects $xy $width $pathtype $bgnextn $endextn $place]
        } else {
            dict lappend result $layer {*}[polygon_rects $xy $place]
        }
    }
    return $result
}

# 2x2 matrix of a reference: mirror about x, then magnify, then rotate
proc rules::orientation {angle mirrored mag place} {
    set quarter [expr {$angle / 90.0}]
    set turns [expr {round($quarter)}]
    if {abs($quarter - $turns) > 1e-9} {
        fail "$place: rotation of $angle degrees is not Manhattan"
    }
    set turns [expr {$turns % 4}]
    set cosine [lindex {1 0 -1 0} $turns]
    set sine [lindex {0 1 0 -1} $turns]
    if {$mirrored} {
        return [list [expr {$mag * $cosine}] [expr {$mag * $sine}] \
            [expr {$mag * $sine}] [expr {-$mag * $cosine}]]
    }
    return [list [expr {$mag * $cosine}] [expr {-$mag * $sine}] \
        [expr {$mag * $sine}] [expr {$mag * $cosine}]]
}

# Rectilinear polygon as rectangles, by the nonzero winding rule in horizontal slabs
proc rules::polygon_rects {xy place} {
    set count [expr {[llength $xy] / 2}]
    if {$count < 4} {
        fail "$place: polygon with $count points"
    }
    set edges {}
    set ys {}
    for {set i 0} {$i < $count} {incr i} {
        set x1 [lindex $xy [expr {2 * $i}]]
        set y1 [lindex $xy [expr {2 * $i + 1}]]
        set j [expr {($i + 1) % $count}]
        set x2 [lindex $xy [expr {2 * $j}]]
        set y2 [lindex $xy [expr {2 * $j + 1}]]
        if {$x1 != $x2 && $y1 != $y2} {
            fail "$place: non-Manhattan edge from ($x1, $y1) to ($x2, $y2) in database units"
        }
        lappend ys $y1
        if {$x1 == $x2 && $y1 != $y2} {
            if {$y1 < $y2} {
                lappend edges [list $x1 $y1 $y2 1]
            } else {
                lappend edges [list $x1 $y2 $y1 -1]
            }
        }
    }
    set ys [lsort -real -unique $ys]
    set rects {}
    for {set k 0} {$k + 1 < [llength $ys]} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set crossing {}
        foreach edge $edges {
            lassign $edge x bottom top direction
            if {$bottom <= $low && $top >= $high} {
                lappend crossing [list $x $direction]
            }
        }
        set winding 0
        foreach item [lsort -real -index 0 $crossing] {
            lassign $item x direction
            set before $winding
            incr winding $direction
            if {$before == 0 && $winding != 0} {
                set start $x
            } elseif {$before != 0 && $winding == 0 && $x > $start} {
                lappend rects $start $low $x $high
            }
        }
    }
    return $rects
}

# Manhattan path as one rectangle a segment, extended at the joints to fill the corners
proc rules::path_rects {xy width pathtype bgnextn endextn place} {
    set half [expr {abs($width) / 2.0}]
    if {$half == 0} {
        return {}
    }
    switch $pathtype {
        0 { set first 0; set last 0 }
        2 { set first $half; set last $half }
        4 { set first $bgnextn; set last $endextn }
        default { fail "$place: path type $pathtype has round or unknown ends" }
    }
    set count [expr {[llength $xy] / 2}]
    set rects {}
    for {set i 0} {$i + 1 < $count} {incr i} {
        lassign [lrange $xy [expr {2 * $i}] [expr {2 * $i + 3}]] x1 y1 x2 y2
        if {$x1 != $x2 && $y1 != $y2} {
            fail "$place: non-Manhattan path segment from ($x1, $y1) to ($x2, $y2) in database units"
        }
        if {$x1 == $x2 && $y1 == $y2} {
            continue
        }
        set before [expr {$i == 0 ? $first : $half}]
        set after [expr {$i + 2 == $count ? $last : $half}]
        if {$x1 == $x2} {
            set sign [expr {$y2 > $y1 ? 1 : -1}]
            set a [expr {$y1 - $sign * $before}]
            set b [expr {$y2 + $sign * $after}]
            lappend rects [expr {$x1 - $half}] [expr {min($a, $b)}] [expr {$x1 + $half}] [expr {max($a, $b)}]
        } else {
            set sign [expr {$x2 > $x1 ? 1 : -1}]
            set a [expr {$x1 - $sign * $before}]
            set b [expr {$x2 + $sign * $after}]
            lappend rects [expr {min($a, $b)}] [expr {$y1 - $half}] [expr {max($a, $b)}] [expr {$y1 + $half}]
        }
    }
    return $rects
}

# Flattening

proc rules::transform_rects {rects placement} {
    lassign $placement a b c d tx ty
    set result {}
    foreach {x0 y0 x1 y1} $rects {
        set u0 [expr {$a * $x0 + $b * $y0 + $tx}]
        set v0 [expr {$c * $x0 + $d * $y0 + $ty}]
        set u1 [expr {$a * $x1 + $b * $y1 + $tx}]
        set v1 [expr {$c * $x1 + $d * $y1 + $ty}]
        lappend result [expr {min($u0, $u1)}] [expr {min($v0, $v1)}] [expr {max($u0, $u1)}] [expr {max($v0, $v1)}]
    }
    return $result
}

proc rules::flatten {cells cell {path {}}} {
    variable flat
    if {[info exists flat($cell)]} {
        return $flat($cell)
    }
    if {$cell in $path} {
        fail "cell $cell contains itself through [join $path { > }]"
    }
    set result [cell_rects $cells $cell]
    foreach ref [dict get $cells $cell refs] {
        lassign $ref child placement
        if {![dict exists $cells $child]} {
            fail "cell $child, placed in $cell, is not in the file"
        }
        dict for {layer rects} [flatten $cells $child [concat $path [list $cell]]] {
            dict lappend result $layer {*}[transform_rects $rects $placement]
        }
    }
    set flat($cell) $result
    return $result
}

# Regions as horizontal slabs: a list of bottoms, a list of tops, and merged x intervals for each slab

proc rules::slabs {rects} {
    set starts {}
    set ys {}
    foreach {x0 y0 x1 y1} $rects {
        if {$x1 > $x0 && $y1 > $y0} {
            lappend starts [list $y0 $y1 $x0 $x1]
            lappend ys $y0 $y1
        }
    }
    set starts [lsort -real -index 0 $starts]
    set ys [lsort -real -unique $ys]
    set bottoms {}
    set tops {}
    set intervals {}
    set active {}
    set next 0
    set count [llength $starts]
    for {set k 0} {$k + 1 < [llength $ys]} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        set active [lsearch -all -inline -not -exact -real -index 1 $active $low]
        while {$next < $count && [lindex $starts $next 0] <= $low} {
            set item [lindex $starts $next]
            set active [linsert $active [expr {[lsearch -bisect -real -index 2 $active [lindex $item 2]] + 1}] $item]
            incr next
        }
        if {[llength $active] == 0} {
            continue
        }
        set merged {}
        set start ""
        foreach item $active {
            lassign $item - - x0 x1
            if {$start eq ""} {
                set start $x0
                set end $x1
            } elseif {$x0 <= $end} {
                set end [expr {max($end, $x1)}]
            } else {
                lappend merged $start $end
                set start $x0
                set end $x1
            }
        }
        lappend merged $start $end
        add_slab bottoms tops intervals $low $high $merged
    }
    return [list $bottoms $tops $intervals]
}

proc rules::add_slab {bottoms_name tops_name intervals_name low high merged} {
    upvar 1 $bottoms_name bottoms $tops_name tops $intervals_name intervals
    if {[llength $merged] == 0} {
        return
    }
    if {[llength $tops] && [lindex $tops end] == $low && [lindex $intervals end] eq $merged} {
        lset tops end $high
        return
    }
    lappend bottoms $low
    lappend tops $high
    lappend intervals $merged
}

proc rules::interval_op {op a b} {
    set xs [lsort -real -unique [concat $a $b]]
    set result {}
    set ia 0
    set ib 0
    for {set k 0} {$k + 1 < [llength $xs]} {incr k} {
        set low [lindex $xs $k]
        set high [lindex $xs $k+1]
        while {$ia < [llength $a] && [lindex $a $ia+1] <= $low} {
            incr ia 2
        }
        while {$ib < [llength $b] && [lindex $b $ib+1] <= $low} {
            incr ib 2
        }
        set in_a [expr {$ia < [llength $a] && [lindex $a $ia] <= $low}]
        set in_b [expr {$ib < [llength $b] && [lindex $b $ib] <= $low}]
        switch $op {
            and { set inside [expr {$in_a && $in_b}] }
            not { set inside [expr {$in_a && !$in_b}] }
            or { set inside [expr {$in_a || $in_b}] }
        }
        if {!$inside} {
            continue
        }
        if {[llength $result] && [lindex $result end] == $low} {
            lset result end $high
        } else {
            lappend result $low $high
        }
    }
    return $result
}

proc rules::region_op {op a b} {
    lassign $a a_bottoms a_tops a_intervals
    lassign $b b_bottoms b_tops b_intervals
    set ys [lsort -real -unique [concat $a_bottoms $a_tops $b_bottoms $b_tops]]
    set bottoms {}
    set tops {}
    set intervals {}
    set ia 0
    set ib 0
    for {set k 0} {$k + 1 < [llength $ys]} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        while {$ia < [llength $a_tops] && [lindex $a_tops $ia] <= $low} {
            incr ia
        }
        while {$ib < [llength $b_tops] && [lindex $b_tops $ib] <= $low} {
            incr ib
        }
        set in_a {}
        if {$ia < [llength $a_tops] && [lindex $a_bottoms $ia] <= $low} {
            set in_a [lindex $a_intervals $ia]
        }
        set in_b {}
        if {$ib < [llength $b_tops] && [lindex $b_bottoms $ib] <= $low} {
            set in_b [lindex $b_intervals $ib]
        }
        add_slab bottoms tops intervals $low $high [interval_op $op $in_a $in_b]
    }
    return [list $bottoms $tops $intervals]
}

proc rules::bounds {rects} {
    set xs {}
    set ys {}
    foreach {x0 y0 x1 y1} $rects {
        lappend xs $x0 $x1
        lappend ys $y0 $y1
    }
    return [list [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::min {*}$ys] [tcl::mathfunc::max {*}$xs] [tcl::mathfunc::max {*}$ys]]
}

proc rules::transpose {rects} {
    set result {}
    foreach {x0 y0 x1 y1} $rects {
        lappend result $y0 $x0 $y1 $x1
    }
    return $result
}

# Wide-metal spacing

# Region as rectangles, each interval carried up through the slabs that repeat it
proc rules::region_rects {region} {
    lassign $region bottoms tops intervals
    set open [dict create]
    set rects {}
    foreach bottom $bottoms top $tops row $intervals {
        set next [dict create]
        foreach {x0 x1} $row {
            set key "$x0 $x1"
            if {[dict exists $open $key]} {
                lassign [dict get $open $key] start end
                if {$end == $bottom} {
                    dict set next $key [list $start $top]
                    dict unset open $key
                    continue
                }
            }
            dict set next $key [list $bottom $top]
        }
        dict for {key range} $open {
            lappend rects {*}$key {*}$range
        }
        set open $next
    }
    dict for {key range} $open {
        lappend rects {*}$key {*}$range
    }
    set result {}
    foreach {x0 x1 y0 y1} $rects {
        lappend result $x0 $y0 $x1 $y1
    }
    return $result
}

# Rows of a region grown (or shrunk, for a negative amount) by amount at both ends
proc rules::grow_rows {region amount} {
    lassign $region bottoms tops intervals
    set grown_bottoms {}
    set grown_tops {}
    set grown {}
    foreach bottom $bottoms top $tops row $intervals {
        set merged {}
        foreach {x0 x1} $row {
            set x0 [expr {$x0 - $amount}]
            set x1 [expr {$x1 + $amount}]
            if {$x0 == entier($x0)} {
                set x0 [expr {entier($x0)}]
            }
            if {$x1 == entier($x1)} {
                set x1 [expr {entier($x1)}]
            }
            if {$x1 <= $x0} {
                continue
            }
            if {[llength $merged] && [lindex $merged end] >= $x0} {
                lset merged end [expr {max([lindex $merged end], $x1)}]
            } else {
                lappend merged $x0 $x1
            }
        }
        add_slab grown_bottoms grown_tops grown $bottom $top $merged
    }
    return [region_rects [list $grown_bottoms $grown_tops $grown]]
}

# Wide part of a region: what a square of side depth can reach inside it, the deck's shrink and
# grow. The square is taken as a row and a column, one after the other. We shrink by a quarter
# unit less than half the depth, so that a line of exactly depth keeps a sliver.
proc rules::opening {region depth} {
    set half [expr {($depth - 0.5) / 2.0}]
    set rects [grow_rows $region -$half]
    set rects [grow_rows [slabs [transpose $rects]] -$half]
    set rects [grow_rows [slabs $rects] $half]
    return [slabs [grow_rows [slabs [transpose $rects]] $half]]
}

# Stretches where an edge of the wide part faces a metal edge across free space, as
# {left right bottom top}. A bump of narrow metal on the wide line does not break a stretch.
proc rules::wide_pairs {metal wide} {
    lassign $metal m_bottoms m_tops m_intervals
    lassign $wide w_bottoms w_tops w_intervals
    set ys [lsort -real -unique [concat $w_bottoms $w_tops $m_bottoms $m_tops]]
    set open [dict create]
    set result {}
    set im 0
    set iw 0
    for {set k 0} {$k + 1 < [llength $ys]} {incr k} {
        set low [lindex $ys $k]
        set high [lindex $ys $k+1]
        while {$iw < [llength $w_tops] && [lindex $w_tops $iw] <= $low} {
            incr iw
        }
        if {$iw >= [llength $w_tops] || [lindex $w_bottoms $iw] > $low} {
            continue
        }
        while {$im < [llength $m_tops] && [lindex $m_tops $im] <= $low} {
            incr im
        }
        set row [lindex $m_intervals $im]
        set keys {}
        set index 0
        foreach {wl wr} [lindex $w_intervals $iw] {
            while {[lindex $row $index+1] < $wr} {
                incr index 2
            }
            if {$index > 0} {
                lappend keys [list [lindex $row $index-1] $wl]
            }
            if {$index + 2 < [llength $row]} {
                lappend keys [list $wr [lindex $row $index+2]]
            }
        }
        foreach key [lsort -unique $keys] {
            if {[dict exists $open $key]} {
                lassign [dict get $open $key] bottom top
                if {$top == $low} {
                    dict set open $key [list $bottom $high]
                    continue
                }
                lappend result [concat $key $bottom $top]
            }
            dict set open $key [list $low $high]
        }
    }
    dict for {key range} $open {
        lappend result [concat $key $range]
    }
    return $result
}

# Rectangles that meet the band low..high in x, cut to it
proc rules::clip_band {rects low high} {
    set result {}
    foreach {x0 y0 x1 y1} $rects {
        if {$x1 > $low && $x0 < $high} {
            lappend result [expr {max($x0, $low)}] $y0 [expr {min($x1, $high)}] $y1
        }
    }
    return $result
}

# Wide part of the whole layer as rectangles, found tile by tile. A square that reaches a point
# lies within depth of it, so each tile is opened with a margin of depth around it.
proc rules::wide_rects {rects depth unit} {
    if {[llength $rects] == 0} {
        return {}
    }
    set size [expr {max(10.0 / $unit, 4 * $depth)}]
    lassign [bounds $rects] left bottom right top
    set result {}
    for {set x $left} {$x < $right} {set x [expr {$x + $size}]} {
        set column [transpose [clip_band $rects [expr {$x - $depth}] [expr {$x + $size + $depth}]]]
        for {set y $bottom} {$y < $top} {set y [expr {$y + $size}]} {
            set tile [transpose [clip_band $column [expr {$y - $depth}] [expr {$y + $size + $depth}]]]
            if {[llength $tile] == 0} {
                continue
            }
            set wide [region_rects [opening [slabs $tile] $depth]]
            set wide [clip_band $wide $x [expr {$x + $size}]]
            lappend result {*}[transpose [clip_band [transpose $wide] $y [expr {$y + $size}]]]
        }
    }
    return $result
}

# Spaces under reach beside wide lines for one rule. Returns {space x y run} in database units.
# The layer is taken in bands of x with a margin of reach, so that the slabs stay short. A space
# belongs to the band that holds its left edge.
proc rules::wide_spaces {rects candidates depth run reach unit} {
    set wide_rects [wide_rects $candidates $depth $unit]
    set width [expr {max(10.0 / $unit, 4 * $reach)}]
    set found {}
    foreach direction {x y} {
        if {$direction eq "y"} {
            set rects [transpose $rects]
            set wide_rects [transpose $wide_rects]
        }
        if {[llength $wide_rects] == 0} {
            continue
        }
        lassign [bounds $wide_rects] start - end -
        for {set low [expr {$start - $reach}]} {$low < $end + $reach} {set low [expr {$low + $width}]} {
            set high [expr {$low + $width}]
            set band_wide [clip_band $wide_rects [expr {$low - $reach}] [expr {$high + $reach}]]
            if {[llength $band_wide] == 0} {
                continue
            }
            set metal [slabs [clip_band $rects [expr {$low - $reach}] [expr {$high + $reach}]]]
            foreach pair [wide_pairs $metal [slabs $band_wide]] {
                lassign $pair left right bottom top
                if {$left < $low || $left >= $high || $right - $left >= $reach || $top - $bottom <= $run} {
                    continue
                }
                set x [expr {($left + $right) / 2.0}]
                set y [expr {($bottom + $top) / 2.0}]
                if {$direction eq "y"} {
                    lassign [list $y $x] x y
                }
                lappend found [list [expr {$right - $left}] $x $y [expr {$top - $bottom}]]
            }
        }
    }
    return $found
}

# LU.b

# Rectangles binned on a square grid, as {bin columns rows x y bins}, bins a flat list by column
proc rules::rect_index {rects bin} {
    lassign [bounds $rects] origin_x origin_y right top
    set columns [expr {int(($right - $origin_x) / $bin) + 1}]
    set rows [expr {int(($top - $origin_y) / $bin) + 1}]
    set bins [lrepeat [expr {$columns * $rows}] {}]
    foreach {x0 y0 x1 y1} $rects {
        set i0 [expr {int(($x0 - $origin_x) / $bin)}]
        set i1 [expr {int(($x1 - $origin_x) / $bin)}]
        set j0 [expr {int(($y0 - $origin_y) / $bin)}]
        set j1 [expr {int(($y1 - $origin_y) / $bin)}]
        for {set i $i0} {$i <= $i1} {incr i} {
            for {set j $j0} {$j <= $j1} {incr j} {
                lset bins [expr {$i * $rows + $j}] end+1 [list $x0 $y0 $x1 $y1]
            }
        }
    }
    return [list $bin $columns $rows $origin_x $origin_y $bins]
}

# Rectangles in the bins that meet x0..x1, y0..y1 (a rectangle can come more than once)
proc rules::query {index x0 y0 x1 y1} {
    lassign $index bin columns rows x y bins
    set i0 [expr {max(0, int(floor(($x0 - $x) / $bin)))}]
    set i1 [expr {min($columns - 1, int(floor(($x1 - $x) / $bin)))}]
    set j0 [expr {max(0, int(floor(($y0 - $y) / $bin)))}]
    set j1 [expr {min($rows - 1, int(floor(($y1 - $y) / $bin)))}]
    set result {}
    for {set i $i0} {$i <= $i1} {incr i} {
        for {set j $j0} {$j <= $j1} {incr j} {
            lappend result {*}[lindex $bins [expr {$i * $rows + $j}]]
        }
    }
    return $result
}


proc rules::nearest {index px py} {
    lassign $index bin columns rows x y
    set span [expr {max($columns, $rows) * $bin}]
    set outside [expr {max(0.0, $x - $px, $px - $x - $span, $y - $py, $py - $y - $span)}]
    set best Inf
    for {set reach [expr {$outside + $bin}]} {1} {set reach [expr {$reach * 2}]} {
        foreach box [query $index [expr {$px - $reach}] [expr {$py - $reach}] [expr {$px + $reach}] [expr {$py + $reach}]] {
            lassign $box x0 y0 x1 y1
            set dx [expr {max($x0 - $px, 0.0, $px - $x1)}]
            set dy [expr {max($y0 - $py, 0.0, $py - $y1)}]
            set best [expr {min($best, hypot($dx, $dy))}]
        }
        if {$best <= $reach || $reach > $outside + 2 * $span} {
            return $best
        }
    }
}

# Largest distance from the cell to the nearest tie can be no more than this
proc rules::upper_bound {index x0 y0 x1 y1 reach} {
    set best Inf
    set cx [expr {($x0 + $x1) / 2.0}]
    set cy [expr {($y0 + $y1) / 2.0}]
    foreach box [query $index [expr {$cx - $reach}] [expr {$cy - $reach}] [expr {$cx + $reach}] [expr {$cy + $reach}]] {
        lassign $box tx0 ty0 tx1 ty1
        set dx [expr {max($tx0 - $x0, 0.0, $x1 - $tx1)}]
        set dy [expr {max($ty0 - $y0, 0.0, $y1 - $ty1)}]
        set best [expr {min($best, hypot($dx, $dy))}]
    }
    return $best
}

# Farthest point of an N+ area from the ties: {distance x y}
proc rules::farthest {index rects limit floor tolerance} {
    set best -1.0
    set best_x 0
    set best_y 0
    set known [dict create]
    set stack {}
    foreach {x0 y0 x1 y1} $rects {
        lappend stack [list $x0 $y0 $x1 $y1]
    }
    while {[llength $stack]} {
        lassign [lindex $stack end] x0 y0 x1 y1
        set stack [lrange $stack 0 end-1]
        set cx [expr {($x0 + $x1) / 2.0}]
        set cy [expr {($y0 + $y1) / 2.0}]
        foreach {px py} [list $cx $cy $x0 $y0 $x1 $y0 $x0 $y1 $x1 $y1] {
            if {[dict exists $known "$px $py"]} {
                set distance [dict get $known "$px $py"]
            } else {
                set distance [nearest $index $px $py]
                dict set known "$px $py" $distance
            }
            if {$px == $cx && $py == $cy} {
                set central $distance
            }
            if {$distance > $best} {
                set best $distance
                set best_x $px
                set best_y $py
            }
        }
        set half [expr {hypot($x1 - $x0, $y1 - $y0) / 2.0}]
        set bound [upper_bound $index $x0 $y0 $x1 $y1 [expr {$central + $half}]]
        if {$bound <= $best + $tolerance && ($bound <= $limit || $best > $limit)} {
            continue
        }
        if {$bound <= $limit && $bound <= $floor + $tolerance} {
            continue
        }
        if {$half < $tolerance / 8.0} {
            # too small to split further: take the bound, which errs towards a violation
            if {$bound > $best} {
                set best $bound
                set best_x $cx
                set best_y $cy
            }
            continue
        }
        if {$x1 - $x0 >= $y1 - $y0} {
            lappend stack [list $x0 $y0 $cx $y1] [list $cx $y0 $x1 $y1]
        } else {
            lappend stack [list $x0 $y0 $x1 $cy] [list $x0 $cy $x1 $y1]
        }
    }
    return [list $best $best_x $best_y]
}

# Connected areas of a region as lists of rectangles
proc rules::areas {region} {
    lassign $region bottoms tops intervals
    set rects {}
    set previous {}
    set parent {}
    for {set k 0} {$k < [llength $bottoms]} {incr k} {
        set current {}
        foreach {x0 x1} [lindex $intervals $k] {
            set id [llength $rects]
            lappend rects [list $x0 [lindex $bottoms $k] $x1 [lindex $tops $k]]
            lappend parent $id
            lappend current $id
            if {$k > 0 && [lindex $tops $k-1] == [lindex $bottoms $k]} {
                foreach other $previous {
                    lassign [lindex $rects $other] ox0 - ox1
                    if {$ox0 < $x1 && $ox1 > $x0} {
                        set a [find_root parent $id]
                        set b [find_root parent $other]
                        if {$a != $b} {
                            lset parent $a $b
                        }
                    }
                }
            }
        }
        set previous $current
    }
    set groups [dict create]
    for {set id 0} {$id < [llength $rects]} {incr id} {
        dict lappend groups [find_root parent $id] {*}[lindex $rects $id]
    }
    return [dict values $groups]
}

proc rules::find_root {parent_name id} {
    upvar 1 $parent_name parent
    while {[lindex $parent $id] != $id} {
        set id [lindex $parent $id]
    }
    return $id
}

# Measurement

proc rules::measure {path top} {
    variable spacing_rules
    variable lub_limit_um
    variable lub_tolerance_um
    variable flat
    array unset flat

    set layout [read_gds $path]
    set cells [dict get $layout cells]
    set unit [dict get $layout um_per_unit]
    if {![dict exists $cells $top]} {
        fail "$path has no cell $top (cells: [join [lsort [dict keys $cells]] {, }])"
    }
    # Integers and reals must not mix, because slab rows are compared as strings.
    set shapes [dict create]
    set total 0
    dict for {layer rects} [flatten $cells $top] {
        dict set shapes $layer [lmap value $rects {expr {$value == entier($value) ? entier($value) : $value}}]
        incr total [expr {[llength $rects] / 4}]
    }
    if {$total == 0} {
        fail "$path: cell $top holds no shapes on Activ, pSD, NWell or any metal"
    }
    foreach layer {Activ pSD nSD:block NWell PWell:block IND Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal2} {
        if {![dict exists $shapes $layer]} {
            dict set shapes $layer {}
        }
    }

    set lines {}
    lappend lines "um_per_unit = $unit"
    foreach layer {Activ pSD NWell Metal1 Metal2 Metal3 Metal4 Metal5 TopMetal2} {
        lappend lines "shapes_$layer = [expr {[llength [dict get $shapes $layer]] / 4}]"
    }
    set violations 0

    # LU.b
    set activ [slabs [dict get $shapes Activ]]
    set psd [slabs [dict get $shapes pSD]]
    set outside_well [region_op or [slabs [dict get $shapes NWell]] [slabs [dict get $shapes PWell:block]]]
    set nplus [region_op not [region_op not $activ [region_op or $psd [slabs [dict get $shapes nSD:block]]]] $outside_well]
    set ties [region_op not [region_op and $activ $psd] $outside_well]
    set tie_rects [region_rects $ties]
    set nplus_areas [areas $nplus]
    lappend lines "lub_nplus_areas = [llength $nplus_areas]"
    lappend lines "lub_ties = [llength [areas $ties]]"
    set lub_violations 0
    if {[llength $nplus_areas] && ![llength $tie_rects]} {
        foreach area $nplus_areas {
            lassign $area x0 y0 x1 y1
            lappend lines [format "lub_violation = none at %.3f %.3f (no substrate tie)" \
                [expr {$x0 * $unit}] [expr {$y0 * $unit}]]
            incr lub_violations
        }
    } elseif {[llength $nplus_areas]} {
        set limit [expr {$lub_limit_um / $unit}]
        set tolerance [expr {$lub_tolerance_um / $unit}]
        # about four ties to a bin, and no bin under 5 um
        lassign [bounds $tie_rects] x0 y0 x1 y1
        set bin [expr {max(5.0 / $unit, sqrt(4.0 * ($x1 - $x0) * ($y1 - $y0) / ([llength $tie_rects] / 4)))}]
        set index [rect_index $tie_rects $bin]
        set worst 0.0
        foreach area $nplus_areas {
            lassign [farthest $index $area $limit $worst $tolerance] distance x y
            set worst [expr {max($worst, $distance)}]
            if {$distance > $limit} {
                lappend lines [format "lub_violation = %.3f at %.3f %.3f" \
                    [expr {$distance * $unit}] [expr {$x * $unit}] [expr {$y * $unit}]]
                incr lub_violations
            }
        }
        lappend lines [format "lub_worst_um = %.3f" [expr {$worst * $unit}]]
    } else {
        lappend lines "lub_worst_um = 0"
    }
    lappend lines "lub_violations = $lub_violations"
    incr violations $lub_violations

    # wide-metal spacing
    set space_violations 0
    set wide_ind [slabs [dict get $shapes IND]]
    foreach {rule layer width run space} $spacing_rules {
        set rects [dict get $shapes $layer]
        set candidates $rects
        if {$layer eq "TopMetal2"} {
            # the deck leaves inductors out of the wide TopMetal2 lines
            set candidates [region_rects [region_op not [slabs $rects] $wide_ind]]
        }
        set depth [expr {floor($width / $unit + 1e-6) + 1}]
        set found [wide_spaces $rects $candidates $depth [expr {$run / $unit + 1e-6}] [expr {2 * $space / $unit}] $unit]
        set name [string tolower [string map {. {}} $rule]]
        set count 0
        set least Inf
        foreach item [lsort -real -index 0 $found] {
            lassign $item gap x y overlap
            set least [expr {min($least, $gap)}]
            if {$gap < $space / $unit - 1e-6} {
                lappend lines [format "wide_space_violation = %.3f %s at %.3f %.3f run %.3f" \
                    [expr {$gap * $unit}] $rule [expr {$x * $unit}] [expr {$y * $unit}] [expr {$overlap * $unit}]]
                incr count
            }
        }
        lappend lines "${name}_runs = [llength $found]"
        if {[llength $found]} {
            lappend lines [format "${name}_space_um = %.3f" [expr {$least * $unit}]]
        }
        lappend lines "${name}_violations = $count"
        incr space_violations $count
    }
    lappend lines "wide_space_violations = $space_violations"
    incr violations $space_violations
    lappend lines "violations = $violations"
    return [list $lines $violations]
}

proc rules::main {arguments} {
    if {[llength $arguments] != 2} {
        puts stderr "usage: tclsh scripts/rules.tcl LAYOUT.gds TOPCELL"
        exit 2
    }
    lassign $arguments path top
    if {[catch {measure $path $top} result options]} {
        if {[dict get $options -errorcode] eq "RULES"} {
            puts stderr $result
        } else {
            puts stderr "rules: internal error: [dict get $options -errorinfo]"
        }
        exit 2
    }
    lassign $result lines violations
    puts [join $lines \n]
    exit [expr {$violations > 0}]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    rules::main $argv
}
