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
# Kit geometry and spacing (um)
# ------------------------------------------------------------------------------
# The offsets were measured on the kit's generators: box edge to guard ring
# centre line, stripe end to gate contact, and the contact head of a unit
# (half width, start and end beyond the body).  A gate contact is pad_width
# wide, or 0.04 um narrower than a longer gate.  Below a gate length of
# both_ends the generators contact the gates of a multi-finger device at
# alternate ends.
set ring_inset   0.265
set pad_offset   {nfet 0.16 pfet 0.205}
set pad_height   0.23
set pad_width    0.29
set both_ends    0.26
set unit_pad     {0.655 -0.055 2.05}
set capm_inset   0.2
set capm_space   1.34
set gap          1.0
set well_gap     1.6
set switch_gap   1.5
set track_space  0.5
set jog_space    0.7
set rail_width   1.0

set output build/gds/tia_core.gds

# ------------------------------------------------------------------------------
# Drawing helpers
# ------------------------------------------------------------------------------
# um to Magic's internal units of 5 nm
proc i {x} {
    return [expr {int(round($x / 0.005))}]
}

proc rect {layer x1 y1 x2 y2} {
    box values [i [expr {min($x1, $x2)}]] [i [expr {min($y1, $y2)}]] \
               [i [expr {max($x1, $x2)}]] [i [expr {max($y1, $y2)}]]
    paint $layer
}

# wire of a given width between two points on one axis
proc wire {layer width x1 y1 x2 y2} {
    set h [expr {$width / 2.0}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
                [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# horizontal run that stops exactly at both ends
proc bar {layer width x1 x2 y} {
    set h [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $h}] $x2 [expr {$y + $h}]
}

# one cut with its metal on both sides, oversized for the directional overlaps
set via_rule {
    via1 {size 0.26 below {m1 0.03}  above {m2 0.03}}
    via2 {size 0.28 below {m2 0.045} above {m3 0.025}}
    via3 {size 0.32 below {m3 0.03}  above {m4 0.005}}
}

proc via {type x y} {
    global via_rule
    set x [expr {round($x / 0.005) * 0.005}]
    set y [expr {round($y / 0.005) * 0.005}]
    set rule [dict get $via_rule $type]
    set h [expr {[dict get $rule size] / 2.0}]
    foreach side {below above} {
        lassign [dict get $rule $side] metal extra
        set e [expr {$h + $extra}]
        rect $metal [expr {$x - $e}] [expr {$y - $e}] [expr {$x + $e}] [expr {$y + $e}]
    }
    rect $type [expr {$x - $h}] [expr {$y - $h}] [expr {$x + $h}] [expr {$y + $h}]
}

# via stack from metal1 (or metal2) up to the named metal
proc stack {x y from to} {
    set order {m1 m2 m3 m4}
    set cuts {via1 via2 via3}
    for {set n [lsearch $order $from]} {$n < [lsearch $order $to]} {incr n} {
        via [lindex $cuts $n] $x $y
    }
}

proc pin {name layer x y} {
    box values [i $x] [i $y] [i $x] [i $y]
    label $name c $layer
}

# ------------------------------------------------------------------------------
# Device placement
# ------------------------------------------------------------------------------
proc generate {name kind params} {
    set p [sky130::${kind}_defaults]
    foreach {key value} $params {
        dict set p $key $value
    }
    box values 0 0 0 0
    magic::gencell sky130::$kind $name {*}$p
    select cell $name
    return [box values]
}

# place a generated cell with its centre at x y, and record its box
proc place {name x y} {
    global geo
    select cell $name
    lassign [box values] x1 y1 x2 y2
    set dx [expr {[i $x] - ($x1 + $x2) / 2}]
    set dy [expr {[i $y] - ($y1 + $y2) / 2}]
    move e $dx
    move n $dy
    select cell $name
    lassign [box values] x1 y1 x2 y2
    foreach key {x1 y1 x2 y2} {
        dict set geo($name) $key [expr {[set $key] * 0.005}]
    }
    dict set geo($name) cx [expr {($x1 + $x2) * 0.0025}]
    dict set geo($name) cy [expr {($y1 + $y2) * 0.0025}]
    select clear
}

# half width and half height of a device's box
proc half {name} {
    global extent
    return $extent($name)
}

proc get {name key} {
    global geo
    return [dict get $geo($name) $key]
}

# Finger (or unit) pitch, from the growth of the box between two and three
# fingers.  A single finger would mislead, since short gates alternate their
# contacts only from two fingers on.
proc pitch {kind params key} {
    cellname create probe
    load probe
    lassign [generate one $kind [concat $params [list $key 2]]] a1 b1 a2 b2
    select clear
    box values 0 0 0 0
    lassign [generate two $kind [concat $params [list $key 3]]] c1 d1 c2 d2
    load tia_core
    cellname delete probe
    return [expr {(($c2 - $c1) - ($a2 - $a1)) * 0.005}]
}

proc device {name kind params} {
    global extent
    lassign [generate $name $kind $params] x1 y1 x2 y2
    set extent($name) [list [expr {($x2 - $x1) * 0.0025}] [expr {($y2 - $y1) * 0.0025}]]
    select clear
}

# stripe j (0 .. nf) and gate k (0 .. nf-1) of a MOS
proc sx {name j} {
    global finger
    lassign $finger($name) nf wf dx
    return [expr {[get $name cx] + ($j - $nf / 2.0) * $dx}]
}

proc gx {name k} {
    global finger
    lassign $finger($name) nf wf dx
    return [expr {[get $name cx] + ($k - ($nf - 1) / 2.0) * $dx}]
}

# gate contact row, side 1 on top and -1 below: near and far edge
proc pad_row {name side} {
    global finger pad_offset pad_height kind_of
    lassign $finger($name) nf wf dx
    set near [expr {$wf / 2.0 + [dict get $pad_offset $kind_of($name)]}]
    set far [expr {$near + $pad_height}]
    set cy [get $name cy]
    return [list [expr {$cy + $side * $near}] [expr {$cy + $side * $far}]]
}

# gate contact sides of gate k: 1 top, -1 bottom
proc gate_sides {name k} {
    global finger gate_length both_ends
    lassign $finger($name) nf wf dx
    if {$nf > 1 && $gate_length($name) < $both_ends} {
        return [expr {$k % 2 ? 1 : -1}]
    }
    return {1 -1}
}

# the gates from first to last that are contacted on one side
proc gates_on {name side first last} {
    set out {}
    for {set k $first} {$k <= $last} {incr k} {
        if {$side in [gate_sides $name $k]} {
            lappend out $k
        }
    }
    return $out
}

# height of the middle of the metal1 on even (0) or odd (1) stripes
proc cover_y {name parity} {
    global finger cover
    lassign $finger($name) nf wf dx
    set spec [lindex $cover($name) $parity]
    set part [expr {abs($spec) / 100.0 * $wf}]
    set cy [get $name cy]
    switch -- [string index $spec 0] {
        + {return [expr {$cy - ($wf - $part) / 2.0}]}
        - {return [expr {$cy + ($wf - $part) / 2.0}]}
        default {return $cy}
    }
}

# guard ring centre lines
proc ring {name} {
    global ring_inset
    return [list [expr {[get $name x1] + $ring_inset}] [expr {[get $name y1] + $ring_inset}] \
                 [expr {[get $name x2] - $ring_inset}] [expr {[get $name y2] - $ring_inset}]]
}

# metal2 strap across the listed stripes, with a via1 on each
proc strap {name stripes y width} {
    set xs {}
    foreach j $stripes {
        lappend xs [sx $name $j]
        via via1 [sx $name $j] $y
    }
    wire m2 $width [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# metal1 gate strap over the pads of the listed gates on one side
proc gate_strap {name gates side {grow 0.2}} {
    global pad_hw
    lassign [pad_row $name $side] y1 y2
    set y2 [expr {$y2 + $side * $grow}]
    set xs {}
    foreach k $gates {
        lappend xs [gx $name $k]
    }
    rect m1 [expr {[tcl::mathfunc::min {*}$xs] - $pad_hw($name)}] $y1 \
            [expr {[tcl::mathfunc::max {*}$xs] + $pad_hw($name)}] $y2
    return [expr {($y1 + $y2) / 2.0}]
}

# Metal1 covers only part of each stripe: even stripes (the kit's drains) as
# drain says and odd ones as source says, in percent of the finger from the
# bottom (+), from the top (-) or about the middle.  Nets then never run side
# by side in metal1 along a finger, and tia_out keeps short stubs.
proc fingers {name kind entry extra drain source} {
    global size finger kind_of pad_hw cover gate_length pad_width
    set w [dict get $size $entry w]
    set l [dict get $size $entry l]
    set nf [dict get $size $entry nf]
    set total [expr {$nf + $extra}]
    set wf [expr {$w / double($nf)}]
    set cover($name) [list $drain $source]
    set params [list w $wf l $l viagl 100 viagr 100 viadrn $drain viasrc $source]
    set dx [pitch $kind $params nf]
    set finger($name) [list $total $wf $dx]
    set kind_of($name) [string range $kind 14 17]
    set gate_length($name) $l
    set pad_hw($name) [expr {max($pad_width / 2.0, ($l - 0.04) / 2.0)}]
    device $name $kind [concat $params [list nf $total]]
}

proc range {first last {step 1}} {
    set out {}
    for {set n $first} {$n <= $last} {incr n $step} {
        lappend out $n
    }
    return $out
}

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
units internal
snap internal
load tia_core
drc off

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

fingers m1 sky130_fd_pr__nfet_01v8 m1 2 -50 100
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
strap m1 [concat 0 [range 1 [expr {$n1 - 1}] 2] $n1] $vss1_y 1.2
strap m1 [range 2 [expr {$n1 - 2}] 2] $drain1_y 0.6

# dummy gates out to the guard ring
set last [expr {$n1 - 1}]
foreach side [gate_sides m1 0] {
    lassign [pad_row m1 $side] near far
    rect m1 $rx1 $near [expr {[gx m1 0] + $pad_hw(m1)}] $far
}
foreach side [gate_sides m1 $last] {
    lassign [pad_row m1 $side] near far
    rect m1 [expr {[gx m1 $last] - $pad_hw(m1)}] $near $rx2 $far
}

# gate straps above and below, joined at both ends by a metal2 frame
set frame_left [expr {$rx1 - 0.7}]
set frame_right [expr {$rx2 + 0.7}]
foreach side {1 -1} {
    set gates [gates_on m1 $side 1 [expr {$n1 - 2}]]
    set y [gate_strap m1 $gates $side]
    set gate_row($side) $y
    foreach k [list [lindex $gates 0] [lindex $gates end]] x [list $frame_left $frame_right] {
        via via1 [gx m1 $k] $y
        wire m2 0.3 [gx m1 $k] $y $x $y
    }
}
set gate_top $gate_row(1)
set gate_bottom $gate_row(-1)
wire m2 0.4 $frame_left $gate_bottom $frame_left $gate_top
wire m2 0.4 $frame_right $gate_bottom $frame_right $gate_top

# gate leaves on the right, next to in, where the channel joins the two
set gate_y [expr {$cy1 + 1.2}]
wire m2 0.4 $frame_right $gate_y $x_edge $gate_y
pin gate m2 [expr {$x_edge - 0.3}] $gate_y

# outer stripes and guard ring to the vss rails
rect m1 $rx1 [expr {$cy1 - $wf1 / 2.0 + 0.3}] [sx m1 0] [expr {$cy1 + $wf1 / 2.0 - 0.3}]
rect m1 [sx m1 $n1] [expr {$cy1 - $wf1 / 2.0 + 0.3}] $rx2 [expr {$cy1 + $wf1 / 2.0 - 0.3}]
bar m1 1.0 [expr {-$x_rail}] $rx1 $cy1
bar m1 1.0 $rx2 $x_rail $cy1

# ------------------------------------------------------------------------------
# M2, cascode
# ------------------------------------------------------------------------------
# Even stripes are sources on drain1 and odd ones drains on tia_out.
lassign $finger(m2) n2 wf2 dx2
set cy2 [get m2 cy]
lassign [ring m2] qx1 qy1 qx2 qy2
set source2_y [cover_y m2 0]
set out2_y [cover_y m2 1]
strap m2 [range 0 $n2 2] $source2_y 0.6
strap m2 [range 1 $n2 2] $out2_y 0.32

# drain1 from M1 straight up
wire m2 0.6 0 $drain1_y 0 $source2_y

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
strap m3 [range 1 $n3 2] $out3_y 0.32
strap m3 [range 0 $n3 2] $vdd_y 1.0
wire m2 1.0 [expr {-$x_edge}] $vdd_y $px2 $vdd_y
via via1 $px1 $vdd_y
via via1 $px2 $vdd_y
pin vdd m2 [expr {-$x_edge + 0.5}] $vdd_y

set vbp_y [gate_strap m3 [range 0 [expr {$n3 - 1}]] 1]
via via1 [gx m3 0] $vbp_y
wire m2 0.3 [gx m3 0] $vbp_y [expr {-$x_edge}] $vbp_y
pin vbp m2 [expr {-$x_edge + 0.3}] $vbp_y

# ------------------------------------------------------------------------------
# tia_out between M2, M3 and Cf
# ------------------------------------------------------------------------------
wire m2 0.32 0 $out2_y 0 $out3_y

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
# the row carries the leg across, and a metal2 drop over one of its own units
# takes it to the other side of the row.
set cyr [get row cy]
lassign [ring row] ux1 uy1 ux2 uy2
lassign $unit_pad pad_x pad_in pad_out

proc unit_pad {side} {
    global cyr unit_l pad_in pad_out
    set y1 [expr {$cyr + $side * ($unit_l / 2.0 + $pad_in)}]
    set y2 [expr {$cyr + $side * ($unit_l / 2.0 + $pad_out)}]
    return [list $y1 $y2 [expr {($y1 + $y2) / 2.0}]]
}

proc join_units {a b side} {
    global pad_x
    lassign [unit_pad $side] y1 y2
    rect m1 [expr {min([ux $a], [ux $b]) - $pad_x}] $y1 [expr {max([ux $a], [ux $b]) + $pad_x}] $y2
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

    # crossing: over the outer left unit when it exits at the bottom,
    # otherwise over the outer right unit
    set outer_left [lindex $left($leg) end]
    set outer_right [lindex $right($leg) end]
    set xl [expr {[ux $outer_left] + 0.35}]
    set xr [expr {[ux $outer_right] - 0.35}]
    if {$k % 2} {
        set yl $bottom_y
        set yr $top_y
    } else {
        set yl $top_y
        set yr $bottom_y
    }
    via via1 $xl $yl
    via via1 $xr $yr
    wire m2 0.3 $xl $yl $xl $track_y
    wire m2 0.3 $xl $track_y $xr $track_y
    wire m2 0.3 $xr $track_y $xr $yr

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
set y_bottom [expr {[get m1 y1] - 1.0}]
wire m1 $rail_width [expr {-$x_rail}] $y_bottom [expr {-$x_rail}] $y_sw
wire m1 $rail_width $x_rail $y_bottom $x_rail $y_sw
wire m1 $rail_width [expr {-$x_rail}] $y_bottom $x_rail $y_bottom
pin vss m1 [expr {-$x_rail}] $y_bottom

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
select top cell
file mkdir [file dirname $output]
gds write $output
quit -noprompt
