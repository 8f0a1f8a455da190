# Column bias

# Cell outline and rails
set bias(width) 100.0
set bias(height) 67.4
set bias(rail) 1.0

# Reference array: rows from the cascodes up, around a centre column
set bias(array_x) 30.0
set bias(row0) 4.2
set bias(row_pitch) 3.0
set bias(unit_pitch) 3.0
set bias(ring) 11.2
set bias(ring_bottom) 1.8
set bias(ring_top) 30.2

# PMOS mirror and the lines to the core, above it
set bias(pmos_x) 70.0
set bias(p1_y) 3.4
set bias(p2_y) 6.6
set bias(pmos_ring) 19.3
set bias(pmos_ring_bottom) 1.6
set bias(pmos_ring_top) 9.2
set bias(replica_x) 58.0
set bias(replica_y) 20.0
set bias(vcm_x) 86.0
set bias(vcm_y) 20.0
array set bias_line {vref 10.6 vbp 11.5 vbc 12.4 vcm_a 13.3 vcm_w 14.2}

# Decoupling: the large capacitors in a strip under the vss rail, the small
# ones stacked at the left of the transistors
set bias(strip_y) 51.2
set bias(strip_foot) 35.0
set bias(small_x) 9.0
set bias(small_y) {9.2 25.6}

set bias_nfet sky130_fd_pr__nfet_01v8
set bias_pfet sky130_fd_pr__pfet_01v8
set bias_lvt sky130_fd_pr__pfet_01v8_lvt
set bias_dummies 0

# Find the height of a row of the reference array
proc bias_row {index} {
    global bias
    return [expr {$bias(row0) + $index * $bias(row_pitch)}]
}

# Place a dummy and tie its gate and sides to a ring side at edge
proc bias_dummy {kind x y w l edge} {
    global bias_dummies
    device XMdummy$bias_dummies $kind $x $y w $w l $l nf 1 guard 0 topc 1 botc 0
    incr bias_dummies
    set sd [sd_x $l]
    set pad [expr {$y + [pad_y $kind $w]}]
    rect m1 [expr {$x - $sd - 0.115}] [expr {$y + $w / 2.0 - 0.1}] [expr {$x + $sd + 0.115}] [expr {$pad + 0.115}]
    rect m1 [expr {$x - $sd - 0.115}] [expr {$y - 0.15}] [expr {$x + $sd + 0.115}] [expr {$y + 0.15}]
    wire m1 0.3 $edge $y $x $y
}

# Bridge two facing sides in a row
proc bias_bridge {x1 x2 y half} {
    rect m1 [expr {min($x1, $x2) - 0.115}] [expr {$y - $half}] [expr {max($x1, $x2) + 0.115}] [expr {$y + $half}]
}

# Tie a gate pad to the side next to it, for a diode
proc bias_diode {x side_x y w kind} {
    set pad [expr {$y + [pad_y $kind $w]}]
    if {$side_x > $x} {set edge [expr {$side_x + 0.115}]} else {set edge [expr {$side_x - 0.115}]}
    rect m1 $x [expr {$y + $w / 2.0 - 0.1}] $edge [expr {$pad + 0.115}]
}

# Take a side down or up on metal2 to a line on metal3
proc bias_to_line {x y net} {
    global bias_line
    via1v $x $y
    wire m2 0.3 $x $y $x $bias_line($net)
    via2 $x $bias_line($net)
}

# Draw one stack of four reference units, unit 1 on vss at the left when
# direction is 1 and at the right when it is -1, with dummies at both ends
proc bias_stack {stack index direction} {
    global bias bias_nfet
    set y [bias_row $index]
    set c $bias(array_x)
    set p $bias(unit_pitch)
    set sd [sd_x 2]
    set spine [expr {1.5 * $p + $sd}]
    set params {w 1.86 l 2 nf 1 guard 0 topc 1 botc 0}
    set xs {}
    foreach k {1 2 3 4} {
        set x [expr {$c + $direction * ($k - 2.5) * $p}]
        device XMr$stack$k $bias_nfet $x $y {*}$params
        lappend xs $x
    }

    # Join the units in series, and unit 1 to the dummy on its side
    foreach k {0 1 2} {
        set x1 [expr {[lindex $xs $k] + $direction * $sd}]
        set x2 [expr {[lindex $xs [expr {$k + 1}]] - $direction * $sd}]
        bias_bridge $x1 $x2 $y 0.6
    }
    set vss_side [expr {[lindex $xs 0] - $direction * $sd}]
    set dummy_side [expr {$c - $direction * (2.5 * $p - $sd)}]
    bias_bridge $vss_side $dummy_side $y 0.6

    foreach side {-1 1} {
        bias_dummy $bias_nfet [expr {$c + $side * 2.5 * $p}] $y 1.86 2 [expr {$c + $side * $bias(ring)}]
    }

    # Take unit 4's drain and every gate onto the vbn spines
    via1v [expr {$c + $direction * $spine}] $y
    set pad [expr {$y + [pad_y $bias_nfet 1.86]}]
    wire m1 0.23 [expr {$c - $spine}] $pad [expr {$c + $spine}] $pad
    via1 [expr {$c - $spine}] $pad
    via1 [expr {$c + $spine}] $pad
}

# Draw one row of the ramp reference's units in series, first to last
# from left to right when direction is 1, with their gates on the vbn spines
proc bias_ramp_row {names index direction} {
    global bias bias_nfet
    set y [bias_row $index]
    set c $bias(array_x)
    set p $bias(unit_pitch)
    set sd [sd_x 2]
    set count [llength $names]
    set xs {}
    set k 0
    foreach name $names {
        set x [expr {$c + $direction * ($k - ($count - 1) / 2.0) * $p}]
        device $name $bias_nfet $x $y w 1.86 l 2 nf 1 guard 0 topc 1 botc 0
        lappend xs $x
        incr k
    }
    for {set k 0} {$k < $count - 1} {incr k} {
        bias_bridge [expr {[lindex $xs $k] + $direction * $sd}] \
            [expr {[lindex $xs [expr {$k + 1}]] - $direction * $sd}] $y 0.6
    }

    # Take both ends out to the chain on metal2 beside the array
    set chain [sd_x 20]
    bias_bridge [expr {[lindex $xs 0] - $direction * $sd}] [expr {$c - $direction * $chain}] $y 0.15
    bias_bridge [expr {[lindex $xs end] + $direction * $sd}] [expr {$c + $direction * $chain}] $y 0.15

    set pad [expr {$y + [pad_y $bias_nfet 1.86]}]
    set reach [expr {($count - 1) / 2.0 * $p}]
    wire m1 0.23 [expr {$c - $reach}] $pad [expr {$c + $reach}] $pad
    set spine [expr {1.5 * $p + $sd}]
    via1 [expr {$c - $spine}] $pad
    via1 [expr {$c + $spine}] $pad
}

proc draw_bias {} {
    global bias bias_line bias_nfet bias_pfet bias_lvt
    edit bias
    set c $bias(array_x)
    set p $bias(unit_pitch)
    set sd2 [sd_x 2]
    set spine [expr {1.5 * $p + $sd2}]
    set chain [sd_x 20]

    # Place the reference stacks in two pairs about the middle rows, every
    # other stack running right to left, so that each position in a stack
    # has its centroid at the centre of the array
    bias_stack 4 2 -1
    bias_stack 3 3 1
    bias_stack 2 6 -1
    bias_stack 1 7 1

    # Place the ramp reference in rows under, among and over the stacks,
    # from its foot on vss at the left of the top row to its cascode
    bias_ramp_row {XMu16 XMu15 XMu14 XMu13 XMu12 XMu11} 8 1
    bias_ramp_row {XMu10 XMu9 XMu8 XMu7 XMu6} 4 -1
    bias_ramp_row {XMu5 XMu4 XMu3 XMu2 XMu1} 1 1

    # Join the ramp rows in series down the sides on metal2
    set y1 [bias_row 1]
    set y4 [bias_row 4]
    set y8 [bias_row 8]
    set y0 [bias_row 0]
    foreach {x from to} [list [expr {$c + $chain}] $y8 $y4 [expr {$c - $chain}] $y4 $y1 \
        [expr {$c + $chain}] $y1 $y0] {
        via1v $x $from
        via1v $x $to
        wire m2 0.3 $x $from $x $to
    }

    # Tie the ramp reference's foot to the ring
    wire m1 0.3 [expr {$c - $bias(ring)}] $y8 [expr {$c - $chain}] $y8

    # Place the branch sinks in the middle row between dummies
    set y5 [bias_row 5]
    set s1_x [expr {$c - 3.2}]
    set s2_x [expr {$c + 3.2}]
    device XMs1 $bias_nfet $s1_x $y5 w 1 l 2 nf 1 guard 0 topc 1 botc 0
    device XMs3 $bias_nfet $c $y5 w 1 l 2.5 nf 1 guard 0 topc 1 botc 0
    device XMs2 $bias_nfet $s2_x $y5 w 0.5 l 2 nf 1 guard 0 topc 1 botc 0
    foreach side {-1 1} {
        bias_dummy $bias_nfet [expr {$c + $side * 2.5 * $p}] $y5 1 2 [expr {$c + $side * $bias(ring)}]
    }
    bias_bridge [expr {$c - 2.5 * $p + $sd2}] [expr {$s1_x - $sd2}] $y5 0.35
    set sd3 [sd_x 2.5]
    bias_bridge [expr {$c + $sd3}] [expr {$s2_x - $sd2}] $y5 0.2

    # Join the sink gates to the spines
    set pad [expr {$y5 + [pad_y $bias_nfet 1]}]
    wire m1 0.23 [expr {$c - $spine}] $pad [expr {$c + $spine}] $pad
    rect m1 [expr {$s2_x - 1.0}] [expr {$y5 + [pad_y $bias_nfet 0.5] - 0.05}] [expr {$s2_x + 1.0}] $pad
    via1 [expr {$c - $spine}] $pad
    via1 [expr {$c + $spine}] $pad

    # Take the shared source of XMs3 and XMs2 up to the ring on metal2
    set vss_x [expr {$c + ($sd3 + $s2_x - $c - $sd2) / 2.0}]
    via1 $vss_x $y5
    wire m2 0.3 $vss_x $y5 $vss_x $bias(ring_top)
    via1 $vss_x $bias(ring_top)

    # Place the cascodes in the bottom row, gates on iref under the row
    set rc_x [expr {$c - 1.5 * $p}]
    set s1c_x [expr {$s1_x + $sd2 + $sd2}]
    set s2c_x $s2_x
    set s5c_x [expr {$c + $chain - $sd2}]
    device XMrc $bias_nfet $rc_x $y0 w 2 l 2 nf 1 guard 0 topc 0 botc 1
    device XMs1c $bias_nfet $s1c_x $y0 w 1 l 2 nf 1 guard 0 topc 0 botc 1
    device XMs2c $bias_nfet $s2c_x $y0 w 0.5 l 2 nf 1 guard 0 topc 0 botc 1
    device XMs5c $bias_nfet $s5c_x $y0 w 0.42 l 2 nf 1 guard 0 topc 0 botc 1
    set iref_y [expr {$y0 - 1.5}]
    wire m1 0.23 $rc_x $iref_y $s5c_x $iref_y
    foreach x [list $rc_x $s1c_x $s2c_x $s5c_x] w {2 1 0.5 0.42} {
        rect m1 [expr {$x - 0.3}] $iref_y [expr {$x + 0.3}] [expr {$y0 - [pad_y $bias_nfet $w]}]
    }

    # Tie XMrc's drain to the gate line, and its source to the vbn spine
    set iref_x [expr {$rc_x + $sd2}]
    wire m1 0.23 $iref_x $iref_y $iref_x $y0
    rect m1 [expr {$rc_x - 0.3}] $iref_y [expr {$iref_x + 0.115}] [expr {$y0 - [pad_y $bias_nfet 2] + 0.115}]
    via1v [expr {$c - $spine}] $y0

    # Take the sink drains down to the cascodes on metal2
    foreach x [list [expr {$s1_x + $sd2}] [expr {$s2_x + $sd2}]] {
        via1v $x $y5
        via1v $x $y0
        wire m2 0.3 $x $y5 $x $y0
    }

    # Draw the vbn spines, the left one down to the bottom edge
    wire m2 0.3 [expr {$c - $spine}] 0 [expr {$c - $spine}] [expr {$y8 + [pad_y $bias_nfet 1.86]}]
    wire m2 0.3 [expr {$c + $spine}] [expr {$y1 + [pad_y $bias_nfet 1.86]}] [expr {$c + $spine}] [expr {$y8 + [pad_y $bias_nfet 1.86]}]

    # Take iref and iramp down to the bottom edge
    via1 $iref_x $iref_y
    wire m2 0.3 $iref_x 0 $iref_x $iref_y
    set iramp_x [expr {$s5c_x - $sd2}]
    via1v $iramp_x $y0
    wire m2 0.3 $iramp_x 0 $iramp_x $y0

    # Take vcm_a, vbp and vbc to their lines
    bias_to_line [expr {$c - $sd3}] $y5 vcm_a
    bias_to_line [expr {$s1c_x + $sd2}] $y0 vbp
    bias_to_line [expr {$s2c_x - $sd2}] $y0 vbc

    # Draw the substrate ring round the array, tied up to the capacitor strip
    set left [expr {$c - $bias(ring)}]
    set right [expr {$c + $bias(ring)}]
    set bottom $bias(ring_bottom)
    set top $bias(ring_top)
    bias_ring p $left $bottom $right $top
    foreach x [list [expr {$c - 8.0}] $vss_x [expr {$c + 8.0}]] {
        if {$x != $vss_x} {via1 $x $top}
        wire m2 0.3 $x $top $x [expr {$bias(strip_foot) + 0.5}]
        via2 $x [expr {$bias(strip_foot) + 0.5}]
    }

    # Place the tail master and the replica tail side by side between dummies
    set px $bias(pmos_x)
    set p1 $bias(p1_y)
    set p2 $bias(p2_y)
    set sd8 [sd_x 8]
    set ring_left [expr {$px - $bias(pmos_ring)}]
    set ring_right [expr {$px + $bias(pmos_ring)}]
    set up {nf 1 guard 0 topc 1 botc 0}
    device XMp1 $bias_pfet [expr {$px - 4.6}] $p1 w 1 l 8 {*}$up
    device XMq1 $bias_pfet [expr {$px + 4.6}] $p1 w 1 l 8 {*}$up
    bias_dummy $bias_pfet [expr {$px - 13.8}] $p1 1 8 $ring_left
    bias_dummy $bias_pfet [expr {$px + 13.8}] $p1 1 8 $ring_right
    bias_bridge [expr {$px - 13.8 + $sd8}] [expr {$px - 4.6 - $sd8}] $p1 0.3
    bias_bridge [expr {$px + 13.8 - $sd8}] [expr {$px + 4.6 + $sd8}] $p1 0.3
    set vbp_pad [expr {$p1 + [pad_y $bias_pfet 1]}]
    wire m1 0.23 [expr {$px - 8.5}] $vbp_pad [expr {$px + 8.5}] $vbp_pad

    # Place the cascodes and the diodes of vbc and vcm_w
    set pc_x [expr {$px - 10.0}]
    set p1c_x $px
    set q1c_x [expr {$px + 3.0}]
    set cw_x [expr {$px + 7.5}]
    device XMpc $bias_lvt $pc_x $p2 w 0.42 l 16 {*}$up
    device XMp1c $bias_lvt $p1c_x $p2 w 2 l 1 {*}$up
    device XMq1c $bias_lvt $q1c_x $p2 w 1 l 2 {*}$up
    device XMcw $bias_pfet $cw_x $p2 w 1 l 4 {*}$up
    bias_diode $pc_x [expr {$pc_x + [sd_x 16]}] $p2 0.42 $bias_lvt
    bias_diode $cw_x [expr {$cw_x - [sd_x 4]}] $p2 1 $bias_pfet
    wire m1 0.3 $ring_left $p2 [expr {$pc_x - [sd_x 16]}] $p2
    wire m1 0.3 $ring_right $p2 [expr {$cw_x + [sd_x 4]}] $p2

    # Join the cascode gates on vbc over the row
    set vbc_y [expr {$p2 + 1.5}]
    wire m1 0.23 $pc_x $vbc_y $q1c_x $vbc_y
    foreach x [list $pc_x $q1c_x] w {0.42 1} {
        rect m1 [expr {$x - 0.3}] [expr {$p2 + [pad_y $bias_lvt $w]}] [expr {$x + 0.3}] $vbc_y
    }

    # Join the tails to their cascodes on metal2 between the rows
    set jog_y [expr {($p1 + $p2) / 2.0 - 0.1}]
    foreach from [list [expr {$px - 4.6 + $sd8}] [expr {$px + 4.6 - $sd8}]] \
        to [list [expr {$p1c_x - [sd_x 1]}] [expr {$q1c_x - $sd2}]] {
        via1v $from $p1
        via1v $to $p2
        wire m2 0.3 $from $p1 $from $jog_y
        wire m2 0.3 $from $jog_y $to $jog_y
        wire m2 0.3 $to $jog_y $to $p2
    }

    # Take the mirror's nets up to their lines
    bias_to_line [expr {$pc_x + [sd_x 16]}] $p2 vbc
    bias_to_line [expr {$p1c_x + [sd_x 1]}] $p2 vbp
    bias_to_line [expr {$q1c_x + $sd2}] $p2 vref
    bias_to_line [expr {$cw_x - [sd_x 4]}] $p2 vcm_w
    set gate_x [expr {$px - 6.0}]
    via1 $gate_x $vbp_pad
    wire m2 0.3 $gate_x $vbp_pad $gate_x $bias_line(vbp)
    via2 $gate_x $bias_line(vbp)

    # Draw the well ring of the mirror, its foot on the vdd rail
    bias_ring n $ring_left $bias(pmos_ring_bottom) $ring_right $bias(pmos_ring_top)
    rect m1 $ring_left $bias(rail) $ring_right $bias(pmos_ring_bottom)
    rect nwell [expr {$ring_left - 0.5}] [expr {$bias(pmos_ring_bottom) - 0.5}] \
        [expr {$ring_right + 0.5}] [expr {$bias(pmos_ring_top) + 0.5}]

    # Place the replica load in its own substrate ring
    set qx $bias(replica_x)
    set qy $bias(replica_y)
    device XMq2 $bias_nfet $qx $qy w 5 l 8 {*}$up
    bias_diode $qx [expr {$qx + $sd8}] $qy 5 $bias_nfet
    bias_ring p [expr {$qx - 5.3}] [expr {$qy - 3.3}] [expr {$qx + 5.3}] [expr {$qy + 3.8}]
    wire m1 0.3 [expr {$qx - 5.3}] $qy [expr {$qx - $sd8}] $qy
    bias_to_line [expr {$qx + $sd8}] $qy vref
    via1 $qx [expr {$qy + 3.8}]
    wire m2 0.3 $qx [expr {$qy + 3.8}] $qx [expr {$bias(strip_foot) + 0.5}]
    via2 $qx [expr {$bias(strip_foot) + 0.5}]

    # Place XMca in a well of its own on vcm_w, because its bulk is its source
    set ax $bias(vcm_x)
    set ay $bias(vcm_y)
    device XMca $bias_lvt $ax $ay w 2 l 2 {*}$up
    bias_diode $ax [expr {$ax - $sd2}] $ay 2 $bias_lvt
    bias_ring n [expr {$ax - 2.6}] [expr {$ay - 2.4}] [expr {$ax + 2.6}] [expr {$ay + 2.8}]
    wire m1 0.3 [expr {$ax + $sd2}] $ay [expr {$ax + 2.6}] $ay
    rect nwell [expr {$ax - 3.1}] [expr {$ay - 2.9}] [expr {$ax + 3.1}] [expr {$ay + 3.3}]
    bias_to_line [expr {$ax - $sd2}] $ay vcm_a
    via1 [expr {$ax + $sd2}] [expr {$ay - 2.4}]
    wire m2 0.3 [expr {$ax + $sd2}] [expr {$ay - 2.4}] [expr {$ax + $sd2}] $bias_line(vcm_w)
    via2 [expr {$ax + $sd2}] $bias_line(vcm_w)

    # Place the large capacitors on a shared bottom plate, on vss
    set strip_y $bias(strip_y)
    set cap_xs {16.43 50.0 83.57}
    foreach name {XCw XCa XCr} x $cap_xs {
        device $name sky130_fd_pr__cap_mim_m3_1 $x $strip_y w 30 l 30
    }
    rect m3 0.5 $bias(strip_foot) 99.5 [expr {$strip_y - 15.2}]

    # Take each top plate down on metal4 to its line
    foreach net {vcm_w vcm_a vref} x {25.0 45.0 78.0} {
        wire m4 1.0 $x [expr {$bias_line($net) - 0.2}] $x [expr {$strip_y - 14.5}]
        via3 $x $bias_line($net)
    }

    # Place the small capacitors on vdd, their plates joined
    set sx $bias(small_x)
    lassign $bias(small_y) cp_y cc_y
    device XCp sky130_fd_pr__cap_mim_m3_1 $sx $cp_y w 15 l 15
    device XCc sky130_fd_pr__cap_mim_m3_1 $sx $cc_y w 15 l 15
    set plate_left [expr {$sx - 8.43}]
    set plate_right [expr {$sx + 8.43}]
    rect m3 $plate_left [expr {$cp_y + 7.7}] $plate_right [expr {$cc_y - 7.7}]
    rect m3 $plate_left 0 $plate_right [expr {$cp_y - 7.7}]
    rect m2 0 0 $plate_right $bias(rail)
    for {set x 1.2} {$x < $plate_right - 0.5} {set x [expr {$x + 2.0}]} {
        via2 $x 0.5
        via1 [expr {$x + 1.0}] 0.5
    }

    # Take vbp and vbc from the small top plates over the array on metal4.
    # The straps leave from the top and bottom, because the kit brings each
    # bottom plate up to metal4 along the right side of the capacitor.
    set exit_x [expr {$sx - 1.0}]
    wire m4 0.6 $exit_x 0.5 $exit_x [expr {$cp_y - 7.0}]
    wire m4 0.6 $exit_x 0.8 19.5 0.8
    wire m4 0.6 19.5 0.5 19.5 [expr {$bias_line(vbp) + 0.2}]
    via3 19.5 $bias_line(vbp)
    set over_y [expr {$cc_y + 8.4}]
    wire m4 0.6 $exit_x [expr {$cc_y + 7.0}] $exit_x [expr {$over_y + 0.3}]
    wire m4 0.6 $exit_x $over_y 21.0 $over_y
    wire m4 0.6 21.0 [expr {$bias_line(vbc) - 0.2}] 21.0 [expr {$over_y + 0.3}]
    via3 21.0 $bias_line(vbc)

    # Draw the lines to the core on metal3, each to a stub on metal2 at the
    # right edge
    set edge $bias(width)
    foreach {net from} {vbp 19.5 vbc 21.0 vcm_a 28.4 vcm_w 25.0} {
        wire m3 0.3 $from $bias_line($net) [expr {$edge - 0.5}] $bias_line($net)
        via2 [expr {$edge - 0.8}] $bias_line($net)
        wire m2 0.3 [expr {$edge - 0.8}] $bias_line($net) $edge $bias_line($net)
    }
    set vref_x 88.0
    wire m3 0.3 [expr {$qx + $sd8}] $bias_line(vref) [expr {$vref_x + 0.2}] $bias_line(vref)
    wire m3 0.4 $vref_x 0 $vref_x [expr {$bias_line(vref) + 0.15}]

    # Draw the rails: vdd on metal1, vss on metal1 to metal3 over the strip
    set top $bias(height)
    set rail_low [expr {$top - $bias(rail)}]
    rect m1 0 0 $edge $bias(rail)
    rect m1 0 $rail_low $edge $top
    rect m2 0 $rail_low $edge $top
    rect m3 0 $rail_low $edge $top
    for {set x 1.0} {$x < $edge - 0.5} {set x [expr {$x + 1.0}]} {
        if {int(round($x)) % 2} {
            via2 $x [expr {$top - 0.5}]
        } else {
            via1 $x [expr {$top - 0.5}]
        }
    }

    # Label the ports
    pin vbn m2 [expr {$c - $spine}] 0.15
    pin iref m2 $iref_x 0.15
    pin iramp m2 $iramp_x 0.15
    pin vref m3 $vref_x 0.15
    foreach net {vbp vbc vcm_a vcm_w} {
        pin $net m2 [expr {$edge - 0.15}] $bias_line($net)
    }
    pin vdd m2 0.15 0.5
    pin vss m2 0.15 [expr {$top - 0.5}]
    save bias
}

# Draw a tap ring, p on vss or n on a well, with metal1 and contacts on all
# four sides
proc bias_ring {kind x1 y1 x2 y2} {
    tap_ring $kind $x1 $y1 $x2 $y2 0.5 0.3
}

puts "layout: drawing bias"
draw_bias
