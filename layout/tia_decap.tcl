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
    rdamp {w 2   l 88}
}
set units 4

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
set lead_length   2.0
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

# straight metal1 body, drawn upright
device rdamp sky130_fd_pr__res_generic_m1 [list w [dict get $size rdamp w] l [dict get $size rdamp l]]

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# The units are stacked on shared ring lines and centred on the origin.  The
# top net runs in horizontal strips of metal2 and metal3 over the ring lines,
# joined by a spine on the left, and vss in strips over the units' centres,
# joined by a spine on the right.  The resistor runs upright left of the top
# spine, with vdd at its upper end.  Its body is longer than the stack is
# high, so the top spine is carried down to meet the lower end's lead.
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

lassign [half rdamp] rdamp_hw rdamp_hh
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

# Metal1 lead at the resistor's lower (-1) or upper (1) end: x1 y1 x2 y2.  It
# covers the generator's own metal1 end and runs lead_length beyond it.
proc lead_box {side} {
    global x_rdamp x_top2 rdamp_hw rdamp_hh lead_length pad_reach size
    set body [expr {[dict get $size rdamp l] / 2.0}]
    set ya [expr {$side * $body}]
    set yb [expr {$side * ($rdamp_hh + $lead_length)}]
    if {$side > 0} {
        set x1 [expr {$x_rdamp - $rdamp_hw - $pad_reach}]
        set x2 [expr {$x_rdamp + $rdamp_hw}]
    } else {
        set x1 [expr {$x_rdamp - $rdamp_hw}]
        set x2 $x_top2
    }
    return [list $x1 [expr {min($ya, $yb)}] $x2 [expr {max($ya, $yb)}]]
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
# Hand estimate of the wiring in series with the resistor, with vss fed at
# mid-height and the top net at the foot of its spine (ohm)
#   strips and spines, metal2 with metal3 at 0.034 ohm/sq     0.22
#   resistor leads, their via1 and via2 arrays                0.20
#   contacts to the units' gates and stripes                  0.09
#   total, against 5.56 ohm                                   0.51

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
set y_foot [expr {min([lindex $line 0] - $band_half, [lindex [lead_box -1] 1])}]
plate $x_top1 $y_foot $x_top2 [expr {[lindex $line end] + $band_half}]
plate $x_vss1 [expr {[lindex $centre 0] - $vss_half}] $x_vss2 [expr {[lindex $centre end] + $vss_half}]

# ------------------------------------------------------------------------------
# Damping resistor
# ------------------------------------------------------------------------------
# Each lead goes up to metal2 and metal3 through arrays over its whole
# metal1.  The lower lead runs under the top spine and joins it, and the upper
# one reaches pad_reach to the left as the vdd pin's pad.
foreach side {-1 1} {
    lassign [lead_box $side] x1 y1 x2 y2
    rect m1 $x1 $y1 $x2 $y2
    plate $x1 $y1 $x2 $y2
    via_array via1 [expr {$x1 + 0.03}] [expr {$y1 + 0.03}] [expr {$x2 - 0.03}] [expr {$y2 - 0.03}]
    via_array via2 [expr {$x1 + 0.05}] [expr {$y1 + 0.05}] [expr {$x2 - 0.05}] [expr {$y2 - 0.05}]
}

# ------------------------------------------------------------------------------
# Pins and current paths
# ------------------------------------------------------------------------------
# The block carries no DC current, and the path check refuses an empty list,
# so the main feeds are stated at the largest current of a 40 fC pulse.
lassign [lead_box 1] x1 y1 x2 y2
pin vdd m3 [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
cuts damp_vdd $current via1 $x1 $y1 $x2 $y2
lassign [lead_box -1] x1 y1 x2 y2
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
