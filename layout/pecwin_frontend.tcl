source $::env(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
drc off
snap internal
set root [file dirname [file dirname [file normalize [info script]]]]

# SIZES
# These follow ip/pecwin_section.spice and ip/pecwin_buffer.spice.
set strip_width   1.41    ;# res_high_po body
set unit_ohms     564     ;# Ru
set ohms_per_um   230.3   ;# body at strip_width, tt
set strip_end     0.247   ;# length that the kit adds to every strip
set mirror_w      2.5
set mirror_l      1.5
set mirror_units  1       ;# input units; the output has twice as many
set source_w      8.0
set source_l      4.0
set ck_w          2.3 
set ck_l          2.3 
set follower_w    120
set follower_l    0.42
set follower_nf   24
set load_w        160
set load_l        0.35
set load_nf       32

# SECTIONS
# Rows 2k and 2k+1 form the common-centroid group of comparator k.
set sections {
    sp0  fp fn  sp0  1
    sn0  fn fp  sn0  7
    sp1  fp fn  sp1  2
    sn1  fn fp  sn1  6
    sp2  fp fn  sp2  3
    sn2  fn fp  sn2  5
    sp3  fp fn  sp3  4
    sn3  fn fp  sn3  4
    sp4  fp fn  sp4  5
    sn4  fn fp  sn4  3
    sp5  fp fn  sp5  6
    sn5  fn fp  sn5  2
    sp6  fp fn  sp6  7
    sn6  fn fp  sn6  1
}

# DRAWING HELPERS
# Coordinates are in um on the 5 nm grid.
proc iu {value} {expr {int(round($value * 200.0))}}

proc area {x1 y1 x2 y2} {
    box values [iu [expr {min($x1, $x2)}]] [iu [expr {min($y1, $y2)}]] \
        [iu [expr {max($x1, $x2)}]] [iu [expr {max($y1, $y2)}]]
}

proc rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Wire of the given width along one axis
proc wire {layer width x1 y1 x2 y2} {
    set half [expr {$width / 2.0}]
    if {$x1 == $x2} {
        rect $layer [expr {$x1 - $half}] $y1 [expr {$x1 + $half}] $y2
    } else {
        rect $layer $x1 [expr {$y1 - $half}] $x2 [expr {$y1 + $half}]
    }
}

proc via {kind x y} {
    set half [iu [dict get {mcon 0.085 via1 0.13 via2 0.14 via3 0.16} $kind]]
    set x [iu $x]
    set y [iu $y]
    box values [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
    sky130::${kind}_draw
}

# Vias from one metal up to another, all at one point
proc stack {x y from to} {
    set levels {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        via [lindex $cuts $i] $x $y
        if {[lindex $levels $i] eq "m3"} {
            rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        }
    }
}

proc net_label {name layer x y} {
    area $x $y $x $y
    label $name c $layer
}

# Bounding box of one layer inside a window of the loaded cell
proc probe {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    select clear
    select area $layer
    set found [select bbox]
    select clear
    lmap value $found {expr {$value / 200.0}}
}

proc device {cell generator parameters} {
    load $cell -silent
    box values 0 0 0 0
    sky130::${generator}_draw [dict merge [sky130::${generator}_defaults] $parameters]
}

proc place {cell x y {orient 0}} {
    box values 0 0 0 0
    getcell $cell $orient child 0 0 parent [iu $x] [iu $y]
}

proc strip_length {units} {
    global unit_ohms ohms_per_um strip_end
    expr {$units * $unit_ohms / 2.0 / $ohms_per_um - $strip_end}
}

# DEVICE CELLS
# Each generated device is probed for the places that the wires reach.
device pecwin_mirror_unit sky130_fd_pr__nfet_01v8 \
    [list w $mirror_w l $mirror_l nf 1 botc 0 guard 0]
lassign [probe ndiff -20 -20 20 20] unit_diff0 unit_diff1 unit_diff2 unit_diff3
lassign [probe metal1 [expr {$mirror_l / 2}] -20 20 20] unit_strip0 unit_bottom unit_strip1 unit_top
set unit_strip [expr {($unit_strip0 + $unit_strip1) / 2}]
lassign [probe metal1 -0.05 [expr {$unit_top + 0.01}] 0.05 [expr {$unit_top + 1}]] - unit_pad0 - unit_pad1

device pecwin_source sky130_fd_pr__pfet_01v8 [list w $source_w l $source_l nf 1 botc 0]
lassign [probe metal1 [expr {$source_l / 2}] -20 20 20] source_strip0 source_bottom source_strip1 source_top
set source_strip [expr {($source_strip0 + $source_strip1) / 2}]
lassign [probe metal1 -0.05 [expr {$source_top + 0.01}] 0.05 [expr {$source_top + 1}]] - source_pad0 - source_pad1
lassign [probe nsubdiffcont -0.05 $source_pad1 0.05 20] - source_ring0 - source_ring1
lassign [probe nwell -20 -20 20 20] source_well_left source_well_bottom - source_well_top

device pecwin_ck sky130_fd_pr__cap_mim_m3_1 [list w $ck_w l $ck_l]
lassign [probe mimcap -20 -20 20 20] cap0 cap1 cap2 cap3
set ck_center [expr {($cap0 + $cap2) / 2}]
lassign [probe metal3 -20 -20 20 20] - plate1 plate2 plate3
lassign [probe metal4 $cap0 $cap1 $cap2 $cap3] - top_plate0 - -

set strip_cells {}
foreach {name top opp out units} $sections {
    dict set strip_cells $units {}
}
set dummy_units [lindex [lsort -integer [dict keys $strip_cells]] end]
set strip_proc sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $strip_width]]
foreach units [dict keys $strip_cells] {
    set cell pecwin_strip_$units
    device $cell $strip_proc [list l [strip_length $units] guard 1]
    lassign [probe pwell -20 -20 20 20] strip_well_left - - -
    lassign [probe metal1 -1 0 1 50] - head0 - head1
    lassign [probe psubdiffcont -0.05 0 0.05 50] - ring0 - ring1
    lassign [probe psubdiffcont 0 -0.05 5 0.05] side0 - side1 -
    set ring_side [expr {($side0 + $side1) / 2}]
    dict set strip_cells $units [dict create cell $cell top_head [list $head0 $head1] \
        ring $ring1 ring_side $ring_side]
}

foreach {cell generator w l nf} [list \
        pecwin_follower sky130_fd_pr__pfet_01v8_lvt $follower_w $follower_l $follower_nf \
        pecwin_load sky130_fd_pr__pfet_01v8 $load_w $load_l $load_nf] {
    set finger [expr {$w / double($nf)}]
    device $cell $generator [list w $finger l $l nf $nf botc 0]
    lassign [probe metal1 -50 -0.05 50 0.05] x0 - x1 -
    lassign [probe metal1 $x0 [expr {$finger / 2 + 0.01}] $x1 [expr {$finger / 2 + 0.8}]] - pad0 - pad1
    lassign [probe nsubdiffcont $x1 -0.05 50 0.05] side0 - side1 -
    lassign [probe nwell -50 -50 50 50] - - well_x well_y
    dict set follower_cells $cell [dict create first [expr {$x0 + 0.115}] \
        pitch [expr {($x1 - $x0 - 0.23) / $nf}] nf $nf finger $finger \
        pad [list $x0 $pad0 $x1 $pad1] ring [expr {($side0 + $side1) / 2}] \
        well_x $well_x well $well_y]
}

load pecwin_frontend -silent

# FLOORPLAN
# Every group has the same width, so strips, mirror units and sources each
# sit on one even pitch along the whole row, with their own rings apart.
set group_count [expr {[llength $sections] / 10}]
set lane_offset 0.55    ;# output lanes either side of the group centre
set unit_count [expr {6 * $mirror_units}]
set group_width [expr {max($unit_count * ($unit_diff2 - $unit_diff0 + 0.5), \
    2 * (-2 * $source_well_left + 0.3), 4 * (-2 * $strip_well_left + 0.3), \
    4 * (($cap2 - $cap0) / 2 + 1.34 + $lane_offset + 0.15))}]
set group_width [expr {ceil($group_width * 10) / 10.0}]
set unit_pitch [expr {$group_width / $unit_count}]
set strip_pitch [expr {$group_width / 4}]
set source_offset [expr {$group_width / 4}]
proc group_x {g} {
    global group_count group_width
    expr {($g - ($group_count - 1) / 2.0) * $group_width}
}
set row_left [expr {[group_x 0] - $group_width / 2}]
set row_right [expr {-$row_left}]

# Bands from the bottom: mirror row, mirror-input channel, sources with Ck
# over them, supply tracks, buses, strips, followers.
set track 0.36
set rail [expr {$unit_diff1 - 0.6}]
set out_y [dict create A [expr {$unit_top - 0.4}] B [expr {$unit_bottom + 0.4}]]
set channel {}
for {set i 0} {$i < 5} {incr i} {
    lappend channel [expr {$unit_pad1 + 0.7 + $i * 0.9}]   ;# 0.54 um between tracks
}
set mi_y [dict create A [lindex $channel 1] B [lindex $channel 3]]
# The mirror-input stack at the drain jog keeps its metal 3 1.34 um from capm.
set drain_jog [expr {[lindex $channel 4] + 0.6}]
set source_y [expr {max($drain_jog + 0.1 - $source_well_bottom, $drain_jog + 1.6 - $cap1)}]
set vdda_y [expr {$source_y + $source_well_top + 0.6}]
set vbp_y [expr {$vdda_y + 0.7}]
set jog_y [expr {$vbp_y + 0.9}]
set bus_width 0.6
set bus_y [dict create fp [expr {$jog_y + 1.2}] fn [expr {$jog_y + 4.8}]]
set jumper_y [expr {min([dict get $bus_y fp], [dict get $bus_y fn]) - $bus_width / 2 - 0.55}]

set strip_half 0
dict for {units strip} $strip_cells {
    set strip_half [expr {max($strip_half, [dict get $strip ring])}]
}
set strip_y [expr {max([dict get $bus_y fp], [dict get $bus_y fn]) + $bus_width / 2 + 0.6 + $strip_half}]
set link_y [dict create B [expr {$strip_y + $strip_half + 0.5}] A [expr {$strip_y + $strip_half + 1.2}]]
set vssa_top [expr {[dict get $link_y A] + 1.0}]

set strap_left [expr {$row_left - $group_width / 2 - 1.5}]
set vdda_left [expr {$strap_left - 2.0}]
set strap_width 1.0

# MIRROR ROW
# The units of a group follow B A B A B A for the outputs (o) and inputs (i),
# then the mirror image, and so on, so each section's input unit sits at the
# centroid of its own output units and the two sections share the group centre.
# A role names the section (A, B, or D for a dummy) and the unit's part.
set pattern {Bo Ao Bi Ai Bo Ao}
set order {}
for {set i 0} {$i < $mirror_units} {incr i} {
    if {$i % 2} {
        set order [concat $order [lreverse $pattern]]
    } else {
        set order [concat $order $pattern]
    }
}

proc mirror_unit {x role} {
    global unit_strip unit_pad0 unit_pad1 unit_top unit_bottom rail channel out_y mi_y
    place pecwin_mirror_unit $x 0
    set source [expr {$x - $unit_strip}]
    set drain [expr {$x + $unit_strip}]
    wire m1 0.23 $source $rail $source [expr {$unit_bottom + 0.1}]
    set side [string index $role 0]
    switch -- [string index $role 1] {
        d {
            wire m1 0.23 $drain $rail $drain [expr {$unit_bottom + 0.1}]
            set gate_y [lindex $channel 0]
        }
        o {
            via via1 $drain [dict get $out_y $side]
            set gate_y [dict get $mi_y $side]
        }
        i {
            rect m1 $x $unit_pad0 [expr {$drain + 0.115}] $unit_pad1
            wire m1 0.23 $drain [expr {$unit_top - 0.3}] $drain $unit_pad1
            set gate_y [dict get $mi_y $side]
        }
    }
    wire m1 0.26 $x $unit_pad0 $x $gate_y
    via via1 $x $gate_y
}

for {set g 0} {$g < $group_count} {incr g} {
    set xg [group_x $g]
    for {set u 0} {$u < $unit_count} {incr u} {
        mirror_unit [expr {$xg + ($u - ($unit_count - 1) / 2.0) * $unit_pitch}] [lindex $order $u]
    }
}
set unit_last [expr {$row_right - $unit_pitch / 2}]
mirror_unit [expr {-$unit_last - $unit_pitch}] Dd
mirror_unit [expr {$unit_last + $unit_pitch}] Dd

# One substrate tap along the row, under the units
set tap_end [expr {$unit_last + $unit_pitch + 0.5}]
area -$tap_end [expr {$rail - 0.085}] $tap_end [expr {$rail + 0.085}]
sky130::subconn_draw
sky130::mcon_draw
wire m1 0.4 $strap_left $rail [expr {-$strap_left}] $rail

# Output tracks
for {set g 0} {$g < $group_count} {incr g} {
    set xg [group_x $g]
    foreach side {A B} {
        set y [dict get $out_y $side]
        wire m2 $track [expr {$xg - $group_width / 2 + 0.25}] $y [expr {$xg + $group_width / 2 - 0.25}] $y
    }
}

# MIRROR-INPUT CHANNEL
# Each mirror input runs between two vssa tracks.
foreach i {0 2 4} {
    wire m2 $track $strap_left [lindex $channel $i] [expr {-$strap_left}] [lindex $channel $i]
}
for {set g 0} {$g < $group_count} {incr g} {
    set xg [group_x $g]
    foreach side {A B} {
        set y [dict get $mi_y $side]
        wire m2 $track [expr {$xg - $group_width / 2 + 0.25}] $y [expr {$xg + $group_width / 2 - 0.25}] $y
    }
}

# SOURCES AND CK
# Ck sits over its own source, on a vssa plate of metal 2 that screens the
# source drain (the mirror input) from the Ck bottom plate.
proc bus_feed {x y_from net} {
    global bus_y bus_width jumper_y
    set y [dict get $bus_y $net]
    if {$y == min([dict get $bus_y fp], [dict get $bus_y fn])} {
        wire m3 0.5 $x $y_from $x $y
    } else {
        wire m3 0.5 $x $y_from $x $jumper_y
        via via3 $x $jumper_y
        wire m4 0.4 $x $jumper_y $x $y
        via via3 $x $y
    }
}

# Source with its ring, source and gate wired up; returns the drain x
proc source_unit {xc s gate_y} {
    global source_y source_strip source_top source_pad0 source_ring0 source_ring1 vdda_y
    place pecwin_source $xc $source_y
    set source [expr {$xc - $s * $source_strip}]
    set ring [expr {$xc - $s * 0.6 * $source_strip}]
    set ring_y [expr {$source_y + ($source_ring0 + $source_ring1) / 2}]
    via mcon $ring $ring_y
    wire m1 0.26 $ring $ring_y $ring $vdda_y
    via via1 $ring $vdda_y
    via via1 $source [expr {$source_y + $source_top - 0.25}]
    wire m2 0.26 $source [expr {$source_y + $source_top - 0.25}] $source $vdda_y
    wire m1 0.26 $xc [expr {$source_y + $source_pad0}] $xc $gate_y
    via via1 $xc $gate_y
    expr {$xc + $s * $source_strip}
}

proc section_source {xg side opp} {
    global source_y source_offset source_top source_bottom drain_jog vbp_y mi_y unit_pitch
    global group_width channel ck_center plate1 plate2 plate3 top_plate0 source_strip
    set s [expr {$side eq "A" ? -1 : 1}]
    set xc [expr {$xg + $s * $source_offset}]
    set drain [source_unit $xc $s $vbp_y]

    # Drain to the mirror-input track, stepping aside to a gap between units
    set limit [expr {$group_width / 2 / $unit_pitch - 1}]
    set gap [expr {$xg + $unit_pitch * max(-$limit, min($limit, round(($drain - $xg) / $unit_pitch)))}]
    set mi [dict get $mi_y $side]
    wire m1 0.23 $drain [expr {$source_y + $source_bottom + 0.1}] $drain $drain_jog
    wire m1 0.26 $drain $drain_jog $gap $drain_jog
    wire m1 0.26 $gap $drain_jog $gap $mi
    via via1 $gap $mi

    # Ck, shield and mirror-input stack
    place pecwin_ck [expr {$xc - $s * $ck_center}] $source_y [expr {$s > 0 ? 0 : "h"}]
    set outer [expr {$xc + $s * ($plate2 - $ck_center + 0.2)}]
    set inner [expr {$xc - $s * ($source_strip - 0.33)}]
    rect m2 $outer [expr {$source_y + $plate1 - 0.2}] $inner [expr {$source_y + $plate3 + 0.2}]
    wire m2 0.3 $xc [expr {$source_y + $plate1 - 0.2}] $xc [lindex $channel 4]
    stack $drain $drain_jog m1 m4
    rect m4 $drain [expr {$drain_jog - 0.2}] [expr {$xc + $s * 0.2}] [expr {$drain_jog + 0.2}]
    rect m4 [expr {$xc - 0.2}] [expr {$drain_jog - 0.2}] [expr {$xc + 0.2}] \
        [expr {$source_y + $top_plate0 + 0.3}]
    bus_feed $xc [expr {$source_y + $plate3 - 0.1}] $opp
}

set group 0
foreach {name top opp out units} $sections {
    section_source [group_x [expr {$group / 2}]] [expr {$group % 2 ? "B" : "A"}] $opp
    incr group
}

# Dummy sources, all terminals on vdda
foreach {xc s} [list [expr {$row_left - $source_offset}] 1 [expr {$row_right + $source_offset}] -1] {
    set drain [source_unit $xc $s $vdda_y]
    via via1 $drain [expr {$source_y + $source_top - 0.25}]
    wire m2 0.26 $drain [expr {$source_y + $source_top - 0.25}] $drain $vdda_y
}
rect nwell [expr {$row_left - $source_offset}] [expr {$source_y + $source_well_bottom}] \
    [expr {$row_right + $source_offset}] [expr {$source_y + $source_well_top}]

# SUPPLY TRACKS AND BUSES
wire m2 $track $vdda_left $vdda_y [expr {-$vdda_left}] $vdda_y
wire m2 $track $strap_left $vbp_y [expr {-$strap_left}] $vbp_y
foreach net {fp fn} {
    wire m3 $bus_width [expr {$row_left - $strip_pitch}] [dict get $bus_y $net] \
        [expr {$row_right + $strip_pitch}] [dict get $bus_y $net]
    net_label $net m3 $row_left [dict get $bus_y $net]
}

# STRIPS
# From the left a group holds the A output strip, the B top strip, the B output
# strip and the A top strip, all centred on one line. The two strips of a
# section meet at their upper heads, and their lower heads take the top and
# the output.
proc strip {x units} {
    global strip_cells strip_y
    place [dict get $strip_cells $units cell] $x $strip_y
    dict get $strip_cells $units
}

set group 0
foreach {name top opp out units} $sections {
    set g [expr {$group / 2}]
    set side [expr {$group % 2 ? "B" : "A"}]
    set xg [group_x $g]
    if {$side eq "A"} {
        set top_x [expr {$xg + 1.5 * $strip_pitch}]
        set out_x [expr {$xg - 1.5 * $strip_pitch}]
        set lane [expr {$xg - $lane_offset}]
    } else {
        set top_x [expr {$xg - 0.5 * $strip_pitch}]
        set out_x [expr {$xg + 0.5 * $strip_pitch}]
        set lane [expr {$xg + $lane_offset}]
    }
    foreach x [list $top_x $out_x] {
        set cell [strip $x $units]
        lassign [dict get $cell top_head] head0 head1
        set low [expr {$strip_y - ($head0 + $head1) / 2}]
        set high [expr {$strip_y + ($head0 + $head1) / 2}]
        wire m1 0.3 $x $high $x [dict get $link_y $side]
        via via1 $x $low
        if {$x == $top_x} {
            wire m2 0.3 $x $low $x [dict get $bus_y $top]
            via via2 $x [dict get $bus_y $top]
        } else {
            wire m2 0.3 $x $low $x $jog_y
            wire m2 0.3 $x $jog_y $lane $jog_y
            via via2 $lane $jog_y
            wire m3 0.3 $lane $jog_y $lane [dict get $out_y $side]
            via via2 $lane [dict get $out_y $side]
            net_label $out m2 [expr {$xg - $group_width / 2 + 0.5}] [dict get $out_y $side]
        }
    }
    wire m1 0.3 $top_x [dict get $link_y $side] $out_x [dict get $link_y $side]
    incr group
}

# Dummy strips, both heads on their own ring
foreach x [list [expr {$row_left - 0.5 * $strip_pitch}] [expr {$row_right + 0.5 * $strip_pitch}]] {
    set cell [strip $x $dummy_units]
    lassign [dict get $cell top_head] head0 head1
    foreach y [list [expr {$strip_y + ($head0 + $head1) / 2}] [expr {$strip_y - ($head0 + $head1) / 2}]] {
        wire li 0.3 [expr {$x - [dict get $cell ring_side]}] $y [expr {$x + [dict get $cell ring_side]}] $y
    }
}

# FOLLOWERS
# Each follower lies in its own n-well tied to its source, its load above it,
# mirrored about the axis. fp and fn reach their buses on metal 4.
set follower_y [expr {$vssa_top + 0.7 + [dict get $follower_cells pecwin_follower well]}]
set load_y [expr {$follower_y + [dict get $follower_cells pecwin_follower well] + 1.5 \
    + [dict get $follower_cells pecwin_load well]}]
set vdda_top [expr {$load_y + [dict get $follower_cells pecwin_load well] + 0.7}]

proc fingers {cell xc y} {
    global follower_cells
    set data [dict get $follower_cells $cell]
    place $cell $xc $y
    set first [expr {$xc + [dict get $data first]}]
    set pitch [dict get $data pitch]
    set nf [dict get $data nf]
    set source_y [expr {$y + 1.2}]
    set drain_y [expr {$y - 1.2}]
    for {set j 0} {$j <= $nf} {incr j} {
        via via1 [expr {$first + $j * $pitch}] [expr {$j % 2 ? $drain_y : $source_y}]
    }
    set last [expr {$first + $nf * $pitch}]
    set ring [dict get $data ring]
    wire m2 $::track [expr {$xc - $ring}] $source_y [expr {$xc + $ring}] $source_y
    wire m2 $::track $first $drain_y $last $drain_y
    foreach x [list [expr {$xc - $ring}] [expr {$xc + $ring}]] {
        stack $x $source_y li m2
    }
    lassign [dict get $data pad] x0 pad0 x1 pad1
    rect m1 [expr {$xc + $x0}] [expr {$y + $pad0}] [expr {$xc + $x1}] [expr {$y + $pad1}]
    list $source_y $drain_y $first $last [expr {$y + ($pad0 + $pad1) / 2}]
}

set half [expr {max([dict get $follower_cells pecwin_follower well_x], \
    [dict get $follower_cells pecwin_load well_x])}]
foreach {s net gate} {-1 fp vinp 1 fn vinn} {
    set xc [expr {$s * ($half + 1.0)}]
    set feed [expr {$s * $group_width / 2}]
    lassign [fingers pecwin_follower $xc $follower_y] fs fd first last gate_y
    net_label $gate m1 $xc $gate_y
    foreach x [list [expr {$first + [dict get $follower_cells pecwin_follower pitch]}] \
            [expr {$last - [dict get $follower_cells pecwin_follower pitch]}]] {
        wire m2 0.3 $x $fd $x $vssa_top
    }
    stack $feed $fs m2 m4
    lassign [fingers pecwin_load $xc $load_y] ls ld first last gate_y
    foreach x [list $first $last] {
        wire m2 0.3 $x $ls $x $vdda_top
    }
    stack $feed $ld m2 m4
    wire m4 0.4 $feed $ld $feed [dict get $bus_y $net]
    via via3 $feed [dict get $bus_y $net]
    wire m1 0.26 [expr {$s * 0.5}] $gate_y $xc $gate_y
}
net_label vbp_buf m1 0 $gate_y
wire m1 0.26 -0.5 $gate_y 0.5 $gate_y

# SUPPLY STRAPS
# vssa and vdda run down both row ends on metal 1.
wire m2 $track $strap_left $vssa_top [expr {-$strap_left}] $vssa_top
wire m2 $track $vdda_left $vdda_top [expr {-$vdda_left}] $vdda_top
foreach s {-1 1} {
    set x [expr {$s * $strap_left}]
    wire m1 $strap_width $x $rail $x $vssa_top
    foreach y [concat [lindex $channel 0] [lindex $channel 2] [lindex $channel 4] $vssa_top] {
        via via1 $x $y
    }
    set x [expr {$s * $vdda_left}]
    wire m1 $strap_width $x $vdda_y $x $vdda_top
    via via1 $x $vdda_y
    via via1 $x $vdda_top
}

# PORTS
net_label vssa m2 [expr {$strap_left + 1.0}] [lindex $channel 0]
net_label vdda m2 [expr {$vdda_left + 1.0}] $vdda_y
net_label vbp_sec m2 $strap_left $vbp_y

select top cell
puts "pecwin_frontend: group pitch $group_width um, [expr {[box width] / 200.0}] um by [expr {[box height] / 200.0}] um"
file mkdir [file join $root build gds]
gds write [file join $root build gds pecwin_frontend.gds]
quit -noprompt
