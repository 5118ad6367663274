# ATIL core layout

# device sizes from cells/*.spice: w and l in um, ng and m as in the netlist, fingers as
# drawn (the total width w times m is shared among them), segments of a series resistor
# Mirror devices keep the finger width of their reference, since a wider finger moved the
# stage tail current by 16%.
array set size {
    stage_pair       {w 40   l 0.3   ng 1 m 1 fingers 8}
    stage_tail       {w 4    l 2     ng 1 m 4 fingers 4}
    stage_switch_n   {w 2    l 0.13  ng 1 m 1 fingers 1}
    stage_switch_p   {w 2    l 0.13  ng 1 m 1 fingers 1}
    stage_load       {w 1    l 27.75 segments 2}
    stage_settle     {w 0.5  l 237   segments 6}
    stage_bias       {w 0.5  l 1000  segments 25}
    stage_couple     {w 44.7 l 44.7}
    loss_pair        {w 4    l 0.5   ng 1 m 1 fingers 1}
    loss_tail        {w 4    l 2     ng 1 m 2 fingers 2}
    loss_degen       {w 1    l 38.5  segments 2}
    loss_load        {w 1    l 38.5  segments 2}
    tap_couple       {w 25.8 l 25.8}
    tap_bias         {w 0.5  l 250   segments 10}
    rect_large       {w 32   l 0.2   ng 4 m 1 fingers 4}
    rect_small       {w 8    l 0.2   ng 1 m 1 fingers 1}
    rect_casc_large  {w 160  l 2     ng 8 m 1 fingers 8}
    rect_casc_small  {w 40   l 2     ng 2 m 1 fingers 2}
    rect_tail        {w 1    l 2     ng 1 m 3 fingers 3}
}

# drawing rules in um
set gap 0.5
set strap 0.2
set pad 0.3
set pitch 1.6
set lane_pitch 2.4
set channel_margin 0.6
set shield_pitch 9.0

set grid 0.005
proc snap {value} {
    global grid
    return [format %.3f [expr {round($value / $grid) * $grid}]]
}
proc paint_box {layer x1 y1 x2 y2} {
    box values [snap $x1]um [snap $y1]um [snap $x2]um [snap $y2]um
    paint $layer
}
proc square {layer x y half} {
    set x [snap $x]
    set y [snap $y]
    paint_box $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# via with metal landing pads on both sides
proc via {number x y} {
    global pad
    set lower metal$number
    set upper metal[expr {$number + 1}]
    # lengthen the pads along the strap and the spine to keep the minimum area
    set x [snap $x]
    set y [snap $y]
    set half [expr {$pad / 2}]
    if {$number == 2} {
        paint_box $lower [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
        square $upper $x $y $half
    } else {
        square $lower $x $y $half
        paint_box $upper [expr {$x - $half}] [expr {$y - 0.25}] [expr {$x + $half}] [expr {$y + 0.25}]
    }
    square via$number $x $y 0.1
}

# ---- device cells

# pins of a cell def in its own coordinates, and its bounding box
proc cell_pins {cell names} {
    load $cell
    select top cell
    set bbox [box values]
    set pins {}
    foreach name $names {
        if {[catch {findlabel $name}]} continue
        set b [box values]
        dict set pins $name [lrange $b 0 1]
    }
    return [list $bbox $pins]
}

set device_cache [dict create]
proc device {generator params pins} {
    global device_cache info
    set key "$generator $params"
    if {[dict exists $device_cache $key]} {return [dict get $device_cache $key]}
    load atil_scratch
    box values 0 0 0 0
    magic::gencell sg13g2::$generator scratch_device {*}$params
    set cell [instance list celldef scratch_device]
    select cell scratch_device
    delete
    set info($cell) [cell_pins $cell $pins]
    dict set device_cache $key $cell
    return $cell
}

# one finger of a MOS, gate contact at the bottom only
proc finger {generator entry} {
    global size
    array set s $size($entry)
    set width [expr {double($s(w)) * $s(m) / $s(fingers)}]
    return [device $generator [list w $width l $s(l) nf 1 m 1 guard 0 topc 0 botc 1] {D S G}]
}
proc fingers {entry} {
    global size
    return [dict get $size($entry) fingers]
}
proc segment {generator entry} {
    global size
    array set s $size($entry)
    set length [expr {double($s(l)) / $s(segments)}]
    return [device $generator [list w $s(w) l $length nx 1 guard 0 bar 0] {R1 R2}]
}
proc segments {entry} {
    global size
    return [dict get $size($entry) segments]
}
proc capacitor {entry} {
    global size
    array set s $size($entry)
    return [device cap_cmim [list w $s(w) l $s(l) wmax 100 lmax 100] {C1 C2}]
}

# substrate and well ties, drawn here
proc tie {name} {
    global info
    load atil_scratch
    cellname create $name
    load $name
    if {$name eq "atil_ntap"} {
        paint_box nwell -1.0 -1.0 1.0 1.0
        paint_box nsd -0.5 -0.5 0.5 0.5
        paint_box nsc -0.25 -0.25 0.25 0.25
    } else {
        paint_box psd -0.5 -0.5 0.5 0.5
        paint_box psc -0.25 -0.25 0.25 0.25
    }
    paint_box metal1 -0.3 -0.3 0.3 0.3
    via 1 0 0
    set info($name) [list [list -1.0 -1.0 1.0 1.0] [dict create T {0 0}]]
    return $name
}

# ---- placement in rows and columns

# each item: cell, instance name, pin-to-net map, and which pins leave downwards
set items {}
set row_width [dict create]
proc place {column row cell name nets {down {G R2}}} {
    global items row_width info gap
    if {[lsearch -exact -index 3 $items $name] >= 0} {error "instance $name placed twice"}
    set key "$column $row"
    set x [expr {[dict exists $row_width $key] ? [dict get $row_width $key] : 0}]
    set bbox [lindex $info($cell) 0]
    set left [expr {$x - [lindex $bbox 0]}]
    lappend items [list $column $row $cell $name $left $nets $down]
    dict set row_width $key [expr {$x + [lindex $bbox 2] - [lindex $bbox 0] + $gap}]
    return [llength $items]
}
proc space {column row width} {
    global row_width
    set key "$column $row"
    set x [expr {[dict exists $row_width $key] ? [dict get $row_width $key] : 0}]
    dict set row_width $key [expr {$x + $width}]
}

# series resistor from segments side by side, joined alternately at the bottom and the top
set chains {}
proc chain {column row entry generator prefix start end} {
    global chains items
    set cell [segment $generator $entry]
    set count [segments $entry]
    set first [llength $items]
    for {set i 0} {$i < $count} {incr i} {
        set top [expr {$i == 0 ? $start : ""}]
        set bottom ""
        if {$i == $count - 1} {
            if {$count % 2} {set bottom $end} else {set top $end}
        }
        place $column $row $cell $prefix$i [list R1 $top R2 $bottom]
    }
    lappend chains [list $first $count]
}

# interleaved series resistors: each entry of names is {prefix start end}
proc interleave {column row entry generator names} {
    set cell [segment $generator $entry]
    set count [segments $entry]
    for {set i 0} {$i < $count} {incr i} {
        foreach name $names {
            lassign $name prefix start end
            set top [expr {$i == 0 ? $start : "${prefix}_$i"}]
            set bottom [expr {$i == $count - 1 ? $end : "${prefix}_[expr {$i + 1}]"}]
            if {$i % 2} {lassign [list $top $bottom] bottom top}
            place $column $row $cell $prefix$i [list R1 $top R2 $bottom]
        }
    }
}

# MOS fingers in a given order; pattern letters map to {entry generator D G S}
proc fingers_row {column row pattern devices} {
    foreach letter $pattern {
        lassign [dict get $devices $letter] entry generator d g s
        set cell [finger $generator $entry]
        place $column $row $cell c${column}r${row}$letter[incr ::finger_count] [list D $d G $g S $s]
    }
}
proc repeat {letter count} {
    return [lrepeat $count $letter]
}

# ---- the core

set here [file dirname [file normalize [info script]]]
cellname create atil_scratch

tie atil_ptap
tie atil_ntap

set finger_count 0

# stage columns 1 to 5
proc stage {column index} {
    set in_p [expr {$index == 1 ? "INP" : "o[expr {$index - 1}]p"}]
    set in_n [expr {$index == 1 ? "INN" : "o[expr {$index - 1}]n"}]
    set out_p [expr {$index == 5 ? "OUTP" : "o${index}p"}]
    set out_n [expr {$index == 5 ? "OUTN" : "o${index}n"}]
    set gp g${index}p
    set gn g${index}n
    set tail s${index}_tail

    # pair, common centroid, dummies at both ends
    set devices [dict create \
        A [list stage_pair sg13_lv_nmos $out_n $gp $tail] \
        B [list stage_pair sg13_lv_nmos $out_p $gn $tail] \
        X [list stage_pair sg13_lv_nmos VSS VSS VSS] \
        T [list stage_tail sg13_lv_nmos $tail NB VSS] \
        N [list stage_switch_n sg13_lv_nmos $gp FS s${index}_fsp] \
        M [list stage_switch_n sg13_lv_nmos $gn FS s${index}_fsn]]
    set pattern {}
    for {set i 0} {$i < [fingers stage_pair]} {incr i} {
        lappend pattern {*}[expr {$i % 2 ? {B A} : {A B}}]
    }
    place $column 3 atil_ptap s${index}_tie0 {T VSS}
    fingers_row $column 3 [list X {*}$pattern X] $devices
    place $column 3 atil_ptap s${index}_tie1 {T VSS}
    fingers_row $column 3 {N M} $devices
    place $column 3 atil_ptap s${index}_tie2 {T VSS}

    # tail, loads interleaved, then the PMOS switches around their well tie
    place $column 4 atil_ptap s${index}_tie3 {T VSS}
    fingers_row $column 4 [repeat T [fingers stage_tail]] $devices
    place $column 4 atil_ptap s${index}_tie4 {T VSS}
    interleave $column 4 stage_load rppd [list [list s${index}_loadn VDD $out_n] [list s${index}_loadp VDD $out_p]]
    space $column 4 1.0
    set p [finger sg13_lv_pmos stage_switch_p]
    place $column 4 $p s${index}_pp [list D $gp G FSB S s${index}_fsp]
    place $column 4 atil_ntap s${index}_well {T VDD}
    place $column 4 $p s${index}_pn [list D $gn G FSB S s${index}_fsn]

    # couplings, bias and settle resistors under their capacitor
    foreach {row side in gate settle} [list 5 n $in_n $gn s${index}_fsn 6 p $in_p $gp s${index}_fsp] {
        chain $column $row stage_bias rhigh s${index}_bias$side $gate VCM
        space $column $row 1.0
        chain $column $row stage_settle rppd s${index}_settle$side $settle VCM
        couple $column $row stage_couple $gate $in
    }
}

set caps {}
proc couple {column row entry top bottom} {
    global caps
    lappend caps [list $column $row [capacitor $entry] $top $bottom]
}

proc rectifier {column index in_p in_n} {
    set r r${index}_
    set devices [dict create \
        a [list rect_large sg13_lv_nmos ${r}da $in_p ${r}taila] \
        b [list rect_small sg13_lv_nmos ${r}ea $in_n ${r}taila] \
        c [list rect_large sg13_lv_nmos ${r}db $in_n ${r}tailb] \
        d [list rect_small sg13_lv_nmos ${r}eb $in_p ${r}tailb] \
        x [list rect_small sg13_lv_nmos VSS VSS VSS] \
        k [list rect_casc_large sg13_lv_nmos VDD VCAS ${r}da] \
        K [list rect_casc_large sg13_lv_nmos VDD VCAS ${r}db] \
        l [list rect_casc_small sg13_lv_nmos ISUM VCAS ${r}ea] \
        L [list rect_casc_small sg13_lv_nmos ISUM VCAS ${r}eb] \
        u [list rect_tail sg13_lv_nmos ${r}taila NR VSS] \
        U [list rect_tail sg13_lv_nmos ${r}tailb NR VSS]]

    # unbalanced pairs, the small device in the middle of its large one, then the tails
    set large [fingers rect_large]
    set a [repeat a [expr {$large / 2}]]
    set c [repeat c [expr {$large / 2}]]
    place $column 2 atil_ptap ${r}tie0 {T VSS}
    fingers_row $column 2 [list x {*}$a {*}[repeat b [fingers rect_small]] {*}$a x] $devices
    place $column 2 atil_ptap ${r}tie1 {T VSS}
    fingers_row $column 2 [list x {*}$c {*}[repeat d [fingers rect_small]] {*}$c x] $devices
    place $column 2 atil_ptap ${r}tie2 {T VSS}
    fingers_row $column 2 [list {*}[repeat u [fingers rect_tail]] {*}[repeat U [fingers rect_tail]]] $devices

    # cascodes, one row for each pair
    foreach {row big small} {1 k l 0 K L} {
        place $column $row atil_ptap ${r}tie$big {T VSS}
        fingers_row $column $row [list {*}[repeat $big [fingers rect_casc_large]] {*}[repeat $small [fingers rect_casc_small]]] $devices
        place $column $row atil_ptap ${r}tie$small {T VSS}
    }
}

proc loss {column} {
    set devices [dict create \
        A [list loss_pair sg13_lv_nmos ln g1p l_sp] \
        B [list loss_pair sg13_lv_nmos lp g1n l_sn] \
        X [list loss_pair sg13_lv_nmos VSS VSS VSS] \
        T [list loss_tail sg13_lv_nmos l_sp NB VSS] \
        U [list loss_tail sg13_lv_nmos l_sn NB VSS]]

    # pair between dummies, then the split tail
    place $column 3 atil_ptap l_tie0 {T VSS}
    fingers_row $column 3 {X A B X} $devices
    place $column 3 atil_ptap l_tie1 {T VSS}
    fingers_row $column 3 [list {*}[repeat T [fingers loss_tail]] {*}[repeat U [fingers loss_tail]]] $devices
    place $column 3 atil_ptap l_tie2 {T VSS}

    # loads interleaved, then the degeneration
    interleave $column 4 loss_load rppd {{l_rlp VDD ln} {l_rln VDD lp}}
    interleave $column 4 loss_degen rppd {{l_rd l_sp l_sn}}
}

proc tap_couple {column side in out} {
    foreach {row s i o} [list 5 n [lindex $in 1] [lindex $out 1] 6 p [lindex $in 0] [lindex $out 0]] {
        chain $column $row tap_bias rhigh c${side}$s $o VCM
        couple $column $row tap_couple $o $i
    }
}

# column 0: loss stage and the couplings into rect0; 1 to 5: stages, each with the
# rectifier on its gate nodes (rect0 on the couplings beside it); 6: rect5 and its couplings
loss 0
tap_couple 0 0 {lp ln} {r0p r0n}
rectifier 1 0 r0p r0n
for {set i 1} {$i <= 5} {incr i} {
    stage $i $i
    if {$i > 1} {rectifier $i [expr {$i - 1}] g${i}p g${i}n}
}
rectifier 6 5 r5p r5n
tap_couple 6 5 {OUTP OUTN} {r5p r5n}

source $here/route.tcl

# write the layout as drawn; the build adds the resistor layers that Magic leaves out
load atil_core
select top cell
gds write atil_core_magic.gds

# stop on any area that Magic could not write, such as a via with no room for its cut
if {[feedback count] > 0} {
    feedback find 1
    puts "atil_core failed: [feedback count] write errors, the first: [feedback why] at [box values]"
    quit -noprompt
}

# Magic's own rules, on request (ATIL_DRC=1), while drawing
if {[info exists env(ATIL_DRC)]} {
    drc check
    drc catchup
    puts "magic drc: [drc list count total] errors"
    set seen [dict create]
    foreach {why boxes} [drc listall why] {dict incr seen $why [llength $boxes]; puts "  at [lindex $boxes 0]"}
    dict for {why count} $seen {puts "  $count: $why"}
}
select top cell
lassign [box values] x1 y1 x2 y2
puts "atil_core: [format %.1f [expr {$x2 - $x1}]] um by [format %.1f [expr {$y2 - $y1}]] um"
quit -noprompt
