# ------------------------------------------------------------------------------
# draw.tcl  drawing procedures shared by the block scripts
# ------------------------------------------------------------------------------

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

# Own gate contact row (see gate_row), from the diffusion edge: start of its
# local interconnect, that interconnect's length, and the guard ring's centre.
set row_start    0.19
set row_li       0.35
set row_ring     1.045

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
    global top
    cellname create probe
    load probe
    lassign [generate one $kind [concat $params [list $key 2]]] a1 b1 a2 b2
    select clear
    box values 0 0 0 0
    lassign [generate two $kind [concat $params [list $key 3]]] c1 d1 c2 d2
    load $top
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

# ring side of a device: x of its left (-1) or right (1) ring line
proc ring_x {name side} {
    lassign [ring $name] rx1 ry1 rx2 ry2
    return [expr {$side < 0 ? $rx1 : $rx2}]
}

# metal2 strap across the listed stripes, with a column of via1 cuts on each
proc strap {name stripes y width {rows 1}} {
    global via_pitch
    set step [dict get $via_pitch via1]
    set xs {}
    foreach j $stripes {
        lappend xs [sx $name $j]
        for {set r 0} {$r < $rows} {incr r} {
            via via1 [sx $name $j] [expr {$y + ($r - ($rows - 1) / 2.0) * $step}]
        }
    }
    wire m2 $width [tcl::mathfunc::min {*}$xs] $y [tcl::mathfunc::max {*}$xs] $y
}

# Every stripe of a MOS capacitor on its guard ring: a metal2 strap across
# all stripes at the device's middle, taken to both ring lines.
proc capacitor_stripes {name} {
    global finger
    lassign $finger($name) nf wf dx
    set cy [get $name cy]
    strap $name [range 0 $nf] $cy 0.4
    foreach edge {-1 1} {
        set x [ring_x $name $edge]
        via via1 $x $cy
        wire m2 0.4 [sx $name [expr {$edge < 0 ? 0 : $nf}]] $cy $x $cy
    }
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
proc fingers {name kind entry extra drain source {options {}}} {
    global size finger kind_of pad_hw cover gate_length pad_width
    set w [dict get $size $entry w]
    set l [dict get $size $entry l]
    set nf [dict get $size $entry nf]
    set total [expr {$nf + $extra}]
    set wf [expr {$w / double($nf)}]
    set cover($name) [list $drain $source]
    set params [concat [list w $wf l $l viagl 100 viagr 100 viadrn $drain viasrc $source] $options]
    set dx [pitch $kind $params nf]
    set finger($name) [list $total $wf $dx]
    set kind_of($name) [string range $kind 14 17]
    set gate_length($name) $l
    set pad_hw($name) [expr {max($pad_width / 2.0, ($l - 0.04) / 2.0)}]
    device $name $kind [concat $params [list nf $total]]
}

# Full row of own gate contacts at one end (side 1 top, -1 below), for a
# device generated with topc 0 and botc 0.  Its pad is 0.05 um of poly over
# the contact across the gate and 0.08 um along it (licon.8 and licon.8a), so
# pads on a 0.48 um finger pitch keep the 0.21 um poly spacing that the kit's
# square pads miss below both_ends.  Each pad has its own local interconnect
# along the gate, 0.17 um clear of the stripes'.  Returns the contact row.
proc gate_row {name side gates} {
    global finger gate_length row_start row_li
    lassign $finger($name) nf wf dx
    set edge [expr {[get $name cy] + $side * $wf / 2.0}]
    set y [expr {$edge + $side * ($row_start + $row_li / 2.0)}]
    set h [expr {$gate_length($name) / 2.0}]
    foreach k $gates {
        set x [gx $name $k]
        rect poly [expr {$x - $h}] [expr {$edge + $side * 0.1}] [expr {$x + $h}] $y
        rect poly [expr {$x - 0.135}] [expr {$y - 0.165}] [expr {$x + 0.135}] [expr {$y + 0.165}]
        rect li [expr {$x - 0.085}] [expr {$y - $row_li / 2.0}] [expr {$x + 0.085}] [expr {$y + $row_li / 2.0}]
        rect pc [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
        rect mcon [expr {$x - 0.085}] [expr {$y - 0.085}] [expr {$x + 0.085}] [expr {$y + 0.085}]
    }
    return $y
}

# Gate rows at both ends: pads on every gate, a metal1 strap over the active
# gates and the end dummies' pads onto the guard ring.  Returns the two rows.
proc gate_rows {name} {
    global finger pad_hw row_start row_ring
    lassign $finger($name) nf wf dx
    set last [expr {$nf - 1}]
    lassign [ring $name] rx1 ry1 rx2 ry2
    set cy [get $name cy]
    foreach side {1 -1} {
        set y [gate_row $name $side [range 0 $last]]
        set rows($side) $y
        set edge [expr {$cy + $side * $wf / 2.0}]
        rect m1 [expr {[gx $name 1] - $pad_hw($name)}] [expr {$edge + $side * $row_start}] \
                [expr {[gx $name [expr {$last - 1}]] + $pad_hw($name)}] [expr {$edge + $side * ($row_ring - 0.265)}]
        rect m1 $rx1 [expr {$y - 0.145}] [expr {[gx $name 0] + 0.115}] [expr {$y + 0.145}]
        rect m1 [expr {[gx $name $last] - 0.115}] [expr {$y - 0.145}] $rx2 [expr {$y + 0.145}]
    }
    return [list $rows(1) $rows(-1)]
}

proc range {first last {step 1}} {
    set out {}
    for {set n $first} {$n <= $last} {incr n $step} {
        lappend out $n
    }
    return $out
}

# ------------------------------------------------------------------------------
# Resistor rows
# ------------------------------------------------------------------------------
# Contact head of the units of a row centred on cy with bodies of the given
# length, at the top (side 1) or bottom (-1), from the head's half width and
# its start and end beyond the body (pad): near edge, far edge and middle.
proc unit_head {cy length pad side} {
    lassign $pad half near far
    set y1 [expr {$cy + $side * ($length / 2.0 + $near)}]
    set y2 [expr {$cy + $side * ($length / 2.0 + $far)}]
    return [list $y1 $y2 [expr {($y1 + $y2) / 2.0}]]
}

# metal1 across the heads of the units at xa and xb
proc join_heads {xa xb cy length pad side} {
    set half [lindex $pad 0]
    lassign [unit_head $cy $length $pad $side] y1 y2
    rect m1 [expr {min($xa, $xb) - $half}] $y1 [expr {max($xa, $xb) + $half}] $y2
}

# ------------------------------------------------------------------------------
# Via arrays
# ------------------------------------------------------------------------------
# Cuts on the kit's minimum pitch over a box, with the metal of both sides
# grown for the directional overlaps.  The box must hold at least one cut,
# with a micron's millionth allowed for rounding.
set via_pitch {via1 0.32 via2 0.48 via3 0.52}

proc via_array {type x1 y1 x2 y2} {
    global via_rule via_pitch
    set size [dict get $via_rule $type size]
    set step [dict get $via_pitch $type]
    set nx [expr {int(floor((abs($x2 - $x1) - $size) / $step + 1e-6)) + 1}]
    set ny [expr {int(floor((abs($y2 - $y1) - $size) / $step + 1e-6)) + 1}]
    if {$nx < 1 || $ny < 1} {
        error "via_array: $type does not fit in [expr {abs($x2 - $x1)}] by [expr {abs($y2 - $y1)}] um"
    }
    set cx [expr {($x1 + $x2) / 2.0}]
    set cy [expr {($y1 + $y2) / 2.0}]
    for {set a 0} {$a < $nx} {incr a} {
        for {set b 0} {$b < $ny} {incr b} {
            via $type [expr {$cx + ($a - ($nx - 1) / 2.0) * $step}] [expr {$cy + ($b - ($ny - 1) / 2.0) * $step}]
        }
    }
    return [expr {$nx * $ny}]
}

# ------------------------------------------------------------------------------
# Current paths
# ------------------------------------------------------------------------------
# Each main current path is stated where it is drawn: a section line across a
# wire, or a box around a via array, with the current it carries in mA.  The
# list goes beside the GDS, and layout/current_paths.py holds the drawn metal
# and cuts to the kit's ratings.
set current_paths {}

proc section {name current layer x1 y1 x2 y2} {
    global current_paths
    lappend current_paths [concat wire $name $current $layer [lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]]
}

proc cuts {name current layer x1 y1 x2 y2} {
    global current_paths
    lappend current_paths [concat cuts $name $current $layer [lmap v [list $x1 $y1 $x2 $y2] {format %.3f $v}]]
}

# ------------------------------------------------------------------------------
# Cell
# ------------------------------------------------------------------------------
proc begin_cell {name} {
    global top
    set top $name
    units internal
    snap internal
    load $name
    drc off
}

# GDS and its current paths, written beside each other
proc finish_cell {output} {
    global current_paths
    select top cell
    file mkdir [file dirname $output]
    gds write $output
    set file [open [file rootname $output].paths w]
    puts $file "# current paths of [file tail $output], written by its layout script"
    puts $file "# kind name current_ma layer x1 y1 x2 y2 (um)"
    foreach entry $current_paths {
        puts $file [join $entry " "]
    }
    close $file
    quit -noprompt
}
