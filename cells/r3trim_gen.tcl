#!/usr/bin/env tclsh
# Types out cells/r3trim.sch, the graded R3 string with its tap selector, and prints the code table.
#   tclsh cells/r3trim_gen.tcl

# Grading. The generator's period is a line in R1 || R3 that does not pass through zero. The mid
# code takes the R3 that this line gives for the 2128 ns target, so that tt calibrates near code 32
# and the slow and fast corners keep range on both sides. The line is the trim bench's fit at tt
# with the extracted CFOA core, taken twice: with the string graded for 82.7 k it fitted R1 =
# 147 k and 602 ns, and with the string graded from that fit (67.1 k) R1 = 143.6 k and 559 ns,
# 0.263 of the target, with the mid code at 2143 ns. The string is graded so that the period,
# not R1 || R3, moves by a constant ratio a code.
set r1 143.6e3
set period_offset 0.263
set r3_mid 66.18e3
set mid_code 32
set step_down_pct 1.0
set step_up_pct 0.82
set switch_ohms 295

# rppd of the string (b = 0). The sheet value is fitted to the kit's model at tt,
# which reads 0.6 % below the symbol's 260 ohm formula.
set res_width 1.0e-6
set sheet_ohms 258.5
set end_ohm_metres 70e-6
set length_grid 0.01e-6
set head_piece_max 25e-6

# The last head pieces are rhigh of their rppd twins' value at 27 C. Their negative TC takes out
# most of the period's rise when hot (rppd's own TC and the slower flip). The same TC in R2 moved
# the duty cycle at ss_cold more than ten times as much, so it stays out of the CFOA core.
set head_rhigh_pieces 2
set rhigh_sheet_ohms 1360
set rhigh_end_ohm_metres 160e-6
set rhigh_grid 0.005e-6

# Switches and logic. The NMOS carries the path over the whole O swing and its on-resistance
# falls with VDD, so it is wide. The PMOS helps only near the top of the swing, and its junctions
# to the VDD well load the string and O with a capacitance that moves with VDD, so it is narrow.
set tap_nmos {w 12u ng 2}
set tap_pmos {w 12u ng 2}
set group_nmos {w 24u ng 4}
set group_pmos {w 24u ng 4}
set gate_length 0.45u

proc parallel {a b} { expr {$a * $b / ($a + $b)} }

proc resistor_length {ohms} {
    global res_width sheet_ohms end_ohm_metres length_grid
    set length [expr {($ohms - $end_ohm_metres / $res_width) * ($res_width + 6e-9) / $sheet_ohms}]
    return [expr {round($length / $length_grid) * $length_grid}]
}

proc resistor_ohms {length} {
    global res_width sheet_ohms end_ohm_metres
    expr {$end_ohm_metres / $res_width + $sheet_ohms * $length / ($res_width + 6e-9)}
}

# rhigh of the same width and value at 27 C (the kit's model narrows it by 80 nm)
proc rhigh_length {ohms} {
    global res_width rhigh_sheet_ohms rhigh_end_ohm_metres rhigh_grid
    set length [expr {($ohms - $rhigh_end_ohm_metres / $res_width) * ($res_width - 80e-9) / $rhigh_sheet_ohms}]
    return [expr {round($length / $rhigh_grid) * $rhigh_grid}]
}

# Period ratio of each code to the mid code, and the R3 that gives it
set p_mid [parallel $r1 $r3_mid]
set r3_targets {}
for {set code 0} {$code < 64} {incr code} {
    if {$code < $mid_code} {
        set ratio [expr {(1 + $step_down_pct / 100.0) ** ($code - $mid_code)}]
    } else {
        set ratio [expr {(1 + $step_up_pct / 100.0) ** ($code - $mid_code)}]
    }
    set p [expr {$p_mid * ($ratio - $period_offset) / (1 - $period_offset)}]
    lappend r3_targets [expr {1.0 / (1.0 / $p - 1.0 / $r1)}]
}

# Segments from B to tap 0 and between taps, on the length grid
set segments {}
set previous $switch_ohms
foreach target $r3_targets {
    lappend segments [expr {$target - $previous}]
    set previous $target
}
set head_pieces [expr {int(ceil([resistor_length [lindex $segments 0]] / $head_piece_max))}]
set head_length [resistor_length [expr {[lindex $segments 0] / $head_pieces}]]
set lengths [list $head_length]
foreach segment [lrange $segments 1 end] {
    lappend lengths [resistor_length $segment]
}

# Table from the rounded lengths, periods relative to the mid code by the line above
proc relative_period {r3} {
    global r1 r3_mid period_offset
    expr {$period_offset + (1 - $period_offset) * [parallel $r1 $r3] / [parallel $r1 $r3_mid]}
}
puts [format "%5s %6s %10s %9s" code bits R3_kohm step_pct]
set r3 [expr {$switch_ohms + $head_pieces * [resistor_ohms $head_length]}]
set codes_r3 {}
for {set code 0} {$code < 64} {incr code} {
    if {$code > 0} {
        set r3 [expr {$r3 + [resistor_ohms [lindex $lengths $code]]}]
    }
    lappend codes_r3 $r3
    if {$code == 0} {
        set step ""
    } else {
        set before [relative_period [lindex $codes_r3 end-1]]
        set step [format %.3f [expr {100.0 * ([relative_period $r3] / $before - 1)}]]
    }
    set bits [string range [format %08b $code] 2 end]
    puts [format "%5d %6s %10.3f %9s" $code $bits [expr {$r3 / 1e3}] $step]
}
set mid_period [relative_period [lindex $codes_r3 $mid_code]]
puts [format "period down %.2f %%, up %.2f %% from code %d" \
    [expr {100 * (1 - [relative_period [lindex $codes_r3 0]] / $mid_period)}] \
    [expr {100 * ([relative_period [lindex $codes_r3 end]] / $mid_period - 1)}] $mid_code]

# Schematic writer
set out_lines {}
set label_count 0
set text_lines {}

proc emit {line} { global out_lines; lappend out_lines $line }

proc label {x y net} {
    global label_count
    incr label_count
    emit "C {lab_pin.sym} $x $y 0 0 {name=l$label_count lab=$net}"
}

proc note {text x y} {
    emit "T {$text} $x $y 0 0 0.2 0.2 {}"
}

proc mos {kind name x y drain gate source bulk size} {
    global gate_length
    set w [dict get $size w]
    set ng [dict get $size ng]
    emit "C {sg13g2_pr/sg13_hv_$kind.sym} $x $y 0 0 {name=$name l=$gate_length w=$w ng=$ng m=1 model=sg13_hv_$kind spiceprefix=X}"
    label [expr {$x - 20}] $y $gate
    label [expr {$x + 20}] $y $bulk
    if {$kind eq "nmos"} {
        label [expr {$x + 20}] [expr {$y - 30}] $drain
        label [expr {$x + 20}] [expr {$y + 30}] $source
    } else {
        label [expr {$x + 20}] [expr {$y + 30}] $drain
        label [expr {$x + 20}] [expr {$y - 30}] $source
    }
}

proc resistor {name x y plus minus length {model rppd}} {
    global res_width
    emit "C {sg13g2_pr/$model.sym} $x $y 0 0 {name=$name w=$res_width l=[format %.4g $length] model=$model body=VSS spiceprefix=X b=0 m=1}"
    label $x [expr {$y - 30}] $plus
    label $x [expr {$y + 30}] $minus
}

proc wire_load {name x y net value} {
    emit "C {capa.sym} $x $y 0 0 {name=$name m=1 value=$value}"
    label $x [expr {$y - 30}] $net
    label $x [expr {$y + 30}] VSS
}

# NAND3 and inverter at (x, y), inputs a b c, output enable and its complement
proc decoder_gate {prefix index x y inputs enable enable_bar} {
    set small {w 1u ng 1}
    set series {w 3u ng 1}
    set inverter_n {w 2u ng 1}
    set inverter_p {w 4u ng 1}
    set column 0
    foreach input $inputs {
        mos pmos M${prefix}DP${index}_$column [expr {$x + 80 * $column}] $y $enable_bar $input VDD VDD $small
        incr column
    }
    set upper $enable_bar
    set row 0
    foreach input $inputs {
        set lower [expr {$row == 2 ? "VSS" : "${prefix}S${index}_$row"}]
        mos nmos M${prefix}DN${index}_$row $x [expr {$y + 100 + 80 * $row}] $upper $input $lower VSS $series
        set upper $lower
        incr row
    }
    mos pmos M${prefix}IP$index [expr {$x + 260}] $y $enable $enable_bar VDD VDD $inverter_p
    mos nmos M${prefix}IN$index [expr {$x + 260}] [expr {$y + 100}] $enable $enable_bar VSS VSS $inverter_n
}

# Transmission gate from a to b, on when on is high (onb is its complement)
proc transmission_gate {name x y a b on onb} {
    mos nmos ${name}N $x $y $a $on $b VSS {w 1u ng 1}
    mos pmos ${name}P $x [expr {$y + 100}] $a $onb $b VDD {w 2u ng 1}
}

set ports {A iopin B iopin T0 ipin T1 ipin T2 ipin T3 ipin T4 ipin T5 ipin VDD iopin VDDL iopin VSS iopin}

emit "v {xschem version=3.4.7 file_version=1.2 generated by cells/r3trim_gen.tcl, do not edit}"
foreach record {G K V S E} { emit "$record {}" }
set y -400
set number 0
foreach {port kind} $ports {
    incr number
    emit "C {$kind.sym} -400 $y 0 0 {name=p$number lab=$port}"
    incr y 40
}
emit "T {R3 trim: graded rppd string, tap selected onto A} -400 -520 0 0 0.4 0.4 {}"

# Level shifters
note "trim code from the VDDL logic" -200 -460
for {set bit 0} {$bit < 6} {incr bit} {
    set x [expr {-200 + 200 * $bit}]
    emit "C {ls_up.sym} $x -360 0 0 {name=U$bit spiceprefix=X}"
    label [expr {$x - 60}] -380 T$bit
    label [expr {$x + 60}] -380 D$bit
    label [expr {$x + 60}] -340 D${bit}B
    label [expr {$x + 20}] -430 VDD
    label [expr {$x - 20}] -430 VDDL
    label $x -290 VSS
}

# Fine bits in reflected order: in odd groups (T3 high) the fine index runs from the top of the
# group down, E = D xor D3. Tap 8g + 7 and tap 8g + 8 then share a fine line, so at each group
# boundary the fine enables stay put and only the group switches change. With the plain order all
# fine lines moved at once, and the seven idle group buses, each about 0.15 pF of switch junctions
# and wire hanging on tap j of its group, jumped seven taps along the string together.
note "fine bits reflected in odd groups: E = D xor D3, transmission-gate multiplexers" -200 -960
for {set bit 0} {$bit < 3} {incr bit} {
    set x [expr {-200 + 300 * $bit}]
    transmission_gate ME${bit}A $x -900 D$bit E$bit D3B D3
    transmission_gate ME${bit}B [expr {$x + 100}] -900 D${bit}B E$bit D3 D3B
    transmission_gate MEB${bit}A $x -700 D${bit}B E${bit}B D3B D3
    transmission_gate MEB${bit}B [expr {$x + 100}] -700 D$bit E${bit}B D3 D3B
}

# Decoders: fine from T2..T0, coarse from T5..T3
foreach {prefix low_bit enable_name y_base} {F 0 FEN 0 C 3 CEN 500} {
    note [expr {$prefix eq "F" ? "fine decoder from E, fine line k of every group" : "coarse decoder, one group bus onto A"}] -200 [expr {$y_base - 80}]
    for {set index 0} {$index < 8} {incr index} {
        set inputs {}
        for {set bit 0} {$bit < 3} {incr bit} {
            set line [expr {$prefix eq "F" ? "E$bit" : "D[expr {$low_bit + $bit}]"}]
            if {!(($index >> $bit) & 1)} { append line B }
            lappend inputs $line
        }
        decoder_gate $prefix $index [expr {-200 + 420 * $index}] $y_base $inputs $enable_name$index ${enable_name}B$index
    }
    note "NAND3 with 3 um series pull-downs, inverters sized for eight switches" -200 [expr {$y_base + 340}]
}

# String, coarse switches onto the buses, fine switches onto A
set string_y 1700
note "graded string from B (CX) to tap 63, w = [expr {$res_width * 1e6}] um for matching" -200 [expr {$string_y - 120}]
set node B
set head_rhigh_length [rhigh_length [resistor_ohms $head_length]]
for {set piece 0} {$piece < $head_pieces} {incr piece} {
    set next [expr {$piece == $head_pieces - 1 ? "TAP0" : "HEAD$piece"}]
    set x [expr {-200 + 80 * $piece}]
    if {$piece < $head_pieces - $head_rhigh_pieces} {
        resistor RH$piece $x [expr {$string_y - 200}] $node $next $head_length
    } else {
        resistor RH$piece $x [expr {$string_y - 200}] $node $next $head_rhigh_length rhigh
    }
    set node $next
}
note "RH[expr {$head_pieces - $head_rhigh_pieces}] to RH[expr {$head_pieces - 1}] are rhigh for the period's temperature drift" -200 [expr {$string_y - 320}]
for {set tap 1} {$tap < 64} {incr tap} {
    resistor RS$tap [expr {-200 + 100 * $tap}] $string_y TAP[expr {$tap - 1}] TAP$tap [lindex $lengths $tap]
}
note "tap switches [dict get $tap_nmos w] / [dict get $tap_pmos w]: tap 8g + j joins its group bus on fine line j, or 7 - j in odd groups" -200 [expr {$string_y + 80}]
for {set tap 0} {$tap < 64} {incr tap} {
    set group [expr {$tap / 8}]
    set line [expr {$group % 2 ? 7 - $tap % 8 : $tap % 8}]
    set x [expr {-200 + 100 * $tap}]
    mos nmos MTN$tap $x [expr {$string_y + 160}] TAP$tap FEN$line GBUS$group VSS $tap_nmos
    mos pmos MTP$tap $x [expr {$string_y + 260}] TAP$tap FENB$line GBUS$group VDD $tap_pmos
}
note "group switches [dict get $group_nmos w] / [dict get $group_pmos w], A on the inner diffusion" -200 [expr {$string_y + 360}]
for {set group 0} {$group < 8} {incr group} {
    set x [expr {-200 + 200 * $group}]
    mos nmos MGN$group $x [expr {$string_y + 440}] A CEN$group GBUS$group VSS $group_nmos
    mos pmos MGP$group $x [expr {$string_y + 540}] A CENB$group GBUS$group VDD $group_pmos
}
note "Every well sits on VDD: along the string a tap can be 0.7 V from A,
so a well on A or on a tap would forward-bias a junction." -200 [expr {$string_y + 620}]

# Wire loads
note "wire loads: fine enables run the length of the string, group buses span eight taps" -200 [expr {$string_y + 700}]
for {set bus 0} {$bus < 8} {incr bus} {
    wire_load Cwb$bus [expr {-200 + 100 * $bus}] [expr {$string_y + 780}] GBUS$bus 8f
    wire_load Cwf$bus [expr {-200 + 100 * $bus}] [expr {$string_y + 880}] FEN$bus 20f
    wire_load Cwfb$bus [expr {-200 + 100 * $bus}] [expr {$string_y + 980}] FENB$bus 20f
}
wire_load Cwa 700 [expr {$string_y + 780}] A 10f
wire_load Cwx 800 [expr {$string_y + 780}] B 5f
for {set group 0} {$group < 8} {incr group} {
    wire_load Cwg$group [expr {900 + 100 * $group}] [expr {$string_y + 780}] CEN$group 5f
}

set schematic [file join [file dirname [info script]] r3trim.sch]
set channel [open $schematic w]
puts $channel [join $out_lines \n]
close $channel
