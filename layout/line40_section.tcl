# ------------------------------------------------------------------------------
# line40_section.tcl     Magic layout of stages 1 to 8 of line 0
# ------------------------------------------------------------------------------

# ==============================================================================
# Dimensions (um)
# ==============================================================================

# MIM side of the start stages, as in the section's schematic
array set mim_side {
    1      2.630
    2      4.700
    later  4.370
    dummy  4.370
}

# devices: type, w of a finger, l, fingers
array set device {
    receiver_n  {nmos 1.50 0.20 1}
    receiver_p  {pmos 0.50 0.20 1}
    driver_p    {pmos 1.88 0.13 1}
    driver_n    {nmos 0.50 0.13 1}
    switch_p    {pmos 2.00 0.13 1}
    reset_n     {nmos 2.00 0.13 1}
    input_p     {pmos 0.50 0.13 1}
    input_n     {nmos 0.50 0.13 1}
    latch_p     {pmos 1.50 0.13 1}
    latch_n     {nmos 2.00 0.13 1}
    output_p    {pmos 1.00 0.13 1}
    output_n    {nmos 0.50 0.13 1}
}
set rppd_w          2.80
set rppd_l         10.65
set rsil_w          0.50
set rsil_l_a       12.41    ;# rppd end out to the turn
set rsil_l_b        9.06    ;# turn back to X

# the kit's generators, drawn with one gate contact
set units_per_um    200     ;# Magic's internal grid of 5 nm
set gate_shift      0.095   ;# gate centre below the cell origin
set gate_contact    0.22    ;# diffusion edge to gate contact centre
set contact_offset  0.19    ;# gate edge to source or drain contact centre
set rppd_end        0.28    ;# rppd body to its end contact centre
set rppd_head       0.43    ;# rppd body to its poly end
set rsil_end        0.20    ;# rsil body to its end contact centre
set rsil_head       0.35    ;# rsil body to its poly end
set extblock        0.18    ;# EXTBlock around the rppd poly
set extblock_space  0.31    ;# EXTBlock to the next stage's
set plate_margin    0.60    ;# Metal5 around a MIM
set vmim_inset      0.0     ;# the default 0.2 leaves a MIM under 1.54 um no Vmim
set topvia          0.62    ;# TopVia1 with its Metal5
set topmetal        1.64    ;# TopMetal1 width

# wires
set cut             0.20    ;# Via1 to Via4 with their 5 nm border
set wire            0.30    ;# Metal2 to Metal4
set pad             0.48    ;# stacked via pad, 0.144 um2 with the wire
set stub            0.20    ;# Metal2 on a drain
set contact_metal   0.26    ;# Metal1 on a source or drain contact
set strap           0.21    ;# Metal1 on the gate contacts
set rail            0.50
set tap             0.16
set tap_diff        0.30
set tap_inset       0.31    ;# tap contacts short of the cell edge, for NW.e
set tap_enclosure   0.07
set well_margin     0.45    ;# NWell beyond a tap rail's centre
set well_surround   0.31
set track           0.60

# segment: VDD at 0, VSS, the rppd and the two rsil rows above; the heights
# follow the tallest device of each row. The pitch is the dummy pairs' two
# columns; the rows and the resistor string must fit it.
set pitch          15.55
set device_pitch    1.20
set vp              0.75    ;# VP, between the VDD rail and the pmos row
set rail_clearance  0.65    ;# VDD rail to a pmos on it
set vp_clearance    0.35    ;# VP to a pmos on it, its drain Metal2 0.21 clear
set vss_clearance   0.66    ;# nmos row to the VSS rail
set x_link          1.80    ;# OUT up to the link
set x_tap           3.345   ;# TAP down to the arbiter
set x_drive         0.945   ;# driver nmos gate to TAP
set x_node         11.71    ;# X, the MIM node, under the rsil's end
set x_in           -2.85    ;# IN, the rppd's end over the previous stage
set x_rl           14.10    ;# RL, switch gates to the reset gate
set island_rise     0.86    ;# X up to TopMetal1, above the nmos gate side
set plate_space     0.60    ;# Metal5 plate to the X island

# The section's VP switches, 4 x 10u on each row, are drawn as a share of
# 2 x 2u in each of the ten segments; LVS merges the parallel devices.

# rows: group, device, first centre, count, drain track, source rail or
# track, mirrored
set segment_p {
    driver_p    driver_p     0.60  8  lower  vp    0
    receiver_p  receiver_p  10.20  2  lower  rail  0
    switch_p    switch_p    12.60  2  vp     rail  0
}
set segment_n {
    driver_n    driver_n     0.60  1  lower  rail  0
    receiver_n  receiver_n   2.40  8  upper  rail  0
    reset_n     reset_n     13.80  1  upper  rail  0
}

# arbiter half, S side: VSS at 0, VDD at the top
set arbiter_top     7.05
set n_edge          2.65    ;# nmos row, gate side
set x_sd            6.00
set x_qb            8.445
set x_q             9.00
set cross           0.60    ;# latch crossover, each side of the middle
set arbiter_n {
    input_n     input_n      4.10  1  upper  rail  0
    stack_sd    latch_n      6.75  1  lower  none  0
    stack_qb    latch_n      7.95  1  none   rail  0
    output_n    output_n     9.30  1  none   rail  1
}
set arbiter_p {
    input_p     input_p      1.80  4  upper  rail  0
    latch_sd    latch_p      6.90  1  upper  rail  0
    latch_qb    latch_p      8.10  1  upper  rail  0
    output_p    output_p     9.30  1  none   rail  1
}

# Arbiter input as a tap load: the S-side input stage drawn again, its latch
# pair an inverter on the rails. Two fit in a column, both upright.
set dummy_step      7.775   ;# half the pitch
set band_gap        1.00    ;# arbiter VDD to the dummy band's VSS, for NW.d
set dummy_link      5.85    ;# tap link on Metal4, above the SD spine
set dummy_n {
    input_n     input_n      4.10  1  upper  rail  0
    load_n      latch_n      6.75  1  upper  rail  0
}
set dummy_p {
    input_p     input_p      1.80  4  upper  rail  0
    load_p      latch_p      6.90  1  upper  rail  0
}

# stop tap: Metal5 port
set tap_port        5.85    ;# below the middle

# section
set stages         10       ;# a dummy at each end
set end_x          -0.50    ;# VSS strap; VDD and RL follow outwards
set end_step        0.70

# ==============================================================================
# Procedures
# ==============================================================================

proc grid {v} { expr {round($v * $::units_per_um) / double($::units_per_um)} }

proc rect {layer x1 y1 x2 y2} {
    box values [grid [expr {min($x1, $x2)}]]um [grid [expr {min($y1, $y2)}]]um \
        [grid [expr {max($x1, $x2)}]]um [grid [expr {max($y1, $y2)}]]um
    paint $layer
}

proc square {layer x y width {height ""}} {
    if {$height eq ""} { set height $width }
    rect $layer [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
}

# a straight wire, its ends squared off past the end points
proc wire {layer x1 y1 x2 y2} {
    set h [expr {$::wire / 2}]
    rect $layer [expr {min($x1, $x2) - $h}] [expr {min($y1, $y2) - $h}] \
        [expr {max($x1, $x2) + $h}] [expr {max($y1, $y2) + $h}]
}

# vias from Metal lo to Metal hi, with pads on the metals between
proc via {x y lo hi {orient v}} {
    for {set m $lo} {$m < $hi} {incr m} {
        square via$m $x $y $::cut
        if {$m == $lo} continue
        if {$orient eq "v"} { square m$m $x $y $::wire $::pad } else { square m$m $x $y $::pad $::wire }
    }
}

# tallest device of a row, or of those whose source goes to source
proc tallest {groups {source *}} {
    set tallest 0
    foreach {group name x0 count track from mirrored} $groups {
        if {[string match $source $from]} { set tallest [expr {max($tallest, [lindex $::device($name) 1])}] }
    }
    return $tallest
}

# end of a row's last device
proc row_length {groups} {
    set length 0
    foreach {group name x0 count track source mirrored} $groups {
        set length [expr {max($length, $x0 + ($count - 0.5) * $::device_pitch)}]
    }
    return $length
}

proc place {cell x y {orient ""}} {
    box values 0 0 0 0
    getcell $cell {*}$orient child 0 0 parent [grid $x]um [grid $y]um
}

proc make_device {name} {
    lassign $::device($name) type w l fingers
    load $name
    box values 0 0 0 0
    sg13g2::sg13_lv_${type}_draw [dict merge [sg13g2::sg13_lv_${type}_defaults] \
        [list w $w l $l nf $fingers topc 1 botc 0 viasrc 0 viadrn 100 viagate 0 doports 0]]
}

# contact j (0 the drain on the gate's left) of device k of a group
proc contact {group k j} {
    lassign $::groups($group) name x0 mirrored
    lassign $::device($name) type w l fingers
    expr {$x0 + $k * $::device_pitch + ($mirrored ? -1 : 1) * ($j - $fingers / 2.0) * ($l + 2 * $::contact_offset)}
}

# a supply rail along the cell, on substrate or well taps
proc supply {y x2 kind} {
    lassign [expr {$kind eq "well" ? {nsd nsc} : {psd psc}}] diffusion contact
    rect m1 0 [expr {$y - $::rail / 2}] $x2 [expr {$y + $::rail / 2}]
    set inset [expr {$::tap_inset - $::tap_enclosure}]
    rect $diffusion $inset [expr {$y - $::tap_diff / 2}] [expr {$x2 - $inset}] [expr {$y + $::tap_diff / 2}]
    rect $contact $::tap_inset [expr {$y - $::tap / 2}] [expr {$x2 - $::tap_inset}] [expr {$y + $::tap / 2}]
}

# A row of devices with their gate side at edge, growing up (dir 1) or down.
# Drains run to their track, sources to the rail or on Metal1 to a track; the
# straps wait until the spines have stretched them.
proc row {edge dir y_rail groups} {
    foreach {group name x0 count track source mirrored} $groups {
        set ::groups($group) [list $name $x0 $mirrored]
        lassign $::device($name) type w l fingers
        set mid [expr {$edge + $dir * $w / 2}]
        set orient [lindex {{} v h 180} [expr {($dir > 0) + 2 * $mirrored}]]
        for {set k 0} {$k < $count} {incr k} {
            set c [expr {$x0 + $k * $::device_pitch}]
            place $name $c [expr {$edge + $dir * ($w / 2 - $::gate_shift)}] $orient
            for {set j 0} {$j <= $fingers} {incr j} {
                set x [contact $group $k $j]
                if {$j % 2 && $source eq "rail"} {
                    rect m1 [expr {$x - $::contact_metal / 2}] $mid [expr {$x + $::contact_metal / 2}] $y_rail
                } elseif {$j % 2 && $source ne "none"} {
                    set y_source $::y($source)
                    set y_end [expr {$y_source + ($y_source > $mid ? 1 : -1) * $::pad / 2}]
                    rect m1 [expr {$x - $::contact_metal / 2}] $mid [expr {$x + $::contact_metal / 2}] $y_end
                    via $x $y_source 1 2
                    stretch $group source $x $y_source [expr {$::stub / 2}]
                } elseif {$j % 2 == 0 && $track ne "none"} {
                    rect m2 [expr {$x - $::stub / 2}] $mid [expr {$x + $::stub / 2}] $::y($track)
                    stretch $group drain $x $::y($track) [expr {$::stub / 2}]
                }
            }
            for {set i 0} {$i < $fingers} {incr i} {
                stretch $group gate [expr {$c + ($i - ($fingers - 1) / 2.0) * ($l + 2 * $::contact_offset)}] \
                    [expr {$edge - $dir * $::gate_contact}] [expr {$::contact_metal / 2}]
            }
        }
    }
}

proc stretch {group kind x y half} {
    set key $group,$kind
    if {[info exists ::straps($key)]} {
        lassign $::straps($key) y x1 x2
        set ::straps($key) [list $y [expr {min($x1, $x - $half)}] [expr {max($x2, $x + $half)}]]
    } else {
        set ::straps($key) [list $y [expr {$x - $half}] [expr {$x + $half}]]
    }
}

proc strap_y {group kind} { lindex $::straps($group,$kind) 0 }

proc straps {} {
    foreach key [array names ::straps] {
        lassign $::straps($key) y x1 x2
        if {[string match *,gate $key]} {
            rect m1 $x1 [expr {$y - $::strap / 2}] $x2 [expr {$y + $::strap / 2}]
        } else {
            rect m2 $x1 [expr {$y - $::wire / 2}] $x2 [expr {$y + $::wire / 2}]
        }
    }
    array unset ::straps
}

# a Metal3 spine from y1 to y2, landing on the straps listed
proc spine {x y1 y2 landings} {
    wire m3 $x $y1 $x $y2
    foreach {group kind} $landings {
        set y [strap_y $group $kind]
        stretch $group $kind $x $y [expr {$::wire / 2}]
        via $x $y [expr {$kind eq "gate" ? 1 : 2}] 3
    }
}

proc pin {name layer x y} {
    square $layer $x $y $::cut
    label $name c $layer
}

# ==============================================================================
# Devices
# ==============================================================================

foreach name [array names device] { make_device $name }

load rppd
box values 0 0 0 0
sg13g2::rppd_draw [dict merge [sg13g2::rppd_defaults] [list w $rppd_w l $rppd_l bar 0 guard 0 doports 0]]

# Magic's GDS has no EXTBlock on an rppd unless the cell gives it as a mask
# hint, in internal units.
set ext_x [expr {round(($rppd_w / 2 + $extblock) * $units_per_um)}]
set ext_y [expr {round(($rppd_l / 2 + $rppd_head + $extblock) * $units_per_um)}]
units internal
property MASKHINTS_EXTBLOCK "-$ext_x -$ext_y $ext_x $ext_y"
units microns

foreach {cell l} [list rsil_a $rsil_l_a rsil_b $rsil_l_b] {
    load $cell
    box values 0 0 0 0
    sg13g2::rsil_draw [dict merge [sg13g2::rsil_defaults] [list w $rsil_w l $l bar 0 guard 0 doports 0]]
}

set sides [lsort -unique -real [lmap {stage side} [array get mim_side] {set side}]]
foreach side $sides {
    load mim_[expr {round($side * 1000)}]
    box values 0 0 0 0
    sg13g2::cap_cmim_draw [dict merge [sg13g2::cap_cmim_defaults] [list w $side l $side cap_surround $vmim_inset doports 0]]
}
set plate [expr {[lindex $sides end] + 2 * $plate_margin}]
set mim_x [expr {$x_node - $topvia / 2 - $plate_space - $plate / 2}]

# segment heights, and the pitch on a 50 nm grid
set p_edge [expr {max($rail_clearance + [tallest $segment_p rail],
    $vp + $vp_clearance + [tallest $segment_p vp])}]
set y(lower) [expr {$p_edge + $gate_contact + $track}]
set y(upper) [expr {$y(lower) + $track}]
set y(vp) $vp
set segment_n_edge [expr {$y(upper) + $track + $gate_contact}]
set vss [expr {$segment_n_edge + [tallest $segment_n] + $vss_clearance}]
set link [expr {$vss + $track}]
set rppd_y [expr {$link + $track / 2 + $rppd_w / 2}]
set mim_y [expr {$vss + $plate_margin - $plate / 2}]
set island_y [expr {$segment_n_edge + $island_rise}]
set rsil_a_y [expr {$rppd_y + $rppd_w / 2 + 2 * $extblock + $extblock_space + $rsil_w / 2}]
set rsil_b_y [expr {$rsil_a_y + $rsil_w + 2 * $extblock + $extblock_space}]

# the string: rppd from IN, rsil out along row A, back along row B to X
set x_rppd_end [expr {$x_in + $rppd_l + 2 * $rppd_end}]
set x_turn [expr {$x_rppd_end + $rsil_l_a + 2 * $rsil_end}]
if {abs($x_node + $rsil_l_b + 2 * $rsil_end - $x_turn) > 1e-6} {
    error "rsil rows end apart: [expr {$x_node + $rsil_l_b + 2 * $rsil_end}] and $x_turn"
}
set rsil_start [expr {$x_rppd_end + $rsil_end - $rsil_head - $extblock}]   ;# row A's EXTBlock
set rsil_reach [expr {$x_turn + $rsil_head - $rsil_end + $extblock + $extblock_space}]
set rppd_length [expr {$rppd_l + 2 * ($rppd_head + $extblock) + $extblock_space}]
set length [expr {max($rppd_length, [row_length $segment_p], [row_length $segment_n])}]
if {$length > $pitch || $rsil_reach > $pitch + $rsil_start} {
    error "segment of $length um, rsil to $rsil_reach um, over the pitch of $pitch um"
}

# ==============================================================================
# Segment, stop variant
# ==============================================================================

# The start variant is this cell with its MIM added above, so both have the
# same wiring and the same VSS plate over them.
load segment_stop
set rppd_x [expr {$x_in + $rppd_l / 2 + $rppd_end}]
set y_in [expr {$link + $track}]

rect nwell 0 -$well_margin $pitch [expr {$p_edge + $well_surround}]
supply 0 $pitch well
supply $vss $pitch substrate
row $p_edge -1 0 $segment_p
row $segment_n_edge 1 $vss $segment_n

# TAP: receiver drains and driver gates, down to the arbiter
set x_receiver [contact receiver_p 0 0]
rect m2 [expr {$x_receiver - $stub / 2}] $y(lower) [expr {$x_receiver + $stub / 2}] $y(upper)
spine $x_tap 0 $y(upper) {receiver_n drain driver_p gate}
spine $x_drive [strap_y driver_p gate] [strap_y driver_n gate] {driver_p gate driver_n gate}

# VP: driver sources and switch drains, a rail along the row
rect m2 0 [expr {$y(vp) - $wire / 2}] $pitch [expr {$y(vp) + $wire / 2}]

# OUT: driver drains up to the link, which runs under the next stage's IN
spine $x_link $y(lower) $link {driver_p drain}
via $x_link $link 2 3
wire m2 $x_link $link [expr {$pitch + $x_in}] $link

# X: rsil end, receiver gates, reset drains, Metal5 island for the MIM
spine $x_node [strap_y receiver_p gate] $rsil_b_y {receiver_p gate reset_n drain receiver_n gate}
square m2 $x_node $rsil_b_y $wire $pad
via $x_node $rsil_b_y 2 3
via $x_node $island_y 3 5
square m5 $x_node $island_y $topvia

# IN: the rppd's other end, over the previous stage; the section joins it
place rppd $rppd_x $rppd_y 90

# rsil rows: up from the rppd, out along A, back along B
place rsil_a [expr {$x_rppd_end + $rsil_l_a / 2 + $rsil_end}] $rsil_a_y 90
place rsil_b [expr {$x_node + $rsil_l_b / 2 + $rsil_end}] $rsil_b_y 90
wire m2 $x_rppd_end $rppd_y $x_rppd_end $rsil_a_y
wire m2 $x_turn $rsil_a_y $x_turn $rsil_b_y

# RL: switch and reset gates, on Metal4 along the row
spine $x_rl [strap_y switch_p gate] [strap_y reset_n gate] {switch_p gate reset_n gate}
set y_rl [strap_y reset_n gate]
via $x_rl $y_rl 3 4
wire m4 0 $y_rl $pitch $y_rl

# Metal5 plate on VSS under the MIM, up to its via
square m5 $mim_x $mim_y $plate
via $mim_x $vss 1 5 h
straps

# ==============================================================================
# Segment, start variants
# ==============================================================================

foreach side $sides {
    set code [expr {round($side * 1000)}]
    load segment_start_$code
    place segment_stop 0 0
    place mim_$code $mim_x $mim_y
    square via5 $x_node $island_y $topvia
    rect m6 $mim_x [expr {min($island_y, $mim_y) - $topmetal / 2}] \
        [expr {$x_node + $topmetal / 2}] [expr {max($island_y, $mim_y) + $topmetal / 2}]
}

# ==============================================================================
# Arbiter
# ==============================================================================

load arbiter_half
set y(lower) [expr {$n_edge + $gate_contact + $track}]
set y(upper) [expr {$y(lower) + $track}]
set arbiter_p_edge [expr {$y(upper) + $track + $gate_contact}]

rect nwell 0 [expr {$arbiter_p_edge - $well_surround}] $pitch [expr {$arbiter_top + $well_margin}]
supply 0 $pitch substrate
supply $arbiter_top $pitch well
row $n_edge -1 0 $arbiter_n
row $arbiter_p_edge 1 $arbiter_top $arbiter_p

set gate_n [strap_y input_n gate]
set gate_p [strap_y input_p gate]
stretch latch_sd drain [contact latch_qb 0 0] $y(upper) [expr {$stub / 2}]
spine $x_tap $gate_n $arbiter_top {input_p gate input_n gate}
spine $x_sd $gate_n $gate_p {latch_sd gate input_p drain stack_sd gate}
spine $x_qb $cross $gate_p {latch_qb gate stack_qb gate}
spine $x_q $cross $gate_p {output_p gate latch_qb drain stack_sd drain output_n gate}

# NQ between the series pair; the output from drain to drain
lassign $device(latch_n) type w
set y_nq [expr {$n_edge - $w / 2}]
rect m1 [contact stack_sd 0 1] [expr {$y_nq - $contact_metal / 2}] [contact stack_qb 0 0] [expr {$y_nq + $contact_metal / 2}]
set x_out [contact output_n 0 0]
rect m2 [expr {$x_out - $stub / 2}] [expr {$n_edge - [lindex $device(output_n) 1] / 2}] \
    [expr {$x_out + $stub / 2}] [expr {$arbiter_p_edge + [lindex $device(output_p) 1] / 2}]
straps

# two halves, the latch crossing over in the middle
load arbiter
place arbiter_half 0 0
place arbiter_half 0 0 v
wire m3 $x_q $cross $x_q 0
wire m3 $x_q 0 $x_qb 0
wire m3 $x_qb 0 $x_qb -$cross
via $x_qb $cross 3 4
via $x_q -$cross 3 4
wire m4 $x_qb $cross $x_q $cross
wire m4 $x_q $cross $x_q -$cross

# ==============================================================================
# Arbiter input dummy
# ==============================================================================

load arbiter_dummy
row $n_edge -1 0 $dummy_n
row $arbiter_p_edge 1 $arbiter_top $dummy_p
spine $x_tap $gate_n $arbiter_top {input_p gate input_n gate}
spine $x_sd $gate_n $gate_p {load_p gate input_p drain load_n gate}
straps

# two to a column, on rails and taps drawn as the arbiter's
load dummy_pair
rect nwell 0 [expr {$arbiter_p_edge - $well_surround}] $pitch [expr {$arbiter_top + $well_margin}]
supply 0 $pitch substrate
supply $arbiter_top $pitch well
place arbiter_dummy 0 0
place arbiter_dummy $dummy_step 0
via $x_tap $dummy_link 3 4
via [expr {$x_tap + $dummy_step}] $dummy_link 3 4
wire m4 $x_tap $dummy_link [expr {$x_tap + $dummy_step}] $dummy_link

# ==============================================================================
# Section
# ==============================================================================

load line40_section
set y_stop [expr {-$arbiter_top}]
set y_band [expr {$arbiter_top + $band_gap}]
set y_start [expr {$y_band + $arbiter_top}]
set x_end [expr {$end_x - 2 * $end_step}]
set width [expr {$stages * $pitch}]

# segment rows, the stop row mirrored under the arbiters
foreach row_sign {1 -1} base [list $y_start $y_stop] {
    for {set j 0} {$j < $stages} {incr j} {
        set x0 [expr {$j * $pitch}]
        if {$row_sign > 0} {
            set kind [expr {$j == 0 || $j == $stages - 1 ? "dummy" : ($j <= 2 ? $j : "later")}]
            place segment_start_[expr {round($mim_side($kind) * 1000)}] $x0 $base
        } else {
            place segment_stop $x0 $base v
        }
        set x [expr {$x0 + $x_in}]
        set y_link [expr {$base + $row_sign * $link}]
        set y_pad [expr {$base + $row_sign * $y_in}]
        if {$j == 0 || $j == $stages - 1} {
            # dummy IN down to VSS on Metal3, over the link that ends under it
            set y_vss [expr {$base + $row_sign * $vss}]
            via $x $y_pad 2 3
            wire m3 $x $y_pad $x $y_vss
            via $x $y_vss 1 3 h
        } elseif {$j > 1} {
            wire m2 $x $y_link $x $y_pad
        }
    }
}

# Arbiters, with two dummy inputs between each arbiter and its start tap.
# The dummies stand for the arbiters of lines 1 and 2 on the stop tap, which
# the level above reaches through the port with their wire and input wiring.
set y_port [expr {-$tap_port}]
for {set j 1} {$j < $stages - 1} {incr j} {
    set x0 [expr {$j * $pitch}]
    set x [expr {$x0 + $x_tap}]
    place arbiter $x0 0
    place dummy_pair $x0 $y_band
    wire m3 $x $arbiter_top $x [expr {$y_band + $gate_n}]

    via $x $y_port 3 5
    square m5 $x $y_port $pad
}

# rails past the dummies, and the straps that join the rows
set y_vss_start [expr {$y_start + $vss}]
set y_vss_stop [expr {$y_stop - $vss}]
set y_rl_start [expr {$y_start + $y_rl}]
set y_rl_stop [expr {$y_stop - $y_rl}]
foreach y_rail [list 0 $arbiter_top $y_band] x2 [list $width $pitch $pitch] {
    rect m1 $x_end [expr {$y_rail - $rail / 2}] $x2 [expr {$y_rail + $rail / 2}]
}
foreach y_rail [list $y_vss_start $y_vss_stop] {
    rect m1 [expr {min($x_end, $x_in - $pad)}] [expr {$y_rail - $rail / 2}] 0 [expr {$y_rail + $rail / 2}]
}
foreach y_rail [list $y_start $y_stop] {
    rect m1 $x_end [expr {$y_rail - $rail / 2}] 0 [expr {$y_rail + $rail / 2}]
}
foreach y_rail [list $y_rl_start $y_rl_stop] {
    wire m4 $x_end $y_rail 0 $y_rail
}
set x_vss $end_x
set x_vdd [expr {$end_x - $end_step}]
set x_rl_strap [expr {$end_x - 2 * $end_step}]
wire m2 $x_vss $y_vss_stop $x_vss $y_vss_start
foreach y_rail [list $y_vss_stop 0 $y_band $y_vss_start] { via $x_vss $y_rail 1 2 }
wire m2 $x_vdd $y_stop $x_vdd $y_start
foreach y_rail [list $y_stop $arbiter_top $y_start] { via $x_vdd $y_rail 1 2 }
wire m3 $x_rl_strap $y_rl_stop $x_rl_strap $y_rl_start
foreach y_rail [list $y_rl_stop $y_rl_start] { via $x_rl_strap $y_rail 3 4 }

# ports
set x_sin [expr {$pitch + $x_in}]
set x_sout [expr {($stages - 2) * $pitch + $x_link + $track}]
set y_output [expr {($y(lower) + $y(upper)) / 2}]
pin SIN m2 $x_sin [expr {$y_start + $y_in}]
pin PIN m2 $x_sin [expr {$y_stop - $y_in}]
pin SOUT m2 $x_sout [expr {$y_start + $link}]
pin POUT m2 $x_sout [expr {$y_stop - $link}]
for {set j 1} {$j < $stages - 1} {incr j} {
    set x0 [expr {$j * $pitch}]
    pin TS$j m2 [expr {$x0 + $x_out}] $y_output
    pin TR$j m2 [expr {$x0 + $x_out}] -$y_output
    pin TP$j m5 [expr {$x0 + $x_tap}] $y_port
}
pin VSS m2 $x_vss 0
pin VDD m2 $x_vdd 0
pin RL m3 $x_rl_strap 0

gds write line40_section
quit -noprompt
