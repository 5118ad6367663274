# ATIL core wiring in channels

set ports {INP INN OUTP OUTN ISUM VCAS VCM FS FSB NB NR VDD VSS}
set globals {VSS VDD VCM FS FSB NB NR VCAS ISUM}
set column_gap 3.0
set cap_stack 2.0
set cap_channel 6.0

# ---- columns and rows
set columns [lsort -integer -unique [lmap item $items {lindex $item 0}]]
set rows [lsort -integer -unique [lmap item $items {lindex $item 1}]]
set row_count [expr {[lindex $rows end] + 1}]

foreach cap $caps {
    lassign $cap column row cell
    set bbox [lindex $info($cell) 0]
    set key "$column $row"
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    if {![dict exists $row_width $key] || [dict get $row_width $key] < $width} {
        dict set row_width $key $width
    }
}

# Every pin leaves its row on a Metal2 strap to a Metal3 track in the channel above
# (drains, sources, resistor tops) or below (gates, resistor bottoms). Each channel
# keeps its lower tracks for the row below and its upper tracks for the row above,
# so straps from both sides never meet. Nets that use more than one channel join on
# Metal4 spines. Metal5 and TopMetal1 belong to the capacitors.

# spine nets: any net in two channels or on a capacitor, and every port
set where [dict create]
proc note {net place} {
    global where
    if {![dict exists $where $net] || [lsearch [dict get $where $net] $place] < 0} {
        dict lappend where $net $place
    }
}
foreach item $items {
    lassign $item column row cell name left nets down
    dict for {pin net} $nets {
        if {$net eq ""} continue
        if {[lsearch $down $pin] >= 0} {note $net "$row hi"} else {note $net "[expr {$row + 1}] lo"}
    }
}
set home [dict create]
foreach cap $caps {
    lassign $cap column row cell top bottom
    foreach net [list $top $bottom] {
        note $net "cap $column $row"
        if {![dict exists $home $net]} {dict set home $net $column}
    }
}
foreach item $items {
    lassign $item column row cell name left nets
    dict for {pin net} $nets {
        if {$net ne "" && ![dict exists $home $net]} {dict set home $net $column}
    }
}
set spined {}
dict for {net places} $where {
    if {[llength $places] > 1 || [lsearch $ports $net] >= 0} {lappend spined $net}
}

# lanes: local spines at the right of their home column, over its devices and under its
# capacitors, global ones right of the core
# The lanes run from the P side's nets to the N side's, each gate node between its
# coupling's driving net and the nets common to both sides, so that no spine of one phase
# runs beside the other's. 13 fF between two gate spines cost 0.1 dB a stage.
set plates [dict create]
foreach cap $caps {
    lassign $cap column row cell top bottom
    dict set plates $bottom 1
    dict set plates $top 2
}
proc lane_rank {net} {
    global plates
    set plate [expr {[dict exists $plates $net] ? [dict get $plates $net] : 0}]
    if {[regexp {(p|P)$} $net]} {return $plate}
    if {[regexp {(n|N)$} $net]} {return [expr {6 - $plate}]}
    return 3
}
set lanes_in [dict create]
foreach net [lsort -command {apply {{a b} {expr {[lane_rank $a] - [lane_rank $b]}}}} $spined] {
    if {[lsearch $globals $net] >= 0} continue
    dict lappend lanes_in [dict get $home $net] $net
}
set column_x [dict create]
set spine_x [dict create]
set x 0
foreach column $columns {
    dict set column_x $column $x
    set content 0
    foreach row $rows {
        set key "$column $row"
        if {[dict exists $row_width $key]} {set content [expr {max($content, [dict get $row_width $key])}]}
    }
    set nets [expr {[dict exists $lanes_in $column] ? [dict get $lanes_in $column] : {}}]
    set lane [expr {$x + max(1.0, $content - [llength $nets] * $lane_pitch)}]
    foreach net $nets {
        dict set spine_x $net [snap $lane]
        set lane [expr {$lane + $lane_pitch}]
    }
    set x [expr {max($x + $content, $lane) + $column_gap}]
}
set lane $x
foreach net $globals {
    dict set spine_x $net [snap $lane]
    set lane [expr {$lane + $lane_pitch}]
}

# ---- pins in absolute x, row-relative y
set pins {}
set placed [dict create]
foreach item $items {
    lassign $item column row cell name left nets down
    lassign $info($cell) bbox cellpins
    set ox [snap [expr {[dict get $column_x $column] + $left}]]
    dict set placed $name [list $ox [expr {-[lindex $bbox 1]}] $row $cell]
    dict for {pin net} $nets {
        if {$net eq "" || ![dict exists $cellpins $pin]} continue
        lassign [dict get $cellpins $pin] px py
        set side [expr {[lsearch $down $pin] >= 0 ? "hi" : "lo"}]
        set channel [expr {$side eq "hi" ? $row : $row + 1}]
        lappend pins [list $net [expr {$ox + $px}] $row [expr {$py - [lindex $bbox 1]}] $channel $side]
    }
}

# ---- tracks: left-edge packing in each half channel
set spans [dict create]
foreach pin $pins {
    lassign $pin net px row py channel side
    set key "$channel $side $net"
    if {[dict exists $spans $key]} {
        lassign [dict get $spans $key] a b
        dict set spans $key [list [expr {min($a, $px)}] [expr {max($b, $px)}]]
    } else {
        dict set spans $key [list $px $px]
    }
}
dict for {key span} $spans {
    set net [lindex $key 2]
    if {[dict exists $spine_x $net]} {
        set sx [dict get $spine_x $net]
        dict set spans $key [list [expr {min([lindex $span 0], $sx)}] [expr {max([lindex $span 1], $sx)}]]
    }
}
set track_index [dict create]
set track_count [dict create]
foreach channel [lsort -integer -unique [lmap key [dict keys $spans] {lindex $key 0}]] {
    foreach side {lo hi} {
        set list {}
        dict for {key span} $spans {
            if {[lindex $key 0] == $channel && [lindex $key 1] eq $side} {lappend list [list [lindex $key 2] {*}$span]}
        }
        set ends {}
        foreach entry [lsort -real -index 1 $list] {
            lassign $entry net a b
            set chosen -1
            for {set t 0} {$t < [llength $ends]} {incr t} {
                if {[lindex $ends $t] + 0.8 < $a} {set chosen $t; break}
            }
            if {$chosen < 0} {set chosen [llength $ends]; lappend ends $b} else {lset ends $chosen $b}
            dict set track_index "$channel $side $net" $chosen
        }
        dict set track_count "$channel $side" [llength $ends]
    }
}

# ---- row heights and channel heights give every y
proc count_of {channel side} {
    global track_count
    set key "$channel $side"
    return [expr {[dict exists $track_count $key] ? [dict get $track_count $key] : 0}]
}
set row_height [dict create]
foreach row $rows {dict set row_height $row 0}
foreach item $items {
    lassign $item column row cell
    set bbox [lindex $info($cell) 0]
    dict set row_height $row [expr {max([dict get $row_height $row], [lindex $bbox 3] - [lindex $bbox 1])}]
}
set cap_rows {}
foreach cap $caps {
    lassign $cap column row cell
    set bbox [lindex $info($cell) 0]
    dict set row_height $row [expr {max([dict get $row_height $row], [lindex $bbox 3] - [lindex $bbox 1])}]
    lappend cap_rows $row
}
set y 0
for {set channel 0} {$channel <= $row_count} {incr channel} {
    set lo [count_of $channel lo]
    set hi [count_of $channel hi]
    dict set channel_lo $channel [expr {$y + $channel_margin}]
    set height [expr {2 * $channel_margin + ($lo + $hi) * $pitch + $pitch}]
    if {[lsearch $cap_rows [expr {$channel - 1}]] >= 0} {set height [expr {max($height, $cap_channel + ($lo + $hi) * $pitch)}]}
    dict set channel_hi $channel [expr {$y + $height - $channel_margin - $hi * $pitch + $pitch / 2}]
    set y [expr {$y + $height}]
    if {$channel < $row_count} {
        dict set row_y $channel $y
        set y [expr {$y + [dict get $row_height $channel]}]
    }
}
proc track_y {channel side net} {
    global track_index channel_lo channel_hi pitch
    set t [dict get $track_index "$channel $side $net"]
    if {$side eq "lo"} {
        return [expr {[dict get $channel_lo $channel] + $pitch / 2 + $t * $pitch}]
    }
    return [expr {[dict get $channel_hi $channel] + $t * $pitch}]
}

# ---- draw
cellname create atil_core
load atil_core

# devices
foreach name [dict keys $placed] {
    lassign [dict get $placed $name] ox oy row cell
    set py [expr {[dict get $row_y $row] + $oy}]
    box values 0 0 0 0
    set py [snap $py]
    getcell $cell child 0 0 parent $ox $py
    dict set placed $name [list $ox $oy $row $cell $py]
}

# series joints of chained resistors, alternately at the bottom and the top
foreach chain $chains {
    lassign $chain first count
    for {set i 0} {$i < $count - 1} {incr i} {
        set a [lindex $items [expr {$first + $i}]]
        set b [lindex $items [expr {$first + $i + 1}]]
        set pin [expr {$i % 2 ? "R1" : "R2"}]
        lassign [dict get $placed [lindex $a 3]] ax ay arow acell apy
        lassign [dict get $placed [lindex $b 3]] bx by brow bcell bpy
        lassign [dict get [lindex $info($acell) 1] $pin] px py
        foreach layer {metal1 metal2} {
            paint_box $layer [expr {$ax + $px - 0.18}] [expr {$apy + $py - 0.1}] [expr {$bx + $px + 0.18}] [expr {$apy + $py + 0.1}]
        }
    }
}

# straps to tracks
foreach pin $pins {
    lassign $pin net px row py channel side
    set y0 [expr {[dict get $row_y $row] + $py}]
    set ty [track_y $channel $side $net]
    paint_box metal2 [expr {$px - $strap / 2}] [expr {min($y0, $ty)}] [expr {$px + $strap / 2}] [expr {max($y0, $ty)}]
    via 2 $px $ty
}

# tracks
set spine_span [dict create]
proc reach {net y} {
    global spine_span
    if {[dict exists $spine_span $net]} {
        lassign [dict get $spine_span $net] a b
        dict set spine_span $net [list [expr {min($a, $y)}] [expr {max($b, $y)}]]
    } else {
        dict set spine_span $net [list $y $y]
    }
}
dict for {key span} $spans {
    lassign $key channel side net
    lassign $span a b
    set ty [track_y $channel $side $net]
    paint_box metal3 [expr {$a - 0.25}] [expr {$ty - $pad / 2}] [expr {$b + 0.25}] [expr {$ty + $pad / 2}]
    if {[dict exists $spine_x $net]} {
        via 3 [dict get $spine_x $net] $ty
        reach $net $ty
    }
}

# capacitors over their resistors, plates taken to the spines beside them
foreach cap $caps {
    lassign $cap column row cell top bottom
    lassign [lindex $info($cell) 0] x1 y1 x2 y2
    set ox [dict get $column_x $column]
    set oy [dict get $row_y $row]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap [expr {$ox - $x1}]] [snap [expr {$oy - $y1}]]
    set right [expr {$ox + $x2 - $x1}]
    set upper [expr {$oy + $y2 - $y1}]

    # top plate up through TopVia1 above the bottom plate
    set tx [dict get $spine_x $top]
    set ty [expr {$upper + $cap_stack}]
    paint_box metal6 [expr {min($tx - 1.0, $right - 4.0)}] [expr {$upper - 4.0}] [expr {$tx + 1.0}] [expr {$ty + 1.0}]
    square metal5 $tx $ty 0.5
    square via5 $tx $ty 0.31
    via 4 $tx $ty
    reach $top $ty

    # Metal3 stripes under the capacitor, tied to the bottom plate's driving net, keep the
    # gate spines that run under it off the resistors and the substrate. Tied to the gate,
    # they would load it with their own capacitance to both.
    set bx [dict get $spine_x $bottom]
    set bar [expr {$upper - 1.5}]
    for {set sx [expr {$ox + 1.0}]} {$sx < $right - 2.0} {set sx [expr {$sx + $shield_pitch}]} {
        paint_box metal3 $sx [expr {$oy + 1.0}] [expr {min($sx + $shield_pitch - 1.0, $right - 1.0)}] [expr {$bar + 0.5}]
    }
    paint_box metal3 [expr {$ox + 1.0}] [expr {$bar - 0.5}] [expr {max($right - 1.0, $bx + 0.5)}] [expr {$bar + 0.5}]
    via 3 $bx $bar
    reach $bottom $bar

    # bottom plate to its spine, out on Metal5 beside the plate or below it, since Via4
    # must not touch the plate under the MIM itself (MIM.i)
    if {$bx > $right + 0.5} {
        set by [expr {($oy + $upper) / 2}]
        paint_box metal5 [expr {$right - 1.0}] [expr {$by - 0.5}] [expr {$bx + $pad / 2}] [expr {$by + 0.5}]
    } else {
        set by [expr {$oy - 1.0}]
        paint_box metal5 [expr {$bx - 0.5}] [expr {$oy - 1.5}] [expr {$bx + 0.5}] [expr {$oy + 1.0}]
    }
    via 4 $bx $by
    reach $bottom $by
}

# spines
dict for {net span} $spine_span {
    lassign $span a b
    set sx [dict get $spine_x $net]
    paint_box metal4 [expr {$sx - $pad / 2}] [expr {$a - 0.25}] [expr {$sx + $pad / 2}] [expr {$b + 0.25}]
}

# one well around each pair of PMOS switches and their tie
foreach column $columns {
    set names [lsearch -all -inline -glob [dict keys $placed] "s${column}_p?"]
    if {[llength $names] == 0} continue
    set xs {}
    foreach name [list {*}$names s${column}_well] {
        lassign [dict get $placed $name] ox oy row cell py
        lassign [lindex $info($cell) 0] x1 y1 x2 y2
        lappend xs [expr {$ox + $x1}] [expr {$ox + $x2}]
        set bottom [expr {$py + $y1}]
        set top [expr {$py + $y2}]
    }
    lassign [dict get $placed s${column}_pp] ox oy row cell py
    lassign [lindex $info($cell) 0] x1 y1 x2 y2
    paint_box nwell [tcl::mathfunc::min {*}$xs] [expr {$py + $y1}] [tcl::mathfunc::max {*}$xs] [expr {$py + $y2}]
}

# port labels on the spines
foreach net $ports {
    lassign [dict get $spine_span $net] a b
    set sx [dict get $spine_x $net]
    box values [snap [expr {$sx - 0.1}]]um [snap [expr {$b - 0.1}]]um [snap [expr {$sx + 0.1}]]um [snap [expr {$b + 0.1}]]um
    label $net c metal4
    port make
}
