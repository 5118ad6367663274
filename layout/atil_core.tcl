# ATIL core layout

# device sizes from cells/*.spice: w and l in um, ng and m as in the netlist, fingers as
# drawn (the total width w times m is shared among them), segments of a series resistor
# Mirror devices keep the finger width of their reference, since a wider finger moved the
# stage tail current by 16%, and a device with ng > 1 keeps the netlist's finger width,
# which the model simulates. Magic extracts every finger as a transistor of its own, so the
# stage pairs and cascodes use the two fingers a side that a common centroid needs.
array set size {
    stage_pair       {w 40   l 0.3   ng 1 m 1 fingers 2}
    stage_casc       {w 40   l 0.2   ng 1 m 1 fingers 2}
    stage_tail       {w 4    l 2     ng 1 m 4 fingers 4}
    stage_switch_n   {w 2    l 0.13  ng 1 m 1 fingers 1}
    stage_switch_p   {w 2    l 0.13  ng 1 m 1 fingers 1}
    stage_load       {w 1    l 22.13 segments 2}
    stage_load_rsil  {w 0.5  l 83    segments 7}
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
set margin 1.0
set lane_pitch 2.0
set column_gap 1.0
set content_left 5.0

# Rows from the bottom: 0 rectifier pairs and tails, 1 rectifier cascodes, 2 stage pairs,
# switches and tails (loss stage in column 0), 3 stage cascodes, 4 loads and PMOS switches,
# 5 N couplings, 6 P couplings. Channel N runs under row N. Pins leave a row upwards
# (drains, sources, resistor tops) or downwards (gates, resistor bottoms); the cascodes have
# their gate contact on top, so that their drains and sources leave downwards.
# Each channel lists its tracks by role, from the bottom.
set tracks {
    0 {rin_n 0 NR 1 VSS 2 rin_p 3}
    1 {VSS 0 taila 1 tailb 2 da 3 ea 4 eb 5 db 6 VDD 7 ISUM 8}
    2 {VCAS 0 gn 1 VSS 2 FS 3 NB 4 gp 5}
    3 {gp 0 fsp 1 tail 2 fsn 3 gn 4 VSS 5 dn 6 dp 7 outn 8 outp 9 ln 0 lp 1 lsp 2 lsn 3}
    4 {VCP 0 jn 1 jp 2 FSB 3 jd 4 VDD 1}
    5 {VDD 0 outn 1 fsn 2 outp 3 gp 4 fsp 5 gn 6 lsn 1 lsp 2 ln 3 lp 4 jp 2 jn 5}
    6 {fsn 0 VCM 1 fsp 2 rn 0 rp 2}
    7 {gp 0}
}

# trunks along the whole core: channel and track
set trunks {
    NR   {0 1}
    VSS  {1 0}
    VDD  {1 7}
    ISUM {1 8}
    VCAS {2 0}
    NB   {2 4}
    FS   {2 3}
    VCP  {4 0}
    FSB  {4 3}
    VCM  {6 1}
}

# vertical Metal4 lanes of each kind of column, left of its devices and right of them
# The P and N gate lanes stand at the two ends, apart from each other.
set lane_plan {
    loss  {left {} right {rp lp lsp VSS VDD lsn ln rn}}
    stage {left {inp inn} right {gp fsp outp VSS VDD outn fsn gn}}
    tap   {left {inp inn} right {rp rn VSS}}
}
set content_width {loss 28 stage 72 tap 72}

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
    # lengthen the pads along the strap and the lane to keep the minimum area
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
proc device {generator params pins exits} {
    global device_cache info exit
    set key "$generator $params"
    if {[dict exists $device_cache $key]} {return [dict get $device_cache $key]}
    load atil_scratch
    box values 0 0 0 0
    magic::gencell sg13g2::$generator scratch_device {*}$params
    set cell [instance list celldef scratch_device]
    select cell scratch_device
    delete
    set info($cell) [cell_pins $cell $pins]
    set exit($cell) $exits
    dict set device_cache $key $cell
    if {[info exists ::drawing]} {load $::drawing}
    return $cell
}

# one finger of a MOS, gate contact at the bottom, or on top for a cascode row
proc finger {generator entry {gate bottom}} {
    global size
    array set s $size($entry)
    set width [expr {double($s(w)) * $s(m) / $s(fingers)}]
    if {$gate eq "bottom"} {
        return [device $generator [list w $width l $s(l) nf 1 m 1 guard 0 topc 0 botc 1] {D S G} {D up S up G down}]
    }
    return [device $generator [list w $width l $s(l) nf 1 m 1 guard 0 topc 1 botc 0] {D S G} {D down S down G up}]
}
proc fingers {entry} {
    global size
    return [dict get $size($entry) fingers]
}
proc segment {generator entry} {
    global size
    array set s $size($entry)
    set length [expr {double($s(l)) / $s(segments)}]
    return [device $generator [list w $s(w) l $length nx 1 guard 0 bar 0] {R1 R2} {R1 up R2 down}]
}
proc segments {entry} {
    global size
    return [dict get $size($entry) segments]
}
proc capacitor {entry} {
    global size
    array set s $size($entry)
    return [device cap_cmim [list w $s(w) l $s(l) wmax 100 lmax 100] {C1 C2} {}]
}

# substrate and well ties, drawn here; a tall one stands beside tall fingers, with its
# pin at the top or the bottom end
proc tie {name {tall 2.0} {side up}} {
    global info exit
    load atil_scratch
    cellname create $name
    load $name
    set half [expr {$tall / 2}]
    if {$name eq "atil_ntap"} {
        paint_box nwell -1.0 -1.0 1.0 1.0
        paint_box nsd -0.5 -0.5 0.5 0.5
        paint_box nsc -0.25 -0.25 0.25 0.25
    } else {
        paint_box psd -0.5 [expr {0.5 - $half}] 0.5 [expr {$half - 0.5}]
        paint_box psc -0.25 [expr {0.75 - $half}] 0.25 [expr {$half - 0.75}]
    }
    paint_box metal1 -0.3 [expr {0.7 - $half}] 0.3 [expr {$half - 0.7}]
    set y [expr {$side eq "up" ? $half - 1.0 : 1.0 - $half}]
    via 1 0 $y
    set info($name) [list [list -1.0 -$half 1.0 $half] [dict create T [list 0 $y]]]
    set exit($name) [list T $side]
    return $name
}

proc height {cell} {
    global info
    lassign [lindex $info($cell) 0] x1 y1 x2 y2
    return [expr {$y2 - $y1}]
}

# ---- floorplan

set here [file dirname [file normalize [info script]]]
cellname create atil_scratch
tie atil_ptap
tie atil_ntap

# size each row by its tallest cell and each channel by its tracks
set row_cells [list \
    0 [list [finger sg13_lv_nmos rect_large] [finger sg13_lv_nmos rect_tail] atil_ptap] \
    1 [list [finger sg13_lv_nmos rect_casc_large top]] \
    2 [list [finger sg13_lv_nmos stage_pair] [finger sg13_lv_nmos stage_tail] [finger sg13_lv_nmos loss_tail]] \
    3 [list [finger sg13_lv_nmos stage_casc top]] \
    4 [list [segment rppd stage_load] [segment rsil stage_load_rsil] [segment rppd loss_load] [finger sg13_lv_pmos stage_switch_p]] \
    5 [list [capacitor stage_couple] [segment rhigh stage_bias] [segment rppd stage_settle]] \
    6 [list [capacitor stage_couple] [segment rhigh stage_bias] [segment rppd stage_settle]]]

# Every N+ area must lie within 20 um of a substrate tie (LU.b), so fingers of 20 um and
# more have ties of their own height beside them.
tie atil_ptap_pair [height [finger sg13_lv_nmos stage_pair]] up
tie atil_ptap_casc [height [finger sg13_lv_nmos stage_casc top]] down
tie atil_ptap_rect [height [finger sg13_lv_nmos rect_casc_large top]] up

set channel_base [dict create]
set row_y [dict create]
set y 0
foreach {row cells} [concat $row_cells [list 7 {}]] {
    set count [expr {[tcl::mathfunc::max {*}[lmap {role index} [dict get $tracks $row] {set index}]] + 1}]
    dict set channel_base $row $y
    set y [expr {$y + 2 * $margin + ($count - 1) * $pitch}]
    if {$row == 6} {set y [expr {max($y, [dict get $channel_base 6] + 6.0)}]}
    if {$row == 7} break
    dict set row_y $row $y
    set y [expr {$y + [tcl::mathfunc::max {*}[lmap cell $cells {height $cell}]]}]
}

proc track_y {channel index} {
    global channel_base margin pitch
    return [expr {[dict get $channel_base $channel] + $margin + $index * $pitch}]
}

# ---- wiring record

# x of every pin and lane on a track, keyed by channel, track and net
set track_x [dict create]
# lanes, keyed by column and net: x, and the y of every track or plate they meet
set lane_x [dict create]
set lane_y [dict create]
set taps [dict create]
set straps {}
set vias [dict create]
set roles [dict create]
set cursor [dict create]

# look up the net of a role in a column, and the track of a net in a channel
proc net_of {column role} {
    global roles
    set own [dict get $roles $column]
    return [expr {[dict exists $own $role] ? [dict get $own $role] : $role}]
}
proc track_index {column channel net} {
    global tracks
    foreach {role index} [dict get $tracks $channel] {
        if {[net_of $column $role] eq $net} {return $index}
    }
    error "no track for $net in channel $channel of column $column"
}

# tap a lane onto a track of its own net
proc tap {column channel index net} {
    global lane_x lane_y track_x taps
    set key "$column $net"
    if {![dict exists $lane_x $key]} {error "no lane for $net in column $column"}
    set x [dict get $lane_x $key]
    dict lappend track_x "$channel $index $net" $x
    dict lappend lane_y $key [track_y $channel $index]
    dict set taps "$x [track_y $channel $index]" 1
}

# strap a pin on Metal2 to its track
proc connect {column row cell ox oy pin net} {
    global info exit strap straps track_x lane_x vias
    lassign [dict get [lindex $info($cell) 1] $pin] px py
    set x [snap [expr {$ox + $px}]]
    set y [expr {$oy + $py}]
    set channel [expr {[dict get $exit($cell) $pin] eq "up" ? $row + 1 : $row}]
    set index [track_index $column $channel $net]
    set ty [track_y $channel $index]
    paint_box metal2 [expr {$x - $strap / 2}] [expr {min($y, $ty)}] [expr {$x + $strap / 2}] [expr {max($y, $ty)}]

    # share the via of a strap from the other side that lands too close for two cuts (V2.b)
    set key "$channel $index"
    set near ""
    if {[dict exists $vias $key]} {
        foreach other [dict get $vias $key] {
            if {abs($other - $x) < 0.52} {set near $other}
        }
    }
    if {$near eq ""} {
        via 2 $x $ty
        dict lappend vias $key $x
    } else {
        paint_box metal2 [expr {min($x, $near) - 0.15}] [expr {$ty - 0.25}] [expr {max($x, $near) + 0.15}] [expr {$ty + 0.25}]
    }
    lappend straps [list $x [expr {min($y, $ty)}] [expr {max($y, $ty)}] $net]
    dict lappend track_x "$channel $index $net" $x
    if {[dict exists $lane_x "$column $net"]} {tap $column $channel $index $net}
}

# place a cell at the row's next place and strap its pins
proc put {column row cell nets} {
    global info cursor row_y gap
    set x [dict get $cursor "$column $row"]
    lassign [lindex $info($cell) 0] x1 y1 x2 y2
    set ox [snap [expr {$x - $x1}]]
    set oy [snap [expr {[dict get $row_y $row] - $y1}]]
    box values 0 0 0 0
    getcell $cell child 0 0 parent $ox $oy
    dict set cursor "$column $row" [expr {$x + $x2 - $x1 + $gap}]
    dict for {pin net} $nets {
        if {$net ne ""} {connect $column $row $cell $ox $oy $pin $net}
    }
    return [list $ox $oy [expr {$ox + $x1}] [expr {$oy + $y1}] [expr {$ox + $x2}] [expr {$oy + $y2}]]
}
proc skip {column row width} {
    global cursor
    dict set cursor "$column $row" [expr {[dict get $cursor "$column $row"] + $width}]
}

# place MOS fingers in a given order; pattern letters map to {entry generator D G S gate}
proc fingers_row {column row pattern devices} {
    foreach letter $pattern {
        lassign [dict get $devices $letter] entry generator d g s gate
        if {$gate eq ""} {set gate bottom}
        put $column $row [finger $generator $entry $gate] [list D $d G $g S $s]
    }
}

# draw a series resistor from segments side by side, joined alternately at the two ends
proc chain {column row entry generator start end first} {
    global info
    set cell [segment $generator $entry]
    set count [segments $entry]
    set ends [expr {$first eq "top" ? {R1 R2} : {R2 R1}}]
    for {set i 0} {$i < $count} {incr i} {
        lassign $ends in out
        set nets [dict create]
        if {$i == 0} {dict set nets $in $start}
        if {$i == $count - 1} {dict set nets $out $end}
        lassign [put $column $row $cell $nets] ox oy
        if {$i > 0} {
            lassign [dict get [lindex $info($cell) 1] $in] px py
            foreach layer {metal1 metal2} {
                paint_box $layer [expr {$last + $px - 0.18}] [expr {$oy + $py - 0.1}] [expr {$ox + $px + 0.18}] [expr {$oy + $py + 0.1}]
            }
        }
        set last $ox
        set ends [list $out $in]
    }
}

# interleave series resistors, each name {prefix start end}; the joints go through tracks
proc interleave {column row entry generator names} {
    set cell [segment $generator $entry]
    set count [segments $entry]
    for {set i 0} {$i < $count} {incr i} {
        foreach name $names {
            lassign $name prefix start end
            set top [expr {$i == 0 ? $start : "${prefix}_$i"}]
            set bottom [expr {$i == $count - 1 ? $end : "${prefix}_[expr {$i + 1}]"}]
            if {$i % 2} {lassign [list $top $bottom] bottom top}
            put $column $row $cell [list R1 $top R2 $bottom]
        }
    }
}
# join two placed pins of the same height on Metal1 and Metal2
proc joint {cell_a place_a pin_a cell_b place_b pin_b} {
    global info
    lassign $place_a ax ay
    lassign $place_b bx by
    lassign [dict get [lindex $info($cell_a) 1] $pin_a] pax pay
    lassign [dict get [lindex $info($cell_b) 1] $pin_b] pbx pby
    set x1 [expr {min($ax + $pax, $bx + $pbx) - 0.18}]
    set x2 [expr {max($ax + $pax, $bx + $pbx) + 0.18}]
    set y1 [expr {min($ay + $pay, $by + $pby) - 0.1}]
    set y2 [expr {max($ay + $pay, $by + $pby) + 0.1}]
    foreach layer {metal1 metal2} {paint_box $layer $x1 $y1 $x2 $y2}
}

# join two placed pins of the same height around the heads between them, on Metal1 and
# Metal2 beyond the heads (side up or down)
# The run starts 0.36 um from the pins, clear of the heads' Metal2 pads, and below the
# row it ends 0.28 um short of the Via2 pads of the channel's top track.
proc bridge {cell_a place_a pin_a cell_b place_b pin_b side} {
    global info
    lassign $place_a ax ay
    lassign $place_b bx by
    lassign [dict get [lindex $info($cell_a) 1] $pin_a] pax pay
    lassign [dict get [lindex $info($cell_b) 1] $pin_b] pbx pby
    set x1 [expr {min($ax + $pax, $bx + $pbx)}]
    set x2 [expr {max($ax + $pax, $bx + $pbx)}]
    set y [expr {$ay + $pay}]
    set sign [expr {$side eq "up" ? 1 : -1}]
    set near [expr {$y + $sign * 0.36}]
    set far [expr {$y + $sign * 0.62}]
    foreach layer {metal1 metal2} {
        foreach x [list $x1 $x2] {
            paint_box $layer [expr {$x - 0.13}] [expr {min($y, $far)}] [expr {$x + 0.13}] [expr {max($y, $far)}]
        }
        paint_box $layer [expr {$x1 - 0.13}] [expr {min($near, $far)}] [expr {$x2 + 0.13}] [expr {max($near, $far)}]
    }
}

# draw a stage's loads, each two rppd segments from VDD to its inner node and a chain of
# rsil segments on to its output
# The rsil segments of the two sides alternate in pairs (N P P N N P P N ...), and each
# chain runs from the bottom at the left to the top at the right. An N joint is a strap
# around two P heads on top and a short strap between neighbours at the bottom, a P joint
# the other way round, so both sides have the same straps. Only the joint from the inner
# rppd segment differs, short on the N side and about 4 um longer on the P side. No joint
# goes through a track or via, because contact and wire resistance in series with the
# 1.17 kOhm rsil shows in its share of the tempco. A mirrored arrangement would need
# crossing joints.
proc loads {column s out_n out_p} {
    if {[segments stage_load] != 2} {error "stage loads are drawn as two rppd segments a side"}
    set count [segments stage_load_rsil]
    if {$count % 2 == 0} {error "stage rsil loads need an odd number of segments to end on top"}
    set rppd_n [segment rppd stage_load]
    set rppd_p [segment rppd stage_load]
    set rsil [segment rsil stage_load_rsil]
    set jn ${s}loadn_1
    set jp ${s}loadp_1

    set inner_p [put $column 4 $rppd_p [list R1 $jp]]
    set inner_n [put $column 4 $rppd_n [list R1 $jn]]

    # Keep the rsil EXTBlock 0.4 um or more from the rppd pSD. A narrower gap is closed by
    # layout/finish.py, and the rsil contacts under the rppd's EXTBlock then fail Rppd.c.
    skip $column 4 0.5
    for {set i 0} {$i < $count} {incr i} {
        set last [expr {$i == $count - 1}]
        set order [expr {$i % 2 ? {p n} : {n p}}]
        foreach side $order {
            set out [expr {$side eq "n" ? $out_n : $out_p}]
            dict set place $side $i [put $column 4 $rsil [expr {$last ? [list R1 $out] : {}}]]
        }
    }
    skip $column 4 0.5
    put $column 4 $rppd_p [list R1 $jp R2 VDD]
    put $column 4 $rppd_n [list R1 $jn R2 VDD]

    # join each inner rppd segment to its first rsil segment at the bottom
    joint $rppd_n $inner_n R2 $rsil [dict get $place n 0] R2
    bridge $rppd_p $inner_p R2 $rsil [dict get $place p 0] R2 down

    # join the rsil segments, on top after an even segment and at the bottom after an odd one
    for {set i 1} {$i < $count} {incr i} {
        set previous [expr {$i - 1}]
        set pin [expr {$previous % 2 ? "R2" : "R1"}]
        set side [expr {$previous % 2 ? "down" : "up"}]
        set n_a [dict get $place n $previous]
        set n_b [dict get $place n $i]
        set p_a [dict get $place p $previous]
        set p_b [dict get $place p $i]
        if {$previous % 2} {
            joint $rsil $n_a $pin $rsil $n_b $pin
            bridge $rsil $p_a $pin $rsil $p_b $pin $side
        } else {
            bridge $rsil $n_a $pin $rsil $n_b $pin $side
            joint $rsil $p_a $pin $rsil $p_b $pin
        }
    }
}

proc repeat {letter count} {
    return [lrepeat $count $letter]
}

# draw a MIM capacitor over the row's resistors and take its plates to their lanes
proc couple {column row entry top bottom} {
    global info lane_x lane_y cursor content_left column_x
    set cell [capacitor $entry]
    lassign [lindex $info($cell) 0] x1 y1 x2 y2
    set left [expr {[dict get $column_x $column] + $content_left}]
    set base [dict get $::row_y $row]
    box values 0 0 0 0
    getcell $cell child 0 0 parent [snap [expr {$left - $x1}]] [snap [expr {$base - $y1}]]
    set right [expr {$left + $x2 - $x1}]
    set height [expr {$y2 - $y1}]

    # take the top plate on TopMetal1 to its lane, a quarter from the top
    set tx [dict get $lane_x "$column $top"]
    set ty [expr {$base + 0.75 * $height}]
    paint_box metal6 [expr {$right - 4.0}] [expr {$ty - 1.0}] [expr {$tx + 1.0}] [expr {$ty + 1.0}]
    square metal5 $tx $ty 0.5
    square via5 $tx $ty 0.31
    via 4 $tx $ty
    dict lappend lane_y "$column $top" $ty

    # take the bottom plate on Metal5 beside the capacitor, since Via4 must not touch the
    # plate under the MIM itself (MIM.i)
    set bx [dict get $lane_x "$column $bottom"]
    set by [expr {$base + 0.25 * $height}]
    if {$bx < $left} {
        paint_box metal5 [expr {$bx - 0.25}] [expr {$by - 0.5}] [expr {$left + 1.0}] [expr {$by + 0.5}]
    } else {
        paint_box metal5 [expr {$right - 1.0}] [expr {$by - 0.5}] [expr {$bx + 0.25}] [expr {$by + 0.5}]
    }
    via 4 $bx $by
    dict lappend lane_y "$column $bottom" $by
}

# set up a column's origin, roles and lanes, and tap its lanes onto the trunks
set column_x [dict create]
set next_x 0
proc column {column kind own} {
    global column_x next_x roles lane_plan content_width content_left lane_pitch column_gap lane_x cursor trunks
    set x0 $next_x
    dict set column_x $column $x0
    dict set roles $column $own
    set plan [dict get $lane_plan $kind]
    set x [expr {$x0 + 1.0}]
    foreach role [dict get $plan left] {
        dict set lane_x "$column [net_of $column $role]" [snap $x]
        set x [expr {$x + $lane_pitch}]
    }
    set x [expr {$x0 + $content_left + [dict get $content_width $kind] + 2.0}]
    foreach role [dict get $plan right] {
        dict set lane_x "$column [net_of $column $role]" [snap $x]
        set x [expr {$x + $lane_pitch}]
    }
    set next_x [expr {$x - $lane_pitch + 1.5 + $column_gap}]
    foreach row {0 1 2 3 4 5 6} {dict set cursor "$column $row" [expr {$x0 + $content_left}]}
    foreach role [concat [dict get $plan left] [dict get $plan right]] {
        set net [net_of $column $role]
        if {[dict exists $trunks $net]} {tap $column {*}[dict get $trunks $net] $net}
    }
}

# carry a signal from one column's track to the lane of another
proc hop {channel net from to} {
    tap $to $channel [track_index $from $channel $net] $net
}

# ---- blocks

cellname create atil_core
load atil_core
set drawing atil_core

proc stage {column index} {
    set in_p [expr {$index == 1 ? "INP" : "o[expr {$index - 1}]p"}]
    set in_n [expr {$index == 1 ? "INN" : "o[expr {$index - 1}]n"}]
    set out_p [expr {$index == 5 ? "OUTP" : "o${index}p"}]
    set out_n [expr {$index == 5 ? "OUTN" : "o${index}n"}]
    set gp g${index}p
    set gn g${index}n
    set s s${index}_

    # place the pair between dummies in common centroid, then the switches and the tail
    set devices [dict create \
        A [list stage_pair sg13_lv_nmos ${s}dn $gp ${s}tail] \
        B [list stage_pair sg13_lv_nmos ${s}dp $gn ${s}tail] \
        X [list stage_pair sg13_lv_nmos VSS VSS VSS] \
        C [list stage_casc sg13_lv_nmos $out_n VCP ${s}dn top] \
        D [list stage_casc sg13_lv_nmos $out_p VCP ${s}dp top] \
        T [list stage_tail sg13_lv_nmos ${s}tail NB VSS] \
        N [list stage_switch_n sg13_lv_nmos $gp FS ${s}fsp] \
        M [list stage_switch_n sg13_lv_nmos $gn FS ${s}fsn]]
    set half [repeat A [expr {[fingers stage_pair] / 2}]]
    set pair [list {*}$half {*}[repeat B [fingers stage_pair]] {*}$half]
    put $column 2 atil_ptap_pair {T VSS}
    fingers_row $column 2 [list X {*}$pair X] $devices
    put $column 2 atil_ptap_pair {T VSS}
    set clear [dict get $::cursor "$column 2"]
    fingers_row $column 2 {N M} $devices
    put $column 2 atil_ptap {T VSS}
    fingers_row $column 2 [repeat T [fingers stage_tail]] $devices
    put $column 2 atil_ptap {T VSS}

    # place the cascodes in the same order, clear of the pair so that their straps and the
    # pair's never share a place in the channel between them
    set half [repeat C [expr {[fingers stage_casc] / 2}]]
    dict set ::cursor "$column 3" $clear
    put $column 3 atil_ptap_casc {T VSS}
    fingers_row $column 3 [list {*}$half {*}[repeat D [fingers stage_casc]] {*}$half] $devices
    put $column 3 atil_ptap_casc {T VSS}

    # draw the loads, then place the PMOS switches around their well tie
    loads $column $s $out_n $out_p
    skip $column 4 1.0
    set p [finger sg13_lv_pmos stage_switch_p]
    set well [put $column 4 $p [list D $gp G FSB S ${s}fsp]]
    put $column 4 atil_ntap {T VDD}
    set end [put $column 4 $p [list D $gn G FSB S ${s}fsn]]
    paint_box nwell [lindex $well 2] [lindex $well 3] [lindex $end 4] [lindex $end 5]

    # draw the bias and settle resistors under their coupling
    chain $column 5 stage_bias rhigh $gn VCM bottom
    skip $column 5 1.0
    chain $column 5 stage_settle rppd ${s}fsn VCM top
    couple $column 5 stage_couple $gn $in_n
    chain $column 6 stage_bias rhigh $gp VCM top
    skip $column 6 1.0
    chain $column 6 stage_settle rppd ${s}fsp VCM bottom
    couple $column 6 stage_couple $gp $in_p
}

proc rectifier {column index in_p in_n} {
    set r r${index}_
    set devices [dict create \
        a [list rect_large sg13_lv_nmos ${r}da $in_p ${r}taila] \
        b [list rect_small sg13_lv_nmos ${r}ea $in_n ${r}taila] \
        c [list rect_large sg13_lv_nmos ${r}db $in_n ${r}tailb] \
        d [list rect_small sg13_lv_nmos ${r}eb $in_p ${r}tailb] \
        x [list rect_small sg13_lv_nmos VSS VSS VSS] \
        k [list rect_casc_large sg13_lv_nmos VDD VCAS ${r}da top] \
        K [list rect_casc_large sg13_lv_nmos VDD VCAS ${r}db top] \
        l [list rect_casc_small sg13_lv_nmos ISUM VCAS ${r}ea top] \
        L [list rect_casc_small sg13_lv_nmos ISUM VCAS ${r}eb top] \
        u [list rect_tail sg13_lv_nmos ${r}taila NR VSS] \
        U [list rect_tail sg13_lv_nmos ${r}tailb NR VSS]]

    # place the tails, then the unbalanced pairs with the small device in the middle
    set a [repeat a [expr {[fingers rect_large] / 2}]]
    set c [repeat c [expr {[fingers rect_large] / 2}]]
    put $column 0 atil_ptap {T VSS}
    fingers_row $column 0 [list {*}[repeat u [fingers rect_tail]] {*}[repeat U [fingers rect_tail]]] $devices
    put $column 0 atil_ptap {T VSS}
    fingers_row $column 0 [list x {*}$a {*}[repeat b [fingers rect_small]] {*}$a x] $devices
    put $column 0 atil_ptap {T VSS}
    fingers_row $column 0 [list x {*}$c {*}[repeat d [fingers rect_small]] {*}$c x] $devices
    put $column 0 atil_ptap {T VSS}

    # place pair a's cascodes over the tails and pair a, and pair b's beyond
    # A cascode's source strap must not stand over a pair pin whose track lies higher in
    # the channel between them, and pair b's cascodes take the highest tracks.
    set k [repeat k [expr {[fingers rect_casc_large] / 2}]]
    set K [repeat K [expr {[fingers rect_casc_large] / 2}]]
    put $column 1 atil_ptap_rect {T VSS}
    fingers_row $column 1 [list {*}$k {*}[repeat l [fingers rect_casc_small]] {*}$k] $devices
    put $column 1 atil_ptap_rect {T VSS}
    fingers_row $column 1 [list {*}$K {*}[repeat L [fingers rect_casc_small]] {*}$K] $devices
    put $column 1 atil_ptap_rect {T VSS}
}

proc loss {column} {
    set devices [dict create \
        A [list loss_pair sg13_lv_nmos ln g1p l_sp] \
        B [list loss_pair sg13_lv_nmos lp g1n l_sn] \
        X [list loss_pair sg13_lv_nmos VSS VSS VSS] \
        T [list loss_tail sg13_lv_nmos l_sp NB VSS] \
        U [list loss_tail sg13_lv_nmos l_sn NB VSS]]

    # place the pair between dummies, then the split tail
    put $column 2 atil_ptap {T VSS}
    fingers_row $column 2 {X A B X} $devices
    put $column 2 atil_ptap {T VSS}
    fingers_row $column 2 [list {*}[repeat T [fingers loss_tail]] {*}[repeat U [fingers loss_tail]]] $devices
    put $column 2 atil_ptap {T VSS}

    # interleave the loads, then the degeneration
    interleave $column 4 loss_load rppd {{l_rlp VDD ln} {l_rln VDD lp}}
    interleave $column 4 loss_degen rppd {{l_rd l_sp l_sn}}
}

# draw a rectifier's couplings over their bias resistors
proc taps {column in_p in_n out_p out_n} {
    chain $column 5 tap_bias rhigh $out_n VCM top
    couple $column 5 tap_couple $out_n $in_n
    chain $column 6 tap_bias rhigh $out_p VCM bottom
    couple $column 6 tap_couple $out_p $in_p
}

# ---- the core

# draw column 0, the loss stage and rect0's couplings
column 0 loss {gp g1p gn g1n lsp l_sp lsn l_sn jn l_rlp_1 jp l_rln_1 jd l_rd_1 rp r0p rn r0n}
loss 0
taps 0 lp ln r0p r0n

# draw columns 1 to 5, a stage each with the rectifier on its gate nodes (rect0 on the
# couplings of column 0)
for {set i 1} {$i <= 5} {incr i} {
    set previous [expr {$i - 1}]
    set own [dict create \
        gp g${i}p gn g${i}n \
        inp [expr {$i == 1 ? "INP" : "o${previous}p"}] inn [expr {$i == 1 ? "INN" : "o${previous}n"}] \
        outp [expr {$i == 5 ? "OUTP" : "o${i}p"}] outn [expr {$i == 5 ? "OUTN" : "o${i}n"}] \
        fsp s${i}_fsp fsn s${i}_fsn tail s${i}_tail dn s${i}_dn dp s${i}_dp \
        jn s${i}_loadn_1 jp s${i}_loadp_1 \
        rin_p [expr {$i == 1 ? "r0p" : "g${i}p"}] rin_n [expr {$i == 1 ? "r0n" : "g${i}n"}] \
        taila r${previous}_taila tailb r${previous}_tailb \
        da r${previous}_da ea r${previous}_ea db r${previous}_db eb r${previous}_eb]
    column $i stage $own
    stage $i $i
    rectifier $i $previous [dict get $own rin_p] [dict get $own rin_n]
}

# draw column 6, rect5 and its couplings
column 6 tap {inp OUTP inn OUTN rp r5p rn r5n rin_p r5p rin_n r5n \
    taila r5_taila tailb r5_tailb da r5_da ea r5_ea db r5_db eb r5_eb}
rectifier 6 5 r5p r5n
taps 6 OUTP OUTN r5p r5n

# hop between neighbouring columns: rect0's inputs back to column 0, each stage's
# outputs on to the next column's couplings
hop 0 r0p 1 0
hop 0 r0n 1 0
for {set i 1} {$i <= 5} {incr i} {
    hop 5 [net_of $i outp] $i [expr {$i + 1}]
    hop 5 [net_of $i outn] $i [expr {$i + 1}]
}

# extend the input ports' lanes down to where a previous stage's outputs would arrive
foreach {net role} {INP outp INN outn} {
    dict lappend lane_y "1 $net" [track_y 5 [dict get [dict get $tracks 5] $role]]
}

# ---- checks and drawing of the wiring

# check that every row stays within its column
dict for {key x} $cursor {
    lassign $key column row
    set kind [expr {$column == 0 ? "loss" : ($column == 6 ? "tap" : "stage")}]
    set limit [expr {[dict get $column_x $column] + $content_left + [dict get $content_width $kind]}]
    if {$x - $gap > $limit + 0.01} {error "row $row of column $column ends at $x, past $limit"}
}

# check that no two straps of different nets come closer than Metal2 allows
set sorted [lsort -real -index 0 $straps]
for {set i 0} {$i < [llength $sorted]} {incr i} {
    lassign [lindex $sorted $i] x y1 y2 net
    for {set j [expr {$i + 1}]} {$j < [llength $sorted]} {incr j} {
        lassign [lindex $sorted $j] u v1 v2 other
        if {$u - $x >= 0.46} break
        if {$other ne $net && $v1 < $y2 + 0.46 && $y1 < $v2 + 0.46} {
            error "straps of $net and $other meet at x $x, y $y1 to $y2 and $v1 to $v2"
        }
    }
}

# draw the tracks on Metal3, with the trunks over the whole core
set core_right [expr {$next_x - $column_gap}]
dict for {net place} $trunks {
    dict lappend track_x "[lindex $place 0] [lindex $place 1] $net" 0 $core_right
}
set spans [dict create]
dict for {key xs} $track_x {
    lassign $key channel index net
    set a [tcl::mathfunc::min {*}$xs]
    set b [tcl::mathfunc::max {*}$xs]
    dict lappend spans "$channel $index" [list $a $b $net]
    set ty [track_y $channel $index]
    paint_box metal3 [expr {$a - 0.25}] [expr {$ty - $pad / 2}] [expr {$b + 0.25}] [expr {$ty + $pad / 2}]
}
dict for {place list} $spans {
    set list [lsort -real -index 0 $list]
    for {set i 1} {$i < [llength $list]} {incr i} {
        lassign [lindex $list [expr {$i - 1}]] a b net
        lassign [lindex $list $i] c d other
        if {$c < $b + 0.8} {error "tracks of $net and $other overlap in channel and track $place"}
    }
}

# draw the lanes on Metal4 and their vias to the tracks
dict for {key ys} $lane_y {
    set x [dict get $lane_x $key]
    set a [tcl::mathfunc::min {*}$ys]
    set b [tcl::mathfunc::max {*}$ys]
    paint_box metal4 [expr {$x - $pad / 2}] [expr {$a - 0.25}] [expr {$x + $pad / 2}] [expr {$b + 0.25}]
}
foreach place [dict keys $taps] {via 3 {*}$place}

# label the ports, trunks at the core's left edge and signals at the foot of their lanes
dict for {net place} $trunks {
    set ty [track_y {*}$place]
    box values 0um [snap [expr {$ty - 0.1}]]um 0.2um [snap [expr {$ty + 0.1}]]um
    label $net c metal3
    port make
}
foreach {column net} {1 INP 1 INN 6 OUTP 6 OUTN} {
    set x [dict get $lane_x "$column $net"]
    set y [tcl::mathfunc::min {*}[dict get $lane_y "$column $net"]]
    box values [snap [expr {$x - 0.1}]]um [snap [expr {$y - 0.1}]]um [snap [expr {$x + 0.1}]]um [snap [expr {$y + 0.1}]]um
    label $net c metal4
    port make
}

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
