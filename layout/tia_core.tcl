# ------------------------------------------------------------------------------
# tia_core.tcl  drawn TIA core, written to build/gds
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Total width, length and fingers as in cells/tia_core.spice.  The floorplan
# follows them.
set size {
    m1   {w 400   l 0.18 nf 80}
    m2   {w 100   l 0.3  nf 20}
    m3   {w 157.5 l 0.5  nf 45}
    s0   {w 180   l 0.15 nf 36}
    s1   {w 15    l 0.15 nf 3}
    s2   {w 8     l 0.15 nf 2}
    unit {w 1.41  l 9.65}
    cf   {w 5.35  l 5.35}
}

# units of 2.5 kohm in the 5, 15 and 30 kohm legs
set leg_units {2 6 12}

# ------------------------------------------------------------------------------
# Spacing (um)
# ------------------------------------------------------------------------------
set gap          1.0
set well_gap     1.6
set switch_gap   1.5
set track_space  0.5
set jog_space    0.7
set rail_width   1.5

set output build/gds/tia_core.gds

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
begin_cell tia_core

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------
if {[dict get $size m1 nf] % 2} {
    error "m1 needs an even number of fingers to keep a source stripe at each end"
}
foreach name {m2 m3} {
    if {[dict get $size $name l] < $both_ends} {
        error "$name is strapped on gate contacts at both ends, which the kit draws from l = $both_ends um"
    }
}
foreach leg {0 1 2} k $leg_units {
    if {$k % 2} {
        error "leg $leg needs an even number of units to split it about the centre"
    }
}

# M1 gets its own gate contact rows at both ends (gate_row).
set own_rows [list min_allc 0 topc 0 botc 0 \
    set_y_to_guard [expr {$row_ring - [dict get $sky130::ruleset gate_extension]}]]
fingers m1 sky130_fd_pr__nfet_01v8 m1 2 -50 100 $own_rows
fingers m2 sky130_fd_pr__nfet_01v8 m2 0 +40 20
fingers m3 sky130_fd_pr__pfet_01v8 m3 0 -40 20
foreach n {0 1 2} {
    fingers s$n sky130_fd_pr__nfet_01v8 s$n 0 +40 -40
}

set unit_w [dict get $size unit w]
set unit_l [dict get $size unit l]
set units [expr {2 + 2 * [tcl::mathop::+ {*}[lmap k $leg_units {expr {$k / 2}}]]}]
set unit_params [list w $unit_w l $unit_l viagl 100 viagr 100]
set unit_pitch [pitch sky130_fd_pr__res_high_po_1p41 $unit_params nx]
device row sky130_fd_pr__res_high_po_1p41 [concat $unit_params [list nx $units]]
device cf sky130_fd_pr__cap_mim_m3_1 [list w [dict get $size cf w] l [dict get $size cf l]]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bands from the bottom: M1, M2 with Cf, M3 in its well, the resistor row and
# the switches.  Every band is centred on x = 0.
lassign [half m1] w1 h1
lassign [half m2] w2 h2
lassign [half m3] w3 h3
lassign [half row] wr hr
lassign [half cf] wc hc

set y_m1 $h1
set y_m2 [expr {$y_m1 + $h1 + $gap + $h2}]
set y_m3 [expr {$y_m2 + $h2 + $well_gap + $h3}]
set y_row [expr {$y_m3 + $h3 + $well_gap + $hr}]

place m1 0 $y_m1
place m2 0 $y_m2
place m3 0 $y_m3
place row 0 $y_row
place cf [expr {$w2 + 1.5 * $gap + $wc}] $y_m2

# units from the centre outwards: 5 kohm leg innermost
proc ux {u} {
    global units unit_pitch
    return [expr {($u - ($units - 1) / 2.0) * $unit_pitch}]
}

set inner_left [expr {$units / 2 - 1}]
set inner_right [expr {$units / 2}]
foreach leg {0 1 2} n $leg_units {
    set left($leg) {}
    set right($leg) {}
    for {set m 0} {$m < $n / 2} {incr m} {
        lappend left($leg) $inner_left
        lappend right($leg) $inner_right
        incr inner_left -1
        incr inner_right
    }
    set landing($leg) [expr {[ux [lindex $left($leg) 0]] - 0.3}]
}

# Each switch sits above the switch end of its leg, pushed right where it
# would overlap its neighbour.
set top_y2 [expr {$y_row + $unit_l / 2.0 + [lindex $unit_pad 2]}]
set track_top [expr {$top_y2 + 0.5 + 2 * $track_space + 0.15}]
set switch_h 0
foreach n {0 1 2} {
    set switch_h [expr {max($switch_h, [lindex [half s$n] 1])}]
}
set y_sw [expr {$track_top + 3 * $jog_space + 0.8 + $switch_h}]
set next_x -1e9
foreach leg {2 1 0} {
    lassign [half s$leg] hw hh
    set x [expr {max($landing($leg), $next_x + $hw)}]
    place s$leg $x $y_sw
    set next_x [expr {$x + $hw + $switch_gap}]
}

# rails and pins clear of every band
set x_rail [expr {max($w1, $w2 + 2 * ($gap + $wc), $w3, $wr, [get s0 x2], -[get s2 x1] + 0.7) + 2.6}]
set x_edge [expr {$x_rail + $rail_width / 2.0 + 1.0}]
set x_in [expr {$x_rail - 1.3}]

# ------------------------------------------------------------------------------
# M1, input device
# ------------------------------------------------------------------------------
# Odd stripes are sources on vss and even ones from 2 to nf drain1.  Stripes 0
# and nf + 2 belong to the end dummies, whose gates, sources and drains are all
# on vss.
lassign $finger(m1) n1 wf1 dx1
set cy1 [get m1 cy]
lassign [ring m1] rx1 ry1 rx2 ry2
set vss1_y [expr {$cy1 - $wf1 / 4.0}]
set drain1_y [cover_y m1 0]
set last [expr {$n1 - 1}]

# source strap, 1.2 um with one via1 on each of the 41 source stripes
strap m1 [range 1 [expr {$n1 - 1}] 2] $vss1_y 1.2

# drain1 strap, 0.8 um with one via1 on each of the 40 drain stripes
strap m1 [range 2 [expr {$n1 - 2}] 2] $drain1_y 0.8

# Each end of the source strap drops to the outer stripe and the guard ring
# through 26 via1 cuts, enough for the whole source current, so that an
# uneven split between the ends stays within the rating.
set inner [expr {$wf1 / 2.0 - 0.3}]
foreach side {-1 1} ring_x [list $rx1 $rx2] stripe [list 0 $n1] end {left right} {
    set x1 [expr {$ring_x + $side * 0.12}]
    set x2 [expr {[sx m1 $stripe] - $side * 0.12}]
    set y1 [expr {$cy1 - $inner}]
    set y2 [expr {$cy1 + $inner}]
    rect m1 $ring_x $y1 [sx m1 $stripe] $y2
    via_array via1 $x1 $y1 $x2 $y2
    rect m2 $x1 $y1 $x2 $y2
    cuts vss_vias_$end 1.82 via1 $x1 $y1 $x2 $y2
    set x [expr {[sx m1 $stripe] - $side * 0.24}]
    section vss_strap_$end 1.82 m2 $x [expr {$vss1_y - 0.7}] $x [expr {$vss1_y + 0.7}]
}
cuts m1_source_vias 1.82 via1 [expr {[sx m1 1] - 0.1}] [expr {$vss1_y - 0.3}] [expr {[sx m1 [expr {$n1 - 1}]] + 0.1}] [expr {$vss1_y + 0.3}]
cuts m1_drain_vias 1.82 via1 [expr {[sx m1 2] - 0.1}] [expr {$drain1_y - 0.3}] [expr {[sx m1 [expr {$n1 - 2}]] + 0.1}] [expr {$drain1_y + 0.3}]
set x [expr {([sx m1 [expr {$n1 / 2 - 1}]] + [sx m1 [expr {$n1 / 2 - 3}]]) / 2.0}]
section drain1_strap_m1 0.91 m2 $x [expr {$drain1_y - 0.6}] $x [expr {$drain1_y + 0.6}]

# guard ring to the vss rails over its full height, 7.1 um of metal1 a side
rect m1 [expr {-$x_rail}] $ry1 $rx1 $ry2
rect m1 $rx2 $ry1 $x_rail $ry2
set x [expr {-($rx2 + $x_rail) / 2.0}]
section vss_ring_left 1.82 m1 $x [expr {$ry1 - 0.2}] $x [expr {$ry2 + 0.2}]
section vss_ring_right 1.82 m1 [expr {-$x}] [expr {$ry1 - 0.2}] [expr {-$x}] [expr {$ry2 + 0.2}]

# Gate contact rows at both ends.  The straps are 0.6 um of metal1 over the
# 80 gates, joined at both ends by a metal2 frame, and the dummies' own pads
# go to the guard ring.
set frame_left [expr {$rx1 - 0.7}]
set frame_right [expr {$rx2 + 0.7}]
lassign [gate_rows m1] gate_top gate_bottom
foreach y [list $gate_top $gate_bottom] {
    foreach k [list 1 [expr {$last - 1}]] x [list $frame_left $frame_right] {
        via via1 [gx m1 $k] $y
        wire m2 0.3 [gx m1 $k] $y $x $y
    }
}
wire m2 0.4 $frame_left $gate_bottom $frame_left $gate_top
wire m2 0.4 $frame_right $gate_bottom $frame_right $gate_top

# gate leaves on the right, next to in, where the channel joins the two
set gate_y [expr {$cy1 + 1.2}]
wire m2 0.4 $frame_right $gate_y $x_edge $gate_y
pin gate m2 [expr {$x_edge - 0.3}] $gate_y

# ------------------------------------------------------------------------------
# M2, cascode
# ------------------------------------------------------------------------------
# Even stripes are sources on drain1 and odd ones drains on tia_out.  Each
# stripe carries up to 0.18 mA, so it gets two via1 cuts.
lassign $finger(m2) n2 wf2 dx2
set cy2 [get m2 cy]
lassign [ring m2] qx1 qy1 qx2 qy2
set source2_y [cover_y m2 0]
set out2_y [cover_y m2 1]

# drain1 strap, 0.8 um with 22 cuts; tia_out strap, 0.8 um with 20 cuts
strap m2 [range 0 $n2 2] $source2_y 0.8 2
strap m2 [range 1 $n2 2] $out2_y 0.8 2
cuts m2_source_vias 1.82 via1 [expr {[sx m2 0] - 0.1}] [expr {$source2_y - 0.4}] [expr {[sx m2 $n2] + 0.1}] [expr {$source2_y + 0.4}]
cuts m2_drain_vias 1.82 via1 [expr {[sx m2 1] - 0.1}] [expr {$out2_y - 0.4}] [expr {[sx m2 [expr {$n2 - 1}]] + 0.1}] [expr {$out2_y + 0.4}]
set x [expr {([sx m2 [expr {$n2 / 2 - 2}]] + 0.16 - 0.6) / 2.0}]
section drain1_strap_m2 0.91 m2 $x [expr {$source2_y - 0.6}] $x [expr {$source2_y + 0.6}]
set x [expr {[sx m2 [expr {$n2 / 2 + 2}]]}]
section tia_out_strap_m2 0.91 m2 $x [expr {$out2_y - 0.6}] $x [expr {$out2_y + 0.6}]

# drain1 from M1 straight up, 1.2 um
rect m2 -0.6 $drain1_y 0.6 $source2_y
set y [expr {([get m1 y2] + [get m2 y1]) / 2.0}]
section drain1_link 1.82 m2 -0.8 $y 0.8 $y

# vcas on the lower gate contacts
set vcas_y [gate_strap m2 [range 0 [expr {$n2 - 1}]] -1]

# The upper contacts stay apart, each grown to the metal1 minimum area,
# to keep a vcas strap away from the tia_out stripes.
lassign [pad_row m2 1] near far
foreach k [range 0 [expr {$n2 - 1}]] {
    rect m1 [expr {[gx m2 $k] - $pad_hw(m2)}] $near [expr {[gx m2 $k] + $pad_hw(m2)}] [expr {$far + 0.16}]
}
via via1 [gx m2 0] $vcas_y
wire m2 0.3 [gx m2 0] $vcas_y [expr {-$x_edge}] $vcas_y
pin vcas m2 [expr {-$x_edge + 0.3}] $vcas_y

bar m1 1.0 [expr {-$x_rail}] $qx1 $cy2

# ------------------------------------------------------------------------------
# M3, load
# ------------------------------------------------------------------------------
# Even stripes are sources on vdd and odd ones drains on tia_out.  The guard
# ring is the n-well tap.
lassign $finger(m3) n3 wf3 dx3
set cy3 [get m3 cy]
lassign [ring m3] px1 py1 px2 py2
set out3_y [cover_y m3 1]
set vdd_y [cover_y m3 0]

# The tia_out strap runs to the link in the middle, where each half brings
# 0.91 mA, and the vdd strap is fed from the left.  Each is widened only where
# its current needs it, which keeps tia_out apart from vdd.
set taper 7.9
strap m3 [range 1 $n3 2] $out3_y 0.32
wire m2 0.6 [expr {-$taper}] $out3_y $taper $out3_y
strap m3 [range 0 $n3 2] $vdd_y 1.0
wire m2 1.2 [expr {-$x_edge}] $vdd_y [expr {-$taper}] $vdd_y
wire m2 1.0 [expr {-$taper}] $vdd_y $px2 $vdd_y
via via1 $px1 $vdd_y
via via1 $px2 $vdd_y
pin vdd m2 [expr {-$x_edge + 0.5}] $vdd_y

# tia_out strap 0.6 um inside the taper and 0.32 um outside, 23 via1 cuts;
# vdd feed and strap 1.2 um to the taper and 1.0 um beyond, 23 via1 cuts
cuts m3_drain_vias 1.82 via1 [expr {[sx m3 1] - 0.1}] [expr {$out3_y - 0.3}] [expr {[sx m3 $n3] + 0.1}] [expr {$out3_y + 0.3}]
cuts vdd_source_vias 1.82 via1 [expr {[sx m3 0] - 0.1}] [expr {$vdd_y - 0.3}] [expr {[sx m3 [expr {$n3 - 1}]] + 0.1}] [expr {$vdd_y + 0.3}]
set x 1.45
section tia_out_strap_m3 0.92 m2 $x [expr {$out3_y - 0.45}] $x [expr {$out3_y + 0.35}]
set x [expr {([sx m3 [expr {$n3 - 12}]] + [sx m3 [expr {$n3 - 10}]]) / 2.0}]
section tia_out_strap_m3_outer 0.53 m2 $x [expr {$out3_y - 0.45}] $x [expr {$out3_y + 0.35}]
set x [expr {1.5 - $x_rail}]
section vdd_feed 1.82 m2 $x [expr {$vdd_y - 0.75}] $x [expr {$vdd_y + 0.75}]
set x [expr {([sx m3 0] + $px1) / 2.0}]
section vdd_strap 1.82 m2 $x [expr {$vdd_y - 0.75}] $x [expr {$vdd_y + 0.75}]
set x [expr {([sx m3 14] + [sx m3 16]) / 2.0}]
section vdd_strap_middle 1.29 m2 $x [expr {$vdd_y - 0.65}] $x [expr {$vdd_y + 0.65}]

set vbp_y [gate_strap m3 [range 0 [expr {$n3 - 1}]] 1]
via via1 [gx m3 0] $vbp_y
wire m2 0.3 [gx m3 0] $vbp_y [expr {-$x_edge}] $vbp_y
pin vbp m2 [expr {-$x_edge + 0.3}] $vbp_y

# ------------------------------------------------------------------------------
# tia_out between M2, M3 and Cf
# ------------------------------------------------------------------------------
# link between the straps, 1.2 um for the whole 1.82 mA
rect m2 -0.6 $out2_y 0.6 $out3_y
set y [expr {([get m2 y2] + [get m3 y1]) / 2.0}]
section tia_out_link 1.82 m2 -0.8 $y 0.8 $y

# The via stack keeps 1.34 um from the MIM (capm.11).
set cx1 [get cf x1]
set cx2 [get cf x2]
set cf_via [expr {$cx1 + $capm_inset - $capm_space - 0.3}]
wire m2 0.32 [sx m2 [expr {$n2 - 1}]] $out2_y $cf_via $out2_y
stack $cf_via $out2_y m2 m4
rect m3 [expr {$cf_via - 0.25}] [expr {$out2_y - 0.25}] [expr {$cf_via + 0.25}] [expr {$out2_y + 0.25}]
wire m4 0.4 $cf_via $out2_y [expr {$cx1 + 1.0}] $out2_y

# ------------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------------
# Units are numbered from the left.  Each leg has half its units on either side
# of the centre, the 5 kohm leg innermost, and runs from its switch at the top
# of the row to tia_out at the bottom.  Between the halves a metal2 track above
# the row carries the leg across, and a metal2 drop in the gap beside its outer
# unit takes it to the other side of the row.  A blind spur of the same leg
# runs down the mirrored gap, so that the metal beside the units is symmetric
# about the centre and none lies over a unit.
set cyr [get row cy]
lassign [ring row] ux1 uy1 ux2 uy2

proc unit_pad {side} {
    global cyr unit_l unit_pad
    return [unit_head $cyr $unit_l $unit_pad $side]
}

proc join_units {a b side} {
    global cyr unit_l unit_pad
    join_heads [ux $a] [ux $b] $cyr $unit_l $unit_pad $side
}

lassign [unit_pad 1] top_y1 top_y2 top_y
lassign [unit_pad -1] bottom_y1 bottom_y2 bottom_y
set out_y [expr {$bottom_y2 + 0.2}]

foreach leg {0 1 2} {
    set k [llength $left($leg)]
    set track_y [expr {$top_y2 + 0.5 + $leg * $track_space}]

    # left half from the switch outwards, right half inwards to tia_out
    set side -1
    for {set m 0} {$m < $k - 1} {incr m} {
        join_units [lindex $left($leg) $m] [lindex $left($leg) [expr {$m + 1}]] $side
        set side [expr {-$side}]
    }
    set side [expr {$k % 2 ? 1 : -1}]
    for {set m [expr {$k - 1}]} {$m > 0} {incr m -1} {
        set side [expr {-$side}]
        join_units [lindex $right($leg) $m] [lindex $right($leg) [expr {$m - 1}]] $side
    }

    # crossing: the drop beside the outer unit that ends at the bottom, out
    # to the track, and the top end of the other outer unit from the track
    set outer_left [lindex $left($leg) end]
    set outer_right [lindex $right($leg) end]
    if {$k % 2} {
        lassign [list $outer_left $outer_right -1] low high out
    } else {
        lassign [list $outer_right $outer_left 1] low high out
    }
    set drop [expr {[ux $low] + $out * $unit_pitch / 2.0}]
    set low_x [expr {[ux $low] + $out * 0.35}]
    set high_x [expr {[ux $high] + $out * 0.35}]
    via via1 $low_x $bottom_y
    wire m2 0.3 $low_x $bottom_y $drop $bottom_y
    foreach x [list $drop [expr {-$drop}]] {
        wire m2 0.3 $x $bottom_y $x $track_y
    }
    wire m2 0.3 [expr {-$drop}] $track_y $drop $track_y
    via via1 $high_x $top_y
    wire m2 0.3 $high_x $top_y $high_x $track_y

    # switch end and tia_out end
    stack $landing($leg) $top_y m1 m3
    set out_x($leg) [ux [lindex $right($leg) 0]]
    stack $out_x($leg) $out_y m1 m3
}

# tia_out along the outer edge of the bottom contacts and down to M3
wire m3 0.4 $out_x(0) $out_y $out_x(2) $out_y
wire m3 0.4 $out_x(0) $out_y $out_x(0) $out3_y
via via2 $out_x(0) $out3_y
pin tia_out m3 $out_x(0) [expr {($out_y + $out3_y) / 2.0}]

# end dummies onto the guard ring
foreach side {1 -1} {
    lassign [unit_pad $side] y1 y2
    rect m1 $ux1 $y1 [ux 0] $y2
    rect m1 [ux [expr {$units - 1}]] $y1 $ux2 $y2
}
bar m1 1.0 [expr {-$x_rail}] $ux1 $cyr
bar m1 1.0 $ux2 $x_rail $cyr

# ------------------------------------------------------------------------------
# Switches
# ------------------------------------------------------------------------------
# Even stripes are sources on the leg and odd ones drains on in.  The jogs of
# the leg links step up from the 5 kohm switch, whose link lies furthest right.
set in_y [expr {$y_sw + $switch_h + 1.0}]
foreach leg {2 1 0} {
    set name s$leg
    lassign $finger($name) ns wfs dxs
    set cys [get $name cy]
    lassign [ring $name] sx1 sy1 sx2 sy2
    set leg_y [cover_y $name 0]
    set drain_y [cover_y $name 1]
    strap $name [range 0 $ns 2] $leg_y 0.32
    strap $name [range 1 $ns 2] $drain_y 0.32

    # gate: top and bottom contacts joined by a metal2 frame on the left
    set frame [expr {$sx1 - 0.7}]
    foreach side {1 -1} {
        set gates [gates_on $name $side 0 [expr {$ns - 1}]]
        set y [gate_strap $name $gates $side]
        via via1 [gx $name [lindex $gates 0]] $y
        wire m2 0.3 [gx $name [lindex $gates 0]] $y $frame $y
        if {$side < 0} {
            set bottom $y
        }
    }
    set g_top [expr {$in_y + 1.5}]
    wire m2 0.3 $frame $bottom $frame $g_top
    pin g$leg m2 $frame [expr {$g_top - 0.2}]

    # leg down to its switch end, with a jog at its own height
    set first [sx $name 0]
    set last [sx $name [expr {2 * ($ns / 2)}]]
    set x [expr {min(max($landing($leg), $first), $last)}]
    set jog_y [expr {$track_top + 0.5 + $leg * $jog_space}]
    via via2 $x $leg_y
    wire m3 0.3 $x $leg_y $x $jog_y
    wire m3 0.3 $x $jog_y $landing($leg) $jog_y
    wire m3 0.3 $landing($leg) $jog_y $landing($leg) $top_y

    # drain up to the in bus
    set x [sx $name 1]
    via via2 $x $drain_y
    wire m3 0.3 $x $drain_y $x $in_y

    # guard ring to its neighbours and the rails
    lappend switch_rings $sx1 $sx2
}

set rings [concat [expr {-$x_rail}] $switch_rings $x_rail]
foreach {a b} $rings {
    bar m1 0.6 $a $b $y_sw
}

# ------------------------------------------------------------------------------
# Switch drains to the bottom plate of Cf (in)
# ------------------------------------------------------------------------------
set in_pin_y [expr {$cy1 - 1.2}]
wire m3 0.4 [sx s2 1] $in_y $x_in $in_y
wire m3 0.4 $x_in $in_y $x_in $in_pin_y
wire m3 0.4 $x_in [get cf cy] $cx2 [get cf cy]
wire m3 0.4 $x_in $in_pin_y $x_edge $in_pin_y
pin in m3 [expr {$x_edge - 0.3}] $in_pin_y

# ------------------------------------------------------------------------------
# vss rails
# ------------------------------------------------------------------------------
# 1.5 um of metal1, so that either side can carry the whole source current to
# the pin
set y_bottom [expr {[get m1 y1] - 1.0}]
wire m1 $rail_width [expr {-$x_rail}] $y_bottom [expr {-$x_rail}] $y_sw
wire m1 $rail_width $x_rail $y_bottom $x_rail $y_sw
wire m1 $rail_width [expr {-$x_rail}] $y_bottom $x_rail $y_bottom
pin vss m1 [expr {-$x_rail}] $y_bottom
set y [expr {($y_bottom + $rail_width / 2.0 + $ry1) / 2.0}]
section vss_rail_right 1.82 m1 [expr {$x_rail - 1.0}] $y [expr {$x_rail + 1.0}] $y
section vss_rail_bottom 1.82 m1 0 [expr {$y_bottom - 1.0}] 0 [expr {$y_bottom + 0.95}]

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
finish_cell $output
