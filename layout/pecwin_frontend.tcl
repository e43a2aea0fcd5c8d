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
set source_w      8.0     ;# pfet_01v8_lvt
set source_l      4.0
set ck_w          2.01    ;# fixed part of Ck, square
set cu_w          1.0     ;# trim unit, square, at the capm.1 minimum
set switch_w      {0.7 1.4}   ;# pfet_01v8_lvt trim switches of weight 1 and 2
set switch_l      0.35
set inverter_w    0.42
set inverter_l    0.15
set follower_w    120
set follower_l    0.42
set follower_nf   24
set load_w        160
set load_l        0.35
set load_nf       32

# SECTIONS
# Rows 2k and 2k+1 form the common-centroid group of comparator k. trim0 and
# trim1 are the lines on the inputs of the inverters that drive the weight-1
# and weight-2 switches.
set sections {
    sp0  fp fn  sp0  ck_trim0 ck_trim1  1
    sn0  fn fp  sn0  ck_trim0 ck_trim1  7
    sp1  fp fn  sp1  ck_trim0 ck_trim1  2
    sn1  fn fp  sn1  ck_trim0 ck_trim1  6
    sp2  fp fn  sp2  ck_trim0 ck_trim1  3
    sn2  fn fp  sn2  ck_trim0 ck_trim1  5
    sp3  fp fn  sp3  ck_trim0 ck_trim1  4
    sn3  fn fp  sn3  ck_trim0 ck_trim1  4
    sp4  fp fn  sp4  ck_trim0 ck_trim1  5
    sn4  fn fp  sn4  ck_trim0 ck_trim1  3
    sp5  fp fn  sp5  ck_trim0 ck_trim1  6
    sn5  fn fp  sn5  ck_trim0 ck_trim1  2
    sp6  fp fn  sp6  ck_trim0 ck_trim1  7
    sn6  fn fp  sn6  ck_trim0 ck_trim1  1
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
proc stack {x y from to {pad 0.5}} {
    set levels {li m1 m2 m3 m4}
    set cuts {mcon via1 via2 via3}
    for {set i [lsearch $levels $from]} {$i < [lsearch $levels $to]} {incr i} {
        via [lindex $cuts $i] $x $y
        if {[lindex $levels $i] eq "m3"} {
            set half [expr {$pad / 2}]
            rect m3 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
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

device pecwin_source sky130_fd_pr__pfet_01v8_lvt [list w $source_w l $source_l nf 1 botc 0]
lassign [probe metal1 [expr {$source_l / 2}] -20 20 20] source_strip0 source_bottom source_strip1 source_top
set source_strip [expr {($source_strip0 + $source_strip1) / 2}]
lassign [probe metal1 -0.05 [expr {$source_top + 0.01}] 0.05 [expr {$source_top + 1}]] - source_pad0 - source_pad1
lassign [probe nsubdiffcont -0.05 $source_pad1 0.05 20] - source_ring0 - source_ring1
lassign [probe nwell -20 -20 20 20] source_well_left source_well_bottom - source_well_top

# Ck and its trim unit. The generator's _draw procedure takes the 1 um square,
# which its dialog (wmin 2) would refuse. As drawn, the bottom-plate contact
# lies to the right of the plate; tab is how far the bottom plate reaches past
# capm on that side, and tab4 where the contact's metal 4 ends.
foreach {cell w} [list pecwin_ck $ck_w pecwin_cu $cu_w] {
    device $cell sky130_fd_pr__cap_mim_m3_1 [list w $w l $w]
    lassign [probe mimcap -20 -20 20 20] left bottom right top
    lassign [probe metal3 -20 -20 20 20] - - plate_right -
    lassign [probe metal4 $left $bottom $right $top] plate4_left
    lassign [probe metal4 [expr {$right + 0.01}] -20 20 20] - - tab4_right
    dict set cap_cells $cell [dict create left $left right $right tab [expr {$plate_right - $right}] \
        inset [expr {$plate4_left - $left}] tab4 [expr {$tab4_right - $right}]]
}

# Trim switches and inverters. Each transistor is placed by the bottom edge
# of its diffusion; strip is the offset of its source and drain strips and
# gate the height of its gate contact above that edge. The switches and the
# nfets take their gate contact on top, and the inverter pfets take none:
# their gate poly runs up into the nfet above.
foreach {cell generator w l contact} [list \
        pecwin_switch0 sky130_fd_pr__pfet_01v8_lvt [lindex $switch_w 0] $switch_l 1 \
        pecwin_switch1 sky130_fd_pr__pfet_01v8_lvt [lindex $switch_w 1] $switch_l 1 \
        pecwin_inverter_p sky130_fd_pr__pfet_01v8 $inverter_w $inverter_l 0 \
        pecwin_inverter_n sky130_fd_pr__nfet_01v8 $inverter_w $inverter_l 1] {
    device $cell $generator [list w $w l $l nf 1 guard 0 topc $contact botc 0]
    set diff [expr {[string match *nfet* $generator] ? "ndiff" : "pdiff"}]
    lassign [probe $diff -5 -5 5 5] diff_left diff_bottom - diff_top
    set middle [expr {($diff_bottom + $diff_top) / 2}]
    lassign [probe metal1 -5 [expr {$middle - 0.01}] 5 [expr {$middle + 0.01}]] strip0
    lassign [probe poly -0.01 -5 0.01 5] - poly_bottom - poly_top
    lassign [probe nwell -5 -5 5 5] - - - well
    set data [dict create bottom $diff_bottom height [expr {$diff_top - $diff_bottom}] \
        half [expr {-$diff_left}] strip [expr {-$strip0 - 0.115}] \
        poly_bottom [expr {$poly_bottom - $diff_bottom}] poly_top [expr {$poly_top - $diff_bottom}] \
        well [expr {[llength $well] ? $well - $diff_bottom : 0}]]
    if {$contact} {
        lassign [probe metal1 -0.01 [expr {$diff_top + 0.01}] 0.01 5] - pad0 - pad1
        dict set data gate [expr {($pad0 + $pad1) / 2 - $diff_bottom}]
    }
    dict set transistor_cells $cell $data
}

set strip_cells {}
foreach {name top opp out trim0 trim1 units} $sections {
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
set group_count [expr {[llength $sections] / 14}]
set lane_offset 0.55    ;# output lanes either side of the group centre
set unit_count [expr {6 * $mirror_units}]
set group_width [expr {max($unit_count * ($unit_diff2 - $unit_diff0 + 0.5), \
    2 * (-2 * $source_well_left + 0.3), 4 * (-2 * $strip_well_left + 0.3))}]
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

# Bands from the bottom: mirror row, mirror-input channel, sources with Ck and
# its units over them, the trim row of switches and inverters, trim and supply
# tracks, buses, strips, followers.
set track 0.36
set rail [expr {$unit_diff1 - 0.6}]
set out_y [dict create A [expr {$unit_top - 0.4}] B [expr {$unit_bottom + 0.4}]]
set channel {}
for {set i 0} {$i < 5} {incr i} {
    lappend channel [expr {$unit_pad1 + 0.7 + $i * 0.9}]   ;# 0.54 um between tracks
}
set mi_y [dict create A [lindex $channel 1] B [lindex $channel 3]]
set drain_jog [expr {[lindex $channel 4] + 0.6}]
set source_y [expr {$drain_jog + 0.1 - $source_well_bottom}]
set ring_y [expr {$source_y + ($source_ring0 + $source_ring1) / 2}]

# The trim row starts 0.28 um over the tap of the source rings, in the same
# n-well, and its nfets sit above the well, which covers the switches' own.
set row_y [expr {$source_y + $source_well_top + 0.1}]
set well_top [expr {$row_y + max([dict get $transistor_cells pecwin_switch0 well], \
    [dict get $transistor_cells pecwin_switch1 well])}]
set nfet_y [expr {$well_top + 0.42}]
set vssa_y [expr {$nfet_y + $inverter_w / 2}]
set trim_y [dict create ck_trim1 [expr {$nfet_y + $inverter_w + 0.38}]]
dict set trim_y ck_trim0 [expr {[dict get $trim_y ck_trim1] + 0.7}]
set vdda_y [expr {[dict get $trim_y ck_trim0] + 0.7}]   ;# between the trim lines and vbp_sec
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

# SOURCES, CK AND TRIM
# x is measured from the group centre in the frame of section B, on the right;
# section A is its mirror image. The source has its drain, the mirror input, on
# the inner side, and the drain steps aside to a gap between mirror units on
# its way down to the channel. Ck and its units form one column over the
# source, Ck at the bottom, every top plate on one metal-4 spine that reaches
# the drain beside Ck. The trim row above the source holds both inverters on
# the inner side and both switches on the outer side, so the unit bottom
# plates reach their switches from below and fp or fn from above.
set drain_x [expr {$source_offset - $source_strip}]
set limit [expr {$group_width / 2 / $unit_pitch - 1}]
set gap_x [expr {$unit_pitch * max(-$limit, min($limit, round($drain_x / $unit_pitch)))}]

# Plates of different nets keep capm 1.55 um apart, for capm.11 (1.34 um from
# the other plate's metal 3, which reaches 0.2 um past its capm) and capm.2b.
set column_x [expr {$drain_x + 0.25 + 1.4}]   ;# inner capm edge, clear of the drain stack
set plate_gap 0.84                             ;# capm.2a, one bottom plate
set net_gap 1.55
set column_top [expr {$row_y - 1.1}]
set column_y [expr {$column_top - $ck_w - 3 * $cu_w - 2 * $net_gap - $plate_gap}]
set ck_y [expr {$column_y + $ck_w / 2}]
set unit_y [dict create u1b [expr {$column_y + $ck_w + $net_gap + $cu_w / 2}]]
dict set unit_y u1a [expr {[dict get $unit_y u1b] + $cu_w + $plate_gap}]
dict set unit_y u0 [expr {[dict get $unit_y u1a] + $cu_w + $net_gap}]
set u0_x [expr {$column_x - 0.2}]   ;# capm.11 to the weight-2 stack above
set shield_x [expr {$source_offset + $source_strip - 0.3}]
if {$ck_y < $source_y + $source_bottom + 0.15} {
    error "the drain stack beside Ck falls below the source"
}

# Trim row: inverters 1 and 0 from the inside, then switches 0 and 1. The
# weight-1 unit turns its contact inwards, so the weight-2 contact runs
# straight up past it on metal 4 to switch 1, and fp or fn comes down the
# outer side of the units to the Ck contact on metal 3, 1.8 um from the
# other follower's in the next group.
set inverter_x {3.2 2.2}
set plate_y [expr {$row_y - 0.3}]   ;# stacks down to the unit bottom plates
set weight2_x [expr {$column_x + $cu_w + [dict get $cap_cells pecwin_cu tab4] - 0.23}]
set switch1 [dict get $transistor_cells pecwin_switch1]
set switch0 [dict get $transistor_cells pecwin_switch0]
set switch_x [list [expr {$weight2_x + [dict get $switch1 strip] - [dict get $switch1 half] - 0.27 \
    - [dict get $switch0 half]}] [expr {$weight2_x + [dict get $switch1 strip]}]]
set drop_x [expr {$column_x + $cu_w + [dict get $cap_cells pecwin_cu tab] + 0.55}]
set feed_x [expr {[lindex $switch_x 0] + [dict get $switch0 strip]}]
set supply_x [expr {$group_width / 2 - 0.45}]   ;# vdda of the source, on metal 1
set tap_x [expr {[lindex $inverter_x 1] - 1.0}]
if {$drop_x - 0.25 < $weight2_x + 0.55
        || [lindex $switch_x 1] + [dict get $switch1 half] > $supply_x - 0.5} {
    error "the trim switches do not fit the group"
}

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

# Source with its ring, source and gate wired up; returns the drain x. The
# source strip and the ring reach the vdda track on metal 1 past the outer
# side of the trim row.
proc source_unit {xc s gate_y} {
    global source_y source_strip source_top source_pad0 ring_y vdda_y source_offset supply_x
    place pecwin_source $xc $source_y
    set source [expr {$xc - $s * $source_strip}]
    set supply [expr {$xc - $s * ($supply_x - $source_offset)}]
    set top [expr {$source_y + $source_top}]
    rect m1 [expr {$source + $s * 0.115}] [expr {$top - 0.23}] [expr {$supply - $s * 0.13}] $top
    wire m1 0.26 $supply [expr {$top - 0.23}] $supply $vdda_y
    via via1 $supply $vdda_y
    set ring [expr {$source - $s * 0.4}]
    via mcon $ring $ring_y
    rect m1 $ring [expr {$ring_y - 0.115}] $supply [expr {$ring_y + 0.115}]
    wire m1 0.26 $xc [expr {$source_y + $source_pad0}] $xc $gate_y
    via via1 $xc $gate_y
    expr {$xc + $s * $source_strip}
}

proc transistor {cell x y orient} {
    global transistor_cells
    place $cell $x [expr {$y - [dict get $transistor_cells $cell bottom]}] $orient
    dict get $transistor_cells $cell
}

proc section {xg side opp trims} {
    global source_offset source_y source_bottom vbp_y mi_y drain_jog gap_x
    global cap_cells column_x column_top ck_w cu_w ck_y unit_y u0_x shield_x channel
    global transistor_cells inverter_x switch_x row_y plate_y nfet_y vssa_y ring_y trim_y
    global drop_x feed_x tap_x
    set s [expr {$side eq "A" ? -1 : 1}]
    set orient [expr {$s > 0 ? 0 : "h"}]
    set drain [source_unit [expr {$xg + $s * $source_offset}] [expr {-$s}] $vbp_y]

    # Mirror input: drain, jog, gap, channel track
    set gap [expr {$xg + $s * $gap_x}]
    wire m1 0.23 $drain [expr {$source_y + $source_bottom + 0.1}] $drain $drain_jog
    wire m1 0.26 $drain $drain_jog $gap $drain_jog
    wire m1 0.26 $gap $drain_jog $gap [dict get $mi_y $side]
    via via1 $gap [dict get $mi_y $side]

    # Ck and the weight-2 pair with their bottom-plate contacts outwards, on
    # separate plates, and the weight-1 unit with its contact inwards
    foreach {cell y} [list pecwin_ck $ck_y pecwin_cu [dict get $unit_y u1b] \
            pecwin_cu [dict get $unit_y u1a]] {
        place $cell [expr {$xg + $s * ($column_x - [dict get $cap_cells $cell left])}] $y $orient
    }
    place pecwin_cu [expr {$xg + $s * ($u0_x + [dict get $cap_cells pecwin_cu right])}] \
        [dict get $unit_y u0] [expr {$s > 0 ? "h" : 0}]
    rect m3 [expr {$xg + $s * ($column_x - 0.2)}] [dict get $unit_y u1b] \
        [expr {$xg + $s * ($column_x + $cu_w + [dict get $cap_cells pecwin_cu tab])}] [dict get $unit_y u1a]

    # Top plates: one spine from Ck to the weight-1 unit, Ck to the drain
    set inset [dict get $cap_cells pecwin_cu inset]
    wire m4 0.3 [expr {$xg + $s * ($column_x + $inset + 0.15)}] $ck_y \
        [expr {$xg + $s * ($column_x + $inset + 0.15)}] [dict get $unit_y u0]
    rect m4 $drain [expr {$ck_y - 0.2}] [expr {$xg + $s * ($column_x + $ck_w / 2)}] [expr {$ck_y + 0.2}]
    stack $drain $ck_y m1 m4

    # vssa plate of metal 2 under the column, screening it from the source,
    # down onto the top channel track and up to the inverter nfets
    set inner [expr {$xg + $s * ($column_x - 0.4)}]
    rect m2 $inner [lindex $channel 4] [expr {$xg + $s * $shield_x}] [expr {$column_top + 0.4}]
    rect m2 $inner [expr {$column_top + 0.4}] [expr {$xg + $s * $column_x}] [expr {$nfet_y + 0.4}]

    # Switches: bottom plate on the inner strip from below, fp or fn on the
    # outer strip from above
    foreach bit {0 1} {
        set x [expr {$xg + $s * [lindex $switch_x $bit]}]
        set cell [transistor pecwin_switch$bit $x $row_y $orient]
        set plate [expr {$x - $s * [dict get $cell strip]}]
        set outer [expr {$x + $s * [dict get $cell strip]}]
        wire m1 0.23 $plate [expr {$plate_y - 0.13}] $plate [expr {$row_y + 0.1}]
        lappend plates $plate
        lappend opps [list $outer [expr {$row_y + [dict get $cell height] - 0.13}]]
        set gate [expr {$row_y + [dict get $cell gate]}]
        rect m1 [expr {$x - 0.155}] [expr {$gate - 0.115}] [expr {$x + 0.155}] [expr {$gate + 0.3}]
        lappend gates [list $x $gate]
    }
    set x [lindex $plates 0]
    rect m3 [expr {$xg + $s * ($u0_x + $cu_w)}] [dict get $unit_y u0] [expr {$x + $s * 0.25}] $plate_y
    stack $x $plate_y m1 m3
    set x [lindex $plates 1]
    wire m4 0.46 $x [dict get $unit_y u1a] $x $plate_y
    stack $x $plate_y m1 m4

    lassign [lindex $opps 0] x0 y0
    lassign [lindex $opps 1] x1 y1
    stack $x0 $y0 m1 m3
    stack $x1 $y1 m1 m3
    set drop [expr {$xg + $s * $drop_x}]
    wire m3 0.5 $drop $ck_y $drop [expr {$y1 + 0.25}]
    rect m3 $x0 [expr {$y0 - 0.25}] [expr {$drop + $s * 0.25}] [expr {$y0 + 0.25}]
    rect m3 [expr {$x1 - $s * 0.25}] $y0 [expr {$drop + $s * 0.25}] $y1
    bus_feed [expr {$xg + $s * $feed_x}] $y0 $opp

    # Inverters: pfet on the row, nfet above the well, one gate poly; the
    # output reaches its switch gate on local interconnect
    foreach bit {0 1} net $trims {
        set x [expr {$xg + $s * [lindex $inverter_x $bit]}]
        set p [transistor pecwin_inverter_p $x $row_y $orient]
        set n [transistor pecwin_inverter_n $x $nfet_y $orient]
        rect poly [expr {$x - 0.075}] [expr {$row_y + [dict get $p poly_top] - 0.01}] \
            [expr {$x + 0.075}] [expr {$nfet_y + [dict get $n poly_bottom] + 0.01}]
        set supply [expr {$x - $s * [dict get $p strip]}]
        set output [expr {$x + $s * [dict get $p strip]}]
        wire m1 0.23 $supply $ring_y $supply [expr {$row_y + 0.2}]
        via mcon $supply $ring_y
        via via1 $supply $vssa_y
        wire m1 0.23 $output [expr {$row_y + 0.2}] $output [expr {$nfet_y + 0.2}]
        lassign [lindex $gates $bit] gate gate_y
        via mcon $output $gate_y
        wire li 0.17 $output $gate_y $gate $gate_y
        wire m1 0.26 $x [expr {$nfet_y + [dict get $n gate]}] $x [dict get $trim_y $net]
        via via1 $x [dict get $trim_y $net]
    }

    # vssa to both nfet sources and a substrate tap beside them
    set tap [expr {$xg + $s * $tap_x}]
    wire m2 0.26 $tap $vssa_y [expr {$xg + $s * $column_x}] $vssa_y
    area [expr {$tap - 0.085}] [expr {$vssa_y - 0.21}] [expr {$tap + 0.085}] [expr {$vssa_y + 0.21}]
    sky130::subconn_draw
    sky130::mcon_draw
    via via1 $tap $vssa_y
}

set group 0
foreach {name top opp out trim0 trim1 units} $sections {
    section [group_x [expr {$group / 2}]] [expr {$group % 2 ? "B" : "A"}] $opp [list $trim0 $trim1]
    incr group
}

# Row ends: a dummy source with all terminals on vdda, where the B section of
# the group beyond the left end and the A section beyond the right end would be
foreach {xg s} [list [group_x -1] 1 [group_x $group_count] -1] {
    set xc [expr {$xg + $s * $source_offset}]
    set drain [source_unit $xc [expr {-$s}] $vdda_y]
    set top [expr {$source_y + $source_top}]
    set up [expr {$drain - $s * 0.6}]
    rect m1 [expr {$drain + $s * 0.115}] [expr {$top - 0.23}] [expr {$up + $s * 0.13}] $top
    wire m1 0.26 $up [expr {$top - 0.23}] $up $vdda_y
    via via1 $up $vdda_y
}
rect nwell [expr {$row_left - $source_offset}] [expr {$source_y + $source_well_bottom}] \
    [expr {$row_right + $source_offset}] $well_top

# SUPPLY TRACKS AND BUSES
wire m2 $track $vdda_left $vdda_y [expr {-$vdda_left}] $vdda_y
wire m2 $track $strap_left $vbp_y [expr {-$strap_left}] $vbp_y
dict for {net y} $trim_y {
    wire m2 $track $strap_left $y [expr {-$strap_left}] $y
}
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
foreach {name top opp out trim0 trim1 units} $sections {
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
dict for {net y} $trim_y {
    net_label $net m2 $strap_left $y
}

select top cell
puts "pecwin_frontend: group pitch $group_width um, [expr {[box width] / 200.0}] um by [expr {[box height] / 200.0}] um"
file mkdir [file join $root build gds]
gds write [file join $root build gds pecwin_frontend.gds]
quit -noprompt
