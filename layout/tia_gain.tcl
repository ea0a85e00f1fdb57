# ------------------------------------------------------------------------------
# tia_gain.tcl  drawn gain stage, written to build/gds
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Total width, length and fingers as in cells/tia_gain.spice.  The replica is
# drawn as two halves of two fingers, one on each side of M1, and the supply
# resistor as nx straight runs in series.
set size {
    m1      {w 32   l 0.16 nf 20}
    rep     {w 3.2  l 0.16 nf 2}
    csupply {w 320  l 10   nf 16}
    unit    {w 2.85 l 3.3}
    bias    {w 0.69 l 41.4}
    supply  {w 0.8  l 184  nx 4}
    cc      {w 22.2 l 22.2}
}

# worst-corner currents of the stage and of the replica (0.646 and 0.121 mA at
# ff_hot)
set stage_current   0.7
set replica_current 0.13
set half_current    0.07

# Resistor row from the left, as the net at the top and at the bottom of each
# unit.  RS (units 4 and 5), RL (3 and 6) and the replica's degeneration (1, 2,
# 7 and 8) all have their centroid in the middle of the row.
set row_top    {dummy rep_src rep2 vddg source source out rep2 rep2 dummy}
set row_bottom {dummy rep1    vss  load1 vss  vss    load1 vss rep1 dummy}

# ------------------------------------------------------------------------------
# Spacing (um)
# ------------------------------------------------------------------------------
# A hole in the n-well is the isolated p-well of one device, 0.6 um outside its
# box.  The deep n-well reaches 1.03 um beyond the holes and the n-well 0.4 um
# beyond the deep n-well.
set hole_margin   0.6
set dnwell_inner  1.03
set dnwell_outer  0.4
set device_gap    2.6
set column_gap    3.0
set mim_gap       2.0
set track_space   0.8
set rail_width    1.0

# contact heads (half width, start and end beyond the body), measured on the
# generators
set unit_pad      {1.405 -0.025 2.02}
set bias_pad      {0.295 -0.055 2.05}

# metal1 beyond the supply resistor's ends, for its turns and terminals
set turn_reach    1.0

set output build/gds/tia_gain.gds

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
begin_cell tia_gain

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------
foreach name {m1 rep} {
    if {[dict get $size $name l] >= $both_ends} {
        error "$name is drawn with its own gate rows, meant for gates shorter than $both_ends um"
    }
}

# M1 and both replica halves get their own gate contact rows at both ends and
# a dummy finger at each end.  Identical cells are moved aside as soon as they
# are drawn.
set own_rows [list min_allc 0 topc 0 botc 0 \
    set_y_to_guard [expr {$row_ring - [dict get $sky130::ruleset gate_extension]}]]
fingers m1 sky130_fd_pr__nfet_01v8 m1 2 -50 +50 $own_rows
place m1 -100 -100
fingers rep_left sky130_fd_pr__nfet_01v8 rep 2 100 +50 $own_rows
place rep_left -200 -100
fingers rep_right sky130_fd_pr__nfet_01v8 rep 2 100 +50 $own_rows
place rep_right -300 -100
foreach n {1 2 3 4} {
    fingers cs$n sky130_fd_pr__nfet_01v8 csupply 0 100 100
    place cs$n -400 [expr {-100.0 * $n}]
}

set unit_params [list w [dict get $size unit w] l [dict get $size unit l] viagl 100 viagr 100]
set unit_pitch [pitch sky130_fd_pr__res_high_po_2p85 $unit_params nx]
device row sky130_fd_pr__res_high_po_2p85 [concat $unit_params [list nx [llength $row_top]]]
place row -500 -100

set bias_params [list w [dict get $size bias w] l [dict get $size bias l] viagl 100 viagr 100]
set bias_pitch [pitch sky130_fd_pr__res_high_po_0p69 $bias_params nx]
device brow sky130_fd_pr__res_high_po_0p69 [concat $bias_params [list nx 10]]
place brow -600 -100

# The supply resistor is generated as runs side by side and turned a quarter,
# so that they lie along the vdd rail.
set runs [dict get $size supply nx]
set run_l [expr {[dict get $size supply l] / double($runs)}]
set supply_params [list w [dict get $size supply w] l $run_l]
set supply_pitch [pitch sky130_fd_pr__res_generic_m1 $supply_params nx]
device rsupply sky130_fd_pr__res_generic_m1 [concat $supply_params [list nx $runs]]
select cell rsupply
clockwise 90
place rsupply -700 -100

# The plates are mirrored so that the bottom plate's metal4 strip faces the
# fol_out pin and the top plate leaves towards the bias row.
foreach name {cc1 cc2} y {-100 -200} {
    device $name sky130_fd_pr__cap_mim_m3_1 [list w [dict get $size cc w] l [dict get $size cc l]]
    select cell $name
    sideways
    place $name -800 $y
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The four supply capacitors are stacked at the bottom on shared guard rings,
# with the vss rail above them.  Above the rail, from the left: the coupling
# capacitors with fol_out on the left edge, the bias row, and the devices in
# their deep n-well over the resistor row.  The supply resistor sits at the
# top right, below the vdd rail, and out leaves on the right edge.
lassign [half cs1] cs_hw cs_hh
lassign [half m1] m1_hw m1_hh
lassign [half rep_left] rep_hw rep_hh
lassign [half row] row_hw row_hh
lassign [half brow] brow_hw brow_hh
lassign [half rsupply] rsupply_hh rsupply_hw
lassign [half cc1] cc_hw cc_hh

set cs_ring [expr {$cs_hh - $ring_inset}]
foreach n {1 2 3 4} {
    place cs$n $cs_hw [expr {$cs_hh + ($n - 1) * 2 * $cs_ring}]
}
set x_edge [expr {[get cs1 x2] + 2.0}]
set y_vss [expr {[get cs4 y2] + 0.8}]
set band [expr {$y_vss + $rail_width / 2.0 + 0.6}]

# coupling capacitors and bias row, tops level
set band_top [expr {$band + max(4 * $cc_hh + $mim_gap, 2 * $brow_hh)}]
set x_cc [expr {0.6 + $cc_hw}]
place cc1 $x_cc [expr {$band_top - $cc_hh}]
place cc2 $x_cc [expr {$band + $cc_hh}]
set x_brow [expr {[get cc1 x2] + $column_gap + $brow_hw}]
place brow $x_brow [expr {$band_top - $brow_hh}]

# device column: resistor row, then the deep n-well
set x_column [expr {[get brow x2] + $column_gap}]
set column_hw [expr {max($row_hw, $m1_hw + $device_gap + 2 * $rep_hw + $hole_margin + $dnwell_inner + $dnwell_outer)}]
set xc [expr {$x_column + $column_hw}]
set y_row [expr {$y_vss + $rail_width / 2.0 + 0.3 + $row_hh}]
place row $xc $y_row

set y_rep_src [expr {[get row y2] + $track_space}]
set y_out [expr {$y_rep_src + $track_space}]
set y_device [expr {$y_out + $track_space + $dnwell_outer + $dnwell_inner + $hole_margin + $m1_hh}]
set x_rep [expr {$m1_hw + $device_gap + $rep_hw}]
place m1 $xc $y_device
place rep_left [expr {$xc - $x_rep}] $y_device
place rep_right [expr {$xc + $x_rep}] $y_device

# supply resistor at the top right, rails at the top edge
set y_vbg_top [expr {$band_top + $track_space}]
set y_vdd [expr {$y_vbg_top + $track_space + $rail_width / 2.0}]
set x_rsupply [expr {$xc + $column_hw + $column_gap + $turn_reach + $rsupply_hw}]
place rsupply $x_rsupply [expr {$y_vdd - $rail_width / 2.0 - 0.3 - $rsupply_hh}]

# ------------------------------------------------------------------------------
# Local procedures
# ------------------------------------------------------------------------------
# centre of unit u of the resistor row and of the bias row
proc ux {u} {
    global xc unit_pitch row_top
    return [expr {$xc + ($u - ([llength $row_top] - 1) / 2.0) * $unit_pitch}]
}

proc bx {u} {
    global bias_pitch
    return [expr {[get brow cx] + ($u - 4.5) * $bias_pitch}]
}

# contact head of a resistor row unit (side 1 top, -1 bottom)
proc unit_head_y {side} {
    global unit_pad size
    return [unit_head [get row cy] [dict get $size unit l] $unit_pad $side]
}

proc bias_head_y {side} {
    global bias_pad size
    return [unit_head [get brow cy] [dict get $size bias l] $bias_pad $side]
}

# Landing of a metal3 (or metal4) drop on metal1: the cuts of each layer in a
# part of the box of their own, since cuts of different pitch that overlap in
# part break into slivers, and every metal over the whole box.  Each part is
# centred on the 10 nm grid, because Magic shifts the cut of a contact centred
# between grid points and two rows then come 0.165 um apart.  Returns the part
# of each cut layer.
proc landing {x1 y1 x2 y2 {top m3}} {
    set cut_layers [lrange {via1 via2 via3} 0 [expr {$top eq "m3" ? 1 : 2}]]
    set metals [lrange {m1 m2 m3 m4} 0 [llength $cut_layers]]
    set step [expr {($x2 - $x1) / double([llength $cut_layers])}]
    set parts {}
    set a $x1
    foreach type $cut_layers {
        set b [expr {$a + $step}]
        set dx [expr {round(($a + $b) / 0.02) * 0.01 - ($a + $b) / 2.0}]
        set dy [expr {round(($y1 + $y2) / 0.02) * 0.01 - ($y1 + $y2) / 2.0}]
        set part [list [expr {$a + 0.05 + $dx}] [expr {$y1 + $dy}] [expr {$b - 0.05 + $dx}] [expr {$y2 + $dy}]]
        via_array $type {*}$part
        lappend parts $part
        set a $b
    }
    foreach metal $metals {
        rect $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    return $parts
}

# via stack from metal1 up to metal4, with metal3 grown to its minimum area
proc tower {x y} {
    stack $x $y m1 m4
    rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
}

# ------------------------------------------------------------------------------
# M1, gain device
# ------------------------------------------------------------------------------
# Odd stripes are sources and even ones from 2 to nf drains on out.  Stripes 0
# and nf + 2 belong to the end dummies, which sit with the guard ring on the
# source, the body of M1.
lassign $finger(m1) n1 wf1 dx1
set cy1 [get m1 cy]
lassign [ring m1] rx1 ry1 rx2 ry2
set drain_y [cover_y m1 0]
set source_y [cover_y m1 1]

# drain strap, 0.4 um with one via1 on each of the 10 drain stripes
strap m1 [range 2 [expr {$n1 - 2}] 2] $drain_y 0.4
cuts m1_drain_vias $stage_current via1 [expr {[sx m1 2] - 0.1}] [expr {$drain_y - 0.3}] \
                                       [expr {[sx m1 [expr {$n1 - 2}]] + 0.1}] [expr {$drain_y + 0.3}]
cuts m1_drain_contacts $stage_current mcon [expr {[sx m1 2] - 0.2}] $cy1 \
                                           [expr {[sx m1 [expr {$n1 - 2}]] + 0.2}] [expr {$cy1 + $wf1 / 2.0}]

# source strap, 0.4 um with one via1 on each of the 11 source stripes, out to
# the guard ring on both sides
strap m1 [range 1 [expr {$n1 - 1}] 2] $source_y 0.4
wire m2 0.4 $rx1 $source_y $rx2 $source_y
via via1 $rx1 $source_y
via via1 $rx2 $source_y
cuts m1_source_vias $stage_current via1 [expr {[sx m1 1] - 0.1}] [expr {$source_y - 0.3}] \
                                        [expr {[sx m1 [expr {$n1 - 1}]] + 0.1}] [expr {$source_y + 0.3}]
cuts m1_source_contacts $stage_current mcon [expr {[sx m1 1] - 0.2}] [expr {$cy1 - $wf1 / 2.0}] \
                                            [expr {[sx m1 [expr {$n1 - 1}]] + 0.2}] $cy1

# dummy stripes onto the ring
foreach j [list 0 $n1] edge [list $rx1 $rx2] {
    rect m1 $edge [expr {$cy1 - $wf1 / 2.0}] [sx m1 $j] [expr {$cy1 + $wf1 / 2.0}]
}

# Gate rows joined by a metal2 frame on the left.  The gate arrives from the
# coupling capacitors in metal4 onto the top row.
lassign [gate_rows m1] gate_top gate_bottom
set frame [expr {$rx1 - 0.7}]
foreach y [list $gate_top $gate_bottom] {
    via via1 [gx m1 1] $y
    wire m2 0.3 [gx m1 1] $y $frame $y
}
wire m2 0.3 $frame $gate_bottom $frame $gate_top
set x_gate [gx m1 8]
tower $x_gate $gate_top

# ------------------------------------------------------------------------------
# Replica halves
# ------------------------------------------------------------------------------
# Stripe 2 is the drain on vbg, run in metal1 over the whole finger into both
# gate rows.  Stripes 1 and 3 are sources on rep_src with the dummies' stripes
# and the ring, which is the body.  Each half leaves its strap on its outer
# side and carries half the replica's current.
foreach name {rep_left rep_right} side {-1 1} {
    lassign [gate_rows $name] top bottom
    set x [sx $name 2]
    rect m1 [expr {$x - 0.115}] $bottom [expr {$x + 0.115}] $top

    set y [cover_y $name 1]
    set outer [expr {[ring_x $name $side] + $side * 0.8}]
    strap $name {0 1 3 4} $y 0.4
    wire m2 0.4 [ring_x $name -1] $y [ring_x $name 1] $y
    wire m2 0.3 [ring_x $name [expr {-$side}]] $y $outer $y
    via via1 [ring_x $name -1] $y
    via via1 [ring_x $name 1] $y
    set rep_outer($name) $outer
    set rep_strap($name) $y

    via via1 $x $top
    set rep_gate($name) [list $x $top]
    cuts ${name}_vbg_via $half_current via1 [expr {$x - 0.2}] [expr {$top - 0.2}] [expr {$x + 0.2}] [expr {$top + 0.2}]
}

# ------------------------------------------------------------------------------
# Deep n-well
# ------------------------------------------------------------------------------
# One deep n-well holds all three devices, each in a hole of the n-well of its
# own, since M1's body is source and the replica's rep_src.
set holes {}
foreach name {rep_left m1 rep_right} {
    lappend holes [list [expr {[get $name x1] - $hole_margin}] [expr {[get $name y1] - $hole_margin}] \
                        [expr {[get $name x2] + $hole_margin}] [expr {[get $name y2] + $hole_margin}]]
}
lassign [lindex $holes 0] hx1 hy1
lassign [lindex $holes end] - - hx2 hy2
set well_x1 [expr {$hx1 - $dnwell_inner}]
set well_y1 [expr {$hy1 - $dnwell_inner}]
set well_x2 [expr {$hx2 + $dnwell_inner}]
set well_y2 [expr {$hy2 + $dnwell_inner}]
rect dnwell $well_x1 $well_y1 $well_x2 $well_y2
set nx1 [expr {$well_x1 - $dnwell_outer}]
set ny1 [expr {$well_y1 - $dnwell_outer}]
set nx2 [expr {$well_x2 + $dnwell_outer}]
set ny2 [expr {$well_y2 + $dnwell_outer}]
rect nwell $nx1 $ny1 $nx2 $hy1
rect nwell $nx1 $hy2 $nx2 $ny2
set x $nx1
foreach hole $holes {
    lassign $hole a1 - a2 -
    rect nwell $x $hy1 $a1 $hy2
    set x $a2
}
rect nwell $x $hy1 $nx2 $hy2

# n-well tap on the upper side, above the right half, up to the vdd rail
set y_tap [expr {($hy2 + $ny2) / 2.0}]
set x_tap [expr {$hx2 - 1.0}]
rect nsubdiff [expr {$x_tap - 0.75}] [expr {$y_tap - 0.3}] [expr {$x_tap + 0.75}] [expr {$y_tap + 0.3}]
rect nsc [expr {$x_tap - 0.55}] [expr {$y_tap - 0.085}] [expr {$x_tap + 0.55}] [expr {$y_tap + 0.085}]
rect locali [expr {$x_tap - 0.65}] [expr {$y_tap - 0.2}] [expr {$x_tap + 0.65}] [expr {$y_tap + 0.2}]
rect viali [expr {$x_tap - 0.5}] [expr {$y_tap - 0.085}] [expr {$x_tap + 0.5}] [expr {$y_tap + 0.085}]
rect m1 [expr {$x_tap - 0.6}] [expr {$y_tap - 0.2}] [expr {$x_tap + 0.6}] [expr {$y_tap + 0.2}]
wire m1 0.3 $x_tap $y_tap $x_tap $y_vdd

# ------------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------------
set unit_l [dict get $size unit l]
lassign [unit_head_y 1] top_y1 top_y2
lassign [unit_head_y -1] bottom_y1 bottom_y2
lassign [ring row] ux1 uy1 ux2 uy2
set last_unit [expr {[llength $row_top] - 1}]

# Metal3 drops land in the lower part of a top head and metal2 joins run
# along the upper part, and the reverse at the bottom.
set land_y1 [expr {$top_y1 + 0.05}]
set land_y2 [expr {$top_y2 - 0.7}]
set join_top [expr {$top_y2 - 0.35}]
set join_bottom [expr {$bottom_y2 + 0.35}]
set load_y [expr {$bottom_y1 - 0.45}]

proc head_box {u y1 y2} {
    set x [ux $u]
    return [list [expr {$x - 1.2}] $y1 [expr {$x + 1.2}] $y2]
}

# pairs joined in metal1: RS at both ends, the replica's 7 and 8 at the top
join_heads [ux 4] [ux 5] [get row cy] $unit_l $unit_pad 1
join_heads [ux 4] [ux 5] [get row cy] $unit_l $unit_pad -1
join_heads [ux 7] [ux 8] [get row cy] $unit_l $unit_pad 1

# end dummies onto the guard ring, ring sides down to the vss rail
foreach side {1 -1} {
    lassign [unit_head_y $side] y1 y2
    rect m1 $ux1 $y1 [ux 0] $y2
    rect m1 [ux $last_unit] $y1 $ux2 $y2
}
foreach x [list $ux1 $ux2] {
    wire m1 0.3 $x $y_vss $x [get row cy]
}

# load1 across the bottom of RL, 0.5 um of metal2 with a row of via1 at each end
wire m2 0.5 [ux 3] $load_y [ux 6] $load_y
foreach u {3 6} {
    lassign [head_box $u [expr {$load_y - 0.25}] [expr {$load_y + 0.25}]] a1 b1 a2 b2
    via_array via1 $a1 $b1 $a2 $b2
    cuts load1_vias_$u $stage_current via1 $a1 $b1 $a2 $b2
}
section load1 $stage_current m2 [get row cx] [expr {$load_y - 0.5}] [get row cx] [expr {$load_y + 0.5}]

# rep1 across the bottom of the replica's series pair
wire m2 0.3 [ux 1] $join_bottom [ux 8] $join_bottom
foreach u {1 8} {
    via via1 [expr {[ux $u] - 0.16}] $join_bottom
    via via1 [expr {[ux $u] + 0.16}] $join_bottom
    cuts rep1_vias_$u $replica_current via1 [expr {[ux $u] - 0.4}] [expr {$join_bottom - 0.2}] \
                                            [expr {[ux $u] + 0.4}] [expr {$join_bottom + 0.2}]
}
section rep1 $replica_current m2 [ux 2] [expr {$join_bottom - 0.3}] [ux 2] [expr {$join_bottom + 0.3}]

# rep2 across the top of the replica's pairs
wire m2 0.3 [ux 2] $join_top [ux 7] $join_top
foreach u {2 7} {
    via via1 [expr {[ux $u] - 0.16}] $join_top
    via via1 [expr {[ux $u] + 0.16}] $join_top
}
cuts rep2_vias $replica_current via1 [expr {[ux 2] - 0.4}] [expr {$join_top - 0.2}] \
                                     [expr {[ux 2] + 0.4}] [expr {$join_top + 0.2}]
set x [expr {([ux 2] + [ux 3]) / 2.0}]
section rep2 $replica_current m2 $x [expr {$join_top - 0.3}] $x [expr {$join_top + 0.3}]

# vss drops from the bottom heads to the rail: RS together, the parallel
# replica units apart
rect m1 [expr {[ux 4] - 1.405}] $y_vss [expr {[ux 5] + 1.405}] $bottom_y1
set y [expr {[get row y1] + 0.1}]
section rs_vss $stage_current m1 [expr {[ux 4] - 1.6}] $y [expr {[ux 5] + 1.6}] $y
foreach u {2 7} {
    rect m1 [expr {[ux $u] - 0.5}] $y_vss [expr {[ux $u] + 0.5}] $bottom_y1
}
section rep_vss $half_current m1 [expr {[ux 2] - 0.7}] $y [expr {[ux 2] + 0.7}] $y

# ------------------------------------------------------------------------------
# Stage current path
# ------------------------------------------------------------------------------
# Source: two via2 on the strap at the centre, between the via1 cuts, and a
# metal3 drop onto the RS heads.
set x $xc
foreach j [list [expr {$n1 / 2 - 1}] [expr {$n1 / 2 + 1}]] {
    via via2 [sx m1 $j] $source_y
}
cuts source_exit $stage_current via2 [expr {$x - 0.7}] [expr {$source_y - 0.2}] [expr {$x + 0.7}] [expr {$source_y + 0.2}]
wire m3 1.3 $x $source_y $x $land_y2
lassign [landing [expr {$x - 1.2}] $land_y1 [expr {$x + 1.2}] $land_y2] part1 part2
cuts source_landing_via1 $stage_current via1 {*}$part1
cuts source_landing_via2 $stage_current via2 {*}$part2
set y [expr {([get m1 y1] + [get row y2]) / 2.0}]
section source_drop $stage_current m3 [expr {$x - 0.9}] $y [expr {$x + 0.9}] $y
foreach side {-1 1} {
    set x [expr {$xc + $side * 1.5 * $dx1}]
    section source_strap_$side [expr {$stage_current / 2.0}] m2 $x [expr {$source_y - 0.4}] $x [expr {$source_y + 0.4}]
}

# Drain: two via2 on the strap beside the last drain stripe, a metal3 drop
# onto the top of RL's second unit, and out to the right edge.
set x [sx m1 [expr {$n1 - 2}]]
wire m2 0.4 [sx m1 2] $drain_y [expr {[sx m1 [expr {$n1 - 1}]] + 0.2}] $drain_y
foreach j [list [expr {$n1 - 3}] [expr {$n1 - 1}]] {
    via via2 [sx m1 $j] $drain_y
}
cuts drain_exit $stage_current via2 [expr {$x - 0.7}] [expr {$drain_y - 0.2}] [expr {$x + 0.7}] [expr {$drain_y + 0.2}]
wire m3 1.3 $x $drain_y $x $land_y2
lassign [landing {*}[head_box 6 $land_y1 $land_y2]] part1 part2
cuts out_landing_via1 $stage_current via1 {*}$part1
cuts out_landing_via2 $stage_current via2 {*}$part2
set y [expr {([get m1 y1] + [get row y2]) / 2.0}]
section out_drop $stage_current m3 [expr {$x - 0.9}] $y [expr {$x + 0.9}] $y
set x [expr {$xc + 2.5 * $dx1}]
section drain_strap $stage_current m2 $x [expr {$drain_y - 0.4}] $x [expr {$drain_y + 0.4}]

wire m3 0.4 [sx m1 [expr {$n1 - 2}]] $y_out $x_edge $y_out
pin out m3 [expr {$x_edge - 0.2}] $y_out

# ------------------------------------------------------------------------------
# Replica paths
# ------------------------------------------------------------------------------
# rep_src: the left half straight down onto the first unit, the right half
# across to it under the devices.
set x_left $rep_outer(rep_left)
set x_right $rep_outer(rep_right)
wire m2 0.3 $x_left $rep_strap(rep_left) $x_left $join_top
via via1 $x_left $join_top
wire m2 0.3 $x_right $rep_strap(rep_right) $x_right $y_rep_src
wire m2 0.3 $x_left $y_rep_src $x_right $y_rep_src
cuts rep_src_via $replica_current via1 [expr {$x_left - 0.2}] [expr {$join_top - 0.2}] \
                                      [expr {$x_left + 0.2}] [expr {$join_top + 0.2}]
section rep_src $replica_current m2 [expr {$x_left - 0.3}] [expr {$y_rep_src + 0.5}] \
                                    [expr {$x_left + 0.3}] [expr {$y_rep_src + 0.5}]
section rep_src_track $half_current m2 $xc [expr {$y_rep_src - 0.3}] $xc [expr {$y_rep_src + 0.3}]

# vbg: both halves' gate rows up to a track over the deep n-well
set y_vbg [expr {$ny2 + $track_space}]
foreach name {rep_left rep_right} {
    lassign $rep_gate($name) x y
    wire m2 0.3 $x $y $x $y_vbg
}
set x_vbg [expr {$x_column - 1.5}]
wire m2 0.3 $x_vbg $y_vbg [lindex $rep_gate(rep_right) 0] $y_vbg
section vbg_track $replica_current m2 [expr {$x_vbg + 1.0}] [expr {$y_vbg - 0.3}] \
                                      [expr {$x_vbg + 1.0}] [expr {$y_vbg + 0.3}]

# ------------------------------------------------------------------------------
# Supply resistor and vddg
# ------------------------------------------------------------------------------
# The runs are joined in metal1 at alternate ends, which leaves both ends of
# the resistor on the left: the top run up to the vdd rail, the bottom one down
# to a landing and on to RL in metal3 over M1's left end.  Metal1 meets a run
# only beyond its end, since metal1 along its side would short part of it.
# Each turn adds about 1.1 squares (0.14 ohm) of plain metal1, which neither
# the model nor the extraction sees.
set run_hw [expr {[dict get $size supply w] / 2.0}]
set run_end [expr {$rsupply_hw - $run_l / 2.0}]
set body_x1 [expr {[get rsupply x1] + $run_end}]
set body_x2 [expr {[get rsupply x2] - $run_end}]
set turn_x1 [expr {[get rsupply x1] - $turn_reach}]
set turn_x2 [expr {[get rsupply x2] + $turn_reach}]
set run_y {}
for {set k 0} {$k < $runs} {incr k} {
    lappend run_y [expr {[get rsupply cy] + (($runs - 1) / 2.0 - $k) * $supply_pitch}]
}
set y_top [lindex $run_y 0]
set y_bottom [lindex $run_y end]

# top run
set x [get rsupply cx]
section supply_run $stage_current m1 $x [expr {$y_top - $run_hw - 0.07}] $x [expr {$y_top + $run_hw + 0.07}]

# turns, the first on the right
for {set k 0} {$k < $runs - 1} {incr k} {
    set upper [lindex $run_y $k]
    set lower [lindex $run_y [expr {$k + 1}]]
    if {$k % 2} {
        lassign [list $turn_x1 $body_x1] a1 a2
    } else {
        lassign [list $body_x2 $turn_x2] a1 a2
    }
    rect m1 $a1 [expr {$lower - $run_hw}] $a2 [expr {$upper + $run_hw}]
    set y [expr {($upper + $lower) / 2.0}]
    section supply_turn_$k $stage_current m1 [expr {$a1 - 0.5}] $y [expr {$a2 + 0.5}] $y
}

# vdd end
rect m1 $turn_x1 [expr {$y_top - $run_hw}] $body_x1 $y_vdd
set y [expr {$y_top + $run_hw + 0.15}]
section supply_vdd $stage_current m1 [expr {$turn_x1 - 0.5}] $y [expr {$body_x1 + 0.5}] $y

# vddg end and landing
set y_vddg [expr {[get rsupply y1] - $track_space - 0.75}]
rect m1 $turn_x1 $y_vddg $body_x1 [expr {$y_bottom + $run_hw}]
set y [expr {$y_bottom - $run_hw - $track_space / 2.0}]
section supply_vddg $stage_current m1 [expr {$turn_x1 - 0.5}] $y [expr {$body_x1 + 0.5}] $y
set x_landing [expr {$turn_x1 + 3.55}]
lassign [landing [expr {$x_landing - 3.5}] [expr {$y_vddg - 0.7}] [expr {$x_landing + 3.5}] [expr {$y_vddg + 0.7}] m4] part1 part2
cuts supply_via1 $stage_current via1 {*}$part1
cuts supply_via2 $stage_current via2 {*}$part2

set x [sx m1 2]
wire m3 0.8 $x_landing $y_vddg $x $y_vddg
wire m3 1.3 $x $y_vddg $x $land_y2
lassign [landing {*}[head_box 3 $land_y1 $land_y2]] part1 part2
cuts vddg_landing_via1 $stage_current via1 {*}$part1
cuts vddg_landing_via2 $stage_current via2 {*}$part2
section vddg_feed $stage_current m3 [expr {$x + 2.0}] [expr {$y_vddg - 0.6}] [expr {$x + 2.0}] [expr {$y_vddg + 0.6}]
set y [expr {([get m1 y1] + [get row y2]) / 2.0}]
section vddg_drop $stage_current m3 [expr {$x - 0.9}] $y [expr {$x + 0.9}] $y

# ------------------------------------------------------------------------------
# Supply capacitors
# ------------------------------------------------------------------------------
# Every stripe is on vss through a metal2 strap and the ring.  The gates are
# strapped on the top row and taken up to a metal4 trunk on vddg at the right.
set x_trunk [expr {$x_edge - 1.0}]
foreach n {1 2 3 4} {
    set name cs$n
    lassign $finger($name) nf wf dx
    capacitor_stripes $name
    set y [gate_strap $name [range 0 [expr {$nf - 1}]] 1]
    set cs_gate($n) $y
    set x [gx $name [expr {$nf - 1}]]
    tower $x $y
    wire m4 0.6 $x $y $x_trunk $y
}
wire m4 1.0 $x_trunk $cs_gate(1) $x_trunk $y_vddg
wire m4 1.0 $x_landing $y_vddg $x_trunk $y_vddg

# rings stacked on shared lines, up to the vss rail
foreach edge {-1 1} {
    set x [ring_x cs1 $edge]
    rect m1 [expr {$x - 0.115}] [get cs1 cy] [expr {$x + 0.115}] $y_vss
}

# ------------------------------------------------------------------------------
# Bias row
# ------------------------------------------------------------------------------
# Ten units in series from vbg at the top of the right unit to gate at the
# top of the left one.  The ring sides go down to the vss rail.
set bias_l [dict get $size bias l]
set side -1
for {set u 0} {$u < 9} {incr u} {
    join_heads [bx $u] [bx [expr {$u + 1}]] [get brow cy] $bias_l $bias_pad $side
    set side [expr {-$side}]
}
lassign [ring brow] bx1 by1 bx2 by2
foreach x [list $bx1 $bx2] {
    wire m1 0.3 $x $y_vss $x [get brow cy]
}
lassign [bias_head_y 1] - - y_bias_head

# vbg from the left edge along the top, to the bias row and the replica track
wire m2 0.3 0.15 $y_vbg_top $x_vbg $y_vbg_top
wire m2 0.3 $x_vbg $y_vbg_top $x_vbg $y_vbg
wire m2 0.3 [bx 9] $y_vbg_top [bx 9] $y_bias_head
via via1 [bx 9] $y_bias_head
section vbg_feed $replica_current m2 [expr {$x_vbg - 1.0}] [expr {$y_vbg_top - 0.3}] \
                                     [expr {$x_vbg - 1.0}] [expr {$y_vbg_top + 0.3}]
pin vbg m2 0.2 $y_vbg_top

# gate from the top plates to the left unit and on to M1, in metal4
set x_plates [expr {[get cc1 x2] + 1.0}]
tower [bx 0] $y_bias_head
wire m4 0.6 [expr {[get cc1 x2] - 1.0}] $y_bias_head $x_gate $y_bias_head
wire m4 0.4 $x_gate $y_bias_head $x_gate $gate_top
wire m4 1.0 $x_plates [get cc2 cy] $x_plates $y_bias_head
wire m4 1.0 [expr {[get cc2 x2] - 1.0}] [get cc2 cy] $x_plates [get cc2 cy]

# ------------------------------------------------------------------------------
# Coupling capacitors
# ------------------------------------------------------------------------------
# bottom plates joined on the left edge, where fol_out arrives
wire m3 0.6 [expr {[get cc1 x1] + 0.3}] [get cc2 cy] [expr {[get cc1 x1] + 0.3}] [get cc1 cy]
rect m3 0 [expr {($band + $band_top) / 2.0 - 0.3}] [expr {[get cc1 x1] + 0.6}] [expr {($band + $band_top) / 2.0 + 0.3}]
pin fol_out m3 0.2 [expr {($band + $band_top) / 2.0}]

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
bar m1 $rail_width 0 $x_edge $y_vss
section vss_rail [expr {$stage_current + $replica_current}] m1 [expr {$x_column - 0.5}] [expr {$y_vss - 0.6}] \
                                                                [expr {$x_column - 0.5}] [expr {$y_vss + 0.6}]
pin vss m1 0.5 $y_vss

bar m1 $rail_width 0 $x_edge $y_vdd
section vdd_rail $stage_current m1 [expr {$turn_x1 - 1.0}] [expr {$y_vdd - 0.6}] \
                                   [expr {$turn_x1 - 1.0}] [expr {$y_vdd + 0.6}]
pin vdd m1 0.5 $y_vdd

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
finish_cell $output
