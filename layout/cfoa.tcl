# CFOA core drawn in Magic from the kit's device generators (make layout)

# Devices: kind, finger width, length, fingers, then drain gate source bulk.
# Resistors (r) give segment width, segment length, segments, then first and
# last node; capacitors (c) give w, l, then top and bottom plate.
set devices {
    MB1   n 10    2     4 IB   IB   VSS  VSS
    MB2   n 10    2     4 PB   IB   VSS  VSS
    MB3   p 10    2     2 PB   PB   VDD  VDD
    MB4   n 8     2     1 PC   IB   VSS  VSS
    MB5   p 1     8     1 PC   PC   VDD  VDD
    MSN1  p 4     2     1 N1   PB   VDD  VDD
    M6    n 8     2     2 N1   N1   Y    VSS
    M8    p 10    1     4 N2   N2   Y    Y
    MKN2  n 8     2     1 N2   IB   VSS  VSS
    M3    n 8     2     2 D3   N1   X    VSS
    M4    p 10    1     4 D4   N2   X    X
    MP3D  p 2     8     2 D3   G3   VDD  VDD
    MP3Z  p 2     8     2 Z    G3   VDD  VDD
    MC3   p 10    1     1 G3   VC3  D3   VDD
    MKC3  n 8     8     1 G3   IB   VSS  VSS
    MKZ3  n 9.2   8     1 Z    IB   VSS  VSS
    MB3C  p 2     12    1 VC3  VC3  VDD  VDD
    MKB3  n 8     2     1 VC3  IB   VSS  VSS
    MN4D  n 2     16    2 D4   G4   VSS  VSS
    MN4Z  n 2     16    2 Z    G4   VSS  VSS
    MC4   n 10    1     1 G4   VC4  D4   VSS
    MSC4  p 4     8     1 G4   PB   VDD  VDD
    MSZ4  p 4     8     1 Z    PB   VDD  VDD
    MB4C  n 2     12    1 VC4  VC4  VSS  VSS
    MSB4  p 4     2     1 VC4  PB   VDD  VDD
    MSH1  p 8     2     1 VHC  PB   VDD  VDD
    MSH2  p 8     2     1 VH   PC   VHC  VDD
    MSH3  p 8     2     1 VLMC PB   VDD  VDD
    MSH4  p 8     2     1 VLM  PC   VLMC VDD
    MKLD  n 8     4     2 VLM  VLM  VSS  VSS
    MKL   n 8     4     2 VL   VLM  VSS  VSS
    M1R   p 1     1     2 GH   GH   VH   VDD
    MKGH  n 3.2   8     1 GH   IB   VSS  VSS
    M1C   p 1     1     2 DU   GH   Z    VDD
    MKDU  n 3.2   8     1 DU   IB   VSS  VSS
    M2C   n 2     1     1 Z    DUG  VSS  VSS
    M3R   n 1     1     2 GL   GL   VL   VSS
    MSGL  p 1.6   8     1 GL   PB   VDD  VDD
    M3C   n 1     1     2 DL   GL   Z    VSS
    MSDL  p 1.6   8     1 DL   PB   VDD  VDD
    M4C   p 4     1     1 Z    DLG  VDD  VDD
    MSAO  p 8     2     2 AO   PB   VDD  VDD
    M1O   p 4     0.5   2 VSS  Z    AO   AO
    M5O   p 4     0.5   2 BO   BO   AO   AO
    MSN1O p 8     2     1 N1O  PB   VDD  VDD
    M6O   n 4     0.5   1 N1O  N1O  BO   VSS
    M8O   p 8     0.5   2 N2O  N2O  BO   BO
    MKN2O n 8     2     4 N2O  IB   VSS  VSS
    M3O   n 6     0.5   2 VDD  N1O  O    VSS
    M4O   p 8     0.5   3 VSS  N2O  O    O
    RZH   r 0.5   40.625 8 VH  VREF
    RZL   r 0.5   40.625 8 VREF VL
    R2    r 0.5   40    23 Z   VREF
    CCU   c 6     6     1 Z    DU
    CCL   c 6     6     1 DL   Z
    CB4   c 13    13    1 G4   D4
}

# Rows from the bottom, each a list of groups {bulk unit ...}. A PMOS group is
# one n-well. ~NAME is a dummy of NAME's size with every terminal on the bulk.
# A group of capacitors has no bulk (-), so it gets no tie, tap or well.
set rows {
    {n {VSS ~MB1 MB1 MB2 MB2 MB1 MB1 MB2 MB2 MB1 ~MB1}
       {VSS ~MKN2O MKN2O MKN2O MKN2O MKN2O ~MKN2O} {VSS MB4 MKB3 MB4C}}
    {n {VSS ~MKLD MKLD MKL MKL MKLD ~MKLD} {VSS MKGH MKDU} {VSS M6O ~M3O M3O M3O ~M3O}}
    {r {VSS ~RZH RZH RZL RZL RZH RZH RZL RZL RZH RZH RZL RZL RZH RZH RZL RZL RZH ~RZH}
       {VSS R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 R2 ~R2}}
    {n {VSS ~MN4D MN4D MN4Z MN4Z MN4D ~MN4D}}
    {n {VSS ~M3 M3 M6 M6 M3 ~M3} {VSS ~M3R M3R M3C M3C M3R ~M3R}
       {VSS MKN2 MKC3 MKZ3 M2C MC4} {- CB4}}
    {p {X ~M4 M4 M4} {Y M8 M8 M8 M8} {X M4 M4 ~M4}
       {AO ~M1O M1O M5O M5O M1O ~M1O} {VDD MSZ4 MSC4} {- CCU CCL}}
    {p {VDD MC3 MSN1 ~MP3D MP3D MP3Z MP3Z MP3D ~MP3D M4C ~M1R M1R M1C M1C M1R ~M1R}}
    {p {VDD MSB4 MSGL MSDL} {BO ~M8O M8O M8O ~M8O} {O ~M4O M4O M4O M4O ~M4O}}
    {p {VDD MB3 MB3 MB5 MSH1 MSH2 MSH3 MSH4 MSAO MSAO MSN1O MB3C}}
}

set ports {Y X Z O IB VREF VDD VSS DU DUG DL DLG}

# spacing, in um
set tap_height 1.0
set device_gap 1.0
set group_gap 3.0
set track_pitch 0.6
set fast_gap 0.6
set wire_half 0.1
set spine_pitch 1.5
proc snap {value} { return [format %.3f [expr {round($value * 200) / 200.0}]] }

proc rect {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}

proc via {cut lower upper x y} {
    rect $lower [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $upper [expr {$x - 0.15}] [expr {$y - 0.15}] [expr {$x + 0.15}] [expr {$y + 0.15}]
    rect $cut [expr {$x - 0.1}] [expr {$y - 0.1}] [expr {$x + 0.1}] [expr {$y + 0.1}]
}

# Magic does not write EXTBlock over rppd, so a small GDS cell carrying it is
# read read-only and placed on every segment; Magic copies it unchanged.
# The GDS has a 1 nm database unit and no timestamps.
proc gds_record {type data} {
    return [binary format S [expr {[string length $data] + 4}]][binary format H4 $type]$data
}

proc write_box_gds {path cell layer box} {
    set date [binary format S12 {0 0 0 0 0 0 0 0 0 0 0 0}]
    set name $cell
    if {[string length $name] % 2} { append name "\0" }
    lassign $box x1 y1 x2 y2
    set data [gds_record 0002 [binary format S 600]]
    append data [gds_record 0102 $date] [gds_record 0206 CFOAEB]
    append data [gds_record 0305 [binary format H32 3E4189374BC6A7EF3944B82FA09B5A51]]
    append data [gds_record 0502 $date] [gds_record 0606 $name]
    append data [gds_record 0800 ""] [gds_record 0D02 [binary format S $layer]] [gds_record 0E02 [binary format S 0]]
    append data [gds_record 1003 [binary format I10 [list $x1 $y1 $x2 $y1 $x2 $y2 $x1 $y2 $x1 $y1]]]
    append data [gds_record 1100 ""] [gds_record 0700 ""] [gds_record 0400 ""]
    set file [open $path wb]
    puts -nonewline $file $data
    close $file
}

# device table
foreach line [split $devices \n] {
    if {[llength $line] == 0} { continue }
    set device([lindex $line 0]) [lrange $line 1 end]
}

# generated cells, one for each kind and size, with their port labels
proc cell_for {kind w l} {
    global cells ports_of body_half
    set key "$kind $w $l"
    if {[info exists cells($key)]} { return $cells($key) }
    box values 0 0 0 0
    switch $kind {
        n { magic::gencell sg13g2::sg13_hv_nmos gen_cell w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 }
        p { magic::gencell sg13g2::sg13_hv_pmos gen_cell w $w l $l nf 1 m 1 guard 0 topc 1 botc 0 }
        r { magic::gencell sg13g2::rppd gen_cell w $w l $l m 1 nx 1 guard 0 bar 0 }
        c { magic::gencell sg13g2::cap_cmim gen_cell w $w l $l }
    }
    set def [instance list celldef gen_cell]
    select cell gen_cell
    delete
    writeall force $def
    set file [open $def.mag]
    set layer ""
    foreach line [split [read $file] \n] {
        regexp {^<< (\S+) >>} $line -> layer
        if {$layer eq "ppolyres" && [regexp {^rect \S+ \S+ \S+ (\d+)} $line -> top]} {
            set body_half($def) [expr {$top * 0.005}]
        }
        if {[regexp {^rlabel \S+ (-?\d+) (-?\d+) \S+ \S+ \S+ (\S+)} $line -> x y port]} {
            dict set ports_of($def) $port [list [expr {$x * 0.005}] [expr {$y * 0.005}]]
        }
    }
    close $file
    set cells($key) $def
    return $def
}

# nets of one unit, in the order of its ports
proc unit_nets {name index dummy bulk} {
    global device
    lassign $device($name) kind w l count a b c d
    switch $kind {
        n - p { if {$dummy} { return [list $bulk $bulk $bulk] } }
        r { if {$dummy} { return [list $bulk $bulk] } }
    }
    switch $kind {
        n - p { return [list $a $b $c] }
        c { return [list $a $b] }
        r {
            # odd segments carry the lower node on top, so each link stays in one channel
            set lower [expr {$index == 1 ? $a : "${name}_[expr {$index - 1}]"}]
            set upper [expr {$index == $count ? $b : "${name}_$index"}]
            if {$index % 2} { return [list $lower $upper] }
            return [list $upper $lower]
        }
    }
}

cellname create cfoa
load cfoa
catch {cellname delete (UNNAMED)}
cellname writeable cfoa true

# Gates leave their row upwards and sources, drains and ties downwards, on
# Metal2, each to a Metal3 track of its net in the channel beside the row. The
# two directions use separate halves of a channel, so their stubs never meet.
# Nets in more than one channel are joined by a Metal4 spine.

# first pass: units along each row, terminals relative to the row base
set row_count [llength $rows]
set widest 0
for {set row 0} {$row < $row_count} {incr row} {
    lassign [lindex $rows $row] kind
    set x 1.0
    set height 0
    set placed($row) {}
    set stubs($row) {}
    set groups($row) {}
    foreach group [lrange [lindex $rows $row] 1 end] {
        set bulk [lindex $group 0]
        set start $x
        if {$bulk ne "-"} {
            lappend stubs($row) [list $bulk [expr {$x + 0.6}] [expr {$tap_height / 2.0}] down m2]
            set x [expr {$x + 1.5}]
        }
        foreach token [lrange $group 1 end] {
            set dummy [string match ~* $token]
            set name [string trimleft $token ~]
            lassign $device($name) dkind w l count
            if {!$dummy} {
                if {![info exists used($name)]} { set used($name) 0 }
                set index [incr used($name)]
            } else {
                set index 0
            }
            set def [cell_for $dkind $w $l]
            set nets [unit_nets $name $index $dummy $bulk]
            switch $dkind {
                n - p {
                    set half [expr {$l / 2.0 + 0.34}]
                    set center [expr {$x + $half}]
                    set base [expr {$tap_height + 0.8 + $w / 2.0 + 0.095}]
                    foreach net $nets port {D G S} dir {down up down} {
                        lassign [dict get $ports_of($def) $port] px py
                        lappend stubs($row) [list $net [expr {$center + $px}] [expr {$base + $py}] $dir m2]
                    }
                    set top [expr {$base + [lindex [dict get $ports_of($def) G] 1] + 0.3}]
                    set x [expr {$center + $half + $device_gap}]
                }
                r {
                    set center [expr {$x + 0.43}]
                    set base [expr {$tap_height + 1.0 + $l / 2.0 + 0.61}]
                    foreach net $nets port {R1 R2} dir {up down} {
                        lassign [dict get $ports_of($def) $port] px py
                        lappend stubs($row) [list $net [expr {$center + $px}] [expr {$base + $py}] $dir m2]
                    }
                    set top [expr {$base + $l / 2.0 + 0.61}]
                    set x [expr {$center + 2.0 - 0.43}]
                }
                c {
                    # plates reach down on tabs: the top plate through TopVia1, the bottom plate on Metal5
                    set half [expr {$w / 2.0 + 0.6}]
                    set center [expr {$x + $half}]
                    set base [expr {5.0 + $l / 2.0}]
                    lassign $nets top_plate bottom_plate
                    lappend stubs($row) [list $top_plate [expr {$center + 1.75}] 0.6 down m4]
                    lappend stubs($row) [list $bottom_plate [expr {$center - 1.75}] 0.6 down m4]
                    set top [expr {$base + $l / 2.0 + 0.6}]
                    set x [expr {$center + $half + $group_gap}]
                }
            }
            lappend placed($row) [list $def $center $base $dkind $w $l]
            if {$top > $height} { set height $top }
        }
        lappend groups($row) [list $bulk $start [expr {$x - $device_gap + 0.5}]]
        set x [expr {$x + $group_gap}]
    }
    set row_height($row) $height
    if {$x > $widest} { set widest $x }
}

foreach name [array names device] {
    if {![info exists used($name)] || $used($name) != [lindex $device($name) 3]} {
        error "$name: the rows place [expr {[info exists used($name)] ? $used($name) : 0}] of [lindex $device($name) 3] units"
    }
}

# channel k lies below row k; its upper tracks take row k's downward terminals
for {set k 0} {$k <= $row_count} {incr k} {
    set channel_nets($k) {}
}
for {set row 0} {$row < $row_count} {incr row} {
    foreach stub $stubs($row) {
        lassign $stub net sx sy dir
        set k [expr {$dir eq "down" ? $row : $row + 1}]
        set half [expr {$dir eq "down" ? "upper" : "lower"}]
        lappend channel_stubs($k,$half) [list $net $sx $sy $row]
        if {[lsearch $channel_nets($k) $net] < 0} { lappend channel_nets($k) $net }
    }
}

# spines on Metal4 for nets in more than one channel, and for ports, each in a
# free column near the middle of its terminals
set spine_nets {}
foreach net [concat $ports [lsort -unique [concat {*}[lmap k [lsort -integer [array names channel_nets]] {set channel_nets($k)}]]]] {
    if {[lsearch $spine_nets $net] >= 0} { continue }
    set seen 0
    for {set k 0} {$k <= $row_count} {incr k} {
        if {[lsearch $channel_nets($k) $net] >= 0} { incr seen }
    }
    if {$seen > 1 || [lsearch $ports $net] >= 0} { lappend spine_nets $net }
}
set blocked {}
for {set row 0} {$row < $row_count} {incr row} {
    foreach stub $stubs($row) {
        lassign $stub net sx sy dir layer
        lappend stub_xs($net) $sx
        if {$layer eq "m4"} { lappend blocked $sx }
    }
}
# The flip-loop nets take their columns first, at the median of their
# terminals, and keep the columns on either side free of other spines.
set fast_nets {Z G3 G4 D3 D4 X N1 N2}
set taken {}
foreach net [concat [lmap n $fast_nets {if {[lsearch $spine_nets $n] < 0} continue; set n}] \
        [lmap n $spine_nets {if {[lsearch $fast_nets $n] >= 0} continue; set n}]] {
    set fast [expr {[lsearch $fast_nets $net] >= 0}]
    set xs [lsort -real $stub_xs($net)]
    if {$fast} {
        set middle [lindex $xs [expr {[llength $xs] / 2}]]
    } else {
        set middle [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    }
    set home [expr {round(($middle - 0.5) / $spine_pitch)}]
    for {set step 0} {1} {incr step} {
        set column [expr {$home + ($step % 2 ? ($step + 1) / 2 : -$step / 2)}]
        set x [expr {0.5 + $column * $spine_pitch}]
        if {$x < 1.0 || [lsearch $taken $column] >= 0} { continue }
        if {[llength [lmap b $blocked {if {abs($b - $x) > 0.8} continue; set b}]]} { continue }
        break
    }
    if {$fast} {
        lappend taken [expr {$column - 1}] $column [expr {$column + 1}]
    } else {
        lappend taken $column
    }
    set spine_x($net) $x
}

# tracks: left-edge packing of each net's span within a half channel
proc pack {entries} {
    global spine_x
    set spans {}
    foreach net [lsort -unique [lmap e $entries {lindex $e 0}]] {
        set xs [lmap e $entries {if {[lindex $e 0] ne $net} continue; lindex $e 1}]
        if {[info exists spine_x($net)]} { lappend xs $spine_x($net) }
        set left [tcl::mathfunc::min {*}$xs]
        set right [tcl::mathfunc::max {*}$xs]
        # a lone via gets a short track around it, for the Metal3 minimum area
        if {$right - $left < 0.3} {
            set left [expr {$left - 0.15}]
            set right [expr {$right + 0.15}]
        }
        lappend spans [list $net $left $right]
    }
    set ends {}
    set result {}
    foreach span [lsort -real -index 1 $spans] {
        lassign $span net left right
        set track 0
        while {$track < [llength $ends] && [lindex $ends $track] + 1.0 > $left} { incr track }
        if {$track == [llength $ends]} { lappend ends $right } else { lset ends $track $right }
        lappend result [list $net $left $right $track]
    }
    return [list [llength $ends] $result]
}

for {set k 0} {$k <= $row_count} {incr k} {
    foreach half {lower upper} {
        if {![info exists channel_stubs($k,$half)]} { set channel_stubs($k,$half) {} }
        lassign [pack $channel_stubs($k,$half)] tracks($k,$half) spans($k,$half)
    }

    # a track of a flip-loop net gets extra room on both sides
    set offsets {}
    set y 0
    set previous_fast 0
    foreach half {lower upper} {
        for {set track 0} {$track < $tracks($k,$half)} {incr track} {
            set fast 0
            foreach span $spans($k,$half) {
                lassign $span net left right on
                if {$on == $track && [lsearch $fast_nets $net] >= 0} { set fast 1 }
            }
            if {[llength $offsets]} {
                set y [expr {$y + $track_pitch + ($fast || $previous_fast ? $fast_gap : 0)}]
            }
            lappend offsets $y
            set previous_fast $fast
        }
    }
    set track_offsets($k) $offsets
    set channel_height($k) [expr {1.2 + ([llength $offsets] ? $y + $track_pitch : 0)}]
}

# vertical positions
set y 0
for {set row 0} {$row < $row_count} {incr row} {
    set channel_base($row) $y
    set row_base($row) [expr {$y + $channel_height($row)}]
    set y [expr {$row_base($row) + $row_height($row)}]
}
set channel_base($row_count) $y
set total_height [expr {$y + $channel_height($row_count)}]

proc track_y {k half track} {
    global channel_base tracks track_offsets
    if {$half eq "upper"} { incr track $tracks($k,lower) }
    return [expr {$channel_base($k) + 0.6 + [lindex $track_offsets($k) $track]}]
}

# devices, wells and ties
set segment_outlines {}
for {set row 0} {$row < $row_count} {incr row} {
    lassign [lindex $rows $row] kind
    set y0 $row_base($row)
    foreach unit $placed($row) {
        lassign $unit def center base dkind w l
        box values 0 0 0 0
        getcell $def child 0 0 parent [snap $center]um [snap [expr {$y0 + $base}]]um
        if {$dkind eq "r"} { lappend segment_outlines [list $def $center [expr {$y0 + $base}] $l] }
        if {$dkind eq "c"} {
            set cx $center
            set cy [expr {$y0 + $base}]
            set half [expr {$w / 2.0}]
            set tab_bottom [expr {$y0 + 0.3}]
            rect m5 [expr {$cx - 2.75}] $tab_bottom [expr {$cx - 0.75}] [expr {$cy - $half}]
            via via4 m4 m5 [expr {$cx - 1.75}] [expr {$y0 + 0.6}]
            rect m6 [expr {$cx + 0.75}] [expr {$y0 + 1.4}] [expr {$cx + 2.75}] $cy
            rect m5 [expr {$cx + 0.75}] $tab_bottom [expr {$cx + 2.75}] [expr {$y0 + 3.4}]
            rect via5 [expr {$cx + 1.44}] [expr {$y0 + 2.09}] [expr {$cx + 2.06}] [expr {$y0 + 2.71}]
            via via4 m4 m5 [expr {$cx + 1.75}] [expr {$y0 + 0.6}]
        }
    }
    if {$kind eq "c"} { continue }
    foreach group $groups($row) {
        lassign $group bulk left right
        if {$bulk eq "-"} { continue }
        if {$kind eq "p"} {
            rect nwell [expr {$left - 0.7}] [expr {$y0 - 0.7}] [expr {$right + 0.7}] [expr {$y0 + $row_height($row) + 0.2}]
            set diff hvnsd
            set contact hvnsc
        } else {
            set diff hvpsd
            set contact hvpsc
        }
        rect $diff $left $y0 $right [expr {$y0 + $tap_height}]
        rect m1 [expr {$left + 0.25}] [expr {$y0 + 0.25}] [expr {$right - 0.25}] [expr {$y0 + $tap_height - 0.25}]
        rect $contact [expr {$left + 1.2}] [expr {$y0 + 0.34}] [expr {$right - 0.3}] [expr {$y0 + $tap_height - 0.34}]
        via via1 m1 m2 [expr {$left + 0.6}] [expr {$y0 + $tap_height / 2.0}]
    }
}

# stubs down or up to their tracks, the tracks, and the spines
for {set k 0} {$k <= $row_count} {incr k} {
    foreach half {lower upper} {
        foreach span $spans($k,$half) {
            lassign $span net left right track
            set ty [track_y $k $half $track]
            set track_of($k,$half,$net) $ty
            # Tracks are thinner than the via pads on them. Pads closer than the
            # Metal3 notch rule are bridged at full width, as is a short track.
            set xs [lmap e $channel_stubs($k,$half) {if {[lindex $e 0] ne $net} continue; lindex $e 1}]
            if {[info exists spine_x($net)]} { lappend xs $spine_x($net) }
            set xs [lsort -real $xs]
            set half_width [expr {$right - $left < 0.7 ? 0.15 : $wire_half}]
            rect m3 [expr {$left - 0.15}] [expr {$ty - $half_width}] [expr {$right + 0.15}] [expr {$ty + $half_width}]
            foreach a [lrange $xs 0 end-1] b [lrange $xs 1 end] {
                if {$b - $a < 0.6} { rect m3 [expr {$a - 0.15}] [expr {$ty - 0.15}] [expr {$b + 0.15}] [expr {$ty + 0.15}] }
            }
            if {[info exists spine_x($net)]} {
                via via3 m3 m4 $spine_x($net) $ty
                lappend spine_ys($net) $ty
            }
        }
    }
}
for {set row 0} {$row < $row_count} {incr row} {
    foreach stub $stubs($row) {
        lassign $stub net sx sy dir layer
        set sy [expr {$row_base($row) + $sy}]
        if {$dir eq "down"} {
            set ty $track_of($row,upper,$net)
        } else {
            set ty $track_of([expr {$row + 1}],lower,$net)
        }
        set half_width [expr {$layer eq "m2" ? 0.1 : 0.15}]
        rect $layer [expr {$sx - $half_width}] [expr {min($sy, $ty) - 0.1}] [expr {$sx + $half_width}] [expr {max($sy, $ty) + 0.1}]
        if {$layer eq "m2"} {
            via via2 m2 m3 $sx $ty
        } else {
            via via3 m3 m4 $sx $ty
        }
    }
}
foreach net $spine_nets {
    set low [tcl::mathfunc::min {*}$spine_ys($net)]
    set high [tcl::mathfunc::max {*}$spine_ys($net)]
    if {[lsearch $ports $net] >= 0} { set high [expr {max($high, $low + 2.0)}] }
    rect m4 [expr {$spine_x($net) - $wire_half}] [expr {$low - 0.15}] [expr {$spine_x($net) + $wire_half}] [expr {$high + 0.15}]
}

# port labels on the spines
set index 1
foreach net $ports {
    set low [tcl::mathfunc::min {*}$spine_ys($net)]
    box values [snap [expr {$spine_x($net) - 0.15}]]um [snap [expr {$low + 0.3}]]um [snap [expr {$spine_x($net) + 0.15}]]um [snap [expr {$low + 1.3}]]um
    label $net c metal4
    port make $index
    incr index
}

# EXTBlock over each rppd segment, the size of its pSD
foreach outline $segment_outlines {
    lassign $outline def cx cy l
    set key [string map {. p} $l]
    if {![info exists extblock($key)]} {
        set half [expr {round(($body_half($def) + 0.61) * 1000)}]
        write_box_gds extblock_$key.gds extblock_$key 111 [list -430 -$half 430 $half]
        gds readonly true
        gds read extblock_$key.gds
        load cfoa
        set extblock($key) extblock_$key
    }
    box values 0 0 0 0
    getcell $extblock($key) child 0 0 parent [snap $cx]um [snap $cy]um
}

select top cell
puts "cfoa: [llength [array names device]] devices, [llength $spine_nets] spines, [format %.1f $widest] x [format %.1f $total_height] um"
writeall force
gds write cfoa.gds
quit -noprompt
