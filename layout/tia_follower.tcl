# ------------------------------------------------------------------------------
# tia_follower.tcl  drawn source follower, written to build/gds
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Total width, length and fingers as in cells/tia_follower.spice.
set size {
    m1 {w 20 l 0.5 nf 4}
    m2 {w 16 l 1   nf 4}
}

# worst-corner current of the follower and its sink (0.201 mA at ff_hot)
set current 0.21

# ------------------------------------------------------------------------------
# Spacing (um)
# ------------------------------------------------------------------------------
# The native device's guard ring is the wider thick-oxide tap, so its centre
# line lies further in than the 1.8 V ring's.
set native_inset  0.325
set gap           0.4
set frame_space   0.7
set frame_width   0.3
set strap_width   0.6
set rail_width    1.0
set edge_space    0.3

set output build/gds/tia_follower.gds

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
begin_cell tia_follower

# metal2 strap across the listed stripes, each landed by two rows of via1,
# which is what a 0.6 um strap holds, and its stated via box
proc strap_path {path name stripes y width} {
    global current
    strap $name $stripes $y $width 2
    set x1 [expr {[sx $name [lindex $stripes 0]] - 0.3}]
    set x2 [expr {[sx $name [lindex $stripes end]] + 0.3}]
    cuts $path $current via1 $x1 [expr {$y - $width / 2.0}] $x2 [expr {$y + $width / 2.0}]
}

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------
foreach name {m1 m2} {
    if {[dict get $size $name l] < $both_ends} {
        error "$name is strapped on gate contacts at both ends, which the kit draws from l = $both_ends um"
    }
}

# Even stripes hold metal1 on their lower half and odd ones on their upper half.
fingers m1 sky130_fd_pr__nfet_03v3_nvt m1 0 +50 -50
fingers m2 sky130_fd_pr__nfet_01v8 m2 0 +50 -50

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The follower sits above its sink, both centred on x = 0.  tia_out and vbf
# leave on the left, towards the core and the bias, and fol_out on the right,
# towards the gain stage.  vdd runs along the top, over the follower's ring,
# and vss along the bottom.
lassign [half m1] w1 h1
lassign [half m2] w2 h2

set y_m2 $h2
set y_m1 [expr {2 * $h2 + $gap + $h1}]
place m1 0 $y_m1
place m2 0 $y_m2

lassign [ring m2] qx1 qy1 qx2 qy2
set px1 [expr {[get m1 x1] + $native_inset}]
set py1 [expr {[get m1 y1] + $native_inset}]
set px2 [expr {[get m1 x2] - $native_inset}]
set py2 [expr {[get m1 y2] - $native_inset}]

set x_frame1 [expr {$px1 - $frame_space}]
set x_frame2 [expr {$qx1 - $frame_space}]
set x_west [expr {$x_frame2 - $frame_width / 2.0 - $edge_space}]
set x_east [expr {[get m2 x2] + $edge_space}]
set y_vss [expr {$qy1 - $rail_width / 2.0}]
set y_vdd [expr {$py2 + $rail_width / 2.0}]

# ------------------------------------------------------------------------------
# M1, native follower
# ------------------------------------------------------------------------------
# Even stripes are sources on fol_out and odd ones drains on vdd.
lassign $finger(m1) n1 wf1 dx1
set cy1 [get m1 cy]
set fol1_y [cover_y m1 0]
set vdd1_y [cover_y m1 1]

# source 6 via1 and 21 mcon, drain 4 via1 and 14 mcon
strap_path follower_source m1 [range 0 $n1 2] $fol1_y $strap_width
strap_path follower_drain m1 [range 1 $n1 2] $vdd1_y $strap_width
cuts follower_source_contacts $current mcon [expr {[sx m1 0] - 0.2}] [expr {$cy1 - $wf1 / 2.0}] \
                                            [expr {[sx m1 $n1] + 0.2}] $cy1
cuts follower_drain_contacts $current mcon [expr {[sx m1 1] - 0.2}] $cy1 \
                                           [expr {[sx m1 [expr {$n1 - 1}]] + 0.2}] [expr {$cy1 + $wf1 / 2.0}]

# vdd straight up to the rail, 0.6 um wide
wire m2 $strap_width 0 $vdd1_y 0 $y_vdd
set y [expr {($vdd1_y + $strap_width / 2.0 + $py2) / 2.0}]
section follower_vdd $current m2 -0.5 $y 0.5 $y

# Gate straps above and below, joined by a metal2 frame on the left.  The
# frame stays narrow and close to the ring, since every femtofarad on tia_out
# slows the loop.
foreach side {1 -1} {
    set y [gate_strap m1 [range 0 [expr {$n1 - 1}]] $side]
    set gate1($side) $y
    via via1 [gx m1 0] $y
    wire m2 $frame_width [gx m1 0] $y $x_frame1 $y
}
wire m2 $frame_width $x_frame1 $gate1(-1) $x_frame1 $gate1(1)
wire m2 $frame_width $x_frame1 $cy1 $x_west $cy1
pin tia_out m2 [expr {$x_west + 0.15}] $cy1

# ------------------------------------------------------------------------------
# M2, sink
# ------------------------------------------------------------------------------
# Even stripes are sources on vss and odd ones drains on fol_out.
lassign $finger(m2) n2 wf2 dx2
set cy2 [get m2 cy]
set vss2_y [cover_y m2 0]
set fol2_y [cover_y m2 1]

# drain 4 via1 and 10 mcon, source 6 via1 and 15 mcon
strap_path sink_drain m2 [range 1 $n2 2] $fol2_y $strap_width
strap_path sink_source m2 [range 0 $n2 2] $vss2_y $strap_width
cuts sink_drain_contacts $current mcon [expr {[sx m2 1] - 0.2}] $cy2 \
                                       [expr {[sx m2 [expr {$n2 - 1}]] + 0.2}] [expr {$cy2 + $wf2 / 2.0}]
cuts sink_source_contacts $current mcon [expr {[sx m2 0] - 0.2}] [expr {$cy2 - $wf2 / 2.0}] \
                                        [expr {[sx m2 $n2] + 0.2}] $cy2

# vbf on gate straps above and below, joined by a metal2 frame on the left
foreach side {1 -1} {
    set y [gate_strap m2 [range 0 [expr {$n2 - 1}]] $side]
    set gate2($side) $y
    via via1 [gx m2 0] $y
    wire m2 $frame_width [gx m2 0] $y $x_frame2 $y
}
wire m2 $frame_width $x_frame2 $gate2(-1) $x_frame2 $gate2(1)
pin vbf m2 $x_frame2 $cy2

# ------------------------------------------------------------------------------
# fol_out between the devices
# ------------------------------------------------------------------------------
# straight down from follower to sink, 0.6 um wide
wire m2 $strap_width 0 $fol1_y 0 $fol2_y
set y [expr {([get m1 y1] + [get m2 y2]) / 2.0}]
section follower_out $current m2 -0.5 [expr {$y + 0.5}] 0.5 [expr {$y + 0.5}]
wire m2 $frame_width 0 $y $x_east $y
pin fol_out m2 [expr {$x_east - 0.15}] $y

# ------------------------------------------------------------------------------
# vss rail and guard rings
# ------------------------------------------------------------------------------
# sink sources straight down, 0.6 um of metal2 and 6 via1 onto the 1 um rail
wire m2 $strap_width 0 $vss2_y 0 $y_vss
set y [expr {($qy1 + $vss2_y) / 2.0}]
section sink_vss $current m2 -0.5 $y 0.5 $y
via_array via1 -0.3 [expr {$y_vss - $rail_width / 2.0}] 0.3 [expr {$y_vss + $rail_width / 2.0}]
cuts sink_rail $current via1 -0.35 [expr {$y_vss - $rail_width / 2.0}] 0.35 [expr {$y_vss + $rail_width / 2.0}]

bar m1 $rail_width $x_west $x_east $y_vss
section vss_rail $current m1 1.0 [expr {$y_vss - 0.6}] 1.0 [expr {$y_vss + 0.6}]
pin vss m1 [expr {$x_west + 0.5}] $y_vss

# The generated rings carry metal1 only on their sides.  Both of the sink's
# sides are taken down to the rail, and each side of the follower's ring steps
# out to the sink's across the gap, so the block taps the substrate on vss
# alone.
foreach x [list $qx1 $qx2] {
    wire m1 0.3 $x $y_vss $x [expr {$qy1 + 0.3}]
}
set y_join [expr {([get m1 y1] + [get m2 y2]) / 2.0}]
foreach side {-1 1} {
    set xa [expr {$side * $px2}]
    set xb [expr {$side * $qx2}]
    wire m1 0.3 $xa $py1 $xa $y_join
    wire m1 0.3 $xa $y_join $xb $y_join
    wire m1 0.3 $xb $y_join $xb $qy2
}

# ------------------------------------------------------------------------------
# vdd rail
# ------------------------------------------------------------------------------
bar m2 $rail_width $x_west $x_east $y_vdd
pin vdd m2 [expr {$x_west + 0.5}] $y_vdd

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
finish_cell $output
