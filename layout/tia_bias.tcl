# ------------------------------------------------------------------------------
# tia_bias.tcl  drawn bias block, written to build/gds
# ------------------------------------------------------------------------------

# ------------------------------------------------------------------------------
# Device sizes
# ------------------------------------------------------------------------------
# Total width, length and fingers as in cells/tia_bias.spice.  A mirror unit is
# one generated device: two 40 um fingers for a pfet source, two 20 um fingers
# for its lvt cascode and one 8 um finger for an nfet.
set size {
    source     {w 80   l 1    nf 2}
    cascode    {w 40   l 1    nf 2}
    sink       {w 8    l 1    nf 1}
    load_diode {w 3.94 l 0.5  nf 1}
    load_shift {w 2    l 1    nf 1}
    load_pull  {w 2    l 1    nf 1}
    cas_copy   {w 1.11 l 0.3  nf 1}
    cas_triode {w 0.52 l 0.5  nf 1}
    fol_diode  {w 3.2  l 2.3  nf 1}
    cvcas      {w 320  l 2    nf 32}
    cvbp       {w 360  l 2    nf 36}
    ref_unit   {w 1.41 l 9.65}
}

# Mirror rows, from the left.  The two single copies flank the master, and the
# gain stage's six units stand three on each side, so their centroid is the
# master's.  The discriminator's unit stands outside the gain units, where it
# leaves their centroid in place.  A dummy closes each end, so every active
# unit has a unit on either side.
set pmos_order {dummy gain gain gain fol master cas gain gain gain disc dummy}
set pmos_out   {dummy vbg vbg vbg vbf vcp vcas vbg vbg vbg vbd dummy}

# The load sink's two units flank the reference and the sink (L R S L), so its
# centroid lies midway between theirs.
set nmos_order {dummy load ref sink load dummy}

# reference and vcp resistors in one row: dummy, 7 rref units, 3 rvcp units, dummy
set ref_units 7
set vcp_units 3

# ------------------------------------------------------------------------------
# Spacing (um)
# ------------------------------------------------------------------------------
set band_gap     1.5
set side_gap     3.5
set row_gap      2.0
set rail_width   1.0
set track_pitch  0.8
set small_gap    6.0
set bus_width    0.6

set output build/gds/tia_bias.gds

# ------------------------------------------------------------------------------
# Top cell
# ------------------------------------------------------------------------------
source [file join [file dirname [info script]] draw.tcl]
begin_cell tia_bias

# ------------------------------------------------------------------------------
# Generated devices
# ------------------------------------------------------------------------------
foreach n [list $ref_units $vcp_units] {
    if {$n % 2 == 0} {
        error "a resistor chain of $n units would end on the side where it starts"
    }
}

# Identical units share one cell, and Magic refuses a second copy on top of
# the first, so each unit is moved aside as soon as it is drawn.
foreach n [range 0 [expr {[llength $pmos_order] - 1}]] {
    fingers src$n sky130_fd_pr__pfet_01v8 source 0 100 100
    place src$n [expr {-100.0 - 10 * $n}] -100
    fingers cas$n sky130_fd_pr__pfet_01v8_lvt cascode 0 100 100
    place cas$n [expr {-100.0 - 10 * $n}] -200
}
foreach n [range 0 [expr {[llength $nmos_order] - 1}]] {
    fingers nbot$n sky130_fd_pr__nfet_01v8 sink 0 100 100
    place nbot$n [expr {-100.0 - 10 * $n}] -300
    fingers ntop$n sky130_fd_pr__nfet_01v8 sink 0 100 100
    place ntop$n [expr {-100.0 - 10 * $n}] -400
}
fingers load_diode sky130_fd_pr__pfet_01v8 load_diode 0 100 100
fingers load_shift sky130_fd_pr__pfet_01v8_lvt load_shift 0 100 100
fingers load_pull sky130_fd_pr__nfet_01v8 load_pull 0 100 100
fingers cas_copy sky130_fd_pr__nfet_01v8 cas_copy 0 100 100
fingers cas_triode sky130_fd_pr__nfet_01v8 cas_triode 0 100 100
fingers fol_diode sky130_fd_pr__nfet_01v8 fol_diode 0 100 100
fingers cvcas sky130_fd_pr__nfet_01v8 cvcas 0 100 100
fingers cvbp sky130_fd_pr__pfet_01v8 cvbp 0 100 100

set ref_params [list w [dict get $size ref_unit w] l [dict get $size ref_unit l] viagl 100 viagr 100]
set ref_pitch [pitch sky130_fd_pr__res_high_po_1p41 $ref_params nx]
device rrow sky130_fd_pr__res_high_po_1p41 [concat $ref_params [list nx [expr {$ref_units + $vcp_units + 2}]]]

# ------------------------------------------------------------------------------
# Local procedures
# ------------------------------------------------------------------------------
# metal1 from an outer stripe to the guard ring beside it, over the stripe
proc tie_ring {name j} {
    global finger
    lassign $finger($name) nf wf dx
    lassign [ring $name] rx1 ry1 rx2 ry2
    set x [sx $name $j]
    set edge [expr {$j == 0 ? $rx1 : $rx2}]
    set cy [get $name cy]
    rect m1 $x [expr {$cy - $wf / 2.0}] $edge [expr {$cy + $wf / 2.0}]
}

# gate pad of gate k joined in metal1 to stripe j, on every contacted side
proc tie_gate {name k j} {
    global finger pad_hw
    lassign $finger($name) nf wf dx
    set cy [get $name cy]
    foreach side [gate_sides $name $k] {
        lassign [pad_row $name $side] near far
        set inner [expr {$cy + $side * ($wf / 2.0 - 0.2)}]
        set x [sx $name $j]
        set x1 [expr {$x < [gx $name $k] ? $x - 0.115 : [gx $name $k]}]
        set x2 [expr {$x < [gx $name $k] ? [gx $name $k] : $x + 0.115}]
        rect m1 $x1 $inner $x2 $far
    }
}

# every stripe and gate of a dummy on its ring
proc tie_dummy {name} {
    global finger
    lassign $finger($name) nf wf dx
    tie_ring $name 0
    tie_ring $name $nf
    for {set k 0} {$k < $nf} {incr k} {
        tie_gate $name $k [expr {$k < $nf / 2.0 ? 0 : $nf}]
    }
    if {$nf > 1} {
        strap $name [range 0 $nf] [get $name cy] 0.3
    }
}

# gate pads of one side strapped in metal1, with a via1 at x (default the
# device's centre)
proc gate_via {name side {x {}}} {
    set gates [gates_on $name $side 0 [expr {[lindex $::finger($name) 0] - 1}]]
    set y [gate_strap $name $gates $side]
    if {$x eq ""} {
        set x [get $name cx]
    }
    via via1 $x $y
    return $y
}

# ring side metal1 made continuous between units stacked on one ring line
proc join_rings {xs y1 y2} {
    foreach x $xs {
        rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }
}

# via stack from a stripe up to metal3
proc stripe_stack {name j y} {
    stack [sx $name $j] $y m1 m3
    return [sx $name $j]
}

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# Bands from the bottom: vss rail, vcas decoupling, the output tracks, the
# mirror rows on the left with the reference side on the right, vbp
# decoupling and the vdd rail.  The right side holds the resistor row above
# the nfet mirror and the small devices.
lassign [half src0] src_hw src_hh
lassign [half cas0] cas_hw cas_hh
lassign [half nbot0] nmos_hw nmos_hh
set pmos_pitch [expr {2 * ($src_hw - $ring_inset)}]
set nmos_pitch [expr {2 * ($nmos_hw - $ring_inset)}]
set src_ring [expr {$src_hh - $ring_inset}]
set cas_ring [expr {$cas_hh - $ring_inset}]
set nmos_ring [expr {$nmos_hh - $ring_inset}]
lassign [half cvcas] cvcas_hw cvcas_hh
lassign [half cvbp] cvbp_hw cvbp_hh
lassign [half rrow] rrow_hw rrow_hh

set x_vdd [expr {$rail_width / 2.0}]
set x_mirror 2.0
set x_band $band_gap
set y_vss [expr {$rail_width / 2.0}]
set y_cvcas [expr {$rail_width + 0.5 + $cvcas_hh}]

# tracks from the bottom
set track_nets {vcas vbf vbg vbd}
set y 0
foreach net $track_nets {
    set track($net) [expr {$y_cvcas + $cvcas_hh + 1.2 + $y * $track_pitch}]
    incr y
}
set y_mirror [expr {$track([lindex $track_nets end]) + 1.4}]
set y_cas [expr {$y_mirror + $cas_ring}]
set y_src [expr {$y_cas + $cas_ring + $src_ring}]
set y_top [expr {$y_src + $src_ring}]
set y_cvbp [expr {$y_top + $ring_inset + $band_gap + $cvbp_hh}]
set y_vdd [expr {$y_cvbp + $cvbp_hh + 0.5 + $rail_width / 2.0}]

set n_pmos [llength $pmos_order]
set n_nmos [llength $nmos_order]
proc xp {c} {
    global x_mirror pmos_pitch
    return [expr {$x_mirror + ($c + 0.5) * $pmos_pitch}]
}
foreach c [range 0 [expr {$n_pmos - 1}]] {
    place src$c [xp $c] $y_src
    place cas$c [xp $c] $y_cas
}
set x_right [expr {$x_mirror + $n_pmos * $pmos_pitch}]

place cvcas [expr {$x_band + $cvcas_hw}] $y_cvcas
place cvbp [expr {$x_band + $cvbp_hw}] $y_cvbp

# resistor row under the vgp strap, nfet mirror below it on the same ring line
set x_ref [expr {$x_right + $ring_inset + $side_gap}]
set y_rrow [expr {$y_top - 1.1 - $rrow_hh}]
place rrow [expr {$x_ref + $rrow_hw}] $y_rrow
set x_nmos [expr {[get rrow x1] + $ring_inset}]
set nmos_top [expr {[get rrow y1] - 3.3}]
set y_ntop [expr {$nmos_top - $nmos_ring}]
set y_nbot [expr {$y_ntop - 2 * $nmos_ring}]
proc xn {k} {
    global x_nmos nmos_pitch
    return [expr {$x_nmos + ($k + 0.5) * $nmos_pitch}]
}
foreach k [range 0 [expr {$n_nmos - 1}]] {
    place nbot$k [xn $k] $y_nbot
    place ntop$k [xn $k] $y_ntop
}

# small nfets in one row beside the mirror, all on one vss bus below the row
set x [expr {$x_nmos + $n_nmos * $nmos_pitch + $small_gap}]
foreach name {load_pull cas_triode cas_copy fol_diode} {
    lassign [half $name] hw hh
    set x [expr {$x + $hw}]
    place $name $x $y_nbot
    set x [expr {$x + $hw + $row_gap}]
}

# load pfets right of the resistor row, each in its own well
set x [expr {[get rrow x2] + $side_gap}]
foreach name {load_diode load_shift} {
    lassign [half $name] hw hh
    set x [expr {$x + $hw}]
    place $name $x [expr {$y_top - 1.5 - 3.1}]
    set x [expr {$x + $hw + $side_gap}]
}

# right edge clear of the vbp decoupling and of both device rows
set x_edge [expr {max([get cvbp x2], [get fol_diode x2], [get load_shift x2]) + $band_gap}]
set x_vss [expr {$x_edge - $rail_width / 2.0}]

# ------------------------------------------------------------------------------
# Pfet mirror
# ------------------------------------------------------------------------------
# Each column is a source unit over its cascode, on shared guard rings.  The
# source's middle stripe (mid) drops in metal2 to the cascode's outer
# stripes, and the cascode's middle stripe is the output.  Outer source
# stripes sit on the ring lines, which a metal1 bus joins along the top.
set vgp_y 0
set vcp_y 0
foreach c [range 0 [expr {$n_pmos - 1}]] {
    set role [lindex $pmos_order $c]
    if {$role eq "dummy"} {
        tie_dummy src$c
        tie_dummy cas$c
        continue
    }
    tie_ring src$c 0
    tie_ring src$c 2
    set vgp_y [gate_via src$c 1]
    set vcp_y [gate_via cas$c -1]

    # mid in metal2, one via1 cut on each stripe (20 uA)
    set x [sx src$c 1]
    set mid_top [expr {$y_src - $src_ring + 1.13}]
    set mid_bottom [expr {$y_cas + $cas_ring - 1.13}]
    via via1 $x $mid_top
    wire m2 0.3 $x $mid_top $x $mid_bottom
    strap cas$c {0 2} $mid_bottom 0.3
    cuts mid$c 0.025 via1 [expr {$x - 0.3}] [expr {$mid_top - 0.3}] [expr {$x + 0.3}] [expr {$mid_top + 0.3}]

    set out($c) [sx cas$c 1]
}

# the gain stage's six units share one mid, joined above the vcp route
set gains [lsearch -all $pmos_order gain]
set y_gain [expr {$y_src + 10.0}]
foreach c $gains {
    via via1 [sx src$c 1] $y_gain
}
wire m2 0.3 [sx src[lindex $gains 0] 1] $y_gain [sx src[lindex $gains end] 1] $y_gain

# gate straps across the active units
wire m2 0.3 [xp 1] $vgp_y [xp [expr {$n_pmos - 2}]] $vgp_y
wire m2 0.3 [xp 1] $vcp_y [xp [expr {$n_pmos - 2}]] $vcp_y

# The master cascode is diode connected in metal1, from its middle stripe to
# its own gate strap.
set master [lsearch $pmos_order master]
set wf [lindex $finger(cas$master) 1]
rect m1 [expr {$out($master) - 0.115}] [expr {$y_cas - $wf / 2.0 + 0.2}] \
        [expr {$out($master) + 0.115}] [expr {$vcp_y + 0.1}]

# outputs down to their tracks, vcp up to the resistor row
foreach c [range 0 [expr {$n_pmos - 1}]] {
    set net [lindex $pmos_out $c]
    if {$net in {dummy vcp}} {
        continue
    }
    set y [expr {$y_cas - $cas_ring + 2.8}]
    stack $out($c) $y m1 m3
    wire m3 0.3 $out($c) $y $out($c) $track($net)
    via via2 $out($c) $track($net)
}
set y_vcp [expr {[get rrow y1] - 1.4}]
stack $out($master) [expr {$y_cas - 5.0}] m1 m3
wire m3 0.3 $out($master) [expr {$y_cas - 5.0}] $out($master) $y_vcp
via via2 $out($master) $y_vcp

# A vdd bus along the top ring line joins every ring line in metal1 and meets
# the vdd strap on the left.  The top and bottom sides of a ring are li1
# alone, so without the bus each column's current would cross them.
join_rings [lmap c [range 0 $n_pmos] {expr {$x_mirror + $c * $pmos_pitch}}] \
    [expr {$y_cas - $cas_ring + 0.1}] [expr {$y_top - 0.1}]
set y_vdd_bus [expr {$y_top - 0.05 + $bus_width / 2.0}]
bar m1 $bus_width 0 [expr {$x_right + 0.115}] $y_vdd_bus
set x [expr {$x_mirror - 0.5}]
section vdd_bus 0.22 m1 $x [expr {$y_vdd_bus - 0.6}] $x [expr {$y_vdd_bus + 0.6}]

# ------------------------------------------------------------------------------
# Nfet mirror
# ------------------------------------------------------------------------------
# Columns of a vbn unit under its cascode (gate iref).  The left stripe of the
# lower unit is vss on the ring line, the right stripes carry mid in metal2,
# and the cascode's left stripe is the output.
foreach k [range 0 [expr {$n_nmos - 1}]] {
    set role [lindex $nmos_order $k]
    if {$role eq "dummy"} {
        tie_dummy nbot$k
        tie_dummy ntop$k
        continue
    }
    tie_ring nbot$k 0
    set vbn_y [gate_via nbot$k -1]
    set iref_y [gate_via ntop$k 1]

    set x [sx nbot$k 1]
    set mid_top [expr {$y_nbot + $nmos_ring - 1.2}]
    set mid_bottom [expr {$y_ntop - $nmos_ring + 1.2}]
    via via1 $x $mid_top
    via via1 $x $mid_bottom
    wire m2 0.3 $x $mid_top $x $mid_bottom

    set nout($k) [sx ntop$k 0]
    stack $nout($k) $y_ntop m1 m3
}
# the two load units share one mid
set loads [lsearch -all $nmos_order load]
set a [sx nbot[lindex $loads 0] 1]
set b [sx nbot[lindex $loads end] 1]
via via1 $a $y_nbot
via via1 $b $y_nbot
wire m2 0.3 $a $y_nbot $b $y_nbot

# Ring lines run down to the vss bus under the row, which takes the whole
# row's current to the vss strap in metal1.
set first [xn 1]
set last [xn [expr {$n_nmos - 2}]]
set y_vss_bus [expr {$y_nbot - $nmos_hh - 0.3 - $bus_width / 2.0}]
join_rings [lmap k [range 0 $n_nmos] {expr {$x_nmos + $k * $nmos_pitch}}] \
    $y_vss_bus [expr {$nmos_top - 0.1}]

# ------------------------------------------------------------------------------
# Resistor row
# ------------------------------------------------------------------------------
# Units from the left: dummy, rvcp (vcp at the bottom of its first unit, vgp
# at the top of its last), rref (vbn at the bottom of its first unit, iref at
# the top of its last) and a dummy.  Neighbours in a chain join at alternate
# ends, so each chain needs an odd number of units.
set n_rrow [expr {$ref_units + $vcp_units + 2}]
set cyr [get rrow cy]
lassign [ring rrow] rrx1 rry1 rrx2 rry2
set unit_l [dict get $size ref_unit l]

proc ux {u} {
    global n_rrow ref_pitch
    return [expr {[get rrow cx] + ($u - ($n_rrow - 1) / 2.0) * $ref_pitch}]
}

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
set first_ref [expr {$vcp_units + 1}]
set last_ref [expr {$vcp_units + $ref_units}]
foreach a [list 1 $first_ref] b [list $vcp_units $last_ref] {
    set side 1
    for {set u $a} {$u < $b} {incr u} {
        join_units $u [expr {$u + 1}] $side
        set side [expr {-$side}]
    }
}

# end dummies onto the guard ring
foreach side {1 -1} {
    lassign [unit_pad $side] y1 y2
    rect m1 $rrx1 $y1 [ux 0] $y2
    rect m1 [ux [expr {$n_rrow - 1}]] $y1 $rrx2 $y2
}

# vcp from the master cascode, below the row
set x [ux 1]
wire m2 0.3 $out($master) $y_vcp $x $y_vcp
wire m2 0.3 $x $y_vcp $x $bottom_y
via via1 $x $bottom_y

# vgp strap out to the row and to the sink cascode
set sink [lsearch $nmos_order sink]
wire m2 0.3 [xp [expr {$n_pmos - 2}]] $vgp_y $nout($sink) $vgp_y
wire m2 0.3 [ux $vcp_units] $vgp_y [ux $vcp_units] $top_y
via via1 [ux $vcp_units] $top_y
wire m3 0.3 $nout($sink) $y_ntop $nout($sink) $vgp_y
via via2 $nout($sink) $vgp_y

# vbn from the end of rref to the mirror's gate strap and the reference cascode
set x [ux $first_ref]
stack $x $bottom_y m1 m3
wire m3 0.3 $x $bottom_y $x $vbn_y
via via2 $x $vbn_y
set ref [lsearch $nmos_order ref]
wire m3 0.3 $nout($ref) $y_ntop $nout($ref) $vbn_y
via via2 $nout($ref) $vbn_y

# iref from the top of rref to the cascode gates and the top edge
set x_iref [ux $last_ref]
stack $x_iref $top_y m1 m3
wire m3 0.3 $x_iref $iref_y $x_iref [expr {$y_vdd + $rail_width / 2.0 - 0.15}]
via via2 $x_iref $iref_y
wire m2 0.3 $first $iref_y $x_iref $iref_y
wire m2 0.3 $first $vbn_y $last $vbn_y

# row ring onto the mirror ring below it
rect m1 [expr {$rrx1 - 0.115}] [expr {$nmos_top - 0.2}] [expr {$rrx1 + 0.115}] [expr {$rry1 + 0.2}]

# ------------------------------------------------------------------------------
# Small nfets
# ------------------------------------------------------------------------------
# Left stripes on vss and the ring, except cas_copy, whose left stripe is
# drain1_copy.  Every ring line runs down to the vss bus.
foreach name {load_pull cas_triode fol_diode} {
    tie_ring $name 0
}

# load pull-down, gate on vbn and drain on vbp
set x [get load_pull cx]
set y [gate_via load_pull -1]
wire m2 0.3 $last $vbn_y $x $vbn_y
wire m2 0.3 $x $y $x $vbn_y
set x_pull [stripe_stack load_pull 1 $y_nbot]

# vcas replica diode connected in metal1, drain1_copy across to the triode
tie_gate cas_copy 0 1
set y_copy $y_nbot
via via1 [sx cas_triode 1] $y_copy
via via1 [sx cas_copy 0] $y_copy
wire m2 0.3 [sx cas_triode 1] $y_copy [sx cas_copy 0] $y_copy
set y [gate_via cas_triode 1]
set x_vcas [sx cas_copy 1]
wire m2 0.3 [get cas_triode cx] $y $x_vcas $y
via via1 $x_vcas $y
rect m1 [expr {$x_vcas - 0.115}] $y_nbot [expr {$x_vcas + 0.115}] $y
stack $x_vcas $y_nbot m1 m3
wire m3 0.3 $x_vcas $y_nbot $x_vcas $track(vcas)
via via2 $x_vcas $track(vcas)

# follower diode on vbf
tie_gate fol_diode 0 1
set x_vbf [stripe_stack fol_diode 1 $y_nbot]
wire m3 0.3 $x_vbf $y_nbot $x_vbf $track(vbf)
via via2 $x_vbf $track(vbf)

# vss bus from the mirror's first ring line to the vss strap
set xs {}
foreach name {load_pull cas_triode cas_copy fol_diode} {
    lappend xs [ring_x $name -1] [ring_x $name 1]
}
join_rings $xs $y_vss_bus $y_nbot
bar m1 $bus_width [expr {$x_nmos - 0.115}] $x_vss $y_vss_bus
set x [expr {([ring_x fol_diode 1] + $x_vss - $rail_width / 2.0) / 2.0}]
section vss_bus 0.15 m1 $x [expr {$y_vss_bus - 0.6}] $x [expr {$y_vss_bus + 0.6}]

# ------------------------------------------------------------------------------
# Load bias pfets
# ------------------------------------------------------------------------------
# load_diode sits in a vdd well.  load_shift has a well of its own, on
# load_drain through its ring, with its gate on vss.
tie_ring load_diode 0
tie_ring load_shift 0

# load_drain from the two load cascodes, 45 uA on 0.3 um of metal2
set y_load [expr {($iref_y + $y_vcp) / 2.0}]
foreach k $loads {
    wire m3 0.3 $nout($k) $y_ntop $nout($k) $y_load
    via via2 $nout($k) $y_load
}
set x_drain [sx load_diode 1]
set y_link [expr {[get load_shift cy] - 0.5}]
wire m2 0.3 $nout([lindex $loads 0]) $y_load $x_drain $y_load
via via2 $x_drain $y_load
wire m3 0.3 $x_drain $y_load $x_drain $y_link
stack $x_drain $y_link m1 m3
wire m2 0.3 $x_drain $y_link [sx load_shift 0] $y_link
via via1 [sx load_shift 0] $y_link
section load_drain 0.055 m2 [expr {$x_drain - 1.0}] [expr {$y_load - 0.4}] [expr {$x_drain - 1.0}] [expr {$y_load + 0.4}]

# vbp bus between the load pfets and the vbp decoupling
set y_vbp [expr {[get cvbp y1] - 0.9}]
set x_gate [get load_diode cx]
set y [gate_via load_diode 1]
wire m2 0.3 $x_gate $y $x_gate $y_vbp
set x [stripe_stack load_shift 1 [get load_shift cy]]
wire m3 0.3 $x [get load_shift cy] $x $y_vbp
via via2 $x $y_vbp
wire m3 0.3 $x_pull $y_nbot $x_pull $y_vbp
via via2 $x_pull $y_vbp
wire m2 0.3 $x_pull $y_vbp [expr {$x_edge - 0.15}] $y_vbp

# load_shift gate to the vss strap
set y [gate_via load_shift 1]
wire m2 0.3 [get load_shift cx] $y $x_vss $y
via via1 $x_vss $y

# load_diode ring up to the vdd strap of the decoupling
set x [ring_x load_diode -1]
stack $x [get load_diode cy] m1 m3
wire m3 0.3 $x [get load_diode cy] $x [get cvbp cy]
via via2 $x [get cvbp cy]

# ------------------------------------------------------------------------------
# Decoupling
# ------------------------------------------------------------------------------
# Every stripe of a MOS capacitor is on its rail through a metal2 strap and
# the ring, and its gates are strapped in metal1 on the side facing the
# mirror.
foreach name {cvcas cvbp} side {1 -1} {
    lassign $finger($name) nf wf dx
    capacitor_stripes $name
    set gate_y($name) [gate_strap $name [range 0 [expr {$nf - 1}]] $side]
}

# vcas gate strap up to its track, vbp gate strap down to its bus
set x [expr {[xp [expr {$n_pmos - 1}]] + 4.0}]
via via1 $x $gate_y(cvcas)
wire m2 0.3 $x $gate_y(cvcas) $x $track(vcas)
set x [expr {([get load_diode x2] + [get load_shift x1]) / 2.0}]
via via1 $x $gate_y(cvbp)
wire m2 0.3 $x $gate_y(cvbp) $x $y_vbp

# ------------------------------------------------------------------------------
# Tracks
# ------------------------------------------------------------------------------
# Output tracks from the mirror columns to the right side.  vbg carries the
# gain stage's 120 uA on 0.3 um of metal2.
set x_end [expr {$x_edge - 1.5}]
foreach net {vbf vbg vbd} {
    set cols [lsearch -all $pmos_out $net]
    wire m2 0.3 $out([lindex $cols 0]) $track($net) $x_end $track($net)
}
set cols [lsearch -all $pmos_out vcas]
wire m2 0.3 $out([lindex $cols 0]) $track(vcas) [expr {$x_edge - 0.15}] $track(vcas)
section vbg 0.125 m2 [expr {$x_end - 2.0}] [expr {$track(vbg) - 0.3}] [expr {$x_end - 2.0}] [expr {$track(vbg) + 0.3}]
section vbd 0.025 m2 [expr {$x_end - 2.5}] [expr {$track(vbd) - 0.3}] [expr {$x_end - 2.5}] [expr {$track(vbd) + 0.3}]

# vbf, vbg and vbd leave at the bottom edge for the follower, the gain stage
# and the discriminator
foreach net {vbf vbg vbd} x [list [expr {$x_end - 1.0}] $x_end [expr {$x_end - 2.0}]] {
    via via2 $x $track($net)
    wire m3 0.3 $x $track($net) $x 0.15
    pin $net m3 $x 0.3
}
cuts vbg_exit 0.125 via2 [expr {$x_end - 0.3}] [expr {$track(vbg) - 0.3}] [expr {$x_end + 0.3}] [expr {$track(vbg) + 0.3}]
pin vcas m2 [expr {$x_edge - 0.3}] $track(vcas)
pin vbp m2 [expr {$x_edge - 0.3}] $y_vbp
pin iref m3 $x_iref [expr {$y_vdd + $rail_width / 2.0 - 0.3}]

# ------------------------------------------------------------------------------
# Rails
# ------------------------------------------------------------------------------
# vdd on the top edge and down the left edge to the mirror's bus, vss on the
# bottom edge and up the right edge.  Each is 1 um of metal1 for the block's
# 0.25 mA.
bar m1 $rail_width 0 $x_edge $y_vdd
wire m1 $rail_width $x_vdd [expr {$y_vdd_bus - $bus_width / 2.0 + $rail_width / 2.0}] $x_vdd $y_vdd
foreach edge {-1 1} {
    set x [ring_x cvbp $edge]
    rect m1 [expr {$x - 0.115}] [get cvbp cy] [expr {$x + 0.115}] $y_vdd
}
section vdd_rail 0.27 m1 [expr {$x_edge / 2.0}] [expr {$y_vdd - 0.6}] [expr {$x_edge / 2.0}] [expr {$y_vdd + 0.6}]
set y [expr {($y_top + [get cvbp y1]) / 2.0}]
section vdd_strap 0.22 m1 [expr {$x_vdd - 0.6}] $y [expr {$x_vdd + 0.6}] $y
pin vdd m1 [expr {$x_vdd + 1.0}] $y_vdd

bar m1 $rail_width 0 $x_edge $y_vss
wire m1 $rail_width $x_vss $y_vss $x_vss [expr {[get cvbp y1] - 2.0}]
foreach edge {-1 1} {
    set x [ring_x cvcas $edge]
    rect m1 [expr {$x - 0.115}] $y_vss [expr {$x + 0.115}] [get cvcas cy]
}
section vss_rail 0.15 m1 [expr {$x_edge / 2.0}] [expr {$y_vss - 0.6}] [expr {$x_edge / 2.0}] [expr {$y_vss + 0.6}]
section vss_strap 0.15 m1 [expr {$x_vss - 0.6}] $y_cas [expr {$x_vss + 0.6}] $y_cas
pin vss m1 [expr {$x_vdd + 1.0}] $y_vss

# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------
finish_cell $output
