# Single-slope ramp

# Unit rows, one pitch for both, dummies just inside the ring
set ramp(pitch) 21.6
set ramp(ring_gap) 11.06
set ramp(sd) [sd_x 20]

# Heights from the bottom edge: the sink row, the switches and their lines
set ramp(n_y) 2.4
set ramp(n_ring_top) 4.4
set ramp(sk_y) 5.1
set ramp(ns_y) 8.2
set ramp(ps_y) 15.6
set ramp(src_y) 19.5
set ramp(inverter_y) 10.0

# Gate lines under the p switches and over the n switches
array set ramp_upper {down_b 16.9 down 17.5 reset 18.1 reset_b 18.7}
array set ramp_lower {reset 5.8 down 6.4 down_b 7.0}

# Lines between the switch rows: the switches' own nets, then ramp and vref
# each between two vss lines, which run on to the pins at the left edge
array set ramp_track {
    vdd 9.3 park 9.9 sk 10.5
    vss_low 11.1 vref 11.7 vss_mid 12.3 ramp 12.9 vss_high 13.5
    mid 14.1 src 14.7
}

# Switch columns, from the cluster's left edge: p switches on even
# columns and n switches on odd ones, so that no two stubs meet
set ramp(p_switches) {
    XMrp 0 reset_b vref ramp
    XMsf 2 down ramp mid
    XMsr 4 reset mid src
    XMsd 6 reset_b src vss_high
    XMse 8 down_b vss_high src
}
set ramp(n_switches) {
    XMrn 1 reset vref ramp
    XMd 3 down ramp sk
    XMdp 5 down_b sk park
}

# Say what a unit name stands for: its drain net and whether it is a diode
proc ramp_unit_role {name} {
    switch -glob $name {
        XMp0* {return {iramp 1}}
        XMs* {return {src 0}}
        XMp1* {return {nd 0}}
        XMn0* {return {nd 1}}
        XMk* {return {sk 0}}
    }
    error "ramp: no role for unit $name"
}

# Find the centres of a row of units and its two dummies, the ring's right
# side at right
proc ramp_row_xs {right count} {
    global ramp
    set first [expr {$right - $ramp(ring_gap) - ($count + 1) * $ramp(pitch)}]
    set xs {}
    for {set k 0} {$k < $count + 2} {incr k} {
        lappend xs [expr {$first + $k * $ramp(pitch)}]
    }
    return $xs
}

# Draw one row of matched units between dummies and inside its tap ring.
# A unit named "-" leaves its place empty. Drains face the row's centre.
proc ramp_unit_row {kind units right y ring_bottom ring_top rail_y} {
    global ramp
    set sd $ramp(sd)
    set count [llength $units]
    set xs [ramp_row_xs $right $count]
    set left [expr {[lindex $xs 0] - $ramp(ring_gap)}]
    if {$kind == "p"} {
        set fet sky130_fd_pr__pfet_01v8
        set params {w 4 l 20 nf 1 guard 0 topc 0 botc 1}
        set half 2.0
        set gate_y [expr {$y - [pad_y $fet 4]}]
        set toward -1
    } else {
        set fet sky130_fd_pr__nfet_01v8
        set params {w 2 l 20 nf 1 guard 0 topc 1 botc 0}
        set half 1.0
        set gate_y [expr {$y + [pad_y $fet 2]}]
        set toward 1
    }
    set rail_end [expr {$y - $toward * $half}]
    set gate_end [expr {$y + $toward * $half}]
    set centre [expr {([lindex $xs 0] + [lindex $xs end]) / 2.0}]
    set drains {}

    # Place the dummies, gates and sides tied to the rail
    foreach x [list [lindex $xs 0] [lindex $xs end]] side {0 1} {
        device XMdummy_${kind}$side $fet $x $y {*}$params
        rect m1 [expr {$x - $sd - 0.115}] [expr {$gate_end - $toward * 0.1}] \
            [expr {$x + $sd + 0.115}] [expr {$gate_y + $toward * 0.115}]
        foreach strip [list [expr {$x - $sd}] [expr {$x + $sd}]] {
            wire m1 0.23 $strip $gate_end $strip $rail_y
        }
    }

    # Place the units, sources to the rail and drains by role
    set k 1
    foreach name $units {
        set x [lindex $xs $k]
        incr k
        if {$name == "-"} continue
        device $name $fet $x $y {*}$params
        if {$x < $centre} {set drain_side 1} else {set drain_side -1}
        set drain [expr {$x + $drain_side * $sd}]
        set source [expr {$x - $drain_side * $sd}]
        wire m1 0.23 $source $rail_end $source $rail_y
        lassign [ramp_unit_role $name] net diode
        if {$diode} {
            rect m1 [expr {$drain + $drain_side * 0.115}] [expr {$gate_end - $toward * 0.1}] \
                [expr {$drain - $drain_side * 0.45}] [expr {$gate_y + $toward * 0.115}]
        } else {
            via1v $drain $y
            lappend drains $net $drain
        }
    }

    # Join the unit gates on one line
    set first [expr {[lindex $xs 1] - 9.98}]
    set last [expr {[lindex $xs end-1] + 9.98}]
    wire m1 0.23 $first $gate_y $last $gate_y

    # Draw the tap ring, with metal1 on the sides and the rail side, and the
    # side that faces the switches left open for the lines that cross it.
    # The sides stop short of the corners, and li joins them there, to
    # keep their contacts apart.
    set far $right
    if {$kind == "p"} {set tap_kind n} else {set tap_kind p}
    foreach y [list $ring_bottom $ring_top] {
        tap $tap_kind [expr {$left - 0.17}] [expr {$y - 0.17}] [expr {$far + 0.17}] [expr {$y + 0.17}]
    }
    foreach x [list $left $far] {
        tap $tap_kind [expr {$x - 0.17}] [expr {$ring_bottom + 0.17}] [expr {$x + 0.17}] [expr {$ring_top - 0.17}]
        rect li [expr {$x - 0.085}] $ring_bottom [expr {$x + 0.085}] $ring_top
        wire m1 0.3 $x $ring_bottom $x $ring_top
        for {set t [expr {$ring_bottom + 0.6}]} {$t < $ring_top - 0.55} {set t [expr {$t + 0.8}]} {
            mcon $x $t
        }
    }
    if {$kind == "p"} {set rail_ring $ring_top} else {set rail_ring $ring_bottom}
    for {set t [expr {$left + 0.6}]} {$t < $far - 0.4} {set t [expr {$t + 1.0}]} {
        mcon $t $rail_ring
    }
    if {$kind == "p"} {
        rect nwell [expr {$left - 0.5}] [expr {$ring_bottom - 0.5}] [expr {$far + 0.5}] [expr {$ring_top + 0.5}]
    }
    return [list left $left gate_y $gate_y drains $drains xs $xs]
}

# Place the kit inverter with its origin at a point. The kit's view is
# copied into the build folder first, because the final writeall would
# otherwise write the cell back over the kit's own file.
proc ramp_inverter {name x y} {
    set cell [kit_cell sky130_fd_sc_hd__inv_1]
    snap internal
    box values [u $x] [u $y] [u $x] [u $y]
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $name
}

proc ramp_draw {cell size p_units n_units} {
    global ramp ramp_upper ramp_lower ramp_track
    puts "layout: drawing $cell"
    edit $cell
    set pfet sky130_fd_pr__pfet_01v8
    set nfet sky130_fd_pr__nfet_01v8
    set small_sd [sd_x 0.15]

    # Set the outline, the capacitor at the left and the unit rows right of it
    set plate_half [expr {$size / 2.0 + 0.93}]
    set plate_left 2.4
    set cap_x [expr {$plate_left + $plate_half}]
    set height [expr {ceil(2 * $plate_half + 0.14)}]
    set cap_y [expr {$height / 2.0}]
    set rows_left [expr {$plate_left + 2 * $plate_half + 1.0}]
    set widest [expr {max([llength $p_units], [llength $n_units])}]
    set right [expr {$rows_left + 2 * $ramp(ring_gap) + ($widest + 1) * $ramp(pitch)}]
    set width [expr {$right + 0.6}]
    set cluster [expr {$right - 34.0}]

    # Draw the rails, metal1 under metal2, along the bottom and top edges
    set top_rail [expr {$height - 0.5}]
    foreach y [list 0.5 $top_rail] {
        wire m1 1.0 0 $y $width $y
        wire m2 1.0 0 $y $width $y
        for {set x 0.6} {$x < $width - 0.4} {set x [expr {$x + 2.0}]} {
            via1 $x $y
        }
    }

    # Draw the unit rows: sinks at the bottom, sources at the top
    set p_y [expr {$top_rail - 2.77}]
    set p_gate [expr {$p_y - [pad_y $pfet 4]}]
    set p_ring_bottom [expr {$p_gate - 0.9}]
    set n_row [ramp_unit_row n $n_units $right $ramp(n_y) 0.5 $ramp(n_ring_top) 0.5]
    set p_row [ramp_unit_row p $p_units $right $p_y $p_ring_bottom $top_rail $top_rail]
    set n_gate [dict get $n_row gate_y]

    # Take the sink drains up to their line, and the source drains down to
    # theirs. The copy drains drop to metal1 under the gate line and run
    # down to the sink gates.
    set sk_xs {}
    foreach {net x} [dict get $n_row drains] {
        wire m2 0.3 $x $ramp(n_y) $x $ramp(sk_y)
        lappend sk_xs $x
    }
    set src_xs {}
    foreach {net x} [dict get $p_row drains] {
        if {$net == "src"} {
            wire m2 0.3 $x $p_y $x $ramp(src_y)
            lappend src_xs $x
        } else {
            set drop [expr {$p_gate - 0.45}]
            wire m2 0.3 $x $p_y $x $drop
            via1v $x $drop
            wire m1 0.3 $x $drop $x $n_gate
        }
    }

    # Place the switches
    set ps_pad [expr {$ramp(ps_y) + [pad_y $pfet 0.42]}]
    foreach {name column gate left_net right_net} $ramp(p_switches) {
        set x [expr {$cluster + $column}]
        device $name $pfet $x $ramp(ps_y) w 0.42 l 0.15 nf 1 guard 0 topc 1 botc 0
        wire m1 0.23 $x $ps_pad $x $ramp_upper($gate)
        via1v $x $ramp_upper($gate)
        foreach net [list $left_net $right_net] strip [list [expr {$x - $small_sd}] [expr {$x + $small_sd}]] {
            wire m1 0.23 $strip $ramp(ps_y) $strip $ramp_track($net)
            via1v $strip $ramp_track($net)
        }
    }
    foreach {name column gate left_net right_net} $ramp(n_switches) {
        set x [expr {$cluster + $column}]
        set w [expr {$name == "XMd" ? 0.84 : 0.42}]
        device $name $nfet $x $ramp(ns_y) w $w l 0.15 nf 1 guard 0 topc 0 botc 1
        set pad [expr {$ramp(ns_y) - [pad_y $nfet $w]}]
        wire m1 0.23 $x $pad $x $ramp_lower($gate)
        via1v $x $ramp_lower($gate)
        foreach net [list $left_net $right_net] strip [list [expr {$x - $small_sd}] [expr {$x + $small_sd}]] {
            wire m1 0.23 $strip $ramp(ns_y) $strip $ramp_track($net)
            via1v $strip $ramp_track($net)
        }
    }

    # Place the park follower under the source gate line, and bring iramp
    # down to its gate over the channel
    set f_x [expr {$cluster + 9.0}]
    set f_sd [sd_x 1]
    device XMf $nfet $f_x $ramp(ns_y) w 1 l 1 nf 1 guard 0 topc 0 botc 1
    wire m1 0.23 $f_x [expr {$ramp(ns_y) - [pad_y $nfet 1]}] $f_x $p_gate
    foreach net {park vdd} strip [list [expr {$f_x - $f_sd}] [expr {$f_x + $f_sd}]] {
        wire m1 0.23 $strip $ramp(ns_y) $strip $ramp_track($net)
        via1v $strip $ramp_track($net)
    }

    # Draw the substrate tap of the n switches, tied to the lowest vss line
    set tap_x [expr {$cluster - 1.2}]
    tap p [expr {$tap_x - 0.17}] [expr {$ramp(ns_y) - 0.4}] [expr {$tap_x + 0.17}] [expr {$ramp(ns_y) + 0.4}]
    mcon $tap_x $ramp(ns_y)
    wire m1 0.23 $tap_x $ramp(ns_y) $tap_x $ramp_track(vss_low)
    via1v $tap_x $ramp_track(vss_low)

    # Tap the p switch well, which in the row's ramp lies too far from the
    # source ring for latch-up, and join it to the source row's well
    tap n [expr {$tap_x - 0.17}] [expr {$ramp(ps_y) - 0.4}] [expr {$tap_x + 0.17}] [expr {$ramp(ps_y) + 0.4}]
    rect nwell [expr {$tap_x - 0.6}] [expr {$ramp(ps_y) - 0.6}] [expr {$cluster + 8.7}] $p_ring_bottom

    # Place the inverter at the right, between a vdd drop from the source
    # ring and a vss rise from the sink ring
    set vdd_x [expr {$right - 2.0}]
    set inv_x [expr {$right - 1.5}]
    set inv_y $ramp(inverter_y)
    ramp_inverter Xdown $inv_x $inv_y
    rect m1 [expr {$vdd_x - 0.15}] [expr {$p_ring_bottom - 0.15}] [expr {$right + 0.15}] [expr {$p_ring_bottom + 0.15}]
    mcon [expr {$vdd_x + 0.6}] $p_ring_bottom
    wire m1 0.3 $vdd_x $ramp_track(vdd) $vdd_x $p_ring_bottom
    via1v $vdd_x $ramp_track(vdd)
    rect m1 [expr {$vdd_x - 0.15}] [expr {$inv_y + 2.48}] $inv_x [expr {$inv_y + 2.96}]
    wire m1 0.3 $right $ramp(n_ring_top) $right $inv_y
    rect m1 [expr {$inv_x + 1.2}] [expr {$inv_y - 0.24}] [expr {$right + 0.15}] [expr {$inv_y + 0.24}]

    # Tie the inverter's well and the substrate beside it
    set well_y [expr {$inv_y + 2.0}]
    tap n [expr {$vdd_x - 0.17}] [expr {$well_y - 0.3}] [expr {$vdd_x + 0.17}] [expr {$well_y + 0.3}]
    mcon $vdd_x $well_y
    rect nwell [expr {$vdd_x - 0.55}] [expr {$inv_y + 1.305}] [expr {$inv_x + 0.2}] [expr {$inv_y + 2.91}]
    set sub_y [expr {$inv_y - 0.8}]
    tap p [expr {$right - 0.17}] [expr {$sub_y - 0.3}] [expr {$right + 0.17}] [expr {$sub_y + 0.3}]
    mcon $right $sub_y

    # Take the inverter's input and output to the down lines
    set clock_x [dict create reset [expr {$right - 4.3}] down [expr {$right - 3.7}] down_b [expr {$right - 3.1}]]
    foreach net {down down_b} pin_x {0.485 0.885} pin_y {1.195 1.9} {
        set x [expr {$inv_x + $pin_x}]
        set y [expr {$inv_y + $pin_y}]
        mcon $x $y
        via1 $x $y
        wire m2 0.3 [dict get $clock_x $net] $y $x $y
        via1v [dict get $clock_x $net] $y
    }

    # Join the upper and lower copies of the clocked lines
    foreach net {reset down down_b} {
        set x [dict get $clock_x $net]
        wire m1 0.3 $x $ramp_lower($net) $x $ramp_upper($net)
        via1v $x $ramp_lower($net)
        via1v $x $ramp_upper($net)
    }

    # Draw the clocked lines, the pinned ones out to the right edge
    foreach net {reset down down_b} {
        wire m2 0.3 [expr {$cluster + 1.0}] $ramp_lower($net) [dict get $clock_x $net] $ramp_lower($net)
    }
    foreach net {reset_b reset down} {
        wire m2 0.3 $cluster $ramp_upper($net) $width $ramp_upper($net)
    }
    wire m2 0.3 [expr {$cluster + 8.0}] $ramp_upper(down_b) [dict get $clock_x down_b] $ramp_upper(down_b)

    # Draw the lines between the switch rows, ramp and vref out to the left edge
    set src_x [expr {$cluster + 10.4}]
    set sk_x [expr {$cluster + 11.0}]
    wire m2 0.3 [expr {$cluster + 2.2}] $ramp_track(mid) [expr {$cluster + 3.8}] $ramp_track(mid)
    wire m2 0.3 [expr {$cluster + 4.2}] $ramp_track(src) $src_x $ramp_track(src)
    wire m2 0.3 [expr {$cluster + 3.2}] $ramp_track(sk) $sk_x $ramp_track(sk)
    wire m2 0.3 [expr {$cluster + 5.2}] $ramp_track(park) [expr {$f_x - $f_sd}] $ramp_track(park)
    wire m2 0.3 [expr {$f_x + $f_sd}] $ramp_track(vdd) $vdd_x $ramp_track(vdd)
    foreach net {vss_low vref vss_mid ramp} {
        wire m2 0.3 0 $ramp_track($net) [expr {$cluster + 3.3}] $ramp_track($net)
    }
    wire m2 0.3 0 $ramp_track(vss_high) [expr {$cluster + 8.0}] $ramp_track(vss_high)

    # Take src up to its line from the source row, and sk down to its line
    # from the sink row
    wire m1 0.3 $src_x $ramp_track(src) $src_x $ramp(src_y)
    via1v $src_x $ramp_track(src)
    via1v $src_x $ramp(src_y)
    wire m2 0.3 [lindex $src_xs 0] $ramp(src_y) $src_x $ramp(src_y)
    wire m1 0.3 $sk_x $ramp_track(sk) $sk_x $ramp(sk_y)
    via1v $sk_x $ramp_track(sk)
    via1v $sk_x $ramp(sk_y)
    wire m2 0.3 [lindex $sk_xs 0] $ramp(sk_y) $sk_x $ramp(sk_y)

    # Place the capacitor and tie its bottom plate to the vss rail
    device XCr sky130_fd_pr__cap_mim_m3_1 $cap_x $cap_y w $size l $size wmax 50 lmax 50
    set plate_right [expr {$plate_left + 2 * $plate_half}]
    for {set x [expr {$plate_left + 1.0}]} {$x < $plate_right - 0.5} {set x [expr {$x + 3.0}]} {
        via2 $x 0.7
    }

    # Tie the vss lines to the bottom plate beyond the top plate's edge,
    # because no via2 may stand under the top plate
    set plate_via [expr {$cap_x + $size / 2.0 - 0.2}]
    foreach net {vss_low vss_mid vss_high} {
        via2 $plate_via $ramp_track($net)
    }

    # Take the top plate out at the left edge, metal3 kept 1.34 um from the
    # plate, and down to the ramp line
    set stack_x 0.55
    via2 $stack_x $ramp_track(ramp)
    via3 $stack_x $ramp_track(ramp)
    rect m4 0.35 [expr {$ramp_track(ramp) - 0.5}] [expr {$plate_left + 1.0}] [expr {$ramp_track(ramp) + 0.5}]

    # Take iramp from the first source gate out to the left edge
    set iramp_x [expr {[lindex [dict get $p_row xs] 1] - 5.0}]
    via1 $iramp_x $p_gate
    wire m2 0.3 0 $p_gate $iramp_x $p_gate

    # Label the ports: ramp, vref and iramp at the left, the controls at the
    # right, the rails at the left end
    pin ramp m2 0.2 $ramp_track(ramp)
    pin vref m2 0.2 $ramp_track(vref)
    pin iramp m2 0.2 $p_gate
    foreach net {reset reset_b down} {
        pin $net m2 [expr {$width - 0.2}] $ramp_upper($net)
    }
    pin vdd m2 0.2 $top_rail
    pin vss m2 0.2 0.5
    save $cell
    puts "layout: $cell is [format %.2f $width] x [format %.2f $height] um"
}

ramp_draw ramp 32 {XMp0a XMs XMp1 XMp0b} {XMn0a XMk1 XMk2 XMn0b}
