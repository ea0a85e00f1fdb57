# ------------------------------------------------------------------------------
# tia_decap.tcl  drawn damped decoupling, written to build/gds
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Total width, length and fingers as in cells/tia_decap.spice.  Each of the
# four capacitor units is one generated device.
set size {
    unit  {w 320 l 10 nf 16}
    rdamp {w 20  l 2.32}
}
set units 4

# Contact head of the damping resistor, measured on the generator: half
# width, and start and end of its metal1 beyond the body.
set head {9.98 0.055 2.1}

# largest supply current of a 40 fC pulse
set current 0.3

# ------------------------------------------------------------------------------
# Spacing (um)
# ------------------------------------------------------------------------------
# Each unit holds a vss strip about its centre and shares a top strip with
# its neighbour across their common ring line.
set vss_half      4.5
set top_start     5.0
set band_half     0.625
set spine_width   10.0
set spine_gap     0.6
set ring_reach    0.3
set resistor_gap  1.0
set pad_reach     3.0

set output build/gds/tia_decap.gds

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
begin_cell tia_decap

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------
if {[dict get $size unit l] < $both_ends} {
    error "the units are strapped on gate contacts at both ends, which the kit draws from l = $both_ends um"
}

# Identical units share one cell, and Magic refuses a second copy on top of
# the first, so each unit is moved aside as soon as it is drawn.
for {set k 0} {$k < $units} {incr k} {
    fingers c$k sky130_fd_pr__nfet_01v8 unit 0 100 100
    place c$k [expr {-300.0 - 10 * $k}] -300
}

# The resistor is drawn without its guard ring, which would be li1 alone.  Its
# poly body on field oxide needs no tap, and the units' rings beside it tap the
# substrate.
device rdamp sky130_fd_pr__res_generic_po [list w [dict get $size rdamp w] l [dict get $size rdamp l] guard 0]
select cell rdamp
clockwise 90
select clear

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The units are stacked on shared ring lines and centred on the origin.  The
# top net runs in horizontal strips of metal2 and metal3 over the ring lines,
# joined by a spine on the left, and vss in strips over the units' centres,
# joined by a spine on the right.  The resistor sits left of the top spine,
# turned so that its heads face vdd and the spine.
lassign [half c0] unit_hw unit_hh
set unit_pitch [expr {2 * ($unit_hh - $ring_inset)}]
set y_first [expr {-($units - 1) / 2.0 * $unit_pitch}]
for {set k 0} {$k < $units} {incr k} {
    place c$k 0 [expr {$y_first + $k * $unit_pitch}]
}
lassign [ring c0] rx1 ry1 rx2 ry2
set x_top2 [expr {$rx1 - $ring_reach - $spine_gap}]
set x_top1 [expr {$x_top2 - $spine_width}]
set x_vss1 [expr {$rx2 + $ring_reach + $spine_gap}]
set x_vss2 [expr {$x_vss1 + $spine_width}]

# ring lines from the bottom, and unit centres
set line {}
for {set j 0} {$j <= $units} {incr j} {
    lappend line [expr {$y_first + ($j - 0.5) * $unit_pitch}]
}
set centre [lmap k [range 0 [expr {$units - 1}]] {get c$k cy}]

# turned a quarter, so its half width and height swap
lassign [half rdamp] rdamp_hh rdamp_hw
set x_rdamp [expr {$x_top1 - $resistor_gap - $rdamp_hw}]
place rdamp $x_rdamp 0

# ------------------------------------------------------------------------------
# Local procedures
# ------------------------------------------------------------------------------
# metal2 and metal3 over one box
proc plate {x1 y1 x2 y2} {
    rect m2 $x1 $y1 $x2 $y2
    rect m3 $x1 $y1 $x2 $y2
}

# head of the resistor on its left (-1) or right (1): x1 y1 x2 y2 of its metal1
proc head_box {side} {
    global head x_rdamp size
    lassign $head hw near far
    set hl [expr {[dict get $size rdamp l] / 2.0}]
    set xa [expr {$x_rdamp + $side * ($hl + $near)}]
    set xb [expr {$x_rdamp + $side * ($hl + $far)}]
    return [list [expr {min($xa, $xb)}] -$hw [expr {max($xa, $xb)}] $hw]
}

# ------------------------------------------------------------------------------
# Units
# ------------------------------------------------------------------------------
# Every stripe is vss and every gate is top.  Each stripe takes a column of
# via1 over the vss strip, and so does each side of the ring.
lassign $finger(c0) nf wf dx
foreach k [range 0 [expr {$units - 1}]] cy $centre {
    foreach x [concat [lmap j [range 0 $nf] {sx c$k $j}] $rx1 $rx2] {
        via_array via1 [expr {$x - 0.13}] [expr {$cy - $vss_half + 0.05}] \
                       [expr {$x + 0.13}] [expr {$cy + $vss_half - 0.05}]
    }
}

# The ring sides' metal1 runs unbroken from the bottom ring line to the top.
foreach x [list $rx1 $rx2] {
    rect m1 [expr {$x - 0.115}] [expr {[lindex $line 0] + 0.025}] \
            [expr {$x + 0.115}] [expr {[lindex $line end] - 0.025}]
}

# Gate contact rows on either side of a ring line are one metal1 band, from
# the near edge of one unit's pads to the near edge of the next one's, with
# three rows of via1 up to the top strip.
set band_x1 [expr {[gx c0 0] - $pad_hw(c0)}]
set band_x2 [expr {[gx c0 [expr {$nf - 1}]] + $pad_hw(c0)}]
foreach y $line {
    rect m1 $band_x1 [expr {$y - $band_half}] $band_x2 [expr {$y + $band_half}]
    via_array via1 [expr {$band_x1 + 0.03}] [expr {$y - 0.5}] [expr {$band_x2 - 0.03}] [expr {$y + 0.5}]
}

# ------------------------------------------------------------------------------
# Strips and spines
# ------------------------------------------------------------------------------
# Hand estimate of the wiring in series with the resistor, with both pins fed
# at mid-height (ohm)
#   strips and spines, metal2 with metal3 at 0.034 ohm/sq     0.13
#   via1, via2 and mcon arrays, mostly at the heads           0.10
#   contacts to the units' gates and stripes                  0.09
#   total, against 5.6 ohm                                    0.32

# Metal3 doubles every strip, joined to its metal2 by three rows of via2.
foreach cy $centre {
    set x1 [expr {$rx1 - $ring_reach}]
    plate $x1 [expr {$cy - $vss_half}] $x_vss2 [expr {$cy + $vss_half}]
    via_array via2 [expr {$x1 + 0.1}] [expr {$cy - 0.65}] [expr {$x_vss2 - 0.1}] [expr {$cy + 0.65}]
}
foreach y $line j [range 0 $units] {
    set y1 [expr {$j == 0 ? $y - $band_half : [lindex $centre [expr {$j - 1}]] + $top_start}]
    set y2 [expr {$j == $units ? $y + $band_half : [lindex $centre $j] - $top_start}]
    set x2 [expr {$rx2 + $ring_reach}]
    set ym [expr {($y1 + $y2) / 2.0}]
    plate $x_top1 $y1 $x2 $y2
    via_array via2 [expr {$x_top1 + 0.1}] [expr {$ym - 0.65}] [expr {$x2 - 0.1}] [expr {$ym + 0.65}]
}
plate $x_top1 [expr {[lindex $line 0] - $band_half}] $x_top2 [expr {[lindex $line end] + $band_half}]
plate $x_vss1 [expr {[lindex $centre 0] - $vss_half}] $x_vss2 [expr {[lindex $centre end] + $vss_half}]

# ------------------------------------------------------------------------------
# Damping resistor
# ------------------------------------------------------------------------------
# The generator contacts each head with one row of 58 licon, 1.9 um beyond the
# body, so each head adds about 2.6 ohm of contacts (152 ohm each) and 4.6 ohm
# of poly (48.2 ohm/sq).  Neither LVS nor the capacitance-only extraction sees
# these 14 ohm in series with the 5.6 ohm body.

# Each head goes up to metal2 and metal3 through arrays over its whole metal1.
# The top head joins the spine, and the vdd head is the pin's pad.
foreach side {-1 1} {
    lassign [head_box $side] x1 y1 x2 y2
    via_array via1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
    set reach($side) [expr {$side > 0 ? $x_top1 : $x1 - $pad_reach}]
    set xa [expr {min($x1, $reach($side))}]
    set xb [expr {max($x2, $reach($side))}]
    plate $xa $y1 $xb $y2
    via_array via2 [expr {$xa + 0.05}] [expr {$y1 + 0.05}] [expr {$xb - 0.05}] [expr {$y2 - 0.05}]
}

# ------------------------------------------------------------------------------
# Pins and current paths
# ------------------------------------------------------------------------------
# The block carries no DC current, and the path check refuses an empty list,
# so the main feeds are stated at the largest current of a 40 fC pulse.
lassign [head_box -1] x1 y1 x2 y2
pin vdd m3 [expr {($reach(-1) + $x2) / 2.0}] 0
cuts damp_vdd $current via1 $x1 $y1 $x2 $y2
lassign [head_box 1] x1 y1 x2 y2
cuts damp_top $current via1 $x1 $y1 $x2 $y2

set y [lindex $centre 0]
section top_spine $current m3 [expr {$x_top1 - 0.3}] $y [expr {$x_top2 + 0.3}] $y
set y [lindex $line 1]
section vss_spine $current m3 [expr {$x_vss1 - 0.3}] $y [expr {$x_vss2 + 0.3}] $y
pin vss m3 [expr {($x_vss1 + $x_vss2) / 2.0}] 0

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
finish_cell $output
